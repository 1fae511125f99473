import re

import numpy as np
import pytest

from glostack import deck, drive


def envelope(ports):
    """Times and peaks of the source's pwl envelope."""
    match = re.search(r"pwl\(time, ([^)]*)\)", ports)
    values = [float(v) for v in match.group(1).split(",")]
    return np.array(values[0::2]), np.array(values[1::2])


def test_burst_starts_from_no_rf():
    times, peaks = envelope(drive.stepped_ports([5], 240, quiet_cycles=4))
    full = drive.source_peak(5)
    assert full == pytest.approx(1.1247, abs=1e-4)
    for cycles, expected in ((0, 0), (4, 0), (4.5, full / 2), (5, full), (244, full)):
        assert np.interp(cycles * drive.PERIOD, times, peaks) == pytest.approx(expected, abs=1e-5)
    assert times[-1] == pytest.approx(drive.duration([5], 240, quiet_cycles=4))
    assert drive.duration([5], 240, quiet_cycles=4) == pytest.approx(244 * drive.PERIOD)


def test_steps_follow_the_quiet_start():
    times, peaks = envelope(drive.stepped_ports([-10, 0], 10, quiet_cycles=3))
    low, high = drive.source_peak(-10), drive.source_peak(0)
    for cycles, expected in ((3, 0), (4, low), (13, low), (14, high), (23, high)):
        assert np.interp(cycles * drive.PERIOD, times, peaks) == pytest.approx(expected, abs=1e-5)


def test_no_quiet_start_keeps_the_sweep_source():
    times, peaks = envelope(drive.stepped_ports([-10, 0], 10))
    assert peaks[0] == pytest.approx(drive.source_peak(-10), abs=1e-5)
    assert times[-1] == pytest.approx(20 * drive.PERIOD)


@pytest.mark.parametrize("quiet", [-1, 2.5])
def test_quiet_cycles_must_be_whole(quiet):
    with pytest.raises(deck.SimError):
        drive.stepped_ports([5], 240, quiet_cycles=quiet)
