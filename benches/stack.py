"""The drawn stack alone at full drive: peak voltages of the four devices."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, drive, raw, rf  # noqa: E402

FULL_DRIVE_DBM = 5
# As in the overdrive bench: a burst from no RF, with peaks over all of it. The gate
# networks need up to 140 cycles at ff_cold, and the last 20 must then agree.
QUIET_CYCLES = 4
CYCLES = 240
SETTLED_CYCLES = 20

GATES = ("xstk.g1i", "g2", "g3", "g4")
NODES = ("vss_ps", "s2", "s3", "s4", "d4")

# The stack is driven as in the amplifier, through match_in, the driver and
# match_inter, and loaded by match_out. The two gate biases come from the bench:
# the bias generator's nominal currents into diode copies of its own devices.
STAGE = """* driver chain, the stack under test and its output match
xin rf_in gd vb_drv vss match_in
xdrv gd dd vss pa_driver
xint dd g1 vdd vss vss_ps match_inter
xstk g1 vb_ps d4 s2 s3 s4 g2 g3 g4 a1 a2 a3 w2 w3 w4 vps vss vss_ps vdd pa_stack
xwells s2 s3 s4 w2 w3 w4 a1 a2 a3 g2 g3 g4 vss_ps pa_stack_wells
xout d4 rf_out vps vss_ps match_out

* bench bias
ibdrv vdd vb_drv 375u
xbdrv vb_drv vb_drv vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16
ibps vdd vb_ps 300u
xbps vb_ps vb_ps vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=6 mult=6 ad=1.4 as=2.9 pd=10.56 ps=21.16"""

BLOCKS = ("match_in", "pa_driver", "match_inter", "pa_stack_wells", "match_out")


def body(conditions):
    stop = drive.duration([FULL_DRIVE_DBM], CYCLES, QUIET_CYCLES)
    # The stack alone has no spike that 64 points a cycle miss: at ff_cold they read
    # within 3 mV of 256 points, which take 21 minutes on the unmerged extraction.
    step = drive.PERIOD / drive.STEPS_PER_CYCLE
    saved = " ".join(f"v({n})" for n in ("rf_src", "rf_in", "rf_out") + GATES + NODES)
    saved += " i(vvdd) i(vvps)"
    includes = "\n".join(f".include {deck.ROOT / 'spice' / (name + '.spice')}"
                         for name in BLOCKS)
    text = deck.build(conditions, f"pa_stack alone at full drive, {conditions.name}",
                      "\n".join([deck.supplies(conditions.vdd, conditions.vps, ramp=None),
                                 drive.stepped_ports([FULL_DRIVE_DBM], CYCLES, QUIET_CYCLES)]),
                      f"""op
print i(vmps)
tran {step:.10e} {stop:.10e} 0 {step:.10e}
write stack.raw {saved}""",
                      top=includes + "\n" + STAGE)
    log = deck.run(conditions, "stack", text)
    # the bench's own biases return on vss, so vss_ps carries the stack alone
    iq = deck.measured(log, "i(vmps)")
    if not 0.5 * drive.IQ_NOMINAL < iq < 1.5 * drive.IQ_NOMINAL:
        raise deck.SimError(f"the stack's quiescent current is {1e3 * iq:.3f} mA")
    plot = raw.read_plot(conditions.folder / "stack.raw", "transient")

    start = QUIET_CYCLES + CYCLES - SETTLED_CYCLES
    drive.check_settled(plot, conditions, start, SETTLED_CYCLES,
                        f"the last {SETTLED_CYCLES} cycles", GATES)
    settled = drive.window(plot, conditions, start, SETTLED_CYCLES, GATES)

    bench.figure("iq_ma", iq * 1e3)
    bench.figure("pout_dbm", float(rf.dbm(settled.p_out)))
    bench.figure("vstress_v", drive.stack_stress(plot, QUIET_CYCLES, CYCLES, GATES, NODES))


if __name__ == "__main__":
    bench.main(body)
