"""Peak device voltages, well junctions and spurs at full drive and the code stored at final test."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, drive, trim  # noqa: E402

FULL_DRIVE_DBM = 5
# The burst starts from no RF, and its leading edge ramps over one cycle.
QUIET_CYCLES = 4
# The gate networks and g1 take about 60 cycles to settle after the onset, and up
# to 140 at ff_cold with the extracted core. Peaks are read over the whole burst,
# so the leading edge counts too. The burst is 240 cycles so that the last 20
# agree between their halves, and the last 60 used for the spurs as well.
CYCLES = 240
SETTLED_CYCLES = 20
# 60 cycles put the bins 40 MHz apart, and the three bins at each harmonic are
# skipped. A tone 60 MHz or more from DC and from every harmonic reads within
# 1.4 dB, one 40 MHz off reads 6 dB low, and closer ones hardly show.
# A 100-cycle window failed that check at tt and ss_cold: the vb_ps loop follows
# the rise of s2 under drive through its 140 ns filter, and the output still
# creeps by about 0.05 dB over 50 cycles at 240.
SPUR_CYCLES = 60


def body(conditions):
    final = trim.final_test_code(conditions)
    plot, log = drive.run(conditions, final.code, [FULL_DRIVE_DBM], CYCLES, "overdrive",
                          quiet_cycles=QUIET_CYCLES, steps_per_cycle=drive.PEAK_STEPS_PER_CYCLE)
    bench.same_die(final.fingerprint, deck.read_fingerprint(log), "the overdrive deck")

    end = QUIET_CYCLES + CYCLES
    settled_start = end - SETTLED_CYCLES
    spur_start = end - SPUR_CYCLES
    drive.check_settled(plot, conditions, settled_start, SETTLED_CYCLES,
                        f"the last {SETTLED_CYCLES} cycles")
    drive.check_settled(plot, conditions, spur_start, SPUR_CYCLES, f"the last {SPUR_CYCLES} cycles")

    # peaks over the whole burst
    stress = drive.stack_stress(plot, QUIET_CYCLES, CYCLES)
    gd, dd, vss = drive.DRIVER_NODES
    driver = max(drive.peak_across(plot, QUIET_CYCLES, CYCLES, a, b)
                 for a, b in ((dd, vss), (gd, dd), (gd, vss)))
    well = drive.well_forward(plot, QUIET_CYCLES, CYCLES)

    # g1's swing about its own mean, so over the settled end
    g1_peak = drive.swing_peak(plot, settled_start, SETTLED_CYCLES, drive.G1)

    spur_dbc, spur_hz = drive.output_spur(plot, spur_start, SPUR_CYCLES)

    bench.figure("code", final.code)
    bench.figure("vstress_v", stress)
    bench.figure("vg1_peak_v", g1_peak)
    bench.figure("vdriver_v", driver)
    # 0 when every junction stays reverse biased
    bench.figure("well_fwd_v", well)
    bench.figure("spur_dbc", spur_dbc)
    bench.figure("f_spur_ghz", spur_hz / 1e9)


if __name__ == "__main__":
    bench.main(body)
