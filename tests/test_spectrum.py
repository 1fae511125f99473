import math

import numpy as np
import pytest

from glostack import rf

FREQ = 2.4e9
PERIOD = 1 / FREQ
CYCLES = 40


def uneven_time(cycles, points_per_cycle=64, seed=3):
    """Time points with the uneven steps of a simulator, over cycles plus a margin."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.0, (cycles + 2) * points_per_cycle)
    return np.concatenate(([0.0], np.cumsum(steps))) * (cycles + 2) * PERIOD / steps.sum()


def tone(t, amplitude, freq, phase=0.0):
    return amplitude * np.sin(2 * math.pi * freq * t + phase)


# harmonics

def test_harmonic_levels():
    t = uneven_time(12)
    y = tone(t, 1.0, FREQ) + tone(t, 0.25, 2 * FREQ, 0.7) + tone(t, 0.05, 3 * FREQ, -1.1) + 0.4
    assert rf.harmonic_dbc(t, y, FREQ, PERIOD, 10, 2) == pytest.approx(-12.04, abs=0.05)
    assert rf.harmonic_dbc(t, y, FREQ, PERIOD, 10, 3) == pytest.approx(-26.02, abs=0.05)


def test_harmonic_needs_a_fundamental():
    t = uneven_time(12)
    with pytest.raises(rf.MeasureError):
        rf.harmonic_dbc(t, np.zeros_like(t), FREQ, PERIOD, 10, 2)
    with pytest.raises(rf.MeasureError):
        rf.harmonic_dbc(t, tone(t, 1.0, FREQ), FREQ, PERIOD, 10, 1)


# spurs

@pytest.mark.parametrize("spur_bin", [3, 37, 43, 101])
def test_spur_on_a_bin(spur_bin):
    t = uneven_time(CYCLES)
    f_spur = spur_bin * FREQ / CYCLES
    y = (tone(t, 1.0, FREQ) + tone(t, 0.3, 2 * FREQ, 0.4) + tone(t, 0.1, 3 * FREQ)
         + tone(t, 0.01, f_spur, 0.9) + 0.5)
    dbc, found = rf.largest_spur(t, y, FREQ, PERIOD / 2, CYCLES)
    assert dbc == pytest.approx(-40.0, abs=0.1)
    assert found == pytest.approx(f_spur)


def test_spur_between_bins_reads_at_most_1p4_db_low():
    t = uneven_time(CYCLES)
    f_spur = 10.5 * FREQ / CYCLES
    y = tone(t, 1.0, FREQ) + tone(t, 0.01, f_spur)
    dbc, _ = rf.largest_spur(t, y, FREQ, 0.0, CYCLES)
    assert -41.5 < dbc < -40.0


def test_clean_carrier_has_no_spur():
    # the floor comes from the trapezoid rule on uneven steps of up to 1/45 cycle
    t = uneven_time(CYCLES)
    y = tone(t, 1.0, FREQ) + tone(t, 0.2, 2 * FREQ) + 0.3
    dbc, _ = rf.largest_spur(t, y, FREQ, 0.0, CYCLES)
    assert dbc < -55


def test_garbled_spur_input():
    t = uneven_time(CYCLES)
    y = tone(t, 1.0, FREQ)
    with pytest.raises(rf.MeasureError):
        rf.largest_spur(t, y[:-5], FREQ, 0.0, CYCLES)
    with pytest.raises(rf.MeasureError):
        rf.largest_spur(t, np.where(t > 5 * PERIOD, np.nan, y), FREQ, 0.0, CYCLES)
    with pytest.raises(rf.MeasureError):
        rf.largest_spur(t, y, FREQ, 0.0, CYCLES + 5)
    with pytest.raises(rf.MeasureError):
        rf.largest_spur(t, y, FREQ, 0.0, 2.5)
    with pytest.raises(rf.MeasureError):
        rf.largest_spur(t, np.zeros_like(t), FREQ, 0.0, CYCLES)
    with pytest.raises(rf.MeasureError):
        rf.largest_spur(t[::-1], y, FREQ, 0.0, CYCLES)


# well junctions

def test_forward_bias():
    t = np.linspace(0, 4 * PERIOD, 257)
    swing = tone(t, 0.5, FREQ)
    assert rf.forward_bias(0.2 + swing, np.full_like(t, 0.4)) == pytest.approx(0.3, abs=1e-3)
    assert rf.forward_bias(np.zeros_like(t), 1.0 + 0.2 * swing) == 0.0
    assert rf.forward_bias(1.0 + 0.2 * swing, np.zeros_like(t)) == pytest.approx(1.1, abs=1e-3)


def test_garbled_junction_input():
    with pytest.raises(rf.MeasureError):
        rf.forward_bias(np.zeros(10), np.zeros(9))
    with pytest.raises(rf.MeasureError):
        rf.forward_bias([], [])
    with pytest.raises(rf.MeasureError):
        rf.forward_bias([0.0, np.nan], [0.0, 0.0])


@pytest.mark.parametrize("offset_mhz, low, high", [(60, -41.5, -40.0), (80, -40.1, -39.9),
                                                   (40, -46.2, -45.8), (10, -70.0, -60.0)])
def test_spur_near_a_harmonic(offset_mhz, low, high):
    # 60 cycles give 40 MHz bins, and the three bins at each harmonic are skipped
    cycles = 60
    t = uneven_time(cycles)
    for harmonic in (1, 2):
        f_spur = harmonic * FREQ + offset_mhz * 1e6
        y = tone(t, 1.0, FREQ) + tone(t, 0.2, 2 * FREQ) + tone(t, 0.01, f_spur, 0.3)
        dbc, _ = rf.largest_spur(t, y, FREQ, 0.0, cycles)
        assert low < dbc < high
