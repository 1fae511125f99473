"""ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not in ngspice's format."""


@dataclass
class Plot:
    name: str
    complex: bool
    data: dict = field(default_factory=dict)

    def __getitem__(self, key):
        try:
            return self.data[key.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector '{key}'") from None

    def __contains__(self, key):
        return key.lower() in self.data


def read(path):
    """Every plot in an ngspice raw file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as exc:
        raise RawError(f"{path}: cannot read raw file ({exc.strerror})") from None
    if not blob:
        raise RawError(f"{path}: empty raw file")

    plots = []
    pos = 0
    while pos < len(blob):
        plot, pos = _read_plot(blob, pos, path)
        plots.append(plot)
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
    return plots


def read_plot(path, kind):
    """The last plot whose name contains kind (for example 'transient')."""
    found = [p for p in read(path) if kind.lower() in p.name.lower()]
    if not found:
        raise RawError(f"{path}: no '{kind}' plot")
    return found[-1]


def _read_plot(blob, pos, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep and not names:
            raise RawError(f"{path}: unexpected header line '{line[:60]}'")
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {count} variables declared, {len(names)} listed")
    is_complex = "complex" in header.get("flags", "").lower()
    plot = Plot(header.get("plotname", "unknown"), is_complex)

    if key == "binary":
        width = 16 if is_complex else 8
        size = points * count * width
        if pos + size > len(blob):
            raise RawError(f"{path}: binary data cut short "
                           f"({len(blob) - pos} of {size} bytes)")
        raw = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=pos)
        pos += size
        if is_complex:
            raw = raw.reshape(points, count, 2)
            table = raw[:, :, 0] + 1j * raw[:, :, 1]
        else:
            table = raw.reshape(points, count)
    else:
        table, pos = _read_ascii(blob, pos, points, count, is_complex, path)

    for index, name in enumerate(names):
        column = table[:, index]
        if is_complex and index == 0:
            column = column.real
        plot.data[name] = column
    return plot, pos


def _read_ascii(blob, pos, points, count, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            while index == 0 and blob[pos:pos + 1] in (b"\n", b"\r"):
                pos += 1
            end = blob.find(b"\n", pos)
            if end < 0:
                end = len(blob)
            if pos >= len(blob):
                raise RawError(f"{path}: ASCII data cut short at point {point}")
            fields = blob[pos:end].decode("latin-1").split()
            pos = end + 1
            if index == 0:
                if len(fields) != 2 or not fields[0].isdigit() or int(fields[0]) != point:
                    raise RawError(f"{path}: bad ASCII point line {fields}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{path}: bad ASCII value line {fields}")
                text = fields[0]
            try:
                if is_complex:
                    re, im = text.split(",")
                    table[point, index] = complex(float(re), float(im))
                else:
                    table[point, index] = float(text)
            except ValueError:
                raise RawError(f"{path}: bad number '{text}' at point {point}") from None
    return table, pos


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
