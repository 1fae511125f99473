import pytest

from glostack import deck, trim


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


def test_trim_bench_decks_run_at_the_settling_tolerance(decks):
    conditions, written = decks
    with pytest.raises(Stop):
        trim.run_trim(conditions.at_final_test(), name="final_test_trim")
    assert ".option reltol=1e-4" in written["final_test_trim"].splitlines()
    assert "reltol=1e-3" not in written["final_test_trim"]


def test_rf_benches_final_test_trim_runs_at_the_default_tolerance(decks):
    conditions, written = decks
    with pytest.raises(Stop):
        trim.final_test_code(conditions)
    text = written["final_test_trim"]
    assert ".option reltol=1e-3" in text.splitlines()
    assert "reltol=1e-4" not in text
    assert ".temp 25" in text.splitlines()
