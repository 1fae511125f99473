import numpy as np
import pytest

from glostack import rf


def test_op1db_of_a_known_curve():
    p_in = np.arange(-20.0, 6.0, 1.0)
    # gain 25 dB, falling by 0.25 dB per dB of drive from 0 dBm on
    gain = 25.0 - np.clip(p_in, 0, None) * 0.25
    p_out = p_in + gain
    gain_ss, op1db = rf.compression(p_in, p_out)
    assert gain_ss == pytest.approx(25.0)
    # 1 dB down at 4 dBm in, 28 dBm out
    assert op1db == pytest.approx(28.0, abs=1e-6)


def class_ab_gain(p_in):
    return 20.0 + 1.0 * np.exp(-((p_in + 5) / 3) ** 2) - np.clip(p_in + 2, 0, None) * 0.5


def test_expansion_before_compression():
    p_in = np.arange(-20.0, 6.0, 1.0)
    gain_ss, op1db = rf.compression(p_in, p_in + class_ab_gain(p_in))
    assert gain_ss == pytest.approx(20.0, abs=1e-3)
    fine = np.linspace(-3, 3, 60001)
    crossing = fine[np.argmin(np.abs(class_ab_gain(fine) - 19.0))]
    assert op1db == pytest.approx(crossing + 19.0, abs=0.05)


def test_never_compressed():
    p_in = np.arange(-20.0, 0.0, 1.0)
    assert rf.compression(p_in, p_in + 20.0)[1] is None


def test_sweep_must_rise():
    with pytest.raises(rf.MeasureError):
        rf.compression([0, -1, -2, -3, -4, -5], [20, 19, 18, 17, 16, 15])


def test_rollett_of_a_matched_attenuator():
    a = 10 ** (-3 / 20)
    k, delta = rf.rollett([0], [a], [a], [0])
    assert k[0] == pytest.approx((1 + a ** 4) / (2 * a * a))
    assert delta[0] == pytest.approx(a * a)


def test_rollett_needs_feedback_path():
    with pytest.raises(rf.MeasureError):
        rf.rollett([0.1], [0], [3], [0.1])
