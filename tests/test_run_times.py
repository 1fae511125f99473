import importlib.util
import json
import os

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)

START = 1_800_000_000


def add_run(spec_folder, bench, point, seconds):
    run = spec_folder / bench / point
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("cd . && python3 benches/x.py\n")
    (run / "command.log").write_text("code = 15\n")
    os.utime(run / "command.log.cmd", (START, START))
    os.utime(run / "command.log", (START + seconds, START + seconds))
    return run


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "glostack"
    folder.mkdir()
    report = {"verdict": "SIGNOFF OPEN",
              "checks": {"spec": {"status": "pass", "seconds": 1003.4},
                         "faults": {"status": "pass", "seconds": 251.6}}}
    (folder / "report.json").write_text(json.dumps(report))
    add_run(folder / "spec", "trim", "tt_sample_1", 21)
    add_run(folder / "spec", "trim", "ss_hot_sample_1", 63)
    add_run(folder / "spec", "sparam", "tt", 25)
    add_run(folder / "faults" / "gate_shunt_half" / "run" / "spec", "sparam", "ss_hot", 30)
    return folder


def test_known_run_times(out):
    assert run_times.check_seconds(out) == ("SIGNOFF OPEN", {"spec": 1003.4, "faults": 251.6})
    assert run_times.bench_seconds(out / "spec") == {"sparam": [25.0], "trim": [63.0, 21.0]}
    lines = run_times.summary(out)
    assert lines[1] == "  checks: spec 1003 s, faults 252 s"
    assert "    trim          2 runs       84 s, 42 s each" in lines
    assert lines[-2:] == ["  fault gate_shunt_half:", "    sparam        1 runs       30 s, 30 s each"]


def test_log_older_than_its_command_fails(out):
    run = out / "spec" / "sparam" / "tt"
    os.utime(run / "command.log", (START - 5, START - 5))
    with pytest.raises(run_times.TimesError, match="older"):
        run_times.summary(out)


@pytest.mark.parametrize("name", ["command.log", "command.log.cmd"])
def test_unfinished_run_fails(out, name):
    (out / "spec" / "trim" / "tt_sample_1" / name).unlink()
    with pytest.raises(run_times.TimesError, match=f"no {name}"):
        run_times.summary(out)


def test_missing_or_garbled_report_fails(out):
    report = out / "report.json"
    report.write_text('{"checks": {"spec": {"seconds": 1003.4}')
    with pytest.raises(run_times.TimesError, match="not JSON"):
        run_times.summary(out)
    report.write_text('{"checks": {"spec": {"status": "pass"}}}')
    with pytest.raises(run_times.TimesError, match="no seconds"):
        run_times.summary(out)
    report.write_text('{"verdict": "SIGNOFF PASS", "checks": {}}')
    with pytest.raises(run_times.TimesError, match="no checks"):
        run_times.summary(out)
    report.unlink()
    with pytest.raises(run_times.TimesError, match="cannot read"):
        run_times.summary(out)


def test_spec_check_without_runs_fails(out):
    for run in (out / "spec").glob("*/*"):
        for path in run.iterdir():
            path.unlink()
        run.rmdir()
    with pytest.raises(run_times.TimesError, match="no bench runs"):
        run_times.summary(out)
