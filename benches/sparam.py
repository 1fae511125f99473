"""S-parameters from 0.1 to 10 GHz at the code stored at final test."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, deck, raw, rf, trim  # noqa: E402


def body(conditions):
    final = trim.final_test_code(conditions)
    text = deck.build(conditions, f"glostack S-parameters at {conditions.name}",
                      deck.mission(conditions, final.code, deck.sp_ports()),
                      f"""op
{deck.fingerprint_lines()}
sp dec 100 0.1G 10G
write sparam.raw S_1_1 S_1_2 S_2_1 S_2_2""")
    log = deck.run(conditions, "sparam", text)
    bench.same_die(final.fingerprint, deck.read_fingerprint(log), "the S-parameter deck")

    plot = raw.read_plot(conditions.folder / "sparam.raw", "sp analysis")
    freq = plot["frequency"]
    s11, s12, s21, s22 = (plot[n] for n in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    if freq.size < 200:
        raise rf.MeasureError(f"only {freq.size} frequency points")
    k, delta = rf.rollett(s11, s12, s21, s22)

    def at_carrier(values):
        return np.interp(deck.FREQ, freq, 20 * np.log10(np.abs(values)))

    bench.figure("code", final.code)
    bench.figure("gain_db", at_carrier(s21))
    bench.figure("s11_db", at_carrier(s11))
    bench.figure("k_min", float(np.min(k)))
    bench.figure("f_k_min_ghz", float(freq[np.argmin(k)]) / 1e9)
    bench.figure("delta_max", float(np.max(delta)))


if __name__ == "__main__":
    bench.main(body)
