"""Power, efficiency, compression and stability from simulated waveforms."""

import numpy as np

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    """A measurement whose input cannot give a figure."""


def _window(t, t_start, t_stop):
    if t_stop <= t_start:
        raise MeasureError(f"empty window {t_start:g} to {t_stop:g} s")
    # a stop time printed to the simulator loses its last digits
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside "
                           f"the waveform ({t[0]:g} to {t[-1]:g} s)")
    t_start, t_stop = max(t_start, t[0]), min(t_stop, t[-1])
    inside = (t > t_start) & (t < t_stop)
    return np.concatenate(([t_start], t[inside], [t_stop]))


def _on_grid(t, y, grid):
    return np.interp(grid, t, y)


def phasor(t, y, freq, t_start, cycles):
    """Complex amplitude of y at freq over whole cycles from t_start.

    The integral is taken on the simulator's own time points (trapezoid),
    so an uneven step needs no resampling.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"a window must hold whole cycles, not {cycles}")
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    t_stop = t_start + cycles / freq
    grid = _window(t, t_start, t_stop)
    values = _on_grid(t, y, grid)
    kernel = np.exp(-2j * np.pi * freq * grid)
    return 2.0 * _trapezoid(values * kernel, grid) / (t_stop - t_start)


def mean(t, y, t_start, t_stop):
    """Time average of y over a window."""
    t = np.asarray(t, dtype=float)
    grid = _window(t, t_start, t_stop)
    return _trapezoid(_on_grid(t, np.asarray(y, dtype=float), grid), grid) / (t_stop - t_start)


def power_into(t, v, i, freq, t_start, cycles):
    """Fundamental power flowing with current i into a port at voltage v."""
    v1 = phasor(t, v, freq, t_start, cycles)
    i1 = phasor(t, i, freq, t_start, cycles)
    return 0.5 * float(np.real(v1 * np.conj(i1)))


def power_in_load(t, v, resistance, freq, t_start, cycles):
    """Fundamental power in a resistor with voltage v across it."""
    v1 = phasor(t, v, freq, t_start, cycles)
    return abs(v1) ** 2 / (2.0 * resistance)


def loss_db(p_in, p_out):
    """Loss of a two-port in dB, from the power flowing into it and the power it delivers."""
    if p_in <= 0:
        raise MeasureError(f"power into the network is {p_in:g} W: the probe is missing "
                           "or turned round")
    if p_out <= 0:
        raise MeasureError(f"power out of the network is {p_out:g} W")
    return 10.0 * float(np.log10(p_in / p_out))


def swing_shares(t, nodes, freq, t_start, cycles):
    """Fundamental swing across each step of a chain of nodes, as a share of the whole.

    nodes runs from the bottom of the chain to its top; the whole is the swing from
    the first node to the last.
    """
    if len(nodes) < 3:
        raise MeasureError(f"a chain needs at least three nodes, not {len(nodes)}")
    whole = abs(phasor(t, np.asarray(nodes[-1]) - np.asarray(nodes[0]), freq, t_start, cycles))
    # below a microvolt the shares are rounding noise
    if not whole > 1e-6:
        raise MeasureError("the chain has no swing from end to end")
    return [abs(phasor(t, np.asarray(high) - np.asarray(low), freq, t_start, cycles)) / whole
            for low, high in zip(nodes[:-1], nodes[1:])]


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasureError("power must be positive to be given in dBm")
    return 10.0 * np.log10(watts / 1e-3)


def pae(p_out, p_in, p_dc):
    """Power-added efficiency, in percent, with p_dc the DC power of both rails."""
    if p_dc <= 0:
        raise MeasureError(f"DC power {p_dc:g} W is not positive")
    return 100.0 * (p_out - p_in) / p_dc


def compression(p_in_dbm, p_out_dbm, small_signal_points=3):
    """Small-signal gain and output 1 dB compression point of a power sweep.

    The gain reference is the mean gain of the lowest input steps. The
    compression point is interpolated where the gain first falls 1 dB below
    it, after the largest gain (a class-AB stage expands before it
    compresses). Returns (the low-level gain in dB, op1db_dbm or None).
    """
    p_in = np.asarray(p_in_dbm, dtype=float)
    p_out = np.asarray(p_out_dbm, dtype=float)
    if p_in.size != p_out.size or p_in.size < small_signal_points + 2:
        raise MeasureError("a sweep needs matching power lists with several steps")
    if np.any(np.diff(p_in) <= 0):
        raise MeasureError("input power must rise through the sweep")
    gain = p_out - p_in
    gain_ss = float(np.mean(gain[:small_signal_points]))
    drop = gain - (gain_ss - 1.0)
    start = int(np.argmax(gain))
    for k in range(max(start, 1), gain.size):
        if drop[k] <= 0 < drop[k - 1]:
            share = drop[k - 1] / (drop[k - 1] - drop[k])
            return gain_ss, float(p_out[k - 1] + share * (p_out[k] - p_out[k - 1]))
    return gain_ss, None


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| for arrays of two-port S-parameters."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    denominator = 2.0 * np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("S12*S21 is zero: K is undefined")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / denominator
    return k, np.abs(delta)


def harmonic_dbc(t, y, freq, t_start, cycles, order):
    """Level of the harmonic of this order of y relative to its fundamental, in dBc."""
    if order < 2 or int(order) != order:
        raise MeasureError(f"harmonic order {order} is not a whole number above 1")
    fundamental = abs(phasor(t, y, freq, t_start, cycles))
    harmonic = abs(phasor(t, y, order * freq, t_start, order * cycles))
    if fundamental == 0 or harmonic == 0:
        raise MeasureError("a harmonic level needs both tones present")
    return 20.0 * float(np.log10(harmonic / fundamental))


def largest_spur(t, y, freq, t_start, cycles, highest_harmonic=5):
    """Largest tone of y that is no harmonic of freq: (dBc, its frequency in Hz).

    The window holds whole cycles and is Hann-weighted, so its bins lie at
    freq / cycles and each harmonic (DC included) fills only its own bin and the
    two beside it. Those three bins are skipped; every other bin up to
    highest_harmonic * freq counts. A tone between bins reads at most 1.4 dB low.
    """
    if cycles < 4 or int(cycles) != cycles:
        raise MeasureError(f"a spur window needs at least 4 whole cycles, not {cycles}")
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasureError(f"time and values differ in shape: {t.shape} against {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("the waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise through the waveform")
    cycles = int(cycles)
    span = cycles / freq
    grid = _window(t, t_start, t_start + span)
    values = _on_grid(t, y, grid)
    phase = 2.0 * np.pi * (grid - t_start) / span
    weighted = values * (0.5 - 0.5 * np.cos(phase))

    bins = np.arange(highest_harmonic * cycles + 2)
    levels = np.empty(bins.size)
    for first in range(0, bins.size, 64):
        chunk = bins[first:first + 64]
        kernel = np.exp(-1j * np.outer(chunk, phase))
        levels[first:first + 64] = np.abs(_trapezoid(weighted * kernel, grid, axis=1))

    fundamental = levels[cycles]
    if fundamental == 0:
        raise MeasureError("the waveform has no fundamental")
    offset = np.minimum(bins % cycles, cycles - bins % cycles)
    candidates = np.flatnonzero(offset > 1)
    worst = candidates[np.argmax(levels[candidates])]
    return (20.0 * float(np.log10(levels[worst] / fundamental)),
            float(worst) * freq / cycles)


def forward_bias(anode, cathode):
    """Largest anode-to-cathode voltage of a junction, or 0 when it stays reverse biased."""
    anode = np.asarray(anode, dtype=float)
    cathode = np.asarray(cathode, dtype=float)
    if anode.shape != cathode.shape or anode.size == 0:
        raise MeasureError(f"anode and cathode waveforms differ: {anode.shape} "
                           f"against {cathode.shape}")
    if not (np.all(np.isfinite(anode)) and np.all(np.isfinite(cathode))):
        raise MeasureError("a junction waveform holds values that are not finite")
    return max(0.0, float(np.max(anode - cathode)))
