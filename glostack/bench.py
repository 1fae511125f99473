"""Entry point shared by the command benches."""

import sys

from . import deck, raw, rf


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
