import pytest

from glostack import deck, trim

# ngspice's .meas lines for one idle window: 6 mA into the stack, 6.3 mA back
# through vss_ps, 5 mA from vdd and 6.5 mA from vps
IDLE_LOG = """istack1             =  -6.000000e-03 from=  4.300000e-05 to=  4.500000e-05
iq1                 =  6.300000e-03 from=  4.300000e-05 to=  4.500000e-05
idd1                =  -5.000000e-03 from=  4.300000e-05 to=  4.500000e-05
ips1                =  -6.500000e-03 from=  4.300000e-05 to=  4.500000e-05
"""


def result(vssps_ma, done=True, err=False):
    idle = trim.Idle(stack_ma=6.0, vssps_ma=vssps_ma, pdc_mw=28.5)
    return trim.TrimResult(code=15, done=done, err=err, idle=idle, fingerprint=("0", "0"),
                           code_first=15, idle_first=idle, itrim_second_ma=1.5,
                           settling=None)


def test_idle_window_reads_the_stack_and_vss_ps_apart():
    idle = trim.idle_result(1.8, 3.0, IDLE_LOG, 1)
    assert idle.stack_ma == pytest.approx(6.0)
    assert idle.vssps_ma == pytest.approx(6.3)
    assert idle.pdc_mw == pytest.approx(1.8 * 5.0 + 3.0 * 6.5)


def test_idle_window_measures_the_drain_probe():
    lines = trim._idle_measures(0, 45.0).splitlines()
    assert lines[0] == f"meas tran istack0 avg i({deck.DRAIN_PROBE}) from=43.0u to=45.0u"
    assert "i(vmps)" in lines[1]


@pytest.mark.parametrize("name", ["istack1", "iq1", "idd1"])
def test_missing_idle_reading_fails(name):
    log = "\n".join(line for line in IDLE_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(deck.SimError):
        trim.idle_result(1.8, 3.0, log, 1)


def test_garbled_idle_reading_fails():
    with pytest.raises(deck.SimError):
        trim.idle_result(1.8, 3.0, IDLE_LOG.replace("-6.000000e-03", "failed"), 1)


def test_tester_takes_20_of_21():
    assert trim.tester_stack_ma(6.3) == pytest.approx(6.0)
    assert trim.ITRIM_MA == pytest.approx(6.0 / 4 * 1.0075)


def test_second_itrim_scales_from_20_of_21_of_the_reading():
    text, _ = trim._tester(trim.timeline(2), trim.ITRIM_MA, calibrate=True)
    assert "6 / max(v(reading) * 20 / 21, 0.5 * 6)" in text


def test_screen_applies_to_the_tester_reading():
    # 6.3 mA on vss_ps is 6.0 mA in the stack; the screen is 6 mA +-3.5%
    assert result(6.3).stored
    assert result(6.3 * 1.034).stored
    assert not result(6.3 * 1.036).stored
    assert not result(6.3 * 0.964).stored
    assert not result(6.3, err=True).stored
    assert not result(6.3, done=False).stored
