"""The trim controller's self-checking testbench and reset test in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glostack.summary import SummaryError, count  # noqa: E402

RTL = [ROOT / "rtl" / "trim_sar.sv"]
BENCHES = [("trim_sar_tb", "failures"), ("trim_sar_reset_tb", "unknown_outputs")]


class BenchError(Exception):
    """A testbench that did not compile, did not run or printed no summary."""


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, check=False)
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log}):\n{tail}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for top, name in BENCHES:
            image = f"{top}.vvp"
            sources = [str(path) for path in RTL + [ROOT / "tb" / f"{top}.sv"]]
            run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + sources,
                folder, f"{top}.compile.log")
            text = run(["vvp", "-n", image], folder, f"{top}.log")
            value = count(text, name)
            for line in text.splitlines():
                if line.startswith("# "):
                    print(f"{top}: {line[2:]}", file=sys.stderr)
            print(f"{name} = {value}", flush=True)
    except (BenchError, SummaryError, OSError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
