"""Trim with the itrim pin left open: the search must end with err high."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glostack import bench, trim  # noqa: E402


def body(conditions):
    result = trim.run_trim(conditions, itrim_ma=0.0, name="open_trim", calibrate=False,
                           judge=False)
    bench.figure("code_open", result.code)
    bench.figure("done_open", int(result.done))
    bench.figure("err_open", int(result.err))


if __name__ == "__main__":
    bench.main(body)
