"""The calibrated production trim, with trim_sar in d_cosim against the transistors."""

import math
import shutil
from dataclasses import dataclass

import numpy as np

from . import deck, raw

COSIM = deck.ROOT / "build" / "trim_sar_cosim.vvp"

# ngspice lower-cases the .model line, so a path with capitals is not found.
# The controller is copied into the run folder and named there in lower case.
COSIM_LOCAL = "trim_sar_cosim.vvp"

# The first search sinks the stack's 6 mA over 4, plus half an LSB because the
# search keeps the last code at which the replica was still too weak.
REPLICA_RATIO = 4
REFERENCE_RATIO = 20
IQ_TARGET_MA = 6.0
LSB_SHARE = 0.015
ITRIM_MA = IQ_TARGET_MA / REPLICA_RATIO * (1 + LSB_SHARE / 2)
SCREEN = 0.035

# tester timing in us; trim_sar samples start on the rising clock edge
RAMP_US = 1.0
CLOCK_EDGE_US = 0.5
START_WAIT_US = 10.0
SEARCH_CLOCKS = 20
IDLE_US = 5.0
WINDOW_US = 2.0
SETTLE_CHECK_US = 1.5

# trim_sar's search: a trial code goes out on a clock edge, the first flop of
# the cmp synchroniser takes cmp two edges later, and the bit is kept or
# dropped on the fourth. The clock crosses the bridges' 0.9 V 1 ns into its rise.
SEARCH_BITS = 5
TRIAL_CLOCKS = 4
SAMPLE_CLOCKS = 2
BRIDGE_DELAY_US = 0.001
CODE_READ_US = 0.5
LOGIC_THRESHOLD = 0.9

# cmp between the logic thresholds at a sampling edge, as shares of vdd
MID_LOW = 0.1
MID_HIGH = 0.9

# trials judged on settling; those further from the trip on their decision
NEAR_TRIP_LSB = 1.0

# The settling check reads vb_ps and s2 to 0.1 LSB, about 80 uV at ss_cold. The
# trapezoidal rule at ngspice's default reltol of 1e-3 left a wiggle of its own of
# up to 0.16 LSB there, and 0.0013 LSB at tt at 1e-4. The second-order Gear rule
# damps that wiggle: at tt it read 0.00016 LSB at both 1e-3 and 1e-4, with the
# same codes and currents as the trapezoidal deck at 1e-4, in half its time.
# Between code changes the step is set by the vb_ps loop's own ringing, near
# 40 MHz, which Gear's truncation check follows at reltol 1e-3 in steps of
# about 1 ns. At 3e-3 the ss_cold corner trim gave the same codes, the same
# idle currents to seven digits and the same settling figures to 1e-5 LSB as
# at 1e-3, in 42% less time (Design failures, CI run time above 24 minutes).
# Gear's damping at coarse steps also damps a real oscillation, so these decks
# judge no stability: the S-parameter and loop rows do. Every trim deck, the
# trim bench's and the RF benches' final-test trims alike, and the held-code
# deck run at this setting.
TOLERANCE = ".option method=gear reltol=3e-3"

# A trim deck takes about 6000 accepted time points at tt and 7000 at ss_cold,
# most of them in the 500 ns after each code change. One that needs over ten
# times as many is not settling, or oscillates at the steps it takes, and is
# stopped there: ngspice reports the run interrupted, which deck.run raises.
POINT_LIMIT = 100000


@dataclass
class Search:
    start_us: float
    edge_us: float
    done_us: float
    stop_us: float


def _edge_after(t_us):
    return math.ceil(t_us - CLOCK_EDGE_US) + CLOCK_EDGE_US


def timeline(count):
    """Start, sampled edge, done and end of the reading for each search."""
    searches = []
    start = RAMP_US + START_WAIT_US + 0.2
    for _ in range(count):
        edge = _edge_after(start)
        done = edge + SEARCH_CLOCKS
        searches.append(Search(start, edge, done, done + IDLE_US))
        start = done + IDLE_US + 0.2
    return searches


def tester_stack_ma(vssps_ma):
    """The stack's current as the tester takes it from its vss_ps reading.

    With the replica off, vss_ps returns the stack and the bias's 1:20 reference
    device, so the stack carries 20/21 of the reading.
    """
    return vssps_ma * REFERENCE_RATIO / (REFERENCE_RATIO + 1)


@dataclass
class Idle:
    """Currents and power over an idle window with the replica off."""
    stack_ma: float
    vssps_ma: float
    pdc_mw: float


@dataclass
class TrimResult:
    code: int
    done: bool
    err: bool
    idle: Idle
    fingerprint: tuple
    code_first: int
    idle_first: Idle
    itrim_second_ma: float
    settling: "Settling | None"

    @property
    def stored(self):
        """What the tester stores: done, no rail, and its stack current in the screen."""
        return (self.done and not self.err
                and abs(tester_stack_ma(self.idle.vssps_ma) / IQ_TARGET_MA - 1) <= SCREEN)


def _tester(searches, itrim_ma, calibrate):
    first = searches[0]
    stop = searches[-1].stop_us
    lines = [
        "* tester: trim clock, reset, start pulses",
        "vclk clk_a 0 pulse(0 1.8 0.5u 2n 2n 0.498u 1u)",
        "vrst rst_a 0 pwl(0 0 2u 0 2.002u 1.8)",
    ]
    start = ["0 0"]
    for search in searches:
        s = search.start_us
        start.append(f"{s}u 0 {s + 0.002}u 1.8 {s + 1}u 1.8 {s + 1.002}u 0")
    lines += [f"vstart start_a 0 pwl({' '.join(start)})",
              "vload load_a 0 0", "vcode code_a 0 0"]

    # The vss_ps reading after the first search is averaged over the same window
    # as the figures and held. The second itrim is scaled by 6 mA over 20/21 of it.
    lines += [
        "* first search's itrim (mA), released after done",
        f"vfirst first_on 0 pwl(0 0 1u 1 {first.done_us + 0.5}u 1 {first.done_us + 0.6}u 0)",
        "* vss_ps reading after the first search, in mA, held after its window",
        f"vwin win 0 pwl(0 0 {first.stop_us - WINDOW_US}u 0 {first.stop_us - WINDOW_US + 0.001}u 1 "
        f"{first.stop_us}u 1 {first.stop_us + 0.001}u 0)",
        f"bread 0 reading i = i(vmps) * 1e3 * v(win) * 1e-9 / {WINDOW_US * 1e-6:g}",
        "creading reading 0 1n",
        "rreading reading 0 1e15",
    ]
    if calibrate:
        second = searches[1]
        lines += [
            f"vsecond second_on 0 pwl(0 0 {first.stop_us + 0.1}u 0 {first.stop_us + 0.2}u 1 "
            f"{second.done_us + 0.5}u 1 {second.done_us + 0.6}u 0)",
            f"blevel level 0 v = {itrim_ma:.6g} * (v(first_on) + v(second_on) * "
            f"{IQ_TARGET_MA:g} / max(v(reading) * {REFERENCE_RATIO} / {REFERENCE_RATIO + 1}, "
            f"0.5 * {IQ_TARGET_MA:g}))",
        ]
    else:
        lines.append(f"blevel level 0 v = {itrim_ma:.6g} * v(first_on)")
    lines += [
        "* itrim sink with 0.2 V compliance",
        "bitrim itrim 0 i = v(level) * 1e-3 * min(1, max(0, v(itrim) / 0.2))",
        "ritrim itrim 0 1meg",
        "* trim_sar in Icarus",
        "* One threshold, no unknown band: a time point inside the band turned a",
        "* clock edge into 0-X-1, which Icarus counts as two rising edges.",
        "aadc [clk_a rst_a start_a load_a code_a code_a code_a code_a code_a cmp] "
        "[dclk drst dstart dload dc4 dc3 dc2 dc1 dc0 dcmp] adcb",
        f".model adcb adc_bridge in_low={LOGIC_THRESHOLD:g} in_high={LOGIC_THRESHOLD:g}",
        "asar [dclk drst dstart dload dc4 dc3 dc2 dc1 dc0 dcmp] "
        "[dd4 dd3 dd2 dd1 dd0 dsen ddone derr] sarm",
        f'.model sarm d_cosim simulation="ivlng" sim_args=["{COSIM_LOCAL}"]',
        "adac [dd4 dd3 dd2 dd1 dd0 dsen ddone derr] "
        "[sar4 sar3 sar2 sar1 sar0 sar_sen sar_done sar_err] dacb",
        ".model dacb dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n",
        "* sar outputs through a logic driver's 500 ohm",
    ]
    lines += [f"rdac{k} sar{k} dac{k} 500" for k in range(5)]
    lines += ["rsen sar_sen sense_en 500", "rdone sar_done 0 1meg", "rerr sar_err 0 1meg"]
    return "\n".join(lines), stop


IDLE_SOURCES = (("istack", deck.DRAIN_PROBE), ("iq", "vmps"), ("idd", "vvdd"), ("ips", "vvps"))


def _idle_measures(suffix, stop_us):
    """Stack, vss_ps and both rails' currents averaged over the window that ends at stop_us."""
    t0 = stop_us - WINDOW_US
    return "\n".join(f"meas tran {name}{suffix} avg i({source}) from={t0}u to={stop_us}u"
                     for name, source in IDLE_SOURCES)


def idle_result(vdd, vps, log, suffix):
    """An Idle from the log of _idle_measures.

    The drain probe and the rail sources read negative for current into the chip,
    and vmps positive for current returning through vss_ps.
    """
    return Idle(stack_ma=-deck.measured(log, f"istack{suffix}") * 1e3,
                vssps_ma=deck.measured(log, f"iq{suffix}") * 1e3,
                pdc_mw=-(deck.measured(log, f"idd{suffix}") * vdd
                         + deck.measured(log, f"ips{suffix}") * vps) * 1e3)


def _search_measures(index, search):
    t1 = search.stop_us
    lines = [_idle_measures(index, t1),
             f"meas tran done{index} find v(sar_done) at={t1}u",
             f"meas tran err{index} find v(sar_err) at={t1}u"]
    lines += [f"meas tran b{index}_{k} find v(sar{k}) at={t1}u" for k in range(5)]
    return "\n".join(lines)


def _code(log, index):
    return sum(1 << k for k in range(5) if deck.measured(log, f"b{index}_{k}") > LOGIC_THRESHOLD)


# What a trim deck writes for the settling and decision figures, and what its
# measures read besides. Only these vectors are kept: the whole netlist's take
# about 100 MB a trim and a tenth of its time.
WRITTEN = tuple(f"v(sar{k})" for k in range(4, -1, -1)) + (
    "v(sense_en)", "v(sar_done)", "v(cmp)", "v(xdut.vb_ps)", "v(xdut.rep_d)", "v(xdut.s2)",
    "i(vmps)")
MEASURED = ("v(sar_err)", "v(level)") + tuple(
    f"i({source})" for _, source in IDLE_SOURCES if source != "vmps")


def run_trim(conditions, itrim_ma=ITRIM_MA, name="trim", calibrate=True,
             judge=True):
    """Power up, wait, then one search (calibrate False) or the tester's two.

    judge False leaves out the settling and decision figures, for a search whose
    comparator has no reference to decide on (itrim open).
    """
    if not COSIM.exists():
        raise deck.SimError(f"{COSIM} is missing: run 'make rtl' first")
    conditions.folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(COSIM, conditions.folder / COSIM_LOCAL)
    searches = timeline(2 if calibrate else 1)
    tester, stop = _tester(searches, itrim_ma, calibrate)
    body = "\n".join([deck.supplies(conditions.vdd, conditions.vps, ramp=f"{RAMP_US:g}u"),
                      deck.rf_ports(), tester, TOLERANCE])
    measures = "\n".join(_search_measures(k, s) for k, s in enumerate(searches))
    control = f"""stop after {POINT_LIMIT}
save {" ".join(WRITTEN + MEASURED)}
tran 10n {stop + 0.1:g}u 0 50n
{measures}
meas tran itrim_second find v(level) at={searches[-1].done_us}u
{deck.fingerprint_lines()}
write {name}.raw {" ".join(WRITTEN)}"""
    text = deck.build(conditions, f"glostack trim at {conditions.name}", body, control)
    log = deck.run(conditions, name, text)

    last = len(searches) - 1
    done = all(deck.measured(log, f"done{k}") > LOGIC_THRESHOLD for k in range(len(searches)))
    err = any(deck.measured(log, f"err{k}") > LOGIC_THRESHOLD for k in range(len(searches)))
    settled = settling(conditions.folder / f"{name}.raw", searches, conditions.vdd) if judge else None
    return TrimResult(code=_code(log, last), done=done, err=err,
                      idle=idle_result(conditions.vdd, conditions.vps, log, last),
                      fingerprint=deck.read_fingerprint(log),
                      code_first=_code(log, 0),
                      idle_first=idle_result(conditions.vdd, conditions.vps, log, 0),
                      itrim_second_ma=deck.measured(log, "itrim_second"),
                      settling=settled)


def _at(t, wave, when):
    return float(np.interp(when, t, wave))


@dataclass
class Trial:
    """One decided trial of a search, as the controller saw it."""
    search: int
    code: int
    out_us: float
    sampled_v: float
    kept: bool
    settled_v: float
    cmp_settled: bool
    lsb_v: float = 0.0
    trip_v: float = 0.0

    @property
    def overdrive_lsb(self):
        """The settled comparator input from the comparator's trip, in LSB."""
        return (self.settled_v - self.trip_v) / self.lsb_v

    @property
    def flipped(self):
        return self.overdrive_lsb != 0 and self.kept != (self.overdrive_lsb > 0)


@dataclass
class Settling:
    settle_lsb: float
    settle_all_lsb: float
    start_margin_us: float
    decision_flips: int
    mid_level: int
    offset_lsb: float
    trials: list


def _trial_code(t, code, when):
    return int(code[min(np.searchsorted(t, when), len(t) - 1)])


def _trials(t, code, cmp, rep, s2, searches):
    """Every decided trial, with cmp where the controller's first flop sampled it.

    The trial code goes out on a clock edge and its bit is kept four edges
    later on cmp_sync, which the first flop took two edges after the code
    went out. The kept bits read back from the code check that reading.
    """
    trials = []
    for index, search in enumerate(searches):
        kept_code = 0
        for step in range(SEARCH_BITS):
            bit = 1 << (SEARCH_BITS - 1 - step)
            out = search.edge_us + TRIAL_CLOCKS * step
            trial_code = kept_code | bit
            found = _trial_code(t, code, out + CODE_READ_US)
            if found != trial_code:
                raise deck.SimError(f"search {index + 1}: code {found} at {out:g} us, "
                                    f"expected trial code {trial_code}")
            sampled = _at(t, cmp, out + SAMPLE_CLOCKS + BRIDGE_DELAY_US)
            kept = sampled > LOGIC_THRESHOLD
            after = _trial_code(t, code, out + TRIAL_CLOCKS + CODE_READ_US)
            if bool(after & bit) != kept:
                raise deck.SimError(f"search {index + 1}: cmp at the sampling edge "
                                    f"{out + SAMPLE_CLOCKS:g} us reads {sampled:.3f} V, "
                                    f"but the controller {'dropped' if kept else 'kept'} "
                                    f"bit {bit} of code {trial_code}")
            end = out + TRIAL_CLOCKS - 0.05
            trials.append(Trial(search=index, code=trial_code, out_us=out,
                                sampled_v=sampled, kept=kept,
                                settled_v=_at(t, rep, end) - _at(t, s2, end),
                                cmp_settled=_at(t, cmp, end) > LOGIC_THRESHOLD))
            if kept:
                kept_code = trial_code
    return trials


def _trip(trials):
    """The comparator's trip on rep_d - s2, taken nearest to zero that its settled levels allow.

    The comparator's own offset (a few mV, a tenth of an LSB at ss_cold) puts its
    trip off zero, and a trial inside that offset is decided either way. The
    trip therefore moves from zero only as far as the settled decisions demand.
    Settled decisions that cross each other leave the trip at zero.
    """
    high = [trial.settled_v for trial in trials if trial.cmp_settled]
    low = [trial.settled_v for trial in trials if not trial.cmp_settled]
    top = min(high, default=math.inf)
    bottom = max(low, default=-math.inf)
    if bottom >= top:
        return 0.0
    return min(max(0.0, bottom), top)


def _lsb(trials, trip):
    """Settled change of rep_d - s2 per code at the trip, from the trials either side.

    A search that ended on a rail has no trial across the trip, so it takes the
    other search's figure, or the slope between the two trials nearest the trip.
    """
    def above(trial):
        return trial.settled_v > trip or (trial.settled_v == trip and trial.cmp_settled)

    def bracket(group):
        upper_side = [trial for trial in group if above(trial)]
        lower_side = [trial for trial in group if not above(trial)]
        if not upper_side or not lower_side:
            return None
        return (min(upper_side, key=lambda trial: trial.settled_v),
                max(lower_side, key=lambda trial: trial.settled_v))

    def slope(pair):
        upper, lower = pair
        if upper.code == lower.code:
            return None
        per_code = (upper.settled_v - lower.settled_v) / (lower.code - upper.code)
        if per_code <= 0:
            raise deck.SimError(f"rep_d - s2 rises with the code between codes "
                                f"{upper.code} and {lower.code}")
        return per_code

    searches = sorted({trial.search for trial in trials})
    found = {}
    for index in searches:
        pair = bracket([trial for trial in trials if trial.search == index])
        if pair:
            found[index] = slope(pair)
    found = {index: value for index, value in found.items() if value}
    if not found:
        nearest = sorted(trials, key=lambda trial: abs(trial.settled_v - trip))
        for other in nearest[1:]:
            if other.code != nearest[0].code:
                pair = sorted((nearest[0], other), key=lambda trial: trial.code)
                value = slope(pair)
                return {index: value for index in searches}
        raise deck.SimError("no two trial codes to scale the comparator input by")
    fallback = np.mean(list(found.values()))
    return {index: found.get(index, fallback) for index in searches}


def _events(t, code, searches):
    """Code changes of the searches: (time, end of settling, decided)."""
    events = []
    for search in searches:
        inside = np.nonzero((t > search.edge_us) & (t <= search.done_us + 0.5))[0]
        marks = [search.edge_us]
        for k in inside:
            if code[k] != code[k - 1]:
                if t[k] - marks[-1] < 0.2:
                    marks[-1] = t[k]
                else:
                    marks.append(t[k])
        for k, when in enumerate(marks):
            settled = min(when + 3.9, marks[k + 1] - 0.05) if k + 1 < len(marks) else when + 3.9
            decided = when < search.done_us - 0.1
            events.append((when, settled, decided))
    return events


def _per_code(t, code, wave, events):
    """Settled change of a wave per code over the whole trim."""
    codes = np.array([code[np.searchsorted(t, s)] for _, s, _ in events])
    if np.ptp(codes) == 0:
        raise deck.SimError("the trim never changed code; no settling to judge")
    levels = np.array([_at(t, wave, s) for _, s, _ in events])
    return abs(np.polyfit(codes, levels, 1)[0])


def _error_lsb(t, wave, when, settled, per_code):
    return abs(_at(t, wave, when + SETTLE_CHECK_US) - _at(t, wave, settled)) / per_code


def settling(path, searches, vdd):
    """Decisions against the settled comparator input, settling 1.5 us after each code change, start margin.

    vb_ps and s2 are scaled to LSB by their settled change per code over the
    whole trim, and the comparator input by its own change per code at the
    trip. settle_lsb judges the trials within 1 LSB of the trip; a trial further
    out is judged by its decision alone. There, cmp not yet at its settled
    level 1.5 us after the change counts as the trial's own distance from the
    trip, the least input error that holds it there. settle_all_lsb is the
    former figure over every code change, with such a cmp counted as 1 LSB.
    The start margin is the time from the bias settling within 0.1 LSB (on
    vb_ps, at the reset code) to the first start pulse.
    """
    return judge(raw.read_plot(path, "transient"), searches, vdd)


def judge(plot, searches, vdd):
    """settling() on a transient plot already read."""
    names = ["time", "v(cmp)", "v(xdut.vb_ps)", "v(xdut.s2)", "v(xdut.rep_d)"]
    names += [f"v(sar{k})" for k in range(5)]
    for name in names:
        if not np.all(np.isfinite(plot[name])):
            raise deck.SimError(f"{name} holds values that are not numbers")
    t = plot["time"] * 1e6
    code = sum((plot[f"v(sar{k})"] > LOGIC_THRESHOLD).astype(int) << k for k in range(5))
    vb, s2, cmp = plot["v(xdut.vb_ps)"], plot["v(xdut.s2)"], plot["v(cmp)"]
    rep = plot["v(xdut.rep_d)"]

    events = _events(t, code, searches)
    scales = [(vb, _per_code(t, code, vb, events)), (s2, _per_code(t, code, s2, events))]

    # every code change, as before
    settle_all = 0.0
    for when, settled, decided in events:
        for wave, per_code in scales:
            settle_all = max(settle_all, _error_lsb(t, wave, when, settled, per_code))
        if decided and (_at(t, cmp, when + SETTLE_CHECK_US) > LOGIC_THRESHOLD) != (
                _at(t, cmp, settled) > LOGIC_THRESHOLD):
            settle_all = max(settle_all, 1.0)

    # each decision against the sign of its settled input
    trials = _trials(t, code, cmp, rep, s2, searches)
    trip = _trip(trials)
    lsb = _lsb(trials, trip)
    for trial in trials:
        trial.trip_v, trial.lsb_v = trip, lsb[trial.search]
    flips = sum(trial.flipped for trial in trials)
    mid_level = sum(MID_LOW * vdd < trial.sampled_v < MID_HIGH * vdd for trial in trials)
    offset = max(abs(trip) / value for value in lsb.values())

    # settling of the trials near the trip
    settle = 0.0
    for trial in trials:
        if abs(trial.overdrive_lsb) > NEAR_TRIP_LSB:
            continue
        when, settled, _ = min(events, key=lambda event: abs(event[0] - trial.out_us))
        if not 0 <= when - trial.out_us <= 0.2:
            raise deck.SimError(f"no code change at trial code {trial.code} ({trial.out_us:g} us)")
        for wave, per_code in scales:
            settle = max(settle, _error_lsb(t, wave, when, settled, per_code))
        if (_at(t, cmp, when + SETTLE_CHECK_US) > LOGIC_THRESHOLD) != trial.cmp_settled:
            settle = max(settle, abs(trial.overdrive_lsb))

    band = 0.1 * scales[0][1]
    start = searches[0].start_us
    before = np.nonzero(t <= start)[0]
    reference = _at(t, vb, start)
    outside = before[np.abs(vb[before] - reference) > band]
    ready = t[outside[-1] + 1] if len(outside) else 0.0
    return Settling(settle_lsb=settle, settle_all_lsb=settle_all,
                    start_margin_us=start - ready, decision_flips=flips,
                    mid_level=mid_level, offset_lsb=offset, trials=trials)


def run_held(conditions, code, name="held"):
    """Power up with a stored code, as in mission mode: its Idle and fingerprint."""
    stop = timeline(1)[0].stop_us
    body = "\n".join([
        deck.supplies(conditions.vdd, conditions.vps),
        deck.rf_ports(),
        deck.held_code(code),
        deck.no_trim_pins(),
        TOLERANCE,
    ])
    saved = " ".join(f"i({source})" for _, source in IDLE_SOURCES)
    control = f"""stop after {POINT_LIMIT}
save {saved}
tran 10n {stop}u 0 50n
{_idle_measures("_held", stop)}
{deck.fingerprint_lines()}"""
    text = deck.build(conditions, f"glostack held code {code} at {conditions.name}",
                      body, control)
    log = deck.run(conditions, name, text)
    return (idle_result(conditions.vdd, conditions.vps, log, "_held"),
            deck.read_fingerprint(log))


def final_test_code(conditions):
    """The code this die stores at final test (25 C, nominal supplies).

    Raises when the tester would store no code: a search that did not finish
    or ended on a rail, or 20/21 of the vss_ps reading outside the screen.
    """
    result = run_trim(conditions.at_final_test(), name="final_test_trim")
    if not result.stored:
        raise deck.SimError(f"final-test trim not stored: done {result.done}, "
                            f"err {result.err}, code {result.code}, "
                            f"{result.idle.vssps_ma:.3f} mA on vss_ps")
    return result
