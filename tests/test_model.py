import math
import subprocess
from dataclasses import astuple, replace

import numpy as np
import pytest

from glostack import deck, model, raw, rf

LEVELS = [-20, -15, -10] + list(range(-8, 6))

KNOWN = model.Params(gain_db=20.0, expansion_db=2.0, expansion_v=0.06, limit_v=1.6,
                     sharpness=2.5, iq_vdd=6.6e-3, vdd_per_v=5e-3, vdd_per_v2=1e-3,
                     iq_vps=6e-3, vps_per_v=15e-3, vps_per_v2=2e-3, vps_per_v4=-0.2e-3)
QUIESCENT = (KNOWN.iq_vdd, KNOWN.iq_vps)


def clipper_fundamental(amplitude, limit):
    if amplitude <= limit:
        return amplitude
    ratio = limit / amplitude
    return 2 * amplitude / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))


def synthetic(params, levels=LEVELS):
    p_out = [1e-3 * 10 ** (model.output_dbm(params, level) / 10) for level in levels]
    peaks = [model.input_peak(level) for level in levels]
    i_vdd = [model.cycle_mean(lambda x: model.rail_currents(params, x)[0], p) for p in peaks]
    i_vps = [model.cycle_mean(lambda x: model.rail_currents(params, x)[1], p) for p in peaks]
    return p_out, i_vdd, i_vps


# describing function

@pytest.mark.parametrize("amplitude", [0.5, 1.0, 2.0, 5.0])
def test_hard_clipper_fundamental(amplitude):
    def clip(x):
        return np.clip(x, -1.0, 1.0)
    found = model.fundamental(clip, amplitude, points=8192)
    assert found == pytest.approx(clipper_fundamental(amplitude, 1.0), rel=2e-4)


def test_cycle_means_of_magnitude_and_square():
    assert model.cycle_mean(np.abs, 0.3) == pytest.approx(2 * 0.3 / math.pi, rel=1e-4)
    assert model.cycle_mean(lambda x: x * x, 0.3) == pytest.approx(0.045, rel=1e-6)


def test_input_peak_of_matched_source():
    # 0 dBm into 50 ohm is 0.316 V peak
    assert model.input_peak(0) == pytest.approx(math.sqrt(0.1), rel=1e-9)


# equations

def test_output_small_signal_and_limit():
    plain = model.Params(gain_db=20.0, expansion_db=0.0, expansion_v=0.05, limit_v=1.5,
                         sharpness=1.0)
    assert model.output(plain, 1e-5) / 1e-5 == pytest.approx(10.0, rel=1e-6)
    assert model.output(plain, -1e-5) == pytest.approx(-1e-4, rel=1e-6)
    assert model.output(plain, 0.15) == pytest.approx(1.5 / math.sqrt(2), rel=1e-9)
    assert model.output(plain, 100.0) == pytest.approx(1.5, rel=1e-4)


def test_expansion_raises_the_gain_by_its_figure():
    expanding = model.Params(gain_db=20.0, expansion_db=2.0, expansion_v=0.05, limit_v=1e3,
                             sharpness=2.0)
    low = model.output(expanding, 1e-4) / 1e-4
    high = model.output(expanding, 1.0) / 1.0
    assert 20 * math.log10(high / low) == pytest.approx(2.0, abs=1e-3)


def test_rail_currents_follow_their_swings():
    i_vdd, i_vps = model.rail_currents(KNOWN, np.array([0.0, 0.2, -0.2]))
    assert i_vdd[0] == pytest.approx(6.6e-3)
    assert i_vps[0] == pytest.approx(6e-3)
    assert i_vdd[1] == pytest.approx(i_vdd[2]) and i_vdd[1] > i_vdd[0]
    assert i_vps[1] == pytest.approx(i_vps[2]) and i_vps[1] > i_vps[0]


def test_figures_round_trip():
    figures = KNOWN.figures()
    assert figures["expansion_mv"] == pytest.approx(60.0)
    assert figures["iq_vps_ma"] == pytest.approx(6.0)
    assert astuple(model.Params.from_figures(figures)) == pytest.approx(astuple(KNOWN))
    del figures["limit_v"]
    with pytest.raises(rf.MeasureError):
        model.Params.from_figures(figures)


# fit

def test_fit_recovers_known_parameters():
    found = model.fit(LEVELS, *synthetic(KNOWN), QUIESCENT)
    assert found.gain_db == pytest.approx(KNOWN.gain_db, abs=0.1)
    assert found.limit_v == pytest.approx(KNOWN.limit_v, rel=0.01)
    assert found.sharpness == pytest.approx(KNOWN.sharpness, rel=0.05)
    for level in LEVELS:
        assert model.output_dbm(found, level) == pytest.approx(model.output_dbm(KNOWN, level),
                                                               abs=0.02)
    assert found.iq_vdd == KNOWN.iq_vdd
    assert found.vdd_per_v == pytest.approx(KNOWN.vdd_per_v, rel=0.05)
    assert found.vps_per_v == pytest.approx(KNOWN.vps_per_v, rel=0.1)
    peaks = [model.input_peak(level) for level in LEVELS]
    for which in (0, 1):
        for peak in peaks:
            assert model.cycle_mean(lambda x: model.rail_currents(found, x)[which], peak) \
                == pytest.approx(model.cycle_mean(lambda x: model.rail_currents(KNOWN, x)[which],
                                                  peak), rel=0.005)


def test_fit_follows_a_lower_gain():
    lower = replace(KNOWN, gain_db=14.0, limit_v=1.2)
    found = model.fit(LEVELS, *synthetic(lower), QUIESCENT)
    assert found.gain_db == pytest.approx(14.0, abs=0.1)
    assert found.limit_v == pytest.approx(1.2, rel=0.01)


def test_fit_refuses_a_short_sweep():
    p_out, i_vdd, i_vps = synthetic(KNOWN, LEVELS[:5])
    with pytest.raises(rf.MeasureError):
        model.fit(LEVELS[:5], p_out, i_vdd, i_vps, QUIESCENT)


@pytest.mark.parametrize("garble", ["length", "nan", "negative", "order", "current",
                                    "quiescent"])
def test_fit_refuses_garbled_sweeps(garble):
    levels = list(LEVELS)
    quiescent = QUIESCENT
    p_out, i_vdd, i_vps = (list(c) for c in synthetic(KNOWN))
    if garble == "length":
        p_out = p_out[:-1]
    elif garble == "nan":
        p_out[4] = float("nan")
    elif garble == "negative":
        p_out[2] = -p_out[2]
    elif garble == "order":
        levels[3], levels[4] = levels[4], levels[3]
    elif garble == "current":
        i_vps[6] = 0.0
    else:
        quiescent = (KNOWN.iq_vdd, -KNOWN.iq_vps)
    with pytest.raises(rf.MeasureError):
        model.fit(levels, p_out, i_vdd, i_vps, quiescent)


def test_fit_refuses_what_no_curve_follows():
    p_out, i_vdd, i_vps = synthetic(KNOWN)
    p_out[8] *= 10.0
    with pytest.raises(rf.MeasureError):
        model.fit(LEVELS, p_out, i_vdd, i_vps, QUIESCENT)


# the compiled source against its equations here

def test_compiled_model_matches_its_equations(tmp_path):
    osdi = tmp_path / "glostack_pa.osdi"
    subprocess.run(["openvaf", "-o", str(osdi), str(model.SOURCE)], check=True,
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = "\n".join([
        "* glostack_pa against its equations",
        KNOWN.card("pa_model"),
        "npa rf_in rf_out vdd vps 0 pa_model",
        "vvdd vdd 0 dc 1.8",
        "vvps vps 0 dc 3.0",
        "vin rf_in 0 dc 0",
        # the default reltol leaves about 0.1% on a converged nonlinear output
        ".options reltol=1e-7 vntol=1e-12 abstol=1e-15",
        "rload rf_out 0 50",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set filetype=binary",
        "dc vin -1 1 0.01",
        "write sweep.raw v(rf_in) v(rf_out) i(vvdd) i(vvps)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert result.returncode == 0, result.stdout
    plot = raw.read_plot(tmp_path / "sweep.raw", "dc")
    x = plot["v(rf_in)"]
    assert x.size == 201
    np.testing.assert_allclose(plot["v(rf_out)"], model.output(KNOWN, x), rtol=1e-6, atol=1e-9)
    i_vdd, i_vps = model.rail_currents(KNOWN, x)
    np.testing.assert_allclose(-plot["i(vvdd)"], i_vdd, rtol=1e-6)
    np.testing.assert_allclose(-plot["i(vvps)"], i_vps, rtol=1e-6)
    assert deck.R_LOAD == model.R_OUT
