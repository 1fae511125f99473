"""The Verilog-A model of the whole amplifier: its equations, its fit and its deck."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize

from . import deck, drive, raw, rf

SOURCE = deck.ROOT / "model" / "glostack_pa.va"
OSDI = deck.ROOT / "build" / "model" / "glostack_pa.osdi"
MODULE = "glostack_pa"

# the model's own port resistances and the corners of its smooth |x|, as in the source
R_IN = 50.0
R_OUT = 50.0
INPUT_CORNER_V = 1e-3
OUTPUT_CORNER_V = 1e-2

POINTS_PER_CYCLE = 512
MIN_LEVELS = 6

# A fit whose output power misses the transistors' by more than this rms has failed.
FIT_RMS_DB = 0.5

# The sweep starts at -20 dBm, where the stage already expands, so it cannot tell
# the gain at zero input from an expansion that begins lower. We hold the
# expansion's midpoint at or above 1.5 times the lowest level's input peak, which
# takes the lowest level as nearly small-signal.
EXPANSION_ABOVE_LOWEST = 1.5

# figure name, parameter name, scale from the parameter's SI unit
FIGURES = (
    ("gain_db", "gain_db", 1.0),
    ("expansion_db", "expansion_db", 1.0),
    ("expansion_mv", "expansion_v", 1e3),
    ("limit_v", "limit_v", 1.0),
    ("sharpness", "sharpness", 1.0),
    ("iq_vdd_ma", "iq_vdd", 1e3),
    ("vdd_ma_per_v", "vdd_per_v", 1e3),
    ("vdd_ma_per_v2", "vdd_per_v2", 1e3),
    ("iq_vps_ma", "iq_vps", 1e3),
    ("vps_ma_per_v", "vps_per_v", 1e3),
    ("vps_ma_per_v2", "vps_per_v2", 1e3),
    ("vps_ma_per_v4", "vps_per_v4", 1e3),
)


@dataclass(frozen=True)
class Params:
    """Parameters of glostack_pa in SI units, named as in the Verilog-A source."""
    gain_db: float
    expansion_db: float
    expansion_v: float
    limit_v: float
    sharpness: float
    iq_vdd: float = 0.0
    vdd_per_v: float = 0.0
    vdd_per_v2: float = 0.0
    iq_vps: float = 0.0
    vps_per_v: float = 0.0
    vps_per_v2: float = 0.0
    vps_per_v4: float = 0.0

    def figures(self):
        return {figure: getattr(self, name) * scale for figure, name, scale in FIGURES}

    @classmethod
    def from_figures(cls, figures):
        missing = [figure for figure, _, _ in FIGURES if figure not in figures]
        if missing:
            raise rf.MeasureError("model figures missing: " + ", ".join(missing))
        return cls(**{name: float(figures[figure]) / scale for figure, name, scale in FIGURES})

    def card(self, name):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} {MODULE} {values}"


# equations of the Verilog-A source

def output(params, x):
    """Output voltage on a matched load for the instantaneous input x."""
    x = np.asarray(x, dtype=float)
    expansion = 10.0 ** (params.expansion_db / 20.0) - 1.0
    onset = x ** 4 / (x ** 4 + params.expansion_v ** 4)
    gain = 10.0 ** (params.gain_db / 20.0) * (1.0 + expansion * onset)
    linear = gain * x
    ratio = (linear / params.limit_v) ** 2 + 1e-24
    return linear / (1.0 + ratio ** params.sharpness) ** (0.5 / params.sharpness)


def magnitude(x, corner):
    """Smooth |x|: sqrt(x^2 + corner^2) - corner."""
    x = np.asarray(x, dtype=float)
    return np.sqrt(x * x + corner * corner) - corner


def stage_current(params, y):
    """Current drawn from vps at the instantaneous output y."""
    y = np.asarray(y, dtype=float)
    return (params.iq_vps + params.vps_per_v * magnitude(y, OUTPUT_CORNER_V)
            + params.vps_per_v2 * y ** 2 + params.vps_per_v4 * y ** 4)


def rail_currents(params, x):
    """Currents drawn from vdd and vps for the instantaneous input x."""
    x = np.asarray(x, dtype=float)
    i_vdd = params.iq_vdd + params.vdd_per_v * magnitude(x, INPUT_CORNER_V) + params.vdd_per_v2 * x * x
    return i_vdd, stage_current(params, output(params, x))


# describing function

def _cycle(amplitude, points):
    t = np.linspace(0.0, drive.PERIOD, points + 1)
    return t, amplitude * np.sin(2.0 * np.pi * deck.FREQ * t)


def fundamental(curve, amplitude, points=POINTS_PER_CYCLE):
    """Peak of the fundamental of curve(A sin wt), taken with the benches' DFT."""
    t, x = _cycle(amplitude, points)
    return abs(rf.phasor(t, curve(x), deck.FREQ, 0.0, 1))


def cycle_mean(curve, amplitude, points=POINTS_PER_CYCLE):
    """Mean of curve(A sin wt) over one cycle."""
    t, x = _cycle(amplitude, points)
    return float(rf.mean(t, curve(x), 0.0, drive.PERIOD))


def input_peak(level_dbm):
    """Peak at the model's rf_in for this available power from the 50 ohm source."""
    return drive.source_peak(level_dbm) * R_IN / (R_IN + deck.R_SOURCE)


def output_dbm(params, level_dbm):
    """Fundamental output power into 50 ohm by the describing function."""
    peak = fundamental(lambda x: output(params, x), input_peak(level_dbm))
    return float(rf.dbm(peak ** 2 / (2.0 * deck.R_LOAD)))


# fit

def _checked(levels_dbm, p_out, i_vdd, i_vps, quiescent):
    if len(quiescent) != 2 or not all(math.isfinite(i) and i > 0 for i in quiescent):
        raise rf.MeasureError(f"quiescent rail currents {quiescent} are not two positive values")
    columns = [np.asarray(c, dtype=float) for c in (levels_dbm, p_out, i_vdd, i_vps)]
    if any(c.ndim != 1 for c in columns) or len({c.size for c in columns}) != 1:
        raise rf.MeasureError("the sweep's levels, powers and currents differ in length")
    levels, power, vdd_current, vps_current = columns
    if levels.size < MIN_LEVELS:
        raise rf.MeasureError(f"a fit needs at least {MIN_LEVELS} levels, not {levels.size}")
    if not all(np.all(np.isfinite(c)) for c in columns):
        raise rf.MeasureError("the sweep holds values that are not finite")
    if np.any(np.diff(levels) <= 0):
        raise rf.MeasureError("input power must rise through the sweep")
    if np.any(power <= 0) or np.any(vdd_current <= 0) or np.any(vps_current <= 0):
        raise rf.MeasureError("output power and rail currents must be positive")
    return columns


def _curve(vector):
    gain_db, expansion_db, log_expansion_v, log_limit_v, sharpness = vector
    return Params(gain_db=gain_db, expansion_db=expansion_db, expansion_v=10.0 ** log_expansion_v,
                  limit_v=10.0 ** log_limit_v, sharpness=sharpness)


def _fit_curve(peaks, target_v):
    def residual(vector):
        params = _curve(vector)
        modelled = [fundamental(lambda x: output(params, x), peak) for peak in peaks]
        return 20.0 * np.log10(np.maximum(modelled, 1e-30) / target_v)

    # starts: gain from the lowest level, limit from the largest output
    gain_db = 20.0 * math.log10(target_v[0] / peaks[0])
    log_limit = math.log10(np.max(target_v))
    log_onset = math.log10(EXPANSION_ABOVE_LOWEST * peaks[0])
    lower = [gain_db - 20.0, 0.0, log_onset, log_limit - 1.0, 1.0]
    upper = [gain_db + 20.0, 12.0, log_onset + 1.5, log_limit + 1.0, 50.0]
    # Expansion and clip sharpness trade against each other. From the smaller starts
    # alone the ss_cold fit stopped on both bounds (12 dB of expansion, a hard clip),
    # 0.002 dB rms worse than the interior fit (8.2 dB) that the larger starts reach.
    best = None
    for expansion_db in (0.0, 2.0, 4.0, 8.0):
        for sharpness in (1.5, 3.0, 6.0, 20.0):
            start = [gain_db, expansion_db, log_onset + 0.1, log_limit, sharpness]
            result = optimize.least_squares(residual, start, bounds=(lower, upper),
                                            x_scale=[1.0, 1.0, 0.1, 0.1, 1.0])
            if result.success and np.all(np.isfinite(result.fun)) \
                    and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise rf.MeasureError("the output curve's fit did not converge from any start")
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > FIT_RMS_DB:
        raise rf.MeasureError(f"the output curve misses the transistors by {rms:.2f} dB rms")
    return _curve(best.x)


def _fit_rail(basis, current, what, lower):
    """Least squares of a rail's rise in cycle mean on its basis columns."""
    matrix = np.array(basis, dtype=float).T
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    result = optimize.lsq_linear(matrix / scale, current, bounds=(lower, np.inf))
    if not result.success:
        raise rf.MeasureError(f"the {what} current's fit failed: {result.message}")
    return result.x / scale


def fit(levels_dbm, p_out, i_vdd, i_vps, quiescent):
    """Model parameters whose describing function meets a transistor sweep.

    levels_dbm is the available input power of each level, p_out the fundamental
    output power in W, i_vdd and i_vps the mean rail currents in A, and quiescent
    the two rail currents with no drive.
    """
    levels, power, vdd_current, vps_current = _checked(levels_dbm, p_out, i_vdd, i_vps,
                                                       quiescent)
    iq_vdd, iq_vps = quiescent
    peaks = np.array([input_peak(level) for level in levels])
    curve = _fit_curve(peaks, np.sqrt(2.0 * deck.R_LOAD * power))

    # driver rail on the input
    input_magnitude = [cycle_mean(lambda x: magnitude(x, INPUT_CORNER_V), p) for p in peaks]
    input_square = [cycle_mean(lambda x: x * x, p) for p in peaks]
    vdd = _fit_rail([input_magnitude, input_square], vdd_current - iq_vdd, "vdd", [0.0, 0.0])

    # stage rail on the output
    # The stage's current stays flat in saturation while the model's output still
    # squares up, which the even terms take out. They may be negative because the
    # output never exceeds limit_v, and the current is checked up to there.
    def out(x):
        return output(curve, x)
    basis = [[cycle_mean(lambda x: magnitude(out(x), OUTPUT_CORNER_V), p) for p in peaks],
             [cycle_mean(lambda x: out(x) ** 2, p) for p in peaks],
             [cycle_mean(lambda x: out(x) ** 4, p) for p in peaks]]
    vps = _fit_rail(basis, vps_current - iq_vps, "vps", [0.0, -np.inf, -np.inf])

    params = Params(gain_db=curve.gain_db, expansion_db=curve.expansion_db,
                    expansion_v=curve.expansion_v, limit_v=curve.limit_v,
                    sharpness=curve.sharpness,
                    iq_vdd=iq_vdd, vdd_per_v=vdd[0], vdd_per_v2=vdd[1],
                    iq_vps=iq_vps, vps_per_v=vps[0], vps_per_v2=vps[1], vps_per_v4=vps[2])
    lowest = float(np.min(stage_current(params, np.linspace(0.0, params.limit_v, 1001))))
    if lowest <= 0:
        raise rf.MeasureError(f"the fitted vps current falls to {1e3 * lowest:.2f} mA")
    return params


# deck

def deck_text(conditions, params, levels_dbm, cycles_per_level, name):
    """The model alone between the stepped 50 ohm source and a 50 ohm load."""
    stop = drive.duration(levels_dbm, cycles_per_level)
    step = drive.PERIOD / drive.STEPS_PER_CYCLE
    return "\n".join([
        f"* glostack_pa model, {name} at {conditions.name}",
        params.card("pa_model"),
        "npa rf_in rf_out vdd vps 0 pa_model",
        "* supplies",
        f"vvdd vdd 0 dc {conditions.vdd:g}",
        f"vvps vps 0 dc {conditions.vps:g}",
        drive.stepped_ports(levels_dbm, cycles_per_level),
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step:.10e} {stop:.10e} 0 {step:.10e}",
        f"write {name}.raw v(rf_src) v(rf_in) v(rf_out) i(vvdd) i(vvps)",
        ".endc",
        ".end",
        "",
    ])


def require_compiled():
    if not OSDI.is_file():
        raise deck.SimError(f"{OSDI} is missing: run make model")


def simulate(conditions, params, levels_dbm, cycles_per_level, name="model"):
    """Run the compiled model over stepped levels; returns the transient plot."""
    require_compiled()
    deck.run(conditions, name, deck_text(conditions, params, levels_dbm, cycles_per_level, name))
    return raw.read_plot(conditions.folder / f"{name}.raw", "transient")
