"""Summary lines ("name = N") printed by the testbenches and the flow's timing script."""

import math
import re


class SummaryError(Exception):
    """A summary line that is missing, repeated or not a plain number."""


def _line(text, name):
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise SummaryError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise SummaryError(f"'{name}' printed {len(lines)} times")
    return lines[0]


def count(text, name):
    """The non-negative integer that text prints once as 'name = N'."""
    line = _line(text, name)
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
    if not match:
        raise SummaryError(f"garbled summary line: {line!r}")
    return int(match.group(1))


def number(text, name):
    """The finite number that text prints once as 'name = X'."""
    line = _line(text, name)
    match = re.fullmatch(rf"{re.escape(name)} = (\S+)", line)
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SummaryError(f"garbled summary line: {line!r}")
    return value
