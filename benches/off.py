"""The off state: rail currents and static device voltages with en low, both power-up orders."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, raw  # noqa: E402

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

# drain, gate and source of every stacked device, ladder switch and level-shift device
DEVICES = {
    "M1": ("s2", "g1i", "vss_ps"),
    "M2": ("s3", "g2", "s2"),
    "M3": ("s4", "g3", "s3"),
    "M4": ("d4", "g4", "s4"),
    "MF": ("foot", "ladder_en", "vss"),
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


def state(plot, stop_us):
    """Rail currents in uA and each device's |Vds|, |Vgd|, |Vgs| over the two last windows."""
    windows = [(stop_us - 2 * WINDOW_US, stop_us - WINDOW_US), (stop_us - WINDOW_US, stop_us)]
    readings = []
    for start, stop in windows:
        level = {node: mean(plot, vector(node), start, stop) for node in NODES}
        currents = {rail: -1e6 * mean(plot, f"i(v{rail})", start, stop) for rail in ("vdd", "vps")}
        stress = {}
        for device, (drain, gate, source) in DEVICES.items():
            d, g, s = level[drain], level[gate], level[source]
            stress[device] = (abs(d - s), abs(g - d), abs(g - s))
        readings.append((currents, stress))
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


def body(conditions):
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
