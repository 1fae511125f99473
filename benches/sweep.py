"""Power sweep from -20 to +5 dBm available at the code stored at final test."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, drive, rf, trim  # noqa: E402

LEVELS_DBM = drive.SWEEP_LEVELS_DBM
CURRENTS = drive.RAIL_CURRENTS + (deck.DRAIN_PROBE,)


def body(conditions):
    final = trim.final_test_code(conditions)
    plot, log = drive.run(conditions, final.code, LEVELS_DBM, drive.SWEEP_CYCLES, "sweep",
                          nodes=drive.SWEEP_NODES, currents=CURRENTS)
    bench.same_die(final.fingerprint, deck.read_fingerprint(log), "the sweep deck")
    readings = drive.read_levels(plot, conditions, LEVELS_DBM)

    # harmonics over the last settled window at full drive
    full = len(LEVELS_DBM) * drive.SWEEP_CYCLES - drive.SWEEP_WINDOW
    h2_dbc, h3_dbc = drive.harmonics(plot, full, drive.SWEEP_WINDOW)

    p_out_dbm = [float(rf.dbm(w.p_out)) for w in readings]
    # The stage already expands at -20 dBm, so the gain over the three lowest levels
    # (gain_low_db) reads above S21, and op1db is taken against it.
    gain_low, op1db = rf.compression(LEVELS_DBM, p_out_dbm)
    sat = max(range(len(readings)), key=lambda k: readings[k].p_out)

    # match_out's loss at Psat, over the same window as the output power
    sat_window = (sat + 1) * drive.SWEEP_CYCLES - drive.SWEEP_WINDOW
    p_drain = drive.drain_power(plot, sat_window, drive.SWEEP_WINDOW)
    loss = rf.loss_db(p_drain, readings[sat].p_out)

    shares = drive.swing_shares(plot, full, drive.SWEEP_WINDOW)
    vds = drive.operating_vds(plot)

    bench.figure("code", final.code)
    bench.figure("psat_dbm", p_out_dbm[sat])
    bench.figure("pae_sat_pct", readings[sat].pae)
    bench.figure("pdc_sat_mw", readings[sat].p_dc * 1e3)
    bench.figure("gain_low_db", gain_low)
    if op1db is None:
        print("op1db: the gain never fell 1 dB below its low-level value",
              file=sys.stderr)
    else:
        bench.figure("op1db_dbm", op1db)
    bench.figure("h2_dbc", h2_dbc)
    bench.figure("h3_dbc", h3_dbc)
    bench.figure("loss_db", loss)
    for device, share in enumerate(shares, 1):
        bench.figure(f"share{device}", share)
    for device, dc in enumerate(vds, 1):
        bench.figure(f"vds{device}_v", dc)
    for level, w in zip(LEVELS_DBM, readings):
        print(f"# {level:+d} dBm: pout {10 * math.log10(w.p_out / 1e-3):.2f} dBm, "
              f"pae {w.pae:.1f}%")


if __name__ == "__main__":
    bench.main(body)
