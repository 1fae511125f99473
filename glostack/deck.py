"""Bench decks around the glostack top level, and running them in ngspice."""

import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQ = 2.4e9
R_SOURCE = 50.0
R_LOAD = 50.0

# final test conditions of the trim
TEST_TEMP = 25.0
TEST_VDD = 1.8
TEST_VPS = 3.0

PINS = ("rf_in rf_out vdd vps vss vss_ps en sense_en "
        "dac4 dac3 dac2 dac1 dac0 cmp itrim")


class SimError(Exception):
    """A simulation that failed or left no result."""


@dataclass(frozen=True)
class Conditions:
    """Where a deck runs: the signoff corner's files and its operating point."""
    name: str
    header: Path
    netlist: Path
    folder: Path
    temp: float
    vdd: float
    vps: float
    seed: str

    @classmethod
    def from_environ(cls):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                               "SIGNOFF_VPS") if not env.get(k)]
        if missing:
            raise SimError("not started by signoff: " + ", ".join(missing) + " unset")
        return cls(name=env["SIGNOFF_CORNER"],
                   header=Path(env["SIGNOFF_HEADER"]),
                   netlist=Path(env["SIGNOFF_NETLIST"]),
                   folder=Path(env["SIGNOFF_DIR"]),
                   temp=float(env["SIGNOFF_TEMP"]),
                   vdd=float(env["SIGNOFF_VDD"]),
                   vps=float(env["SIGNOFF_VPS"]),
                   seed=env.get("SIGNOFF_SEED", ""))

    def at_final_test(self):
        """The same die (process and mismatch draw) at 25 C and nominal supplies."""
        return replace(self, name=self.name + "_final_test",
                       temp=TEST_TEMP, vdd=TEST_VDD, vps=TEST_VPS)

    def is_final_test(self):
        return (self.temp, self.vdd, self.vps) == (TEST_TEMP, TEST_VDD, TEST_VPS)

    def header_text(self):
        """signoff's header with this temperature; the seed line stays as it is."""
        text = self.header.read_text()
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {self.temp:g}", text)
        if count != 1:
            raise SimError(f"{self.header}: expected one .temp line, found {count}")
        return text


def supplies(vdd, vps, ramp="1u", en="vdd", vdd_start=None, vps_start=None):
    """Supplies and grounds through their bond wires, with current probes.

    i(vvdd) and i(vvps) are the rail currents (negative into the chip), and
    i(vmps) the current returning through vss_ps. en follows vdd through
    1 kohm unless another source is given. A ramped rail can start late
    (vdd_start, vps_start in us), which gives either power-up order.
    """
    def wave(level, start):
        if not ramp:
            return f"dc {level:g}"
        if start is None:
            return f"pwl(0 0 {ramp} {level:g})"
        if not ramp.endswith("u"):
            raise SimError(f"a late rail needs its ramp in us, not '{ramp}'")
        return f"pwl(0 0 {start:g}u 0 {start + float(ramp[:-1]):g}u {level:g})"

    vdd_wave = wave(vdd, vdd_start)
    vps_wave = wave(vps, vps_start)
    lines = [
        "* supplies and bond wires",
        f"vvdd vdd_src 0 {vdd_wave}",
        "lvdd vdd_src vdd_b 1n",
        "rvdd vdd_b vdd 0.2",
        f"vvps vps_src 0 {vps_wave}",
        "lvps vps_src vps_b 1n",
        "rvps vps_b vps 0.2",
        "lvss vss vss_b 0.5n",
        "rvss vss_b 0 0.1",
        "lvssps vss_ps vssps_b 0.1n",
        "rvssps vssps_b vssps_m 0.05",
        "vmps vssps_m 0 0",
    ]
    if en == "vdd":
        lines.append("ren vdd_src en 1k")
    else:
        lines += [f"ven en_src 0 {en}", "ren en_src en 1k"]
    return "\n".join(lines)


def held_code(code, sense_en="0"):
    """The dac pins held at a code by a logic driver of 500 ohm."""
    if not 0 <= code <= 31:
        raise SimError(f"code {code} is outside 0 to 31")
    lines = ["* held trim code"]
    for bit in range(5):
        level = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"rdac{bit} {level} dac{bit} 500")
    lines.append(f"vsen sen_src 0 {sense_en}")
    lines.append("rsen sen_src sense_en 500")
    return "\n".join(lines)


def rf_ports(source="0"):
    """50 ohm source into rf_in and 50 ohm load on rf_out."""
    return "\n".join([
        "* 50 ohm source and load",
        f"vrf rf_src 0 {source}",
        "rsrc rf_src rf_in 50",
        "rload rf_out 0 50",
    ])


def sp_ports():
    """50 ohm S-parameter ports on rf_in and rf_out."""
    return "\n".join([
        "* S-parameter ports",
        "vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50",
    ])


def no_trim_pins():
    """itrim and cmp as they sit in mission mode: itrim open, cmp unloaded."""
    return "* itrim open in mission mode\nritrim itrim 0 1g\nccmp cmp 0 5f"


# 0 V ammeter between the stack's drain and match_out, added by the bench. Its DC is
# the four stacked devices' own current, and with v(xdut.d4) it gives the power into
# the output network.
DRAIN_PROBE = "v.xdut.vd4probe"


def probed_top(path=ROOT / "spice" / "glostack.spice"):
    """The top level with the drain probe in front of match_out, and its instance."""
    text = path.read_text()
    text = re.sub(r"(?m)^\.include\s+(\S+)",
                  lambda m: f".include {path.parent / m.group(1)}", text)
    text, count = re.subn(r"(?m)^(xout\s+)d4(\s)", r"\1d4_probe\2", text)
    if count != 1:
        raise SimError(f"{path}: expected one match_out instance on d4, found {count}")
    text, count = re.subn(r"(?m)^(xout\s.*)$", r"\1\nvd4probe d4 d4_probe 0", text)
    return f"{text}\nxdut {PINS} glostack"


def build(conditions, title, body, control, top=None):
    """Text of a deck: models and cells, the top level, the bench, its control."""
    if top is None:
        top = probed_top()
    return "\n".join([
        f"* {title}",
        conditions.header_text(),
        f".include {conditions.netlist}",
        top,
        body,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        control,
        ".endc",
        ".end",
        "",
    ])


# Instance paths used for the mismatch fingerprint. Both stay schematic when
# pa_stack is simulated from its extracted layout under other device names.
FINGERPRINT = (
    "@m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]",
    "@m.xdut.xrep.xmrep.msky130_fd_pr__nfet_01v8[delvto]",
)


def fingerprint_lines():
    return "\n".join(f"print {p}" for p in FINGERPRINT)


def read_fingerprint(log):
    """Device threshold shifts printed by fingerprint_lines, as text."""
    found = []
    for probe in FINGERPRINT:
        match = re.search(re.escape(probe) + r"\s*=\s*(\S+)", log)
        if not match:
            raise SimError(f"fingerprint {probe} missing from the log")
        found.append(match.group(1))
    return tuple(found)


def run(conditions, name, text):
    """Write and run one deck in the corner's folder; return its log."""
    folder = conditions.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for pattern in (r"(?im)^\s*error\b.*$", r"(?i)simulation interrupted.*$",
                    r"(?i)timestep too small.*$", r"(?i)no such vector.*$",
                    r"(?i)mismatched xspice/co-simulator.*$"):
        match = re.search(pattern, result.stdout)
        if match:
            raise SimError(f"{deck}: '{match.group(0).strip()}'; see {log}")
    return result.stdout


def measured(log, name):
    """A value written by a .meas or print line of the log."""
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimError(f"no value for '{name}' in the log")
    return float(match.group(1))


def mission(conditions, code, ports):
    """Bench body in mission mode: settled DC supplies, stored code, RF ports."""
    return "\n".join([
        supplies(conditions.vdd, conditions.vps, ramp=None),
        ports,
        held_code(code),
        no_trim_pins(),
    ])
