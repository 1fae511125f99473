"""The worst corner of a figure."""

import math


def pick_worst(values, bound):
    """(corner, value) that comes closest to failing a row.

    bound is "min" for a row with a lower limit (the smallest value is the
    worst) or "max" for one with an upper limit (the largest is the worst).
    A missing or non-finite value is an error, never skipped.
    """
    if bound not in ("min", "max"):
        raise ValueError(f"bound must be 'min' or 'max', not {bound!r}")
    if not values:
        raise ValueError("no corners to pick from")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite value ({value!r})")
    choose = min if bound == "min" else max
    corner = choose(values, key=values.get)
    return corner, values[corner]
