import pytest

from glostack import deck, drive, trim


class Stop(Exception):
    pass


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """Deck texts that run_trim would hand to ngspice, by name."""
    cosim = tmp_path / "cosim.vvp"
    cosim.write_text("")
    monkeypatch.setattr(trim, "COSIM", cosim)
    written = {}

    def run(conditions, name, text):
        written[name] = text
        raise Stop

    monkeypatch.setattr(deck, "run", run)
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp -40\n")
    conditions = deck.Conditions(name="ss_cold", header=header, netlist=tmp_path / "cells.spice",
                                 folder=tmp_path / "run", temp=-40.0, vdd=1.62, vps=2.7, seed="")
    return conditions, written


def trim_and_held(decks):
    """Texts of a final-test trim deck and a held-code deck."""
    conditions, written = decks
    with pytest.raises(Stop):
        trim.run_trim(conditions.at_final_test(), name="final_test_trim")
    with pytest.raises(Stop):
        trim.run_held(conditions, 15)
    return {name: written[name] for name in ("final_test_trim", "held")}


def test_trim_bench_decks_run_gear_at_reltol_3e_3(decks):
    written = trim_and_held(decks)
    for name in written:
        lines = written[name].splitlines()
        assert ".option method=gear reltol=3e-3" in lines
        assert "reltol=1e-4" not in written[name]


def test_trim_decks_keep_what_they_write_and_measure(decks):
    written = trim_and_held(decks)
    for name in written:
        lines = written[name].splitlines()
        save = next(line for line in lines if line.startswith("save "))
        kept = set(save.split()[1:])
        tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
        assert lines.index(save) < tran
        for line in lines[tran + 1:]:
            words = line.replace("=", " ").split()
            if words and words[0] == "write":
                assert set(words[2:]) <= kept
            for probe in ("v(", "i("):
                for word in words:
                    if word.startswith(probe):
                        assert word in kept, f"{name}: {word} is measured but not kept"


def test_rf_benches_final_test_trim_is_the_trim_bench_deck(decks):
    conditions, written = decks
    with pytest.raises(Stop):
        trim.final_test_code(conditions)
    rf_bench = written.pop("final_test_trim")
    with pytest.raises(Stop):
        trim.run_trim(conditions.at_final_test(), name="final_test_trim")
    assert rf_bench == written["final_test_trim"]
    assert ".temp 25" in rf_bench.splitlines()


def test_trim_deck_stops_at_its_point_limit_before_the_transient(decks):
    conditions, written = decks
    with pytest.raises(Stop):
        trim.run_trim(conditions.at_final_test(), name="final_test_trim")
    lines = written["final_test_trim"].splitlines()
    stop = lines.index(f"stop after {trim.POINT_LIMIT}")
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert stop < tran
    assert trim.POINT_LIMIT == 100000


def test_interrupted_run_raises(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "1 : condition met: stop  after 100000\ntran simulation interrupted\n"

    monkeypatch.setattr(deck.subprocess, "run", lambda *args, **kwargs: Done())
    conditions = deck.Conditions(name="tt", header=tmp_path / "h", netlist=tmp_path / "n",
                                 folder=tmp_path / "run", temp=25.0, vdd=1.8, vps=3.0, seed="")
    with pytest.raises(deck.SimError, match="interrupted"):
        deck.run(conditions, "final_test_trim", "* deck\n")


def test_coarse_rf_transients_run_on_klu_and_the_overdrive_and_trims_on_sparse(decks):
    conditions, written = decks
    with pytest.raises(Stop):
        drive.run(conditions, 15, [-20, 0], 4, "sweep")
    assert ".option klu" in written["sweep"].splitlines()
    with pytest.raises(Stop):
        drive.run(conditions, 15, [5], 4, "overdrive", steps_per_cycle=drive.PEAK_STEPS_PER_CYCLE)
    assert ".option klu" not in written["overdrive"].splitlines()
    with pytest.raises(Stop):
        trim.run_trim(conditions.at_final_test(), name="final_test_trim")
    assert ".option klu" not in written["final_test_trim"].splitlines()
