import pytest

from glostack import raw


def test_truncated_binary(sine_raw, tmp_path):
    blob = sine_raw[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut)


def test_truncated_ascii(sine_raw, tmp_path):
    text = sine_raw[1].read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_header(sine_raw, tmp_path):
    blob = sine_raw[0].read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob)
    with pytest.raises(raw.RawError, match="no. points"):
        raw.read(bad)


def test_garbled_ascii_number(sine_raw, tmp_path):
    lines = sine_raw[1].read_text().splitlines()
    start = lines.index("Values:")
    lines[start + 3] = "\tnot-a-number"
    bad = tmp_path / "bad.raw"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError, match="bad number"):
        raw.read(bad)


def test_not_a_raw_file(tmp_path):
    bad = tmp_path / "noise.raw"
    bad.write_bytes(b"\x00\x01garbage without a header\n")
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


def test_missing_vector(sine_raw):
    plot = raw.read_plot(sine_raw[0], "transient")
    with pytest.raises(raw.RawError, match="no vector"):
        plot["v(nowhere)"]
