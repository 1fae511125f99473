"""The stock OpenROAD flow on trim_sar, with slack at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glostack import flow_reports  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
CORES = 2
CORNERS = ("slow", "fast")


class FlowError(Exception):
    """A flow step that failed or left no result."""


def run(command, folder, log, env=None):
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=env, check=False)
    if result.returncode != 0:
        tail = "\n".join((folder / log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (see {folder / log}):\n{tail}")
    return (folder / log).read_text(errors="replace")


def tools():
    missing = [tool for tool in ("make", "yosys", "openroad", "klayout") if not shutil.which(tool)]
    if missing:
        raise FlowError("not on PATH: " + ", ".join(missing))
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    return Path(os.environ["FLOW_HOME"])


def one_thread_drc(flow_home, folder):
    # The stock DRC deck asks KLayout for four threads. We run a copy on one,
    # to stay within the machine's share of cores.
    stock = flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    text, replaced = re.subn(r"^threads\(\d+\)$", "threads(1)", stock.read_text(), flags=re.M)
    if replaced != 1:
        raise FlowError(f"{stock}: expected one threads() line, found {replaced}")
    copy = folder / "sky130hd_one_thread.lydrc"
    copy.write_text(text)
    return copy


def flow_variables(make, folder, names):
    text = run(make + [f"print-{name}" for name in names], folder, "variables.log")
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (\S+)\s*$", text, flags=re.M)
        if not match:
            raise FlowError(f"the flow printed no single value for {name}")
        values[name] = Path(match.group(1))
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    flow_home = tools()
    make = ["make", "--no-print-directory", f"--file={flow_home / 'Makefile'}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={CORES}",
            f"KLAYOUT_DRC_FILE={one_thread_drc(flow_home, folder)}"]
    paths = flow_variables(make, folder, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                          "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    began = time.monotonic()
    run(make + ["finish", "drc"], folder, "flow.log")
    minutes = (time.monotonic() - began) / 60
    print(f"flow run took {minutes:.1f} minutes", file=sys.stderr)

    results, reports, logs = paths["RESULTS_DIR"], paths["REPORTS_DIR"], paths["LOG_DIR"]
    route_metrics = logs / "5_2_route.json"
    violations = (flow_reports.route_drc(reports / "5_route_drc.rpt", route_metrics)
                  + flow_reports.klayout_drc(reports / "6_drc.lyrdb")
                  + flow_reports.antenna(reports / "drt_antennas.log", route_metrics))
    print(f"violations = {violations}", flush=True)

    for corner in CORNERS:
        env = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"),
                   FINAL_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC),
                   CORNER_LIB=str(paths[f"{corner.upper()}_LIB_FILES"]))
        for name in ("FINAL_ODB", "FINAL_SPEF", "CORNER_LIB"):
            if not Path(env[name]).is_file():
                raise flow_reports.ReportError(f"{env[name]} is missing")
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(SLACK_TCL)],
                   folder, f"slack_{corner}.log", env)
        print(f"slack_{corner}_ns = {flow_reports.worst_slack(text):.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_reports.ReportError, OSError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
