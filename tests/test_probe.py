"""The drain probe that the benches put between the stack and match_out."""

import pytest

from glostack import deck


def test_probe_in_front_of_match_out(tmp_path):
    top = tmp_path / "top.spice"
    (tmp_path / "wires.spice").write_text("")
    top.write_text(".include wires.spice\n.subckt glostack d4 rf_out\n"
                   "xstk g1 d4 pa_stack\nxout  d4 rf_out vps vss_ps match_out\n.ends\n")
    text = deck.probed_top(top)
    assert f".include {tmp_path / 'wires.spice'}" in text
    assert "xout  d4_probe rf_out vps vss_ps match_out\nvd4probe d4 d4_probe 0" in text
    assert "xstk g1 d4 pa_stack" in text
    assert text.count("vd4probe") == 1
    assert text.rstrip().endswith("glostack")


def test_missing_match_out_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt glostack d4\nxstk g1 d4 pa_stack\n.ends\n")
    with pytest.raises(deck.SimError):
        deck.probed_top(top)


def test_the_project_top_takes_the_probe():
    assert deck.probed_top().count("vd4probe d4 d4_probe 0") == 1
