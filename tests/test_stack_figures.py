"""Output network loss, swing shares and operating Vds of the stack, from the sweep's plot."""

import numpy as np
import pytest

from glostack import deck, drive, raw, rf

CYCLES = 6
NODES = drive.STACK_NODES


def stack_plot(shares=(0.4, 0.3, 0.2, 0.1), swing=2.0, dc=(0.0, 0.7, 1.4, 2.1, 2.8),
               drain_ma=20.0, angle_deg=60.0):
    """A stack whose devices split a sine at d4 in the given shares, all in phase.

    The drain current into match_out leads d4 by angle_deg, so the power through
    the probe is swing * drain_ma / 2 * cos(angle).
    """
    t = np.linspace(0.0, CYCLES * drive.PERIOD, CYCLES * 64 + 1)
    wave = np.sin(2 * np.pi * deck.FREQ * t)
    plot = raw.Plot("transient", False)
    plot.data["time"] = t
    level = 0.0
    for node, offset, share in zip(NODES, dc, (0.0,) + tuple(shares)):
        level += share
        plot.data[f"v({node})"] = offset + level * swing * wave
    current = 1e-3 * drain_ma * np.sin(2 * np.pi * deck.FREQ * t + np.radians(angle_deg))
    plot.data[f"i({deck.DRAIN_PROBE})"] = current - 15e-3
    return plot


def test_shares_follow_each_device_in_order():
    assert drive.swing_shares(stack_plot(), 0, CYCLES) == pytest.approx([0.4, 0.3, 0.2, 0.1],
                                                                          abs=1e-3)
    upside_down = drive.swing_shares(stack_plot(shares=(0.1, 0.2, 0.3, 0.4)), 0, CYCLES)
    assert upside_down == pytest.approx([0.1, 0.2, 0.3, 0.4], abs=1e-3)


def test_shares_ignore_the_swing_itself():
    assert drive.swing_shares(stack_plot(swing=0.5), 0, CYCLES) == pytest.approx(
        drive.swing_shares(stack_plot(swing=2.0), 0, CYCLES), abs=1e-6)


def test_a_device_swinging_against_the_rest_counts_its_own_size():
    shares = drive.swing_shares(stack_plot(shares=(0.6, 0.6, -0.3, 0.1)), 0, CYCLES)
    assert shares == pytest.approx([0.6, 0.6, 0.3, 0.1], abs=1e-3)


def test_a_stack_without_swing_fails():
    with pytest.raises(rf.MeasureError, match="no swing"):
        drive.swing_shares(stack_plot(swing=0.0), 0, CYCLES)


def test_a_missing_node_fails():
    plot = stack_plot()
    del plot.data["v(xdut.s3)"]
    with pytest.raises(raw.RawError):
        drive.swing_shares(plot, 0, CYCLES)
    with pytest.raises(raw.RawError):
        drive.operating_vds(plot)


def test_operating_vds_reads_the_first_point():
    vds = drive.operating_vds(stack_plot(dc=(0.05, 0.65, 1.35, 2.05, 2.65)))
    assert vds == pytest.approx([0.6, 0.7, 0.7, 0.6], abs=1e-9)


def test_operating_vds_that_is_not_finite_fails():
    plot = stack_plot()
    plot.data["v(xdut.s4)"][0] = np.nan
    with pytest.raises(rf.MeasureError):
        drive.operating_vds(plot)


def test_drain_power_through_the_probe():
    # 2 V and 20 mA peak, 60 degrees apart: 10 mW
    assert drive.drain_power(stack_plot(), 0, CYCLES) == pytest.approx(10e-3, rel=2e-3)
    assert drive.drain_power(stack_plot(angle_deg=0.0), 0, CYCLES) == pytest.approx(20e-3, rel=2e-3)


def test_loss_of_a_known_network():
    assert rf.loss_db(20e-3, 10e-3) == pytest.approx(3.0103, abs=1e-3)
    assert rf.loss_db(10e-3, 8.91e-3) == pytest.approx(0.5014, abs=1e-3)


def test_a_turned_probe_fails():
    reversed_probe = drive.drain_power(stack_plot(angle_deg=180.0), 0, CYCLES)
    with pytest.raises(rf.MeasureError, match="turned round"):
        rf.loss_db(reversed_probe, 10e-3)
    with pytest.raises(rf.MeasureError):
        rf.loss_db(20e-3, 0.0)


def test_a_plot_without_the_probe_fails():
    plot = stack_plot()
    del plot.data[f"i({deck.DRAIN_PROBE})"]
    with pytest.raises(raw.RawError):
        drive.drain_power(plot, 0, CYCLES)
