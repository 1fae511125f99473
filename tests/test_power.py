import math

import numpy as np
import pytest

from glostack import raw, rf

FREQ = 2.4e9
PERIOD = 1 / FREQ


def measure(path):
    plot = raw.read_plot(path, "transient")
    t = plot["time"]
    start, cycles = 10 * PERIOD, 12
    p_out = rf.power_in_load(t, plot["v(out)"], 50.0, FREQ, start, cycles)
    i_in = (plot["v(src_in)"] - plot["v(in)"]) / 50.0
    p_in = rf.power_into(t, plot["v(in)"], i_in, FREQ, start, cycles)
    p_dc = -3.0 * rf.mean(t, plot["i(vdc)"], start, start + cycles * PERIOD)
    return p_out, p_in, p_dc


@pytest.mark.parametrize("kind", [0, 1], ids=["binary", "ascii"])
def test_sine_into_resistor(sine_raw, kind):
    p_out, p_in, p_dc = measure(sine_raw[kind])
    assert p_out == pytest.approx(10e-3, rel=0.01)
    assert p_in == pytest.approx(0.1e-3, rel=0.01)
    assert p_dc == pytest.approx(30e-3, rel=0.001)
    assert rf.pae(p_out, p_in, p_dc) == pytest.approx(33.0, abs=0.3)
    assert float(rf.dbm(p_out)) == pytest.approx(10.0, abs=0.05)


def test_binary_and_ascii_agree(sine_raw):
    binary = raw.read_plot(sine_raw[0], "transient")
    ascii_ = raw.read_plot(sine_raw[1], "transient")
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], rtol=1e-5, atol=1e-9)


def test_phasor_of_uneven_samples():
    t = np.sort(np.concatenate([np.linspace(0, 20 * PERIOD, 2001),
                                np.random.default_rng(7).uniform(0, 20 * PERIOD, 500)]))
    y = 0.2 + 1.5 * np.cos(2 * math.pi * FREQ * t + 0.3) + 0.4 * np.sin(4 * math.pi * FREQ * t)
    a = rf.phasor(t, y, FREQ, 3 * PERIOD, 10)
    assert abs(a) == pytest.approx(1.5, rel=2e-3)
    assert np.angle(a) == pytest.approx(0.3, abs=5e-3)


def test_window_must_hold_whole_cycles():
    t = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(rf.MeasureError):
        rf.phasor(t, np.sin(2 * math.pi * FREQ * t), FREQ, 0, 2.5)


def test_window_outside_waveform():
    t = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(rf.MeasureError):
        rf.phasor(t, np.sin(2 * math.pi * FREQ * t), FREQ, 5 * PERIOD, 8)


def test_pae_sign_and_scale():
    assert rf.pae(20e-3, 2e-3, 60e-3) == pytest.approx(30.0)
    assert rf.pae(2e-3, 20e-3, 60e-3) < 0
    with pytest.raises(rf.MeasureError):
        rf.pae(20e-3, 2e-3, 0.0)


def test_power_sign_follows_flow():
    t = np.linspace(0, 10 * PERIOD, 4001)
    v = np.sin(2 * math.pi * FREQ * t)
    assert rf.power_into(t, v, v / 50, FREQ, 0, 10) == pytest.approx(0.01, rel=1e-3)
    assert rf.power_into(t, v, -v / 50, FREQ, 0, 10) == pytest.approx(-0.01, rel=1e-3)
