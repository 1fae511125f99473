"""RF transients at stepped input power, read over whole-cycle windows."""

import math
from dataclasses import dataclass

import numpy as np

from . import deck, raw, rf

PERIOD = 1.0 / deck.FREQ
STEPS_PER_CYCLE = 64
# At 64 points a cycle the whole amplifier's peak of M4's Vds, a spike about 10 ps
# wide at each falling edge of d4, read 19 mV low at ff_cold on the extracted core and
# 46 mV low on the schematic. 256 points leave about 7 mV on the schematic, so the
# overdrive bench reads its peaks at 256.
PEAK_STEPS_PER_CYCLE = 256

# power sweep levels, available from the 50 ohm source
SWEEP_LEVELS_DBM = [-20, -15, -10] + list(range(-8, 6))
# A level is 56 cycles: at ss the gate networks need about 40 to follow a 1 dB step,
# then two windows of 6 cycles must agree.
SWEEP_CYCLES = 56
SWEEP_WINDOW = 6

# a window is settled when the next one repeats it this closely
SETTLED_POUT_DB = 0.05
SETTLED_PDC_SHARE = 0.01
SETTLED_GATE_V = 0.005
IQ_NOMINAL = 6e-3

# device gates behind the bottom gate's series resistor, and the g1 pin
STACK_GATES = ("xdut.xstk.g1i", "xdut.g2", "xdut.g3", "xdut.g4")
G1 = "xdut.g1"
STACK_NODES = ("vss_ps", "xdut.s2", "xdut.s3", "xdut.s4", "xdut.d4")
DRAIN = "xdut.d4"
DRIVER_NODES = ("xdut.gd", "xdut.dd", "vss")
PORT_NODES = ("rf_src", "rf_in", "rf_out")
RAIL_CURRENTS = ("vvdd", "vvps")

# well junctions as (anode, cathode): p-well to deep n-well of devices 2 to 4 and
# of the ladder diodes, then each deep n-well to the substrate
WELL_JUNCTIONS = (
    ("xdut.s2", "xdut.w2"), ("xdut.s3", "xdut.w3"), ("xdut.s4", "xdut.w4"),
    ("xdut.a1", "xdut.g2"), ("xdut.a2", "xdut.g3"), ("xdut.a3", "xdut.g4"),
    ("vss_ps", "xdut.w2"), ("vss_ps", "xdut.w3"), ("vss_ps", "xdut.w4"),
    ("vss_ps", "xdut.g2"), ("vss_ps", "xdut.g3"), ("vss_ps", "xdut.g4"),
)

# what each transient writes
ALL_NODES = PORT_NODES + (G1,) + STACK_GATES + STACK_NODES + DRIVER_NODES \
    + tuple(node for pair in WELL_JUNCTIONS for node in pair)
SWEEP_NODES = PORT_NODES + STACK_GATES + STACK_NODES


# The RF transients at STEPS_PER_CYCLE run on KLU in place of Sparse 1.3. At every
# corner the sweep, overdrive and model benches gave the same figures to 3e-6 in 12
# to 17% less time. Finer decks, the overdrive's at PEAK_STEPS_PER_CYCLE, stay on
# Sparse 1.3: under KLU it stopped within its first 26 ps with "timestep too small"
# at four corners once the extracted stack's coupling moved by femtofarads, where the
# same deck at 64 steps a cycle ran. The trim decks stay on Sparse 1.3 too: under
# KLU a corner trim at ss_cold stopped the same way (Design failures, KLU aborts the
# open-itrim trim, and KLU aborts the overdrive deck's first steps).
KLU = ".option klu"
SPARSE = "* Sparse 1.3, ngspice's default solver"


def solver(steps_per_cycle):
    return KLU if steps_per_cycle <= STEPS_PER_CYCLE else SPARSE


def source_peak(p_avail_dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return math.sqrt(8.0 * deck.R_SOURCE * 1e-3 * 10 ** (p_avail_dbm / 10.0))


def duration(levels_dbm, cycles_per_level, quiet_cycles=0):
    return (quiet_cycles + len(levels_dbm) * cycles_per_level) * PERIOD


def stepped_ports(levels_dbm, cycles_per_level, quiet_cycles=0):
    """B-source sine whose amplitude steps at each level, ramped over a cycle.

    With quiet_cycles the source first stays off for that many cycles and then
    ramps up to the first level over one cycle, like a burst's leading edge.
    """
    if quiet_cycles < 0 or int(quiet_cycles) != quiet_cycles:
        raise deck.SimError(f"quiet cycles must be a whole number from 0, not {quiet_cycles}")
    onset = quiet_cycles * PERIOD
    if quiet_cycles:
        points = ["0", "0", f"{onset:.6e}", "0",
                  f"{onset + PERIOD:.6e}", f"{source_peak(levels_dbm[0]):.6g}"]
    else:
        points = ["0", f"{source_peak(levels_dbm[0]):.6g}"]
    for k in range(1, len(levels_dbm)):
        t_step = onset + k * cycles_per_level * PERIOD
        points += [f"{t_step:.6e}", f"{source_peak(levels_dbm[k - 1]):.6g}",
                   f"{t_step + PERIOD:.6e}", f"{source_peak(levels_dbm[k]):.6g}"]
    points += [f"{duration(levels_dbm, cycles_per_level, quiet_cycles):.6e}",
               f"{source_peak(levels_dbm[-1]):.6g}"]
    envelope = "pwl(time, " + ", ".join(points) + ")"
    return "\n".join([
        "* stepped 50 ohm source and load",
        f"brf rf_src 0 v = {envelope} * sin(2 * pi * {deck.FREQ:g} * time)",
        "rsrc rf_src rf_in 50",
        "rload rf_out 0 50",
    ])


def run(conditions, code, levels_dbm, cycles_per_level, name, nodes=ALL_NODES,
        currents=RAIL_CURRENTS, quiet_cycles=0, steps_per_cycle=STEPS_PER_CYCLE):
    """One transient over all levels after quiet_cycles with no RF, writing these
    node voltages and source currents.

    Returns the transient plot and the log.
    """
    stop = duration(levels_dbm, cycles_per_level, quiet_cycles)
    step = PERIOD / steps_per_cycle
    saved = " ".join([f"v({n})" for n in dict.fromkeys(nodes)]
                     + [f"i({source})" for source in dict.fromkeys(currents)])
    body = "\n".join([deck.mission(conditions, code,
                                    stepped_ports(levels_dbm, cycles_per_level, quiet_cycles)),
                       solver(steps_per_cycle)])
    # Only the written vectors are kept in memory: the whole netlist's would take
    # several hundred MB a run.
    control = f"""op
print i(vmps)
{deck.fingerprint_lines()}
save {saved}
tran {step:.10e} {stop:.10e} 0 {step:.10e}
write {name}.raw {saved}"""
    text = deck.build(conditions, f"glostack {name} at {conditions.name}", body, control)
    log = deck.run(conditions, name, text)
    iq = deck.measured(log, "i(vmps)")
    if not 0.5 * IQ_NOMINAL < iq < 1.5 * IQ_NOMINAL:
        raise deck.SimError(f"the operating point returns {1e3 * iq:.3f} mA on vss_ps: "
                            "the bias did not start")
    plot = raw.read_plot(conditions.folder / f"{name}.raw", "transient")
    return plot, log


@dataclass
class Window:
    p_out: float
    p_in: float
    p_dc: float
    gates: tuple
    i_vdd: float
    i_vps: float

    @property
    def pae(self):
        return rf.pae(self.p_out, self.p_in, self.p_dc)


def window(plot, conditions, first_cycle, cycles, gates=STACK_GATES):
    """Powers, rail currents and mean gate voltages over whole cycles from first_cycle.

    i_vdd and i_vps are the mean currents drawn from each rail.
    """
    t, t0, t1, _ = _span(plot, first_cycle, cycles)
    v_in = plot["v(rf_in)"]
    i_in = (plot["v(rf_src)"] - v_in) / deck.R_SOURCE
    i_vdd = -rf.mean(t, plot["i(vvdd)"], t0, t1)
    i_vps = -rf.mean(t, plot["i(vvps)"], t0, t1)
    return Window(p_out=rf.power_in_load(t, plot["v(rf_out)"], deck.R_LOAD,
                                         deck.FREQ, t0, cycles),
                  p_in=rf.power_into(t, v_in, i_in, deck.FREQ, t0, cycles),
                  p_dc=conditions.vdd * i_vdd + conditions.vps * i_vps,
                  gates=tuple(rf.mean(t, plot[f"v({g})"], t0, t1) for g in gates),
                  i_vdd=i_vdd, i_vps=i_vps)


def settled(first, second):
    """Reason why two successive windows differ too much, or None."""
    d_pout = abs(10 * math.log10(second.p_out / first.p_out))
    if d_pout > SETTLED_POUT_DB:
        return f"output power moved {d_pout:.3f} dB"
    d_pdc = abs(second.p_dc / first.p_dc - 1)
    if d_pdc > SETTLED_PDC_SHARE:
        return f"DC power moved {100 * d_pdc:.2f}%"
    d_gate = max((abs(a - b) for a, b in zip(first.gates, second.gates)), default=0.0)
    if d_gate > SETTLED_GATE_V:
        return f"a mean gate voltage moved {1e3 * d_gate:.1f} mV"
    return None


def read_levels(plot, conditions, levels_dbm, cycles_per_level=SWEEP_CYCLES,
                window_cycles=SWEEP_WINDOW, gates=STACK_GATES):
    """The last window of each level, once it repeats the window before it."""
    readings = []
    for k, level in enumerate(levels_dbm):
        last = (k + 1) * cycles_per_level
        first = window(plot, conditions, last - 2 * window_cycles, window_cycles, gates)
        second = window(plot, conditions, last - window_cycles, window_cycles, gates)
        moved = settled(first, second)
        if moved:
            raise rf.MeasureError(f"not settled at {level:g} dBm: {moved}")
        readings.append(second)
    return readings


def drain_power(plot, first_cycle, cycles):
    """Fundamental power flowing from the stack's drain into match_out, through the probe."""
    t, t0 = _span(plot, first_cycle, cycles)[:2]
    return rf.power_into(t, plot[f"v({DRAIN})"], plot[f"i({deck.DRAIN_PROBE})"],
                         deck.FREQ, t0, cycles)


def swing_shares(plot, first_cycle, cycles, nodes=STACK_NODES):
    """Each stacked device's fundamental Vds swing as a share of the top drain's, bottom first."""
    t, t0 = _span(plot, first_cycle, cycles)[:2]
    return rf.swing_shares(t, [plot[f"v({n})"] for n in nodes], deck.FREQ, t0, cycles)


def operating_vds(plot, nodes=STACK_NODES):
    """Each stacked device's Vds at the transient's first point, its operating point."""
    values = [float(plot[f"v({n})"][0]) for n in nodes]
    if not all(math.isfinite(v) for v in values):
        raise rf.MeasureError("the operating point holds a node voltage that is not finite")
    return [high - low for low, high in zip(values[:-1], values[1:])]


def quiescent(plot):
    """Currents drawn from vdd and vps at the transient's first point, its operating point."""
    return -float(plot["i(vvdd)"][0]), -float(plot["i(vvps)"][0])


def _span(plot, first_cycle, cycles):
    """Time points, bounds and mask of whole cycles from first_cycle."""
    t = plot["time"]
    t0 = first_cycle * PERIOD
    t1 = t0 + cycles * PERIOD
    return t, t0, t1, (t >= t0) & (t <= t1)


def swing_peak(plot, first_cycle, cycles, node):
    """Largest excursion of v(node) from its mean over whole cycles."""
    t, t0, t1, inside = _span(plot, first_cycle, cycles)
    values = plot[f"v({node})"]
    return float(np.max(np.abs(values[inside] - rf.mean(t, values, t0, t1))))


def peak_across(plot, first_cycle, cycles, high, low):
    """Largest |v(high) - v(low)| over whole cycles from first_cycle."""
    inside = _span(plot, first_cycle, cycles)[3]
    return float(np.max(np.abs(plot[f"v({high})"][inside] - plot[f"v({low})"][inside])))


def well_forward(plot, first_cycle, cycles):
    """Largest forward bias of any well junction over whole cycles, 0 when none conducts."""
    inside = _span(plot, first_cycle, cycles)[3]
    return max(rf.forward_bias(plot[f"v({anode})"][inside], plot[f"v({cathode})"][inside])
               for anode, cathode in WELL_JUNCTIONS)


def harmonics(plot, first_cycle, cycles, orders=(2, 3)):
    """Levels of the output harmonics against the fundamental, in dBc."""
    t, t0 = _span(plot, first_cycle, cycles)[:2]
    return [rf.harmonic_dbc(t, plot["v(rf_out)"], deck.FREQ, t0, cycles, order)
            for order in orders]


def output_spur(plot, first_cycle, cycles):
    """Largest output tone that is no harmonic of the carrier: (dBc, Hz)."""
    t, t0 = _span(plot, first_cycle, cycles)[:2]
    return rf.largest_spur(t, plot["v(rf_out)"], deck.FREQ, t0, cycles)


def stack_stress(plot, first_cycle, cycles, gates=STACK_GATES, nodes=STACK_NODES):
    """Largest peak Vds, Vgd or Vgs of the four stacked devices.

    nodes runs from the bottom source up to the top drain, gates from the
    bottom device up.
    """
    stress = 0.0
    for k, gate in enumerate(gates):
        source, drain = nodes[k], nodes[k + 1]
        for high, low in ((drain, source), (gate, drain), (gate, source)):
            stress = max(stress, peak_across(plot, first_cycle, cycles, high, low))
    return stress


def check_settled(plot, conditions, first_cycle, cycles, what, gates=STACK_GATES):
    """Raise unless the two halves of a window agree in power, DC power and gate means."""
    half = cycles // 2
    first = window(plot, conditions, first_cycle, half, gates)
    second = window(plot, conditions, first_cycle + half, half, gates)
    moved = settled(first, second)
    if moved:
        raise rf.MeasureError(f"not settled over {what}: {moved}")
