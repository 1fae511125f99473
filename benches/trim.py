"""Trim at final test, then the stored code held at this corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, trim  # noqa: E402


def body(conditions):
    final = trim.run_trim(conditions.at_final_test(), name="final_test_trim")
    bench.figure("code", final.code)
    bench.figure("err", int(final.err))
    bench.figure("iq_test_ma", final.iq_ps_ma)

    if conditions.is_final_test():
        iq, pdc, fingerprint = final.iq_ps_ma, final.pdc_q_mw, final.fingerprint
        fresh = final
    else:
        iq, pdc, fingerprint = trim.run_held(conditions, final.code)
        fresh = trim.run_trim(conditions, name="corner_trim")
    bench.same_die(final.fingerprint, fingerprint, "the held-code deck")
    bench.same_die(final.fingerprint, fresh.fingerprint, "the corner trim")

    bench.figure("iq_ps_ma", iq)
    bench.figure("pdc_q_mw", pdc)
    bench.figure("code_corner", fresh.code)
    bench.figure("err_corner", int(fresh.err))
    bench.figure("iq_fresh_ma", fresh.iq_ps_ma)


if __name__ == "__main__":
    bench.main(body)
