"""Bias start-up: from a supply ramp, and from en with the supplies already up."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, raw  # noqa: E402

MID_CODE = 16
BAND = 0.02
RAMP_US = 100.0
OBSERVE_US = 50.0
EN_RISE_US = 120.0
OFF_US = 2.0

# the four stacked devices' own current, negative into the stack
STACK_CURRENT = f"i({deck.DRAIN_PROBE})"


def wanted_current(conditions):
    """Stack current of the mid-scale code from an operating point with en high."""
    body = "\n".join([deck.supplies(conditions.vdd, conditions.vps, ramp=None),
                      deck.rf_ports(), deck.held_code(MID_CODE), deck.no_trim_pins()])
    log = deck.run(conditions, "startup_op",
                   deck.build(conditions, f"glostack start-up reference at {conditions.name}",
                              body, f"op\nprint {STACK_CURRENT}"))
    current = -deck.measured(log, STACK_CURRENT)
    if current < 1e-3:
        raise deck.SimError(f"the operating point holds only {1e3 * current:.3f} mA: "
                            "it did not find the wanted state")
    return current


def settle_time(t, current, target, start, stop):
    """Time after start until current stays within the band, or None."""
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], current[inside]
    outside = np.abs(values / target - 1) > BAND
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - start)


# the two branches of the reference, each with its own zero-current state
BRANCHES = {
    "ctat": "@m.xdut.xbias.xmfollow.msky130_fd_pr__nfet_01v8[id]",
    "ptat": "@m.xdut.xbias.xmptat_b.msky130_fd_pr__nfet_01v8[id]",
}


def transient(conditions, name, en, stop_us):
    body = "\n".join([deck.supplies(conditions.vdd, conditions.vps,
                                    ramp=f"{RAMP_US:g}u", en=en),
                      deck.rf_ports(), deck.held_code(MID_CODE), deck.no_trim_pins()])
    probes = " ".join(BRANCHES.values())
    control = (f"save {STACK_CURRENT} v(en) {probes}\ntran 20n {stop_us:g}u 0 50n\n"
               f"write {name}.raw {STACK_CURRENT} v(en) {probes}")
    deck.run(conditions, name, deck.build(conditions, f"glostack {name} at {conditions.name}",
                                          body, control))
    plot = raw.read_plot(conditions.folder / f"{name}.raw", "transient")
    branches = {key: float(plot[f"i({probe})"][-1]) for key, probe in BRANCHES.items()}
    return plot["time"], -plot[STACK_CURRENT], branches


def body(conditions):
    target = wanted_current(conditions)
    us = 1e-6

    t, i, after_ramp = transient(conditions, "startup_ramp", "vdd", RAMP_US + OBSERVE_US)
    settles = {"ramp": settle_time(t, i, target, RAMP_US * us, (RAMP_US + OBSERVE_US) * us)}

    on_again = EN_RISE_US + OBSERVE_US + OFF_US
    en = (f"pwl(0 0 {EN_RISE_US}u 0 {EN_RISE_US + 0.01}u {conditions.vdd:g} "
          f"{EN_RISE_US + OBSERVE_US}u {conditions.vdd:g} "
          f"{EN_RISE_US + OBSERVE_US + 0.01}u 0 {on_again}u 0 "
          f"{on_again + 0.01}u {conditions.vdd:g})")
    t, i, after_en = transient(conditions, "startup_en", en, on_again + OBSERVE_US)
    settles["en"] = settle_time(t, i, target, EN_RISE_US * us,
                                (EN_RISE_US + OBSERVE_US) * us)
    settles["en_again"] = settle_time(t, i, target, on_again * us,
                                      (on_again + OBSERVE_US) * us)

    bench.figure("iq_wanted_ma", target * 1e3)
    for key in BRANCHES:
        bench.figure(f"{key}_ua", 1e6 * min(after_ramp[key], after_en[key]))
    for case, value in settles.items():
        if value is not None:
            bench.figure(f"settle_{case}_us", value / us)
    failed = [case for case, value in settles.items() if value is None]
    if failed:
        print("the bias never settled after: " + ", ".join(failed), file=sys.stderr)
        return
    bench.figure("settle_us", max(settles.values()) / us)


if __name__ == "__main__":
    bench.main(body)
