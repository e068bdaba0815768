"""Cases of the logic bench: d2d_tx and d2d_rx in Icarus with the link model between them."""

import functools
import json
import time
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer, with_timeout

from tb import reference
from tb.link import OUTPUTS, Link, now_ps
from tb.measure import (LANES, TRAIN_WAIT_US, WAKE_WAIT_US, calibration_fields, scan_codes, sideband_errors, span_us,
                        unknown_outputs)

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNER_TABLES = {corner: CASES / f"model_tables_{corner}.json" for corner in ("slow", "fast")}

# registers
CONTROL = 0x00
STATUS = 0x01
EVENTS = 0x02
TIMEOUT = 0x03
STEPS = 0x04
LANE_MASK = 0x05
SEQUENCE = 0x06
CALIBRATION = 0x07
CALIBRATION_CODES = 0x08
LANE_CODE = 0x10
LANE_ALIGN = 0x20
LANE_STATUS = 0x30

RESET_STEPS = 27

TRAIN = 1 << 0
IDLE = 1 << 1
WAKE = 1 << 2

STATUS_UP_LANES = 3
STATUS_LOCK = 4
STATUS_TIMEOUT = 5

MEASURED = 2
OUT_OF_RANGE = 3
NEVER_FLIPPED = 4
TOGGLE_TIMEOUT = 5

EVENT_LOCK_LOST = 1 << 0
EVENT_WATCHDOG = 1 << 1
EVENT_WRITE_HELD = 1 << 2
EVENT_TIMEOUT = 1 << 6
EVENT_CALIBRATION = 1 << 7

TIMEOUT_LOCK = 1
TIMEOUT_CHECK = 7
TIMEOUT_CALIBRATION = 8

# the controller's state while it turns the windows into codes (d2d_rx_ctrl.sv, C_CENTRE)
CONTROLLER_CENTRE = 6

TRAIN_LIMIT_US = 20.0
WAKE_LIMIT_US = 2.0
DATA_WORDS = 64

# local cycles: the five scans, and training from reset, which has 276 of its 2000 in hand
MEASURE_LIMIT_CYCLES = 375
TRAIN_BUDGET_CYCLES = 1724

# sim-time limit of a case; the test's own limit is a backstop that leaves no report
CASE_LIMIT_US = 400
ALL_LANES = (1 << 256) - 1


def plusarg(name, default=None):
    value = cocotb.plusargs.get(name, default)
    if value is None:
        raise RuntimeError(f"plusarg +{name} is missing")
    return value


def lanes_mask(lanes):
    mask = ALL_LANES
    for lane in lanes:
        mask ^= 0xFFFF << (16 * lane)
    return mask


class Report:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.notes = []
        self.figures = {}
        self.extra = {}
        self.cpu_start = time.process_time()

    def check(self, condition, text):
        if not condition:
            self.failures.append(text)
        return bool(condition)

    def note(self, text):
        self.notes.append(text)

    def write(self, link, crash=None):
        data = {
            "case": self.name,
            "passed": not self.failures and crash is None,
            "crash": crash,
            "failures": self.failures + ([crash] if crash else []),
            "messages": self.failures + self.notes + ([crash] if crash else []),
            "figures": self.figures,
            "cpu_s": time.process_time() - self.cpu_start,
            "python_cpu_s": link.python_cpu if link else None,
            "unknown_tx_reads": link.unknown_tx_reads if link else None,
            "sim_us": now_ps() / 1e6,
        }
        data.update(self.extra)
        Path(plusarg("logic_result")).write_text(json.dumps(data, indent=1) + "\n")


def case(body):
    """Runs BODY as a named cocotb test that always leaves its report, and fails on any miss."""

    @functools.wraps(body)
    async def test(dut):
        report = Report(body.__name__)
        holder = {}
        crash = None
        try:
            await with_timeout(body(dut, report, holder), CASE_LIMIT_US, "us")
            link = holder.get("link")
            if link is not None:
                checker = link.checker
                report.figures["words_checked"] = checker.checked
                report.figures["word_errors"] = checker.errors
                report.check(checker.errors == 0, f"{checker.errors} of {checker.checked} valid words wrong, "
                                                  f"first {checker.first_error}")
                steps = ["00"] + [value for _, value in link.events["sideband"]]
                wrong = sideband_errors(steps)
                report.check(not wrong, f"sideband steps out of order: {', '.join(wrong[:4])}")
        except Exception as error:
            crash = f"{type(error).__name__}: {error}" if str(error) else type(error).__name__
            raise
        finally:
            report.write(holder.get("link"), crash)
        assert not report.failures, "; ".join(report.failures)

    return cocotb.test(timeout_time=CASE_LIMIT_US + 50, timeout_unit="us", name=body.__name__)(test)


def tables(path=None):
    from pirwave import model

    return model.load_tables(path or plusarg("logic_tables"))


def open_link(dut, holder, tables_path=None, **options):
    link = Link(dut, tables(tables_path), seed=int(plusarg("logic_seed", "1")), **options)
    holder["link"] = link
    link.start()
    return link


def rule_steps(model_tables):
    """N and t0 to t4 that the model's replica gives by the controller's rule."""
    from pirwave import model

    codes, steps = model.measured_steps(model_tables)
    return steps, codes


# sequences

async def train_from_reset(link, report, limit_us=TRAIN_WAIT_US):
    """Reset, then wait for link_up; returns (release, up) times in ps, up None on a miss."""
    release = await link.reset()
    up = await link.wait_level("link_up", 1, int(limit_us * 1e6))
    report.extra["release_ps"] = release
    if up is None:
        report.check(False, f"link_up not seen within {limit_us} us of reset release")
        return release, None
    train_us = span_us(release, up)
    report.figures["train_us"] = round(train_us, 4)
    report.check(train_us <= TRAIN_LIMIT_US, f"training took {train_us:.2f} us, over {TRAIN_LIMIT_US} us")
    return release, up


async def wait_training_end(link, report, limit_us=40.0):
    """Reset, then wait for busy to fall; returns the time, or None on a hang."""
    release = await link.reset()
    await Timer(100_000, unit="ps")
    end = await link.wait_steady("busy", 0, 1_000_000, int(limit_us * 1e6))
    report.check(end is not None, f"busy not low for 1 us within {limit_us} us of reset release")
    return release, end


async def check_data(link, report, words=DATA_WORDS, label="data", limit_us=5.0):
    """Waits for WORDS more valid words and checks every one against what TX was handed."""
    checker = link.checker
    start_checked, start_errors = checker.checked, checker.errors
    deadline = now_ps() + int(limit_us * 1e6)
    while checker.checked - start_checked < words and now_ps() < deadline:
        await Timer(100_000, unit="ps")
    got = checker.checked - start_checked
    errors = checker.errors - start_errors
    report.figures[f"{label}_words"] = got
    report.figures[f"{label}_errors"] = errors
    report.check(got >= words, f"{label}: only {got} valid words in {limit_us} us")
    report.check(errors == 0, f"{label}: {errors} of {got} valid words wrong, first {checker.first_error}")


async def lane_report(link, report):
    """Codes, lane mask and per-lane status read through the register port."""
    codes = []
    for lane in range(LANES):
        value = await link.read(LANE_CODE + lane)
        codes.append((value & 0x3, (value >> 8) & 0x1F))
    status = [await link.read(LANE_STATUS + lane) for lane in range(LANES)]
    mask = await link.read(LANE_MASK)
    report.extra["phase"] = [p for p, _ in codes]
    report.extra["trim"] = [t for _, t in codes]
    report.extra["lane_status"] = status
    report.extra["failed_lanes"] = [lane for lane in range(LANES) if mask >> lane & 1]
    return codes, mask, status


async def status_word(link):
    value = await link.read(STATUS)
    return {"status": value & 0xF, "link_up": value >> 4 & 1, "busy": value >> 5 & 1}


def check_outputs_match_codes(link, report, codes):
    phases, trims = link.codes()
    report.check(list(zip(phases, trims)) == codes, "phase and trim outputs differ from the code registers")


def check_codes_centred(report, codes, sets, model_tables, lanes):
    """Each lane's code must pass on the model and sit within one trim step of a widest window's centre.

    Centres and codes are taken in ps from the model's DLL phases and trim delays, so that an N that
    training got wrong can't hide in positions built with the same N. SETS is (sure, possible) from
    reference.passing_sets, so the centre is a span as wide as the model's own uncertainty at the
    window's edges.
    """
    from pirwave import model

    sure, possible = sets
    delays = reference.code_delays_ps(model_tables)
    period = model.period_ps(model_tables)
    step = reference.largest_step_ps(model_tables)
    spans = reference.centre_spans_ps(sure, possible, delays, period, step)
    report.extra["reference_centres_ps"] = [[round(low, 1), round(high, 1)] for low, high in spans]
    worst = 0.0
    for lane in lanes:
        p, t = codes[lane]
        at = delays[(p, t)]
        report.check((p, t) in possible, f"lane {lane}: code ({p}, {t}) does not pass on the model")
        off = min((reference.distance_to_span_ps(at, s, period) for s in spans), default=None)
        report.check(off is not None and off <= step,
                     f"lane {lane}: code ({p}, {t}) at {at % period:.1f} ps lies {off} ps from the nearest centre span "
                     f"{report.extra['reference_centres_ps']}, over one step ({step:.1f} ps)")
        if off is not None:
            worst = max(worst, off)
    report.figures["centre_error_ps"] = round(worst, 2)


async def calibration(link, report):
    """N, the measurement's outcome and its five codes, read through the register port."""
    steps = (await link.read(STEPS)) & 0x3F
    measured = calibration_fields(await link.read(CALIBRATION))
    codes = scan_codes(await link.read(CALIBRATION_CODES))
    events = await link.read(EVENTS)
    report.extra["calibration"] = dict(measured, codes=codes, steps=steps, events=events)
    report.figures["steps"] = steps
    report.figures["measure_cycles"] = measured["cycles"]
    return steps, measured, codes, events


async def check_measured(link, report):
    """N as the model's rule gives it on these tables, measured within its cycles, and the replica off."""
    steps, measured, codes, events = await calibration(link, report)
    want, want_codes = rule_steps(link.tables)
    report.extra["rule"] = {"steps": want, "codes": want_codes, "table_steps": link.tables["trim_steps_per_ui"]}
    report.check(measured["outcome"] == MEASURED, f"measurement ended {measured['outcome_name']}, not measured")
    report.check(codes == want_codes, f"scans found {codes}, the model's rule gives {want_codes}")
    report.check(want is not None and steps == want, f"N is {steps}, the model's rule gives {want}")
    report.check(measured["cycles"] <= MEASURE_LIMIT_CYCLES,
                 f"the measurement took {measured['cycles']} local cycles, over {MEASURE_LIMIT_CYCLES}")
    report.check(not events & EVENT_CALIBRATION, f"events {events:#x} hold a failed measurement")
    report.check(link.replica_code[:2] == (None, None), "the replica's selects are still on")
    return steps


async def check_training_cycles(link, report):
    cycles = (await link.read(SEQUENCE)) & 0xFFFF
    report.figures["train_cycles"] = cycles
    report.check(cycles <= TRAIN_BUDGET_CYCLES, f"training took {cycles} local cycles, over {TRAIN_BUDGET_CYCLES}")


async def idle_and_wake(link, report, idle_us=2.0):
    """Idle for IDLE_US with the forwarded clock checked stopped, then wake; returns wake_us or None."""
    await link.write(CONTROL, IDLE)
    await Timer(200_000, unit="ps")
    edges = link.p0_count
    await Timer(int(idle_us * 1e6), unit="ps")
    report.check(link.p0_count == edges, f"{link.p0_count - edges} P0 edges while idle")
    report.check(str(link.dut.dll_start.value) == "1", "dll_start low while idle")
    report.check(str(link.dut.link_up.value) == "0", "link_up high while idle")
    asked = await link.write(CONTROL, WAKE)
    up = await link.wait_level("link_up", 1, int(WAKE_WAIT_US * 1e6))
    if up is None:
        report.check(False, f"no link_up within {WAKE_WAIT_US} us of the wake request")
        return None
    wake_us = span_us(asked, up)
    report.check(wake_us <= WAKE_LIMIT_US, f"wake took {wake_us:.3f} us, over {WAKE_LIMIT_US} us")
    return wake_us


async def expect_failed_lane(dut, report, holder, lane, fault):
    link = open_link(dut, holder, lane_faults={lane: fault}, data_mask=lanes_mask([lane]))
    release, end = await wait_training_end(link, report)
    if end is None:
        return
    report.figures["train_us"] = round(span_us(release, end), 4)
    state = await status_word(link)
    codes, mask, status = await lane_report(link, report)
    report.check(mask == 1 << lane, f"lane mask {mask:#06x}, expected lane {lane} alone")
    report.check(status[lane] & 1, f"lane {lane} not flagged as without a window (status {status[lane]:#x})")
    report.check(state["status"] == STATUS_UP_LANES and state["link_up"] == 1,
                 f"status {state}, expected link up with a lane failed")
    if state["link_up"]:
        await check_data(link, report)


# cases

async def train_and_judge(dut, report, holder, tables_path=None):
    """Training from reset with no write of N: N as the model's rule gives it, centres judged in ps."""
    link = open_link(dut, holder, tables_path=tables_path, tw_state=0, divider_states=[(0, 0)])
    _, up = await train_from_reset(link, report)
    if up is None:
        await calibration(link, report)
        return
    codes, mask, _ = await lane_report(link, report)
    check_outputs_match_codes(link, report, codes)
    report.check(mask == 0, f"lanes failed: {mask:#06x}")
    await check_measured(link, report)
    await check_training_cycles(link, report)
    check_codes_centred(report, codes, reference.passing_sets(link.tables), link.tables, range(LANES))
    await check_data(link, report)


@case
async def reset_training(dut, report, holder):
    await train_and_judge(dut, report, holder)


@case
async def reset_training_slow(dut, report, holder):
    await train_and_judge(dut, report, holder, CORNER_TABLES["slow"])


@case
async def reset_training_fast(dut, report, holder):
    await train_and_judge(dut, report, holder, CORNER_TABLES["fast"])


@case
async def wake_retained(dut, report, holder):
    link = open_link(dut, holder, tw_state=1, divider_states=[(1, 1), (0, 1)])
    _, up = await train_from_reset(link, report)
    if up is None:
        # the registers still answer, so the runner gets codes, N and status with its give-up times
        report.extra["status"] = await status_word(link)
        await calibration(link, report)
        await lane_report(link, report)
        return
    steps = await check_measured(link, report)
    await check_training_cycles(link, report)
    before, _, _ = await lane_report(link, report)
    check_codes_centred(report, before, reference.passing_sets(link.tables), link.tables, range(LANES))
    await check_data(link, report, label="train_data")
    edges = link.replica.stats["edges"]
    wake_us = await idle_and_wake(link, report)
    report.extra["status"] = await status_word(link)
    if wake_us is None:
        return
    report.figures["wake_us"] = round(wake_us, 4)
    after, mask, _ = await lane_report(link, report)
    report.check(after == before, "codes changed through idle and wake")
    report.check(mask == 0, f"lanes failed: {mask:#06x}")
    report.check((await link.read(STEPS)) & 0x3F == steps, "N changed through idle and wake")
    report.check(link.replica.stats["edges"] == edges, "the replica ran during the wake")
    await check_data(link, report)


@case
async def lane_no_window(dut, report, holder):
    await expect_failed_lane(dut, report, holder, 6, "no_window")


@case
async def lane_stuck0(dut, report, holder):
    await expect_failed_lane(dut, report, holder, 3, "stuck0")


@case
async def lane_stuck1(dut, report, holder):
    await expect_failed_lane(dut, report, holder, 9, "stuck1")


@case
async def lane_silent(dut, report, holder):
    await expect_failed_lane(dut, report, holder, 12, "silent")


@case
async def reset_unknown_outputs(dut, report, holder):
    link = open_link(dut, holder)
    link.datapath = False
    samples = {name: [] for name in OUTPUTS}
    handles = [(name, getattr(dut, name)) for name in OUTPUTS]
    dut.rst_n.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk_local)

    # through reset, then 20 us after release with clk_dp and clk_dw stopped, past the sweep's time-out
    cycles = 0
    released = None
    while cycles < 16 + 2000:
        await FallingEdge(dut.clk_local)
        for name, handle in handles:
            samples[name].append(str(handle.value))
        cycles += 1
        if cycles == 16:
            dut.rst_n.value = 1
            released = now_ps()
    count = unknown_outputs(samples)
    report.figures["unknown_outputs"] = count
    report.extra["unknown_names"] = [n for n, v in samples.items() if unknown_outputs({n: v})]
    report.check(count == 0, f"{count} outputs unknown: {report.extra['unknown_names']}")
    report.check(all(v == "0" for v in samples["link_up"]), "link_up rose with no datapath clock")
    report.check(all(v == "0" for v in samples["rx_valid"]), "rx_valid rose with no datapath clock")
    report.check(link.dp_rises == 0, "clk_dp ran")
    state = await status_word(link)
    report.extra["status"] = state
    report.check(state["busy"] == 0 and state["status"] in (STATUS_LOCK, STATUS_TIMEOUT),
                 f"status {state} 20 us after release with the datapath stopped")
    report.note(f"reset released at {released} ps")


async def dll_fault(dut, report, holder, fault):
    link = open_link(dut, holder, clock_fault=fault)
    release, end = await wait_training_end(link, report, limit_us=30.0)
    if end is None:
        return
    state = await status_word(link)
    report.extra["status"] = state
    timeout = await link.read(TIMEOUT)
    events = await link.read(EVENTS)
    report.check(state["status"] == STATUS_LOCK and state["link_up"] == 0,
                 f"status {state}, expected the lock time-out")
    report.check(timeout & 0xF == TIMEOUT_LOCK, f"time-out step {timeout & 0xF}, expected the lock wait")
    report.check(events & EVENT_TIMEOUT, f"events {events:#x} lack the time-out")
    report.figures["end_us"] = round(span_us(release, end), 4)
    report.check(str(dut.rx_valid.value) == "0", "rx_valid high after a failed lock")
    report.check(link.checker.checked == 0, "valid words with no lock")


@case
async def dll_never_locks(dut, report, holder):
    await dll_fault(dut, report, holder, "never_lock")


@case
async def dll_two_periods(dut, report, holder):
    await dll_fault(dut, report, holder, "two_periods")


def passing_by_phase(passing):
    found = {}
    for p, t in sorted(passing):
        found.setdefault(p, []).append(t)
    return found


async def only_code(dut, report, holder, lane, code):
    """Training from reset with CODE the only passing code of LANE, which must choose it."""
    link = open_link(dut, holder, lane_faults={lane: ("window",) + code})
    _, up = await train_from_reset(link, report)
    if up is None:
        return
    codes, mask, status = await lane_report(link, report)
    report.check(codes[lane] == code, f"lane {lane} chose {codes[lane]}, its only passing code is {code}")
    report.check(mask == 0, f"lanes failed: {mask:#06x}")
    report.figures["window_width"] = status[lane] >> 8 & 0xFF
    await check_data(link, report)


@case
async def one_code_window(dut, report, holder):
    by_phase = passing_by_phase(reference.passing_codes(tables()))
    # a passing code off the centre of its run, so the centre rule alone can't land on it
    await only_code(dut, report, holder, 5, (2, by_phase[2][1]))


@case
async def one_code_window_phase_before(dut, report, holder):
    model_tables = tables()
    by_phase = passing_by_phase(reference.passing_codes(model_tables))
    # A code with its trim at or above N (as the replica measures it), whose position also has a
    # canonical code on the next phase. The centre lands on that canonical code, which fails its
    # check, so the lane must take this one.
    steps, _ = rule_steps(model_tables)
    code = (1, max(by_phase[1]))
    report.check(steps is not None and code[1] >= steps, f"no passing trim at or above N = {steps} on phase 1")
    await only_code(dut, report, holder, 11, code)


@case
async def eye_on_phase_boundary(dut, report, holder):
    model_tables = tables()
    # the boundary in the positions that training builds with the N it measures
    steps, _ = rule_steps(model_tables)
    if not report.check(steps is not None, "the model's replica gives no N"):
        return
    centres = reference.widest_centre(reference.passing_codes(model_tables), steps)
    step_ps = (model_tables["trim_ps"][-1] - model_tables["trim_ps"][0]) / 31

    # move one lane's eye so that its widest window is centred on a phase boundary
    centre = centres[0]
    boundary = max(steps, round(centre / steps) * steps)
    lane = 7
    offset = (boundary - centre) * step_ps
    fault = ("offset_ps", offset)
    passing = reference.passing_codes(model_tables, lane=lane, fault=fault)
    moved = reference.widest_centre(passing, steps)
    report.extra["boundary"] = boundary
    report.extra["offset_ps"] = offset
    report.check(moved is not None and min(reference.distance(c, boundary, steps) for c in moved) <= 1.5,
                 f"the moved eye is centred at {moved}, not on the boundary {boundary}")

    link = open_link(dut, holder, lane_faults={lane: fault})
    _, up = await train_from_reset(link, report)
    if up is None:
        return
    codes, mask, _ = await lane_report(link, report)
    report.check(mask == 0, f"lanes failed: {mask:#06x}")
    report.check((await link.read(STEPS)) & 0x3F == steps, f"training did not measure N = {steps}")
    check_codes_centred(report, codes, reference.passing_sets(model_tables, lane=lane, fault=fault), model_tables,
                        [lane])
    await check_data(link, report)


@case
async def all_phase_codes(dut, report, holder):
    model_tables = tables()
    by_phase = passing_by_phase(reference.passing_codes(model_tables))
    chosen = {p: (p, by_phase[p][len(by_phase[p]) // 2]) for p in range(4)}
    faults = {p: ("window",) + chosen[p] for p in range(4)}
    link = open_link(dut, holder, lane_faults=faults)
    _, up = await train_from_reset(link, report)
    if up is None:
        return
    codes, mask, _ = await lane_report(link, report)
    for p in range(4):
        report.check(codes[p] == chosen[p], f"lane {p} chose {codes[p]}, its only passing code is {chosen[p]}")
    report.check(mask == 0, f"lanes failed: {mask:#06x}")
    await check_data(link, report, words=128)


# Lanes 0 to 14 late by 0 to 14 bits and lane 15 by 16, so that at any start some lane's word
# boundary falls one word after the others' and the whole-word delay must take it up.
STAIRCASE = list(range(15)) + [16]


@case
async def divider_states(dut, report, holder):
    states = [(0, 0), (0, 1), (1, 0), (1, 1)]
    link = open_link(dut, holder, tw_state=0, divider_states=states, lane_delay_bits=STAIRCASE)
    _, up = await train_from_reset(link, report)
    if up is None:
        return
    await check_data(link, report, label="state0_data")
    for k in range(1, 4):
        wake_us = await idle_and_wake(link, report, idle_us=0.5)
        if wake_us is None:
            return
        report.figures[f"state{k}_wake_us"] = round(wake_us, 4)
        await check_data(link, report, label=f"state{k}_data")
    report.check(link.starts == 4, f"{link.starts} clock starts, expected 4")
    slips = [await link.read(LANE_ALIGN + lane) for lane in range(LANES)]
    report.extra["slip_delay"] = slips
    report.check(len({s >> 8 & 3 for s in slips}) > 1, "every lane has the same word delay: no boundary crossed")


@case
async def forwarded_clock_stopped(dut, report, holder):
    link = open_link(dut, holder)
    _, up = await train_from_reset(link, report)
    if up is None:
        return
    await check_data(link, report, label="before")

    link.fwd_filter = lambda moment, bits: 0
    stopped = now_ps()
    down = await link.wait_level("link_up", 0, 2_000_000)
    report.check(down is not None, "link_up still high 2 us after the forwarded clock stopped")
    if down is not None:
        report.figures["drop_us"] = round(span_us(stopped, down), 4)

    # recovery wakes time out on the lock wait and the controller parks
    await Timer(2_000_000, unit="ps")
    end = await link.wait_steady("busy", 0, 1_000_000, 60_000_000)
    report.check(end is not None, "busy not low for 1 us within 60 us of the forwarded clock stopping")
    state = await status_word(link)
    events = await link.read(EVENTS)
    timeout = await link.read(TIMEOUT)
    report.extra["status"] = state
    report.check(state["link_up"] == 0 and state["status"] == STATUS_LOCK,
                 f"status {state}, expected the lock time-out")
    report.check(timeout & 0xF == TIMEOUT_LOCK, f"time-out step {timeout & 0xF}, expected the lock wait")
    report.check(events & (EVENT_WATCHDOG | EVENT_LOCK_LOST), f"events {events:#x}: the loss was not recorded")

    # the clock back, and a wake by register
    link.fwd_filter = None
    asked = await link.write(CONTROL, WAKE)
    up = await link.wait_level("link_up", 1, 20_000_000)
    report.check(up is not None, "no link_up after the clock came back and wake was asked")
    if up is not None:
        report.figures["wake_us"] = round(span_us(asked, up), 4)
        await check_data(link, report, label="after")


@case
async def clock_stops_while_centring(dut, report, holder):
    link = open_link(dut, holder)
    release = await link.reset()
    state = dut.rx.controller.state
    deadline = release + int(TRAIN_LIMIT_US * 1e6)
    while now_ps() < deadline:
        await FallingEdge(dut.clk_local)
        if str(state.value).isdigit() and int(state.value) == CONTROLLER_CENTRE:
            break
    else:
        report.check(False, f"the controller never reached the centring within {TRAIN_LIMIT_US} us")
        return

    # the forwarded clock, and with it every datapath clock, stops as the first window is centred
    link.fwd_filter = lambda moment, bits: 0
    stopped = now_ps()
    end = await link.wait_steady("busy", 0, 1_000_000, 10_000_000)
    report.check(end is not None, "busy not low for 1 us within 10 us of the clock stopping")
    if end is None:
        return
    report.figures["end_us"] = round(span_us(stopped, end), 4)
    state_word = await status_word(link)
    timeout = await link.read(TIMEOUT)
    events = await link.read(EVENTS)
    report.extra["status"] = state_word
    report.check(state_word["status"] == STATUS_TIMEOUT and state_word["link_up"] == 0,
                 f"status {state_word}, expected the command time-out")
    report.check(timeout & 0xF == TIMEOUT_CHECK, f"time-out step {timeout & 0xF}, expected the check of the codes")
    report.check(events & EVENT_TIMEOUT, f"events {events:#x} lack the time-out")
    report.check(str(dut.rx_valid.value) == "0", "rx_valid high after the time-out")

    # the clock back, and a training by register
    link.fwd_filter = None
    asked = await link.write(CONTROL, TRAIN)
    up = await link.wait_level("link_up", 1, int(TRAIN_WAIT_US * 1e6))
    report.check(up is not None, "no link_up after the clock came back and training was asked")
    if up is not None:
        report.figures["train_us"] = round(span_us(asked, up), 4)
        await check_data(link, report)


# N measured on a replica that can't give it, on the slow tables, where the reset value of N is 4 off

async def measurement_end(link, report, limit_us=10.0):
    """Waits for the measurement to end, reading its outcome once a microsecond; returns the outcome."""
    deadline = now_ps() + int(limit_us * 1e6)
    while now_ps() < deadline:
        await Timer(1_000_000, unit="ps")
        measured = calibration_fields(await link.read(CALIBRATION))
        if measured["outcome"] not in (0, 1):
            return measured
    report.check(False, f"the measurement had not ended {limit_us} us after reset release")
    return None


async def check_kept_steps(link, report, outcome, scan, timeout=False):
    """The failed measurement is in the registers and N kept its reset value."""
    steps, measured, codes, events = await calibration(link, report)
    report.check(measured["outcome"] == outcome and measured["scan"] == scan,
                 f"measurement ended {measured['outcome_name']} in scan {measured['scan']}, expected "
                 f"outcome {outcome} in scan {scan}")
    report.check(steps == RESET_STEPS, f"N is {steps}, the failed measurement must keep {RESET_STEPS}")
    report.check(events & EVENT_CALIBRATION, f"events {events:#x} lack the failed measurement")
    if timeout:
        step = (await link.read(TIMEOUT)) & 0xF
        report.check(step == TIMEOUT_CALIBRATION, f"time-out step {step}, expected the replica's toggle")
        report.check(events & EVENT_TIMEOUT, f"events {events:#x} lack the time-out")
    report.check(link.replica_code[:2] == (None, None), "the replica's selects are still on")
    return codes


@case
async def replica_never_flips(dut, report, holder):
    # a replica trim with half its span can't cover a phase step, so scan 1 reads 0 up to code 31
    link = open_link(dut, holder, tables_path=CORNER_TABLES["slow"], replica_fault=("trim_scale", 0.5))
    _, up = await train_from_reset(link, report)
    codes = await check_kept_steps(link, report, NEVER_FLIPPED, 1)
    report.check(codes[1] is None, f"scan 1 is {codes[1]}, not unflipped")
    if up is not None:
        await check_data(link, report)


@case
async def replica_out_of_range(dut, report, holder):
    # a replica trim with twice its span gives N near 12, which is refused; the sweep follows
    fault = ("trim_scale", 2.0)
    link = open_link(dut, holder, tables_path=CORNER_TABLES["slow"], replica_fault=fault)
    await link.reset()
    measured = await measurement_end(link, report)
    if measured is None:
        return
    from pirwave import model

    want_codes, want = model.measured_steps(link.tables, fault=fault)
    await check_kept_steps(link, report, OUT_OF_RANGE, 4)
    report.check(measured["result"] == want, f"the refused result reads {measured['result']}, the rule gives {want}")
    state = await status_word(link)
    report.check(state["busy"] == 1 and state["status"] == 1, f"status {state}: training did not go on")


@case
async def replica_flickers(dut, report, holder):
    # Decisions carry 12 ps of noise (about half a step), so readings near each scan's edge flicker
    # and the majority of eight settles them.
    link = open_link(dut, holder, tables_path=CORNER_TABLES["slow"], replica_noise_ps=12.0)
    await link.reset()
    measured = await measurement_end(link, report)
    if measured is None:
        return
    steps, measured, codes, _ = await calibration(link, report)
    want, want_codes = rule_steps(link.tables)
    report.extra["rule"] = {"steps": want, "codes": want_codes}
    report.figures["decisions_against_rule"] = link.replica.stats["against_rule"]
    report.check(link.replica.stats["against_rule"] > 0, "no decision flickered")
    report.check(measured["outcome"] == MEASURED, f"measurement ended {measured['outcome_name']}")
    report.check(want is not None and abs(steps - want) <= 1, f"N is {steps}, the model's rule gives {want}")
    report.check(all(c is not None and abs(c - w) <= 1 for c, w in zip(codes, want_codes)),
                 f"scans found {codes}, the model's rule gives {want_codes}")


@case
async def replica_clock_stops(dut, report, holder):
    link = open_link(dut, holder, tables_path=CORNER_TABLES["slow"])
    release = await link.reset()

    # the replica's clock stops in scan 1 while its latch holds a 1, which a reading must never take
    deadline = release + 10_000_000
    while now_ps() < deadline:
        await FallingEdge(dut.clk_local)
        if link.replica_code[0] == 1 and link.replica_levels[0] == 1:
            break
    else:
        report.check(False, "scan 1 never read 1 within 10 us of reset release")
        return
    link.replica_halted = True
    report.figures["stopped_us"] = round(span_us(release, now_ps()), 4)
    up = await link.wait_level("link_up", 1, int(TRAIN_WAIT_US * 1e6))
    report.check(up is not None, "training did not end with link_up after the replica's time-out")
    codes = await check_kept_steps(link, report, TOGGLE_TIMEOUT, 1, timeout=True)
    report.check(codes[1:] == [0] * 4, f"scans after the time-out read {codes[1:]}")
    if up is not None:
        report.figures["train_us"] = round(span_us(release, up), 4)
        await check_data(link, report)


def drop_window(start, length_ps, mask):
    """A clock-lane filter that ANDs MASK into the bits of each clk_tx cycle in [start, start + length)."""
    def apply(moment, bits):
        return bits & mask if start <= moment < start + length_ps else bits
    return apply


async def clock_loss(dut, report, holder, length_ps, mask):
    link = open_link(dut, holder, divider_states=[(0, 0), (1, 0), (0, 1)])
    _, up = await train_from_reset(link, report)
    if up is None:
        return
    await check_data(link, report, label="before")
    period = link.tx_period
    begin = (now_ps() // period + 2) * period + period // 2
    link.fwd_filter = drop_window(begin, length_ps or period, mask)
    down = await link.wait_level("link_up", 0, 4_000_000)
    report.check(down is not None, "link_up still high 4 us after the clock loss")
    if down is None:
        return
    report.figures["drop_us"] = round(span_us(begin, down), 4)
    back = await link.wait_level("link_up", 1, 30_000_000)
    report.check(back is not None, "no link_up within 30 us of the loss")
    events = await link.read(EVENTS)
    report.extra["events"] = events
    report.check(events & (EVENT_WATCHDOG | EVENT_LOCK_LOST), f"events {events:#x}: the loss was not recorded")
    if back is not None:
        report.figures["recover_us"] = round(span_us(begin, back), 4)
        await check_data(link, report, label="after")
    report.figures["valid_runs"] = link.checker.runs
    report.check(link.checker.runs >= 2, "rx_valid never dropped across the loss")


@case
async def dropped_clock_cycle(dut, report, holder):
    # one forwarded-clock cycle of 1100 missing: b0 and b1 of one clk_tx cycle held low
    await clock_loss(dut, report, holder, None, 0xFC)


@case
async def clock_gap_1us(dut, report, holder):
    await clock_loss(dut, report, holder, 1_000_000, 0x00)


@case
async def register_write_in_training(dut, report, holder):
    link = open_link(dut, holder)
    release = await link.reset()
    await Timer(3_000_000, unit="ps")
    report.check(str(dut.busy.value) == "1", "not training 3 us after reset release")
    await link.write(STEPS, 20)
    up = await link.wait_level("link_up", 1, 40_000_000)
    report.check(up is not None, "no link_up after a write during training")
    if up is None:
        return
    report.figures["train_us"] = round(span_us(release, up), 4)
    codes, mask, _ = await lane_report(link, report)
    report.check(mask == 0, f"lanes failed: {mask:#06x}")
    check_codes_centred(report, codes, reference.passing_sets(link.tables), link.tables, range(LANES))
    steps = await link.read(STEPS)
    events = await link.read(EVENTS)
    report.check(steps & 0x3F == 20, f"N reads {steps & 0x3F} after training, the held write was 20")
    report.check(events & EVENT_WRITE_HELD, f"events {events:#x} lack the held write")
    await check_data(link, report)
