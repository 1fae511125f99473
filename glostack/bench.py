"""Entry point shared by the command benches."""

import math
import re
import sys
from pathlib import Path

from . import deck, raw, rf

FIGURE_LINE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


class LogError(Exception):
    """A bench log with a line that is no figure or comment, or with no figures."""


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body; any failure exits non-zero with its reason."""
    try:
        body(deck.Conditions.from_environ())
    except (deck.SimError, raw.RawError, rf.MeasureError) as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)


def same_die(reference, other, what):
    """The mismatch fingerprint of a deck must equal the trim deck's."""
    if reference != other:
        raise deck.SimError(f"{what} sees another mismatch draw than the trim: "
                            f"{other} against {reference}")


def read_log(path):
    """A command bench's log as ({name: value}, [comment lines])."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise LogError(f"{path}: cannot read ({exc.strerror})") from None
    figures, comments = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise LogError(f"{path}:{number}: unparsed line '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise LogError(f"{path}:{number}: {match[1]} has no number ('{match[2]}')") from None
        if not math.isfinite(value):
            raise LogError(f"{path}:{number}: {match[1]} is {match[2]}")
        if match[1] in figures:
            raise LogError(f"{path}:{number}: {match[1]} printed twice")
        figures[match[1]] = value
    if not figures:
        raise LogError(f"{path}: no figures")
    return figures, comments
