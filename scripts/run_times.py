"""Check and bench seconds of finished signoff runs, read from their out folders.

Usage: python3 scripts/run_times.py build/signoff/glostack [build/signoff/pa_stack ...]
"""

import json
import sys
from collections import defaultdict
from pathlib import Path


class TimesError(Exception):
    """An out folder that is missing a report or a run's start or end."""


def check_seconds(folder):
    """{check: seconds} from the run's report.json, with its verdict."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as exc:
        raise TimesError(f"{path}: cannot read ({exc.strerror})") from None
    except ValueError as exc:
        raise TimesError(f"{path}: not JSON ({exc})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not checks:
        raise TimesError(f"{path}: no checks")
    seconds = {}
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(value, (int, float)) or value < 0:
            raise TimesError(f"{path}: check {name} has no seconds")
        seconds[name] = float(value)
    return report.get("verdict", "no verdict"), seconds


def run_seconds(run):
    """Seconds of one bench run: from its command line, written as it starts, to
    the last write of its log."""
    start, end = run / "command.log.cmd", run / "command.log"
    for path in (start, end):
        if not path.is_file():
            raise TimesError(f"{run}: no {path.name}")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{run}: its log is older than its command line")
    return seconds


def bench_seconds(spec):
    """{bench: [seconds of each run]} under a spec folder."""
    found = defaultdict(list)
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[bench.name].append(run_seconds(run))
    return dict(found)


def summary(folder):
    """Lines for one out folder: its checks, then its benches and each fault's."""
    folder = Path(folder)
    verdict, checks = check_seconds(folder)
    lines = [f"{folder.name}: {verdict}",
             "  checks: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in checks.items())]
    groups = [("rows", folder / "spec")]
    groups += [(f"fault {path.parent.name}", path / "spec")
               for path in sorted(folder.glob("faults/*/run")) if (path / "spec").is_dir()]
    if not (folder / "spec").is_dir() and "spec" in checks:
        raise TimesError(f"{folder}: the spec check ran, and there is no spec folder")
    for label, spec in groups:
        if not spec.is_dir():
            continue
        benches = bench_seconds(spec)
        if not benches:
            raise TimesError(f"{spec}: no bench runs")
        lines.append(f"  {label}:")
        for name, runs in benches.items():
            lines.append(f"    {name:<10} {len(runs):4d} runs {sum(runs):8.0f} s, "
                         f"{sum(runs) / len(runs):.0f} s each")
    return lines


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: run_times.py OUT_FOLDER ...")
    try:
        for folder in argv[1:]:
            print("\n".join(summary(folder)))
    except TimesError as exc:
        sys.exit(f"run_times: {exc}")


if __name__ == "__main__":
    main(sys.argv)
