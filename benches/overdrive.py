"""Peak device voltages at full drive and the code stored at final test."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, drive, rf, trim  # noqa: E402

FULL_DRIVE_DBM = 5
# The gate networks and g1 take about 60 cycles to settle after drive starts,
# so peaks are read over the last 20 of 120, once the two halves agree.
CYCLES = 120
PEAK_CYCLES = 20


def body(conditions):
    final = trim.final_test_code(conditions)
    plot, log = drive.run(conditions, final.code, [FULL_DRIVE_DBM], CYCLES, "overdrive")
    bench.same_die(final.fingerprint, deck.read_fingerprint(log), "the overdrive deck")

    half = PEAK_CYCLES // 2
    first = drive.window(plot, conditions, CYCLES - PEAK_CYCLES, half)
    second = drive.window(plot, conditions, CYCLES - half, half)
    moved = drive.settled(first, second)
    if moved:
        raise rf.MeasureError(f"not settled over the last {PEAK_CYCLES} cycles: {moved}")

    start = CYCLES - PEAK_CYCLES
    gates, nodes = drive.STACK_GATES, drive.STACK_NODES
    stress = 0.0
    for k in range(4):
        source, drain, gate = nodes[k], nodes[k + 1], gates[k]
        for high, low in ((drain, source), (gate, drain), (gate, source)):
            stress = max(stress, drive.peak_across(plot, start, PEAK_CYCLES, high, low))

    gd, dd, vss = drive.DRIVER_NODES
    driver = max(drive.peak_across(plot, start, PEAK_CYCLES, a, b)
                 for a, b in ((dd, vss), (gd, dd), (gd, vss)))
    g1_peak = drive.swing_peak(plot, start, PEAK_CYCLES, drive.G1)

    bench.figure("code", final.code)
    bench.figure("vstress_v", stress)
    bench.figure("vg1_peak_v", g1_peak)
    bench.figure("vdriver_v", driver)


if __name__ == "__main__":
    bench.main(body)
