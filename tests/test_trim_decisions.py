import math

import numpy as np
import pytest

from glostack import deck, raw, trim

STEP_US = 0.005
LSB_V = 0.02
VB_PER_CODE = 1e-3
S2_PER_CODE = 0.5e-3
# 2.5% of a step left 1.5 us after it
TAU_US = 1.5 / math.log(40)


def settle(t, changes, level, start=0.0):
    """First-order approach to level(value) after each (time, value) change."""
    wave = np.empty_like(t)
    value = start
    for k, (when, target) in enumerate(changes):
        end = changes[k + 1][0] if k + 1 < len(changes) else math.inf
        inside = (t >= when) & (t < end)
        wave[inside] = level(target) + (value - level(target)) * np.exp(-(t[inside] - when) / TAU_US)
        value = level(target) + (value - level(target)) * math.exp(-(end - when) / TAU_US) \
            if end < math.inf else value
    return wave


def die(trip_code=21.4, offset_lsb=0.0, delays=None, ramps=None, vdd=1.8):
    """A die's trim waveforms around a controller that samples cmp two edges after each trial.

    rep_d - s2 falls by LSB_V a code and crosses zero at trip_code; the
    comparator trips offset_lsb from zero. delays sets cmp's delay after the
    trial code for some (search, code), ramps its rise time (default 20 ns).
    """
    delays, ramps = delays or {}, ramps or {}
    searches = trim.timeline(2)
    t = np.arange(0.0, searches[-1].stop_us + 0.1, STEP_US)

    def overdrive(value):
        return LSB_V * (trip_code - value)

    codes = [(0.0, 16)]
    cmp_moves = [(0.0, 0.0, 0.0)]

    def cmp_at(when):
        level = 0.0
        for start, rise, target in cmp_moves:
            if when >= start + rise:
                level = target
            elif when > start:
                level = level + (target - level) * (when - start) / rise
        return level

    for index, search in enumerate(searches):
        kept = 0
        for step in range(5):
            bit = 16 >> step
            trial = kept | bit
            out = search.edge_us + 4 * step
            if trial != codes[-1][1]:
                codes.append((out + 0.001, trial))
            high = overdrive(trial) > offset_lsb * LSB_V
            cmp_moves.append((out + delays.get((index, trial), 0.3),
                              ramps.get((index, trial), 0.02), vdd if high else 0.0))
            if cmp_at(out + 2.001) > 0.9:
                kept = trial
        if kept != codes[-1][1]:
            codes.append((search.done_us + 0.001, kept))
        cmp_moves.append((search.done_us + 0.3, 0.02, 0.0))

    code_wave = np.zeros(t.size, dtype=int)
    for when, value in codes:
        code_wave[t >= when] = value
    cmp = np.array([cmp_at(when) for when in t])
    data = {"time": t * 1e-6,
            "v(xdut.vb_ps)": settle(t, codes, lambda c: 0.75 + VB_PER_CODE * c),
            "v(xdut.s2)": settle(t, codes, lambda c: 0.6 + S2_PER_CODE * c),
            "v(cmp)": cmp}
    data["v(xdut.rep_d)"] = data["v(xdut.s2)"] + settle(t, codes, overdrive)
    for k in range(5):
        data[f"v(sar{k})"] = 1.8 * ((code_wave >> k) & 1)
    return raw.Plot("transient analysis", False, data), searches


def judged(**kwargs):
    plot, searches = die(**kwargs)
    return trim.judge(plot, searches, 1.8)


def trial(result, search, code):
    found = [item for item in result.trials if item.search == search and item.code == code]
    assert len(found) == 1
    return found[0]


def test_known_die():
    result = judged()
    assert [item.code for item in result.trials] == [16, 24, 20, 22, 21] * 2
    assert [item.kept for item in result.trials] == [True, False, True, False, True] * 2
    assert result.decision_flips == 0
    assert result.mid_level == 0
    assert result.offset_lsb == 0
    assert trial(result, 0, 21).lsb_v == pytest.approx(LSB_V, rel=1e-3)
    assert trial(result, 0, 21).overdrive_lsb == pytest.approx(0.4, abs=1e-3)
    assert trial(result, 1, 22).overdrive_lsb == pytest.approx(-0.6, abs=1e-3)
    # trials near the trip follow steps of 1 and 2 codes, the far ones 8
    assert result.settle_lsb == pytest.approx(2 * 0.025, rel=0.05)
    assert result.settle_all_lsb == pytest.approx(8 * 0.025, rel=0.05)


def test_cmp_after_the_sampling_edge_flips_a_decision():
    result = judged(delays={(0, 21): 2.3})
    assert not trial(result, 0, 21).kept
    assert result.decision_flips == 1
    # cmp still wrong 1.5 us after the change counts the trial's own 0.4 LSB
    assert result.settle_lsb == pytest.approx(0.4, rel=0.01)


def test_cmp_between_the_check_and_the_sampling_edge_decides_right():
    result = judged(delays={(1, 22): 1.7})
    assert result.decision_flips == 0
    assert result.settle_lsb == pytest.approx(0.6, rel=0.01)


def test_cmp_between_the_logic_thresholds_at_the_edge():
    result = judged(delays={(1, 21): 1.9}, ramps={(1, 21): 0.3})
    assert result.mid_level == 1


def test_comparator_offset_moves_the_trip():
    # the comparator trips 0.3 LSB below zero, so trial 21 at -0.2 LSB is kept
    result = judged(trip_code=20.8, offset_lsb=-0.3)
    assert trial(result, 0, 21).kept
    assert result.decision_flips == 0
    assert result.offset_lsb == pytest.approx(0.2, rel=0.01)
    assert trial(result, 0, 22).overdrive_lsb == pytest.approx(-1.0, abs=1e-3)


def test_swapped_comparator_input_fails():
    plot, searches = die()
    plot.data["v(xdut.rep_d)"], plot.data["v(xdut.s2)"] = (plot.data["v(xdut.s2)"],
                                                           plot.data["v(xdut.rep_d)"])
    with pytest.raises(deck.SimError):
        trim.judge(plot, searches, 1.8)


def test_code_that_is_not_the_trial_fails():
    plot, searches = die()
    plot.data["v(sar0)"] = np.zeros_like(plot.data["v(sar0)"])
    with pytest.raises(deck.SimError):
        trim.judge(plot, searches, 1.8)


def test_missing_wave_fails():
    plot, searches = die()
    del plot.data["v(xdut.rep_d)"]
    with pytest.raises(raw.RawError):
        trim.judge(plot, searches, 1.8)


def test_garbled_wave_fails():
    plot, searches = die()
    plot.data["v(cmp)"][100] = np.nan
    with pytest.raises(deck.SimError):
        trim.judge(plot, searches, 1.8)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        trim.settling(tmp_path / "trim.raw", trim.timeline(2), 1.8)
