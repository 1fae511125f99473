import math
from types import SimpleNamespace

import numpy as np
import pytest

from glostack import drive, raw, rf

CONDITIONS = SimpleNamespace(vdd=1.8, vps=3.0)
LEVELS = [-10, 0]
CYCLES = 8
WINDOW = 2


def stepped_plot(vdd_ma=(7.0, 8.0), vps_ma=(10.0, 30.0), gain=10.0, drift=0.0):
    """Matched source and input, output at a fixed voltage gain, steady rail currents."""
    t = np.linspace(0.0, len(LEVELS) * CYCLES * drive.PERIOD, len(LEVELS) * CYCLES * 64 + 1)
    # a sample on a step belongs to the level before it, since the source ramps after the step
    level = np.clip(np.ceil(t / (CYCLES * drive.PERIOD)).astype(int) - 1, 0, len(LEVELS) - 1)
    peak = np.array([drive.source_peak(p) for p in LEVELS])[level]
    peak = peak * (1.0 + drift * t / t[-1])
    source = peak * np.sin(2 * np.pi * drive.deck.FREQ * t)
    plot = raw.Plot("transient", False)
    plot.data.update({
        "time": t,
        "v(rf_src)": source,
        "v(rf_in)": source / 2,
        "v(rf_out)": gain * source / 2,
        "i(vvdd)": -1e-3 * np.array(vdd_ma)[level],
        "i(vvps)": -1e-3 * np.array(vps_ma)[level],
    })
    return plot


def test_levels_read_power_and_each_rail():
    readings = drive.read_levels(stepped_plot(), CONDITIONS, LEVELS, CYCLES, WINDOW, gates=())
    for level, reading, vdd_ma, vps_ma in zip(LEVELS, readings, (7.0, 8.0), (10.0, 30.0)):
        assert float(rf.dbm(reading.p_in)) == pytest.approx(level, abs=0.01)
        assert float(rf.dbm(reading.p_out)) == pytest.approx(level + 20.0, abs=0.01)
        assert reading.i_vdd == pytest.approx(vdd_ma * 1e-3, rel=1e-6)
        assert reading.i_vps == pytest.approx(vps_ma * 1e-3, rel=1e-6)
        assert reading.p_dc == pytest.approx(1.8e-3 * vdd_ma + 3.0e-3 * vps_ma, rel=1e-6)


def test_rails_stay_apart_in_both_orders():
    swapped = drive.read_levels(stepped_plot(vdd_ma=(10.0, 30.0), vps_ma=(7.0, 8.0)),
                                CONDITIONS, LEVELS, CYCLES, WINDOW, gates=())
    assert swapped[1].i_vdd == pytest.approx(30e-3, rel=1e-6)
    assert swapped[1].i_vps == pytest.approx(8e-3, rel=1e-6)


def test_a_level_that_moves_fails():
    with pytest.raises(rf.MeasureError, match="not settled"):
        drive.read_levels(stepped_plot(drift=0.5), CONDITIONS, LEVELS, CYCLES, WINDOW, gates=())


def test_a_short_waveform_fails():
    plot = stepped_plot()
    keep = plot["time"] < 1.5 * CYCLES * drive.PERIOD
    for name in list(plot.data):
        plot.data[name] = plot.data[name][keep]
    with pytest.raises(rf.MeasureError):
        drive.read_levels(plot, CONDITIONS, LEVELS, CYCLES, WINDOW, gates=())


def test_quiescent_is_the_first_point():
    assert drive.quiescent(stepped_plot()) == pytest.approx((7e-3, 10e-3))
    assert math.isclose(drive.source_peak(0), math.sqrt(0.4))
