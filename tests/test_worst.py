import math

import pytest

from glostack.worst import pick_worst


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_min_row_takes_the_smallest(order):
    values = {"tt": 16.2, "ss_hot": 13.4}
    assert pick_worst({k: values[k] for k in order}, "min") == ("ss_hot", 13.4)


@pytest.mark.parametrize("order", [["ff_cold", "tt"], ["tt", "ff_cold"]])
def test_max_row_takes_the_largest(order):
    values = {"tt": 1.62, "ff_cold": 1.91}
    assert pick_worst({k: values[k] for k in order}, "max") == ("ff_cold", 1.91)


def test_missing_value_is_an_error():
    with pytest.raises(ValueError):
        pick_worst({"tt": 1.0, "ss_hot": None}, "min")
    with pytest.raises(ValueError):
        pick_worst({"tt": 1.0, "ss_hot": math.nan}, "max")


def test_bad_bound_and_empty():
    with pytest.raises(ValueError):
        pick_worst({"tt": 1.0}, "mean")
    with pytest.raises(ValueError):
        pick_worst({}, "min")
