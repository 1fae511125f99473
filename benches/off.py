"""The off state: rail currents and static device voltages with en low, both power-up
orders, and the peak device voltages in the microseconds after en falls."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, raw, trim  # noqa: E402

MID_CODE = 16
RAMP = "1u"
# Each state is held long enough for the off-state divider to charge the stack's
# nodes, and read over the last two windows, which must agree.
HOLD_US = 60.0
WINDOW_US = 5.0
CURRENT_AGREE = 0.02
CURRENT_FLOOR_UA = 0.01
VOLTAGE_AGREE = 0.005

# Nodes by where they live: top-level pins, glostack nets and pa_stack's own nets.
PORTS = {"vps", "vss", "vss_ps"}
TOP_NETS = {"s2", "s3", "s4", "d4", "g2", "g3", "g4", "ladder_en"}

# drain, gate and source of every stacked device, ladder switch, the foot's delay device
# and the head switch's drive devices
DEVICES = {
    "M1": ("s2", "g1i", "vss_ps"),
    "M2": ("s3", "g2", "s2"),
    "M3": ("s4", "g3", "s3"),
    "M4": ("d4", "g4", "s4"),
    "MF": ("foot", "fg", "vss"),
    "MFP": ("ladder_en", "ladder_en", "fg"),
    "MH": ("head", "hg", "vps"),
    "MN2": ("y", "q4", "x"),
    "MN3": ("xm", "q3", "xn"),
    "MN1": ("xn", "ladder_en", "vss"),
}


def vector(node):
    if node in PORTS:
        return f"v({node})"
    if node in TOP_NETS:
        return f"v(xdut.{node})"
    return f"v(xdut.xstk.{node})"


NODES = sorted({node for terminals in DEVICES.values() for node in terminals})
SAVED = " ".join([vector(node) for node in NODES] + ["i(vvdd)", "i(vvps)"])


def transient(conditions, name, vdd_start, vps_start, stop_us):
    body = "\n".join([deck.supplies(conditions.vdd, conditions.vps, ramp=RAMP, en="dc 0",
                                    vdd_start=vdd_start, vps_start=vps_start),
                      deck.rf_ports(), deck.held_code(MID_CODE), deck.no_trim_pins()])
    control = f"save {SAVED}\ntran 20n {stop_us:g}u 0 100n\nwrite {name}.raw {SAVED}"
    deck.run(conditions, name, deck.build(conditions, f"glostack {name} at {conditions.name}",
                                          body, control))
    return raw.read_plot(conditions.folder / f"{name}.raw", "transient")


def mean(plot, key, start_us, stop_us):
    t = plot["time"]
    inside = (t >= start_us * 1e-6) & (t <= stop_us * 1e-6)
    if inside.sum() < 10:
        raise deck.SimError(f"only {inside.sum()} points from {start_us:g} to {stop_us:g} us")
    return float(np.trapezoid(plot[key][inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def across(level):
    """Each device's |Vds|, |Vgd|, |Vgs| from its terminals' levels, numbers or arrays."""
    return {device: (np.abs(level[d] - level[s]), np.abs(level[g] - level[d]), np.abs(level[g] - level[s]))
            for device, (d, g, s) in DEVICES.items()}


def state(plot, stop_us):
    """Rail currents in uA and each device's |Vds|, |Vgd|, |Vgs| over the two last windows."""
    windows = [(stop_us - 2 * WINDOW_US, stop_us - WINDOW_US), (stop_us - WINDOW_US, stop_us)]
    readings = []
    for start, stop in windows:
        level = {node: mean(plot, vector(node), start, stop) for node in NODES}
        currents = {rail: -1e6 * mean(plot, f"i(v{rail})", start, stop) for rail in ("vdd", "vps")}
        readings.append((currents, across(level)))
    return readings


def settled(readings, what):
    (currents_a, stress_a), (currents_b, stress_b) = readings
    for rail in currents_a:
        a, b = currents_a[rail], currents_b[rail]
        if abs(a - b) > max(CURRENT_AGREE * abs(b), CURRENT_FLOOR_UA):
            raise deck.SimError(f"{what}: {rail} current still moves, {a:.4f} then {b:.4f} uA")
    for device in stress_a:
        for a, b in zip(stress_a[device], stress_b[device]):
            if abs(a - b) > VOLTAGE_AGREE:
                raise deck.SimError(f"{what}: {device} still moves, {a:.4f} then {b:.4f} V")
    return readings[1]


# The falling edge: both supplies ramp up together with en, the die holds its own
# final-test code, and en falls with no RF once the bias has settled. Peaks are read
# point by point over the first microseconds after the edge, when the ladder's two
# ends open and the stack's nodes move to their off levels.
EDGE_RAMP = "5u"
EDGE_FALL_US = 20.0
EDGE_WINDOW_US = 5.0
EDGE_STEP = "10n"
# The trapezoidal rule rang from point to point on ladder_en's sub-nanosecond fall, to
# -0.1 V for 0.4 ns, and the peaks read that as a device voltage. The second-order Gear
# rule damps that ringing; this deck judges peaks, not stability.
EDGE_METHOD = ".option method=gear"
# the stack must be on before the edge, or the edge shows nothing
EDGE_ON_MA = 1.0
STACK_CURRENT = f"i({deck.DRAIN_PROBE})"


def edge(conditions, code):
    """Peak |Vds|, |Vgd|, |Vgs| of each device after en falls, and the stack current before."""
    fall = EDGE_FALL_US
    stop = fall + EDGE_WINDOW_US
    en = f"pwl(0 0 {EDGE_RAMP} {conditions.vdd:g} {fall:g}u {conditions.vdd:g} {fall + 0.001:g}u 0)"
    body = "\n".join([deck.supplies(conditions.vdd, conditions.vps, ramp=EDGE_RAMP, en=en),
                      deck.rf_ports(), deck.held_code(code), deck.no_trim_pins(),
                      EDGE_METHOD])
    saved = f"{SAVED} {STACK_CURRENT}"
    control = f"save {saved}\ntran 2n {stop:g}u 0 {EDGE_STEP}\nwrite off_edge.raw {saved}"
    deck.run(conditions, "off_edge", deck.build(conditions, f"glostack off_edge at {conditions.name}",
                                                body, control))
    plot = raw.read_plot(conditions.folder / "off_edge.raw", "transient")
    on_ma = -1e3 * mean(plot, STACK_CURRENT, fall - 2.0, fall)
    if on_ma < EDGE_ON_MA:
        raise deck.SimError(f"off_edge: the stack holds only {on_ma:.3f} mA before en falls")
    t = plot["time"]
    after = (t >= fall * 1e-6) & (t <= stop * 1e-6)
    if after.sum() < 100:
        raise deck.SimError(f"off_edge: only {after.sum()} points after the edge")
    stress = across({node: plot[vector(node)][after] for node in NODES})
    peaks = {device: max(float(np.max(v)) for v in voltages) for device, voltages in stress.items()}
    return peaks, on_ma


def body(conditions):
    final = trim.final_test_code(conditions)
    peaks, on_ma = edge(conditions, final.code)
    worst = max(peaks, key=peaks.get)
    bench.figure("edge_code", final.code)
    bench.figure("edge_iq_ma", on_ma)
    for device, peak in peaks.items():
        bench.figure(f"edge_{device.lower()}_v", peak)
    print(f"# en falling: largest voltage on {worst}")
    bench.figure("edge_stress_v", peaks[worst])

    late = 5.0
    vdd_first = transient(conditions, "off_vdd_first", None, late, late + HOLD_US)
    vps_first = transient(conditions, "off_vps_first", HOLD_US, None, 2 * HOLD_US)

    states = {
        "vdd_first": settled(state(vdd_first, late + HOLD_US), "vdd before vps"),
        "vps_alone": settled(state(vps_first, HOLD_US), "vps alone"),
        "vps_first": settled(state(vps_first, 2 * HOLD_US), "vps before vdd"),
    }

    for name, (currents, stress) in states.items():
        worst = max(stress, key=lambda device: max(stress[device]))
        bench.figure(f"idd_{name}_ua", currents["vdd"])
        bench.figure(f"ips_{name}_ua", currents["vps"])
        bench.figure(f"stress_{name}_v", max(stress[worst]))
        print(f"# {name}: largest static voltage on {worst}")

    # vdd is absent in the vps-alone state, so only vps's current counts there
    bench.figure("idd_off_ua", max(states[name][0]["vdd"] for name in ("vdd_first", "vps_first")))
    bench.figure("ips_off_ua", max(currents["vps"] for currents, _ in states.values()))
    bench.figure("off_stress_v", max(max(max(v) for v in stress.values())
                                     for _, stress in states.values()))


if __name__ == "__main__":
    bench.main(body)
