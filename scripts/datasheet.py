#!/usr/bin/env python3
"""Generated parts of the datasheet, from the out folder of a whole signoff run."""

import argparse
import csv
import json
import math
import re
import shutil
import statistics
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glostack import bench, raw, rf, trim  # noqa: E402
from glostack.worst import pick_worst  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
GENERATOR = "scripts/datasheet.py"
PLOT_LIMIT_BYTES = 100_000


class DatasheetError(Exception):
    """Something in the out folder or the configuration that the datasheet cannot use."""


@dataclass
class Value:
    corner: str
    sample: int
    at: str
    value: float
    unit: str
    netlist: str

    @property
    def where(self):
        text = self.corner
        if self.sample:
            text += f" sample {self.sample}"
        if self.at:
            text += f" {self.at}"
        return text


@dataclass
class Row:
    name: str
    about: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple
    samples: int
    stretch: bool


# configuration

def load_config(path):
    """Rows, benches, drawn cells and faults of a signoff configuration and its limits."""
    path = Path(path)
    config = _read_toml(path)
    included = config.get("include")
    limits = _read_toml(ROOT / included) if included else {}

    corners = [c["name"] for c in limits.get("corner", []) + config.get("corner", [])]
    if tuple(corners) != CORNERS:
        raise DatasheetError(f"{path}: corners {corners}, expected {list(CORNERS)}")

    rows = []
    for entry in limits.get("spec", []) + config.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        rows.append(Row(name=entry["name"], about=entry["about"], bench=bench,
                        figure=figure, low=entry.get("min"), high=entry.get("max"),
                        unit=entry.get("unit", ""),
                        corners=tuple(entry.get("corners", CORNERS)),
                        samples=int(entry.get("samples", 0)),
                        stretch=bool(entry.get("stretch", False))))
    return {
        "rows": rows,
        "benches": {b["name"]: b for b in config.get("bench", [])},
        "cells": config.get("cell", []),
        "faults": config.get("fault", []),
    }


def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None


def read_pending(path):
    """Open rows and parts of signoff/pending, as key: reason."""
    pending = {}
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: no reason after '{line.strip()}'")
        pending[fields[0]] = fields[1].strip()
    return pending


# out folder

WHERE = re.compile(r"(?P<corner>[a-z0-9_]+?)(?: sample (?P<sample>[1-9][0-9]*))?"
                   r"(?P<at>(?: [a-z_][a-z0-9_]*=[-+0-9.eE]+)*)")


def parse_where(text):
    """(corner, sample, at) from values.csv's where column, e.g. 'ff_cold sample 3'."""
    match = WHERE.fullmatch(text.strip())
    if not match or match["corner"] not in CORNERS:
        raise DatasheetError(f"unparsed place '{text}'")
    return match["corner"], int(match["sample"] or 0), match["at"].strip()


def read_values(path):
    """values.csv as {row: [Value]}, in file order."""
    path = Path(path)
    try:
        handle = open(path, newline="")
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    values = {}
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(
                    f"{path}:{number}: row {row} has no value ('{text}')") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: row {row} has value {text}")
            if not netlist:
                raise DatasheetError(f"{path}:{number}: row {row} names no netlist")
            try:
                corner, sample, at = parse_where(where)
            except DatasheetError as exc:
                raise DatasheetError(f"{path}:{number}: {exc}") from None
            values.setdefault(row, []).append(Value(corner, sample, at, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_log(path):
    """A bench's command.log as ({name: value}, [comment lines])."""
    try:
        return bench.read_log(path)
    except bench.LogError as exc:
        raise DatasheetError(str(exc)) from None


# Stretch rows gate nothing, so the report prints them among the notes.
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\w+), (?P<verdict>met|missed) "
                          r"on the \w+: (?P<text>.*)")


def read_report(path):
    """Spec and fault items of report.json, and the files the run read."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        spec = {item["name"]: item for item in checks["spec"]["items"]}
        for note in checks["spec"].get("notes", []):
            stretch = STRETCH_NOTE.match(note)
            if stretch:
                status = "pass" if stretch["verdict"] == "met" else "fail"
                spec[stretch["name"]] = {"name": stretch["name"], "status": status,
                                         "text": stretch["text"]}
        faults = {item["name"]: item for item in checks.get("faults", {}).get("items", [])}
        inputs = report.get("inputs", {})
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    except (ValueError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: not a signoff report ({exc})") from None
    return {"spec": spec, "faults": faults, "inputs": inputs}


def bench_logs(out, bench, corners, suffix=""):
    """{corner: figures} of one bench's run folders, failing on any missing corner."""
    logs = {}
    for corner in corners:
        folder = Path(out) / "spec" / bench / f"{corner}{suffix}"
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run folder for {bench} at {corner}")
        logs[corner] = read_log(folder / "command.log")
    return logs


# worst pick

def worst_of(row, values):
    """(where, value) of the values that come closest to failing the row."""
    by_place = {v.where: v.value for v in values}
    if len(by_place) != len(values):
        raise DatasheetError(f"row {row.name}: a place is given twice")
    try:
        if row.low is not None and row.high is not None:
            margins = {w: min(x - row.low, row.high - x) for w, x in by_place.items()}
            where, _ = pick_worst(margins, "min")
            return where, by_place[where]
        if row.low is not None:
            return pick_worst(by_place, "min")
        if row.high is not None:
            return pick_worst(by_place, "max")
    except ValueError as exc:
        raise DatasheetError(f"row {row.name}: {exc}") from None
    raise DatasheetError(f"row {row.name} has no limit")


def check_coverage(row, values):
    """Every corner of the row has its value, or exactly its samples."""
    for corner in row.corners:
        here = [v for v in values if v.corner == corner]
        if not here:
            raise DatasheetError(f"row {row.name} has no value at {corner}")
        if row.samples:
            numbers = sorted(v.sample for v in here)
            if numbers != list(range(1, row.samples + 1)):
                raise DatasheetError(f"row {row.name} at {corner}: samples {numbers}, "
                                     f"expected 1 to {row.samples}")
        elif len(here) != 1 or here[0].sample:
            raise DatasheetError(f"row {row.name} at {corner}: {len(here)} values, expected 1")
    stray = {v.corner for v in values} - set(row.corners)
    if stray:
        raise DatasheetError(f"row {row.name} has values at {sorted(stray)}, outside its corners")


# text

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.low is not None:
        return f"≥ {number(row.low)}"
    return f"≤ {number(row.high)}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for cells in [header] + rows:
        for k, cell in enumerate(cells):
            text = str(cell).replace("|", "\\|") if cell != "" else "\\"
            lines.append(f"   {'* -' if k == 0 else '  -'} {text}")
    return lines


def banner(run):
    return [f".. Generated by {GENERATOR} from {run}; do not edit by hand.", ""]


def write(path, lines):
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


# characteristics

def netlist_mark(row, values, config, report):
    """schematic, extracted or model, as the run simulated the row's figure."""
    if row.bench == "model":
        return "model"
    if row.bench == "logic":
        return "RTL in Icarus"
    if row.bench == "flow":
        return "trim_sar as routed by the flow"
    kinds = sorted({v.netlist for v in values})
    if len(kinds) != 1:
        raise DatasheetError(f"row {row.name}: netlists {kinds} within one row")
    kind = kinds[0]
    bench_cells = config["benches"].get(row.bench, {}).get("cell", [])
    drawn = [c["name"] for c in config["cells"]
             if c["name"] in bench_cells and c.get("extracted") in report["inputs"]]
    if kind == "schematic" and drawn:
        return f"schematic, {', '.join(drawn)} extracted"
    return kind


def characteristics(config, values, report, pending, absent):
    """Table rows of every [[spec]] row, in the configuration's order."""
    table = []
    for row in config["rows"]:
        key = f"glostack:spec:{row.name}"
        found = values.get(row.name, [])
        item = report["spec"].get(row.name)
        if item is None:
            raise DatasheetError(f"row {row.name} is not in report.json")
        label = f"{row.about} ({row.unit})" if row.unit else row.about
        outside = ["n/a" if c not in row.corners else None for c in CORNERS]

        if row.bench in absent:
            if found:
                raise DatasheetError(f"row {row.name} has values, but bench {row.bench} "
                                     "is listed absent")
            reason = pending.get(key) or pending.get(row.bench)
            if not reason:
                raise DatasheetError(f"row {row.name}: bench {row.bench} is absent and "
                                     "signoff/pending gives no reason")
            table.append([label, limit_text(row)] + [c or "not run" for c in outside]
                         + ["not run", "", "", f"not run in this run: {reason}"])
            continue
        if not found:
            raise DatasheetError(f"row {row.name} has no value in values.csv "
                                 f"({item.get('text', 'no text')})")

        check_coverage(row, found)
        for v in found:
            if v.unit != row.unit:
                raise DatasheetError(f"row {row.name}: unit '{v.unit}', expected '{row.unit}'")
        cells = []
        for corner in CORNERS:
            here = [v for v in found if v.corner == corner]
            if not here:
                cells.append("n/a")
            elif row.samples and row.low is not None and row.high is not None:
                cells.append(f"{number(min(v.value for v in here))} to "
                             f"{number(max(v.value for v in here))}")
            else:
                cells.append(number(worst_of(row, here)[1]))
        where, worst = worst_of(row, found)
        spread = ""
        if row.samples:
            typical = [v.value for v in found if v.corner == "tt"]
            if typical:
                spread = (f"{number(min(v.value for v in found))} / "
                          f"{number(statistics.median(typical))} / "
                          f"{number(max(v.value for v in found))}")
        table.append([label, limit_text(row)] + cells
                     + [f"{number(worst)} ({where})", spread,
                        netlist_mark(row, found, config, report),
                        status_text(row, item, pending.get(key))])
    return table


def status_text(row, item, reason):
    status = item.get("status")
    if status == "pass":
        text = "met"
    elif status == "fail":
        text = "missed"
    else:
        raise DatasheetError(f"row {row.name}: status '{status}' in report.json")
    if row.stretch:
        text += " (stretch)"
    if status == "fail":
        text += f": {reason}" if reason else f": {item.get('text', '')}"
    return text


def write_characteristics(path, run, table):
    lines = banner(run)
    lines += [f"Figures from {run}. Each corner column gives the worst value at that "
              "corner, or the least to the greatest over the mismatch samples for a "
              "row with two limits. Min / typ / max cover every sample at every "
              "corner, with typ the median of the samples at tt. n/a marks a corner "
              "at which the row is not judged.", ""]
    header = ["Figure", "Limit"] + list(CORNERS) + ["Worst (where)", "Min / typ / max",
                                                     "Netlist", "Status"]
    lines += list_table(header, table, widths=[24, 7, 6, 6, 6, 6, 6, 11, 9, 9, 12])
    write(path, lines)


README_BEGIN = "<!-- results: generated by scripts/datasheet.py; do not edit by hand -->"
README_END = "<!-- end of results -->"


def readme_table(run, table):
    """The characteristics as a Markdown table, status without its reason."""
    lines = [README_BEGIN, "",
             f"Figures from {run}, as in the datasheet's electrical characteristics. "
             "Each corner column gives the worst value at that corner (the range over "
             "the mismatch samples for a row with two limits), and n/a a corner at "
             "which the row is not judged.", "",
             "| Figure | Limit | " + " | ".join(CORNERS) + " | Worst (where) | Netlist | Status |",
             "|---" * (len(CORNERS) + 5) + "|"]
    for cells in table:
        label, limit = cells[0], cells[1]
        corners = cells[2:2 + len(CORNERS)]
        worst, _, netlist, status = cells[2 + len(CORNERS):]
        short = status.split(":")[0]
        row = [label, limit] + list(corners) + [worst, netlist, short]
        lines.append("| " + " | ".join(c.replace("|", "/") or " " for c in row) + " |")
    lines += ["", README_END]
    return lines


def write_readme(path, run, table):
    """Replace the results block of the README between its two markers."""
    text = Path(path).read_text()
    begin, end = text.find(README_BEGIN), text.find(README_END)
    if begin < 0 or end < begin:
        raise DatasheetError(f"{path} has no results block between its markers")
    block = "\n".join(readme_table(run, table))
    return text[:begin] + block + text[end + len(README_END):]


# plots

LEVEL = re.compile(r"(?P<pin>[-+]?\d+(?:\.\d+)?) dBm: pout (?P<pout>[-+]?\d+(?:\.\d+)?) dBm, "
                   r"pae (?P<pae>[-+]?\d+(?:\.\d+)?)%")


def parse_sweep(comments, source="sweep"):
    """(pin, pout, pae) arrays from the sweep's '# -20 dBm: pout ..., pae ...%' lines."""
    levels = []
    for line in comments:
        match = LEVEL.fullmatch(line)
        if not match:
            raise DatasheetError(f"{source}: unparsed level line '{line}'")
        levels.append((float(match["pin"]), float(match["pout"]), float(match["pae"])))
    if len(levels) < 2:
        raise DatasheetError(f"{source}: {len(levels)} input levels")
    pin = np.array([x[0] for x in levels])
    if np.any(np.diff(pin) <= 0):
        raise DatasheetError(f"{source}: input levels do not rise")
    return pin, np.array([x[1] for x in levels]), np.array([x[2] for x in levels])


def _caption(figure, title, run):
    figure.suptitle(f"{title}\nfrom {run}", fontsize=8)


def _save(figure, path):
    figure.savefig(path, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, above {PLOT_LIMIT_BYTES}")


def plot_sweep(out, path, run):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), constrained_layout=True)
    for corner in CORNERS:
        log = Path(out) / "spec" / "sweep" / corner / "command.log"
        if not log.parent.is_dir():
            raise DatasheetError(f"{log.parent}: no sweep at {corner}")
        pin, pout, pae = parse_sweep(read_log(log)[1], str(log))
        axes[0].plot(pin, pout, marker=".", label=corner)
        axes[1].plot(pin, pout - pin, marker=".", label=corner)
        axes[2].plot(pin, pae, marker=".", label=corner)
    for ax, label in zip(axes, ("Pout (dBm)", "Gain (dB)", "PAE (%)")):
        ax.set_xlabel("Available input power (dBm)")
        ax.set_ylabel(label)
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    _caption(figure, "Pout, gain and PAE at 2.4 GHz against available input power "
             "(sweep, stored code, 50 ohm)", run)
    _save(figure, path)


def plot_sparam(out, path, run):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True, constrained_layout=True)
    for corner in CORNERS:
        file = Path(out) / "spec" / "sparam" / corner / "sparam.raw"
        try:
            plot = raw.read_plot(file, "sp analysis")
            freq = plot["frequency"] / 1e9
            s11, s12, s21, s22 = (plot[n] for n in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
            k, _ = rf.rollett(s11, s12, s21, s22)
        except (raw.RawError, rf.MeasureError) as exc:
            raise DatasheetError(str(exc)) from None
        if freq.size < 200:
            raise DatasheetError(f"{file}: only {freq.size} frequency points")
        for ax, s in zip(axes.flat, (s21, s11, s22)):
            ax.semilogx(freq, 20 * np.log10(np.abs(s)), label=corner)
        axes[1, 1].loglog(freq, k, label=corner)
    for ax, label in zip(axes.flat, ("S21 (dB)", "S11 (dB)", "S22 (dB)", "Rollett K")):
        ax.set_ylabel(label)
        ax.grid(True, which="both", alpha=0.3)
        ax.axvline(2.4, color="grey", lw=0.6)
    axes[1, 1].axhline(1.0, color="black", lw=0.8)
    for ax in axes[1]:
        ax.set_xlabel("Frequency (GHz)")
    axes[0, 0].legend(fontsize=7)
    _caption(figure, "S-parameters and Rollett K, 0.1 to 10 GHz (sparam, stored code)", run)
    _save(figure, path)


# figure tables

def figure_table(out, bench, names, suffix=""):
    """Rows of one figure a line and one corner a column, from command.log."""
    logs = bench_logs(out, bench, CORNERS, suffix)
    rows = []
    for name in names:
        cells = []
        for corner in CORNERS:
            if name not in logs[corner][0]:
                raise DatasheetError(f"{bench} at {corner}{suffix} printed no {name}")
            cells.append(number(logs[corner][0][name]))
        rows.append(cells)
    return rows


MARGINS = (
    ("sweep", "", "h2_dbc", "H2 at +5 dBm available input (dBc)", None),
    ("sweep", "", "h3_dbc", "H3 at +5 dBm available input (dBc)", None),
    ("sweep", "", "loss_db", "Output network's loss at Psat (dB)", None),
    ("sweep", "", "share1", "Device 1's share of d4's swing at +5 dBm", None),
    ("sweep", "", "share2", "Device 2's share of d4's swing at +5 dBm", None),
    ("sweep", "", "share3", "Device 3's share of d4's swing at +5 dBm", None),
    ("sweep", "", "share4", "Device 4's share of d4's swing at +5 dBm", None),
    ("sweep", "", "vds1_v", "Device 1's DC Vds at the operating point (V)", None),
    ("overdrive", "", "spur_dbc", "Largest non-harmonic output tone (dBc)", -40.0),
    ("overdrive", "", "well_fwd_v", "Largest deep n-well junction forward bias (V)", 0.3),
    ("overdrive", "_vps_3.3", "vstress_v", "Peak stress of a stacked device, vps 3.3 V (V)", 2.0),
    ("overdrive", "_vps_3.3", "vdriver_v", "Peak stress of the driver, vps 3.3 V (V)", 2.0),
    ("overdrive", "_vps_3.3", "vg1_peak_v", "Peak swing at g1, vps 3.3 V (V)", None),
)


def write_margins(out, path, run):
    table = []
    for bench, suffix, name, label, limit in MARGINS:
        cells = figure_table(out, bench, [name], suffix)[0]
        if limit is None:
            limit_cell, margin = "recorded", ""
        else:
            worst = max(float(c) for c in cells)
            limit_cell, margin = f"≤ {number(limit)}", number(limit - worst)
        table.append([label, limit_cell] + cells + [margin])
    lines = banner(run)
    lines += [f"Figures from {run}, at 2.4 GHz with the stored code. The harmonics "
              "come from the sweep at its top level, with the output network's loss at Psat, "
              "each stacked device's share of d4's fundamental swing and the bottom "
              "device's DC Vds, the rest from the overdrive bench "
              "at +5 dBm available input, peaks over the whole 240-cycle burst from its "
              "onset and g1's swing over its last 20 cycles. Margin is the limit less "
              "the worst corner.", ""]
    lines += list_table(["Figure", "Limit"] + list(CORNERS) + ["Margin"], table,
                        widths=[30, 8, 7, 7, 7, 7, 7, 7])
    write(path, lines)


TRIM_STEPS = (
    ("code_first", "Code after the first search"),
    ("iq_vssps_first_ma", "vss_ps current I1 after the first search (mA)"),
    ("itrim_second_ma", "itrim of the second search, 1.511 mA x 6 mA / (20/21 x I1) (mA)"),
    ("code", "Code after the second search"),
    ("iq_vssps_test_ma", "vss_ps current I2 after the second search (mA)"),
    ("stored", "Stored (1: done, no err, 20/21 x I2 within 6 mA ±3.5%)"),
    ("iq_test_ma", "The stack's own current after the second search (mA)"),
)


def write_trim_example(out, path, run, corner="tt"):
    folder = Path(out) / "spec" / "trim" / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no trim run at {corner}")
    figures, _ = read_log(folder / "command.log")
    rows = [["First itrim (mA)", f"{trim.ITRIM_MA:.4g}"]]
    for name, label in TRIM_STEPS:
        if name not in figures:
            raise DatasheetError(f"{folder}/command.log: no {name}")
        rows.append([label, number(figures[name])])
    highest, count = replica_drain_peak(out)
    logs = sorted((Path(out) / "spec" / "trim").glob("*/command.log"))
    seconds = [read_log(log)[0] for log in logs]
    if any("itrim_second_ma" not in figures for figures in seconds):
        raise DatasheetError(f"{out}: a trim run printed no itrim_second_ma")
    second = [figures["itrim_second_ma"] for figures in seconds]
    lines = banner(run)
    lines += [f"The final-test trim of the {corner} die without mismatch in {run}.", ""]
    lines += list_table(["Step", "Value"], rows, widths=[60, 15])
    lines += ["", f"Over the trim bench's {len(second)} dies (every corner's process and "
              f"mismatch sample), the second itrim ranged from {min(second):.3f} to "
              f"{max(second):.3f} mA."]
    lines += ["", f"Over the {count} final-test trim decks of the same run (the trim "
              "bench's and the one ahead of every RF bench, each at 25 C with vdd 1.8 V "
              f"and vps 3.0 V), rep_d rose at most to {highest:.3f} V after the supply "
              f"ramp, {1.8 - highest:.2f} V below the nominal vdd."]
    write(path, lines)


def replica_drain_peak(out):
    """Highest rep_d after the supply ramp over every final-test trim of the run."""
    files = sorted((Path(out) / "spec").glob("*/*/final_test_trim.raw"))
    if not files:
        raise DatasheetError(f"{out}: no final_test_trim.raw")
    highest = -math.inf
    for file in files:
        try:
            plot = raw.read_plot(file, "transient")
            wave = plot["v(xdut.rep_d)"][plot["time"] > trim.RAMP_US * 1e-6]
        except raw.RawError as exc:
            raise DatasheetError(str(exc)) from None
        if wave.size == 0:
            raise DatasheetError(f"{file}: no points after the supply ramp")
        highest = max(highest, float(wave.max()))
    return highest, len(files)


# model

VA_MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", re.S)
VA_DIRECTION = re.compile(r"\b(input|output|inout)\s+([\w\s,]+?);")
VA_PARAMETER = re.compile(r"\bparameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^\s;]+)"
                          r"[^;]*;(?:[ \t]*//[ \t]*(.*))?")


def model_interface(path):
    """Module name, [(port, direction)] and [(parameter, default, comment)] of a Verilog-A file."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    module = VA_MODULE.search(text)
    if not module:
        raise DatasheetError(f"{path}: no module header")
    ports = [p.strip() for p in module[2].split(",") if p.strip()]
    directions = {}
    for match in VA_DIRECTION.finditer(text):
        for name in match[2].split(","):
            directions[name.strip()] = match[1]
    missing = [p for p in ports if p not in directions]
    if missing:
        raise DatasheetError(f"{path}: no direction for {missing}")
    parameters = [(m[1], m[2], (m[3] or "").strip()) for m in VA_PARAMETER.finditer(text)]
    if not parameters:
        raise DatasheetError(f"{path}: no parameters")
    return module[1], [(p, directions[p]) for p in ports], parameters


def model_fit(out):
    """Every name = value line of the model bench, one name a row and one corner a column."""
    logs = bench_logs(out, "model", CORNERS)
    names = list(logs[CORNERS[0]][0])
    for corner in CORNERS:
        if list(logs[corner][0]) != names:
            raise DatasheetError(f"model at {corner} printed {list(logs[corner][0])}, "
                                 f"at {CORNERS[0]} {names}")
    return [[name] + [number(logs[c][0][name]) for c in CORNERS] for name in names]


def write_model(out, path, run, source, absent, pending):
    lines = banner(run)
    if "model" in absent:
        reason = pending.get("model") or pending.get("glostack:spec:model_op1db")
        if not reason:
            raise DatasheetError("the model is listed absent and signoff/pending gives no reason")
        lines += [f"The model bench did not run in {run}: {reason}."]
        write(path, lines)
        return
    module, ports, parameters = model_interface(source)
    lines += [f"Module ``{module}`` in {_shown(source)}.", ""]
    lines += list_table(["Port", "Direction"], [list(p) for p in ports], widths=[20, 20])
    lines += [""]
    lines += list_table(["Parameter", "Default", "Note"], [list(p) for p in parameters],
                        widths=[20, 15, 40])
    lines += ["", f"Fitted values and stated errors per corner, as printed by the model "
              f"bench in {run}.", ""]
    lines += list_table(["Figure"] + list(CORNERS), model_fit(out),
                        widths=[20, 10, 10, 10, 10, 10])
    write(path, lines)


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if ROOT in path.parents else path


# open items

def patch_reason(path):
    try:
        text = (ROOT / path).read_text()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    head = text.split("\n\n", 1)[0]
    return " ".join(head.split())


def open_items(config, report, pending, absent, other_configs):
    rows = []
    names = {row.name for row in config["rows"]}
    stretch = {row.name for row in config["rows"] if row.stretch}
    for row in config["rows"]:
        item = report["spec"][row.name]
        reason = pending.get(f"glostack:spec:{row.name}")
        if row.bench in absent:
            rows.append([row.name, "row not run", reason or pending.get(row.bench, "")])
        elif item["status"] == "fail":
            kind = "stretch row missed" if row.name in stretch else "row missed"
            rows.append([row.name, kind, reason or item.get("text", "")])
        elif item["status"] == "pass" and row.name in stretch:
            continue
    for key, reason in pending.items():
        if key.startswith("glostack:spec:"):
            if key.split(":")[-1] not in names:
                raise DatasheetError(f"signoff/pending names {key}, which is no row")
            continue
        kind = "fault not built" if key.startswith("fault") else "open part"
        rows.append([key, kind, reason])
    for fault in config["faults"]:
        name = Path(fault["patch"]).stem
        result = report["faults"].get(name)
        if result is None:
            raise DatasheetError(f"fault {name} is not in report.json")
        outcome = result.get("text", result.get("status", ""))
        rows.append([name, f"planted fault, {result.get('status')}",
                     f"{patch_reason(fault['patch'])} Expected to fail {fault['fails']}; "
                     f"{outcome}."])
    for other, faults in other_configs:
        for fault in faults:
            rows.append([Path(fault["patch"]).stem, "planted fault",
                         f"{patch_reason(fault['patch'])} Expected to fail {fault['fails']} "
                         f"in {other}, which is not part of this run."])
    return rows


def write_open_items(path, run, rows):
    lines = banner(run)
    lines += [f"Rows missed or not run in {run}, parts not built yet, and the planted "
              "faults, with the reason given in signoff/pending or the fault's patch.", ""]
    lines += list_table(["Item", "Kind", "Reason"], rows, widths=[16, 14, 70])
    write(path, lines)


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="out folder of signoff run signoff/glostack.toml")
    parser.add_argument("--run", required=True, help="which run made the out folder")
    parser.add_argument("--absent", default="",
                        help="comma-separated benches that this run did not have")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "glostack.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--model-source", default=str(ROOT / "model" / "glostack_pa.va"))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)

    out, doc = Path(args.out), Path(args.doc)
    run = " ".join(args.run.split())
    absent = {b.strip() for b in args.absent.split(",") if b.strip()}
    try:
        if not run:
            raise DatasheetError("--run names no run")
        if not out.is_dir():
            raise DatasheetError(f"{out}: no such out folder")
        config = load_config(args.config)
        unknown = absent - set(config["benches"])
        if unknown:
            raise DatasheetError(f"--absent names {sorted(unknown)}, which are no benches")
        pending = read_pending(args.pending)
        values = read_values(out / "spec" / "values.csv")
        report = read_report(out / "report.json")
        others = [(p.relative_to(ROOT), _read_toml(p).get("fault", []))
                  for p in sorted((ROOT / "signoff").glob("*.toml"))
                  if not p.name.endswith(".limits.toml") and p != Path(args.config).resolve()]

        table = characteristics(config, values, report, pending, absent)
        doc.mkdir(parents=True, exist_ok=True)

        # Everything is written to a scratch folder first, so that a failure
        # leaves the committed parts of one run intact rather than mixed.
        scratch = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=doc))
        try:
            write_characteristics(scratch / "characteristics.rst", run, table)
            write_margins(out, scratch / "margins.rst", run)
            write_trim_example(out, scratch / "trim_example.rst", run)
            write_model(out, scratch / "model_fit.rst", run, args.model_source, absent, pending)
            write_open_items(scratch / "open_items.rst", run,
                             open_items(config, report, pending, absent, others))
            plot_sweep(out, scratch / "pout_gain_pae.png", run)
            plot_sparam(out, scratch / "sparam.png", run)
            readme = write_readme(args.readme, run, table)
            for part in sorted(scratch.iterdir()):
                part.replace(doc / part.name)
            Path(args.readme).write_text(readme)
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
