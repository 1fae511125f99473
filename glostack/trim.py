"""The production trim, with trim_sar in d_cosim against the transistors."""

import shutil
from dataclasses import dataclass

from . import deck

COSIM = deck.ROOT / "build" / "trim_sar_cosim.vvp"

# ngspice lower-cases the .model line, so a path with capitals is not found.
# The controller is copied into the run folder and named there in lower case.
COSIM_LOCAL = "trim_sar_cosim.vvp"

# The tester sinks 6 mA / 4 plus half an LSB, because the search keeps the
# last code at which the replica was still too weak.
REPLICA_RATIO = 4
IQ_TARGET_MA = 6.0
LSB_SHARE = 0.02
ITRIM_MA = IQ_TARGET_MA / REPLICA_RATIO * (1 + LSB_SHARE / 2)

START_US = 3.2          # start is sampled on the clock edge at 3.5 us
DONE_US = 23.5          # 21 clocks later
IDLE_US = 5.0
STOP_US = DONE_US + IDLE_US
WINDOW_US = 2.0         # idle current read over the end of the idle time


@dataclass
class TrimResult:
    code: int
    done: bool
    err: bool
    iq_ps_ma: float
    pdc_q_mw: float
    fingerprint: tuple


def _sar(itrim_ma):
    return f"""* tester: trim clock, reset, start, and the itrim sink with 0.2 V compliance.
* The sink is released after done, before the idle reading.
vclk clk_a 0 pulse(0 1.8 0.5u 2n 2n 0.498u 1u)
vrst rst_a 0 pwl(0 0 2u 0 2.002u 1.8)
vstart start_a 0 pwl(0 0 {START_US}u 0 {START_US + 0.002}u 1.8 {START_US + 1}u 1.8 {START_US + 1.002}u 0)
vload load_a 0 0
vcode code_a 0 0
bitrim itrim 0 i = {itrim_ma * 1e-3:.6e} * min(1, max(0, v(itrim) / 0.2)) * v(itrim_on)
vitrim_on itrim_on 0 pwl(0 0 1u 1 {DONE_US + 0.5}u 1 {DONE_US + 0.6}u 0)
ritrim itrim 0 1meg
* trim_sar in Icarus
aadc [clk_a rst_a start_a load_a code_a code_a code_a code_a code_a cmp] [dclk drst dstart dload dc4 dc3 dc2 dc1 dc0 dcmp] adcb
.model adcb adc_bridge in_low=0.6 in_high=1.2
asar [dclk drst dstart dload dc4 dc3 dc2 dc1 dc0 dcmp] [dd4 dd3 dd2 dd1 dd0 dsen ddone derr] sarm
.model sarm d_cosim simulation="ivlng" sim_args=["{COSIM_LOCAL}"]
adac [dd4 dd3 dd2 dd1 dd0 dsen ddone derr] [sar4 sar3 sar2 sar1 sar0 sar_sen sar_done sar_err] dacb
.model dacb dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
* sar outputs through a logic driver's 500 ohm
rdac4 sar4 dac4 500
rdac3 sar3 dac3 500
rdac2 sar2 dac2 500
rdac1 sar1 dac1 500
rdac0 sar0 dac0 500
rsen sar_sen sense_en 500
rdone sar_done 0 1meg
rerr sar_err 0 1meg"""


def _idle_measures():
    t0 = STOP_US - WINDOW_US
    return f"""meas tran iq_ps avg i(vmps) from={t0}u to={STOP_US}u
meas tran idd avg i(vvdd) from={t0}u to={STOP_US}u
meas tran ips avg i(vvps) from={t0}u to={STOP_US}u"""


def _idle_result(conditions, log):
    iq = deck.measured(log, "iq_ps")
    pdc = -(deck.measured(log, "idd") * conditions.vdd
            + deck.measured(log, "ips") * conditions.vps)
    return iq * 1e3, pdc * 1e3


def run_trim(conditions, itrim_ma=ITRIM_MA, name="trim"):
    """Power up, reset, trim, then idle with sense_en low."""
    if not COSIM.exists():
        raise deck.SimError(f"{COSIM} is missing: run 'make rtl' first")
    conditions.folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(COSIM, conditions.folder / COSIM_LOCAL)
    body = "\n".join([
        deck.supplies(conditions.vdd, conditions.vps),
        deck.rf_ports(),
        _sar(itrim_ma),
    ])
    control = f"""tran 10n {STOP_US}u 0 50n
{_idle_measures()}
meas tran b4 find v(sar4) at={STOP_US}u
meas tran b3 find v(sar3) at={STOP_US}u
meas tran b2 find v(sar2) at={STOP_US}u
meas tran b1 find v(sar1) at={STOP_US}u
meas tran b0 find v(sar0) at={STOP_US}u
meas tran done find v(sar_done) at={STOP_US}u
meas tran err find v(sar_err) at={STOP_US}u
{deck.fingerprint_lines()}
write {name}.raw v(sar4) v(sar3) v(sar2) v(sar1) v(sar0) v(sense_en) v(sar_done) v(cmp) v(xdut.vb_ps) v(xdut.rep_d) v(xdut.s2) i(vmps)"""
    text = deck.build(conditions, f"glostack trim at {conditions.name}", body, control)
    log = deck.run(conditions, name, text)
    bits = [deck.measured(log, f"b{k}") > 0.9 for k in range(5)]
    code = sum(1 << k for k, on in enumerate(bits) if on)
    iq, pdc = _idle_result(conditions, log)
    return TrimResult(code=code,
                      done=deck.measured(log, "done") > 0.9,
                      err=deck.measured(log, "err") > 0.9,
                      iq_ps_ma=iq, pdc_q_mw=pdc,
                      fingerprint=deck.read_fingerprint(log))


def run_held(conditions, code, name="held"):
    """Power up with a stored code, as in mission mode; idle current and power."""
    body = "\n".join([
        deck.supplies(conditions.vdd, conditions.vps),
        deck.rf_ports(),
        deck.held_code(code),
        deck.no_trim_pins(),
    ])
    control = f"""tran 10n {STOP_US}u 0 50n
{_idle_measures()}
{deck.fingerprint_lines()}"""
    text = deck.build(conditions, f"glostack held code {code} at {conditions.name}",
                      body, control)
    log = deck.run(conditions, name, text)
    iq, pdc = _idle_result(conditions, log)
    return iq, pdc, deck.read_fingerprint(log)


def final_test_code(conditions):
    """The code this die stores at final test (25 C, nominal supplies).

    Raises when the search failed or ended on a rail, because the tester
    would store no code.
    """
    result = run_trim(conditions.at_final_test(), name="final_test_trim")
    if not result.done or result.err:
        raise deck.SimError(f"final-test trim failed: done {result.done}, "
                            f"err {result.err}, code {result.code}")
    return result
