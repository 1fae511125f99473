"""Calibrated trim at final test, then the stored code held at this corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, trim  # noqa: E402


def body(conditions):
    final = trim.run_trim(conditions.at_final_test(), name="final_test_trim")
    bench.figure("code", final.code)
    bench.figure("err", int(final.err or not final.done))
    bench.figure("stored", int(final.stored))
    bench.figure("iq_test_ma", final.idle.stack_ma)
    bench.figure("iq_vssps_test_ma", final.idle.vssps_ma)
    bench.figure("code_first", final.code_first)
    bench.figure("iq_first_ma", final.idle_first.stack_ma)
    bench.figure("iq_vssps_first_ma", final.idle_first.vssps_ma)
    bench.figure("itrim_second_ma", final.itrim_second_ma)

    # the tester's stack current, 20/21 of vss_ps, against the stack's own
    misread = max(abs(trim.tester_stack_ma(idle.vssps_ma) / idle.stack_ma - 1)
                  for idle in (final.idle, final.idle_first))
    bench.figure("tester_error_pct", 100 * misread)

    if conditions.is_final_test():
        held, fingerprint = final.idle, final.fingerprint
        fresh = final
    else:
        held, fingerprint = trim.run_held(conditions, final.code)
        fresh = trim.run_trim(conditions, name="corner_trim")
    bench.same_die(final.fingerprint, fingerprint, "the held-code deck")
    bench.same_die(final.fingerprint, fresh.fingerprint, "the corner trim")

    bench.figure("iq_ps_ma", held.stack_ma)
    bench.figure("iq_vssps_ma", held.vssps_ma)
    bench.figure("pdc_q_mw", held.pdc_mw)
    bench.figure("code_corner", fresh.code)
    bench.figure("err_corner", int(fresh.err or not fresh.done))
    bench.figure("iq_fresh_ma", fresh.idle.stack_ma)

    # every search of both trims: decisions, then settling near the trip and overall
    trims = (final.settling,) if fresh is final else (final.settling, fresh.settling)
    bench.figure("decision_flips", sum(trim_.decision_flips for trim_ in trims))
    bench.figure("cmp_mid_level", sum(trim_.mid_level for trim_ in trims))
    bench.figure("cmp_offset_lsb", max(trim_.offset_lsb for trim_ in trims))
    bench.figure("settle_lsb", max(trim_.settle_lsb for trim_ in trims))
    bench.figure("settle_all_lsb", max(trim_.settle_all_lsb for trim_ in trims))
    bench.figure("start_margin_us", min(trim_.start_margin_us for trim_ in trims))


if __name__ == "__main__":
    bench.main(body)
