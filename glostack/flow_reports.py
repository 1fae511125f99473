"""Violation counts and slack read from an ORFS run's reports and metrics."""

import json
import xml.etree.ElementTree as ElementTree

from .summary import SummaryError, number

# OpenSTA reports an unconstrained design's slack as about 1e30
NO_PATH_NS = 1e6


class ReportError(Exception):
    """A report or metric that is missing or cannot be read."""


def _text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def metric(path, key):
    """An integer metric from a stage's JSON metrics."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as exc:
        raise ReportError(f"{path} is not JSON: {exc}") from exc
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path} has no count {key} (found {value!r})")
    return value


def route_drc(report, metrics):
    """Detailed routing's violations: its report's entries, or its metric if larger."""
    entries = sum(1 for line in _text(report).splitlines()
                  if line.startswith("violation type:"))
    return max(entries, metric(metrics, "detailedroute__route__drc_errors"))


def antenna(log, metrics):
    """Nets that break the antenna rule after detailed routing."""
    _text(log)
    return metric(metrics, "detailedroute__antenna__violating__nets")


def klayout_drc(lyrdb):
    """Markers in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(_text(lyrdb))
    except ElementTree.ParseError as exc:
        raise ReportError(f"{lyrdb} is not a report database: {exc}") from exc
    items = root.find("items") if root.tag == "report-database" else None
    if items is None:
        raise ReportError(f"{lyrdb} has no items section")
    return len(items.findall("item"))


def worst_slack(text):
    """The worse of the setup and hold slack (ns) that the timing script prints."""
    try:
        slacks = [number(text, name) for name in ("setup_slack_ns", "hold_slack_ns")]
    except SummaryError as exc:
        raise ReportError(str(exc)) from exc
    if any(abs(slack) >= NO_PATH_NS for slack in slacks):
        raise ReportError(f"no timed path (slacks {slacks})")
    return min(slacks)
