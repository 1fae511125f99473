"""The drawn stack alone at full drive: peak voltages of the four devices."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, drive, raw, rf  # noqa: E402

FULL_DRIVE_DBM = 5
CYCLES = 120
PEAK_CYCLES = 20

GATES = ("xstk.g1i", "g2", "g3", "g4")
NODES = ("vss_ps", "s2", "s3", "s4", "d4")

# The stack is driven as in the amplifier, through match_in, the driver and
# match_inter, and loaded by match_out. The two gate biases come from the bench:
# the bias generator's nominal currents into diode copies of its own devices.
STAGE = """* driver chain, the stack under test and its output match
xin rf_in gd vb_drv vss match_in
xdrv gd dd vss pa_driver
xint dd g1 vdd vss vss_ps match_inter
xstk g1 vb_ps d4 s2 s3 s4 g2 g3 g4 a1 a2 a3 w2 w3 w4 vps vss vss_ps pa_stack
xwells s2 s3 s4 w2 w3 w4 a1 a2 a3 g2 g3 g4 vss_ps pa_stack_wells
xout d4 rf_out vps vss_ps match_out

* bench bias
ibdrv vdd vb_drv 375u
xbdrv vb_drv vb_drv vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16
ibps vdd vb_ps 300u
xbps vb_ps vb_ps vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=6 mult=6 ad=1.4 as=2.9 pd=10.56 ps=21.16"""

BLOCKS = ("match_in", "pa_driver", "match_inter", "pa_stack_wells", "match_out")


def body(conditions):
    stop = drive.duration([FULL_DRIVE_DBM], CYCLES)
    step = drive.PERIOD / drive.STEPS_PER_CYCLE
    saved = " ".join(f"v({n})" for n in ("rf_out",) + GATES + NODES)
    includes = "\n".join(f".include {deck.ROOT / 'spice' / (name + '.spice')}"
                         for name in BLOCKS)
    text = deck.build(conditions, f"pa_stack alone at full drive, {conditions.name}",
                      "\n".join([deck.supplies(conditions.vdd, conditions.vps, ramp=None),
                                 drive.stepped_ports([FULL_DRIVE_DBM], CYCLES)]),
                      f"""op
print i(vmps)
tran {step:.10e} {stop:.10e} 0 {step:.10e}
write stack.raw {saved}""",
                      top=includes + "\n" + STAGE)
    log = deck.run(conditions, "stack", text)
    iq = deck.measured(log, "i(vmps)")
    if not 0.5 * drive.IQ_NOMINAL < iq < 1.5 * drive.IQ_NOMINAL:
        raise deck.SimError(f"the stack's quiescent current is {1e3 * iq:.3f} mA")
    plot = raw.read_plot(conditions.folder / "stack.raw", "transient")

    half = PEAK_CYCLES // 2
    start = CYCLES - PEAK_CYCLES
    t = plot["time"]
    powers = [rf.power_in_load(t, plot["v(rf_out)"], deck.R_LOAD, deck.FREQ,
                               first * drive.PERIOD, half)
              for first in (start, start + half)]
    moved = abs(float(rf.dbm(powers[1]) - rf.dbm(powers[0])))
    if moved > drive.SETTLED_POUT_DB:
        raise rf.MeasureError(f"output power moved {moved:.3f} dB over the last "
                              f"{PEAK_CYCLES} cycles")

    bench.figure("iq_ma", iq * 1e3)
    bench.figure("pout_dbm", float(rf.dbm(powers[1])))
    bench.figure("vstress_v", drive.stack_stress(plot, start, PEAK_CYCLES, GATES, NODES))


if __name__ == "__main__":
    bench.main(body)
