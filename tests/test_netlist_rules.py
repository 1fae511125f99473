"""Rules on the hand-written netlists of spice/."""

import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1",
}
MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
# well junctions that a C-only extraction leaves out, simulated beside the drawn cell
WELL_DIODES = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "sky130_fd_pr__model__parasitic__diode_ps2dn",
}


def cards(path):
    """Logical lines, continuations joined, comments and inline comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def own_subcircuits():
    names = set()
    for path in SPICE.glob("*.spice"):
        for card in cards(path):
            match = re.match(r"(?i)\.subckt\s+(\S+)", card)
            if match:
                names.add(match.group(1).lower())
    return names


FILES = sorted(SPICE.glob("*.spice"))


@pytest.mark.parametrize("path", FILES, ids=lambda p: p.name)
def test_instances(path):
    own = own_subcircuits()
    for card in cards(path):
        if not card.lower().startswith("x"):
            continue
        words = card.split()
        positional = [w for w in words[1:] if "=" not in w]
        model = positional[-1].lower()
        assert model in KIT_DEVICES | WELL_DIODES | own, \
            f"{path.name}: '{model}' is not allowed: {card}"
        params = {w.split("=")[0].lower() for w in words if "=" in w}
        if model in MOS:
            missing = {"ad", "as", "pd", "ps"} - params
            assert not missing, f"{path.name}: {sorted(missing)} missing on {words[0]}"
        if model in WELL_DIODES:
            missing = {"area", "perim"} - params
            assert not missing, f"{path.name}: {sorted(missing)} missing on {words[0]}"
        if model in own:
            assert "m" not in params, f"{path.name}: m= on own subcircuit {words[0]}"


@pytest.mark.parametrize("path", FILES, ids=lambda p: p.name)
def test_no_active_elements(path):
    for card in cards(path):
        letter = card[0].lower()
        assert letter not in "vibefghsw", f"{path.name}: ideal element {card}"
        assert letter != "m", f"{path.name}: bare MOS card {card} (use the kit subcircuit)"
        assert letter != "d", f"{path.name}: bare diode card {card} (use the kit subcircuit)"


def gate_edge_faults(card):
    """Names of pd or ps on a kit MOS card that do not exceed the device's width.

    The kit's models run with permod 1, so pd and ps include the gate edges and the
    model takes the width off each. A value at or under the width leaves no junction
    sidewall at all.
    """
    words = card.split()
    positional = [w for w in words[1:] if "=" not in w]
    if positional[-1].lower() not in MOS:
        return []
    params = {k.lower(): float(v) for k, v in (w.split("=", 1) for w in words if "=" in w)}
    return [name for name in ("pd", "ps") if params[name] <= params["w"]]


def test_gate_edge_check_catches_a_dropped_digit():
    good = "XM1 d g s b sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.8 as=5.8 pd=20.56 ps=41.16"
    assert gate_edge_faults(good) == []
    assert gate_edge_faults(good.replace("pd=20.56", "pd=0.56")) == ["pd"]
    assert gate_edge_faults("XR1 a b vss sky130_fd_pr__res_high_po w=0.35 l=10") == []
    with pytest.raises(KeyError):
        gate_edge_faults("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 ps=2.58")


@pytest.mark.parametrize("path", FILES, ids=lambda p: p.name)
def test_perimeters_include_the_gate_edges(path):
    for card in cards(path):
        if card.lower().startswith("x"):
            assert not gate_edge_faults(card), f"{path.name}: {card}"
