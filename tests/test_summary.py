import pytest

from glostack.summary import SummaryError, count, number

BENCH_LOG = """# 1135501 ns: start held: 4 searches, expected 1
# 1213501 ns: start rising mid-search: done 0 code 11000
failures = 2
tb/trim_sar_tb.sv:402: $finish called at 1974501000 (1ps)
"""


def test_reads_the_count():
    assert count(BENCH_LOG, "failures") == 2
    assert count("unknown_outputs = 17\n", "unknown_outputs") == 17


def test_zero_is_read_as_zero():
    assert count("failures = 0\n", "failures") == 0


def test_other_names_are_not_taken():
    with pytest.raises(SummaryError, match="no 'failures"):
        count("unknown_outputs = 0\n", "failures")
    assert count("failures_extra = 5\nfailures = 1\n", "failures") == 1


def test_missing_line_fails():
    with pytest.raises(SummaryError):
        count("# 10 ns: watchdog\n", "failures")
    with pytest.raises(SummaryError):
        count("", "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1",
                                  "failures = 2.5", "failures=3", "failures = 3 of 40",
                                  "failures = 0x1"])
def test_garbled_line_fails(line):
    with pytest.raises(SummaryError, match="garbled"):
        count(f"{line}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(SummaryError, match="2 times"):
        count("failures = 0\nfailures = 3\n", "failures")


def test_number_reads_signed_values():
    assert number("slack = -0.25\n", "slack") == -0.25
    assert number("slack = 393.2867\n", "slack") == 393.2867


@pytest.mark.parametrize("line", ["slack = ", "slack = inf", "slack = nan", "slack = 1 ns"])
def test_number_garbled_fails(line):
    with pytest.raises(SummaryError, match="garbled"):
        number(f"{line}\n", "slack")
