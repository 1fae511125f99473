"""The Verilog-A model fitted to the transistors' power sweep, then simulated against it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, drive, model, rf, trim  # noqa: E402

LEVELS_DBM = drive.SWEEP_LEVELS_DBM


def op1db(readings, what):
    p_out_dbm = [float(rf.dbm(w.p_out)) for w in readings]
    gain_low, point = rf.compression(LEVELS_DBM, p_out_dbm)
    if point is None:
        raise rf.MeasureError(f"the gain of the {what} never fell 1 dB below its low-level value")
    return gain_low, point


def body(conditions):
    model.require_compiled()
    final = trim.final_test_code(conditions)
    plot, log = drive.run(conditions, final.code, LEVELS_DBM, drive.SWEEP_CYCLES, "sweep",
                          nodes=drive.SWEEP_NODES)
    bench.same_die(final.fingerprint, deck.read_fingerprint(log), "the sweep deck")
    transistors = drive.read_levels(plot, conditions, LEVELS_DBM)

    params = model.fit(LEVELS_DBM, [w.p_out for w in transistors],
                       [w.i_vdd for w in transistors], [w.i_vps for w in transistors],
                       drive.quiescent(plot))

    # the compiled model through the same source, load, levels and windows
    model_plot = model.simulate(conditions, params, LEVELS_DBM, drive.SWEEP_CYCLES)
    modelled = drive.read_levels(model_plot, conditions, LEVELS_DBM, gates=())

    gain_t, op1db_t = op1db(transistors, "transistors")
    gain_m, op1db_m = op1db(modelled, "model")

    # Both are read at the level where the transistors' output peaks.
    sat = max(range(len(transistors)), key=lambda k: transistors[k].p_out)
    psat_t = float(rf.dbm(transistors[sat].p_out))
    psat_m = float(rf.dbm(modelled[sat].p_out))

    bench.figure("code", final.code)
    bench.figure("vdd_v", conditions.vdd)
    bench.figure("vps_v", conditions.vps)
    bench.figure("op1db_error_db", abs(op1db_m - op1db_t))
    bench.figure("psat_error_db", abs(psat_m - psat_t))
    bench.figure("pae_error_pct", abs(modelled[sat].pae - transistors[sat].pae))
    for name, value in params.figures().items():
        bench.figure(name, value)
    bench.figure("op1db_dbm", op1db_t)
    bench.figure("model_op1db_dbm", op1db_m)
    bench.figure("gain_low_db", gain_t)
    bench.figure("model_gain_low_db", gain_m)
    bench.figure("psat_dbm", psat_t)
    bench.figure("model_psat_dbm", psat_m)
    bench.figure("pae_sat_pct", transistors[sat].pae)
    bench.figure("model_pae_sat_pct", modelled[sat].pae)
    print("# level: pout transistors / model, pae transistors / model, "
          "vdd and vps mA transistors / model")
    for level, t, m in zip(LEVELS_DBM, transistors, modelled):
        print(f"# {level:+d} dBm: {float(rf.dbm(t.p_out)):.2f} / {float(rf.dbm(m.p_out)):.2f} dBm, "
              f"{t.pae:.1f} / {m.pae:.1f}%, "
              f"{1e3 * t.i_vdd:.2f} / {1e3 * m.i_vdd:.2f}, {1e3 * t.i_vps:.2f} / {1e3 * m.i_vps:.2f}")


if __name__ == "__main__":
    bench.main(body)
