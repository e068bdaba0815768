"""The closed loop of the logic bench: clocks, the link model between d2d_tx and d2d_rx, and monitors."""

import random
import time

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tb.measure import LANES, BitDelay, WordChecker, fields
from tb.sweep_trace import SweepRecorder

# A P0 edge more than this many clk_tx periods after the last one starts the dividers again from
# a chosen state; one missing edge (one clk_tx period) is a dropped cycle, which the dividers see as it is.
RESTART_PERIODS = 1.2

OUTPUTS = ["tx_bits", "fwd_bits", "tx_mode", "dll_start", "cal_reference", "cal_scan", "cal_code", "phase", "trim",
           "sideband", "rx_data", "rx_valid", "reg_rdata", "link_up", "busy"]


def now_ps():
    return get_sim_time("ps")


def read_int(handle):
    """A bus as an int, with unknown bits read as 0, and whether any bit was unknown."""
    value = handle.value
    try:
        return int(value), False
    except ValueError:
        text = str(value)
        return int("".join(c if c in "01" else "0" for c in text), 2), True


def read_mask(handles):
    """Lane mask of 1-bit HANDLES (bit l from handle l), or None when any reads unknown."""
    mask = 0
    for lane, handle in enumerate(handles):
        bit, unknown = read_int(handle)
        if unknown:
            return None
        mask |= bit << lane
    return mask


class CreditMonitor:
    """Records what the lanes credit during a sweep, read at each clk_dw rising edge before it is driven."""

    def __init__(self, dut, path):
        datapath = dut.rx.datapath
        lanes = [datapath.g_lane[lane].lane for lane in range(LANES)]
        first = lanes[0]
        self.steps = datapath.steps
        self.single = datapath.single
        self.sweep_load = first.sweep_load
        self.sweep_start = first.sweep_start
        self.sweep_phase = first.sweep_phase
        self.sweep_trim = first.sweep_trim
        self.check_close = first.check_close
        self.credit_complete = first.credit_complete
        self.credit_position = first.credit_position
        self.credit_dup = first.credit_dup
        self.code_pass = [lane.code_pass for lane in lanes]
        self.position_pass = [lane.position_pass for lane in lanes]
        self.recorder = SweepRecorder(path, LANES)

    def edge(self, moment):
        recorder = self.recorder
        if read_int(self.sweep_load)[0]:
            if read_int(self.sweep_start)[0]:
                recorder.start(moment, read_int(self.steps)[0])
            recorder.load(read_int(self.sweep_phase)[0], read_int(self.sweep_trim)[0])
        if not read_int(self.check_close)[0] or recorder.current is None:
            return

        # a single check after a broken sweep ends that sweep's record
        if read_int(self.single)[0]:
            recorder.abandon()
            return
        position = read_int(self.credit_position)[0]
        dup = read_int(self.credit_dup)[0]
        code_pass = read_mask(self.code_pass)
        credited = bool(read_int(self.credit_complete)[0])
        position_pass = read_mask(self.position_pass) if credited else None
        recorder.close(moment, position, dup, code_pass, credited, position_pass)


class Link:
    def __init__(self, dut, tables, *, seed=1, lane_faults=None, clock_fault=None, tw_state=0,
                 divider_states=((0, 0),), local_period_ps=10007, local_offset_ps=3217,
                 lane_delay_bits=None, jitter_ps=0.0, data_mask=(1 << 256) - 1, replica_noise_ps=0.0,
                 replica_fault=None):
        from pirwave import model

        self.dut = dut
        faults = lane_faults or {}
        self.clock = model.ClockModel(tables, fault=clock_fault)
        self.tables = self.clock.tables

        # clk_tx runs at the TX word rate of the tables' UI (200 MHz at 1.6 Gb/s)
        self.tx_period = int(round(model.word_ps(self.clock.tables)))
        self.tx_half = self.tx_period // 2
        self.restart_gap = RESTART_PERIODS * self.tx_period

        # Lanes tied to the clock model give random bits while the DLL has no valid phases, as
        # after a lost forwarded-clock edge, and take each bit with the code in force when its
        # phase edge entered the phase select, as the transistor lane does.
        self.lanes = [model.LaneModel(tables, lane=k, seed=seed, jitter_ps=jitter_ps, fault=faults.get(k),
                                      clock=self.clock, code_in_force=True) for k in range(LANES)]
        self.delays = [BitDelay(d) if d else None for d in (lane_delay_bits or [0] * LANES)]

        # the calibration replica beside the DLL, clocked by the model's P0 edges while its selects are on
        self.replica = model.ReplicaModel(tables, clock=self.clock, noise_ps=replica_noise_ps, seed=seed,
                                          fault=replica_fault)
        self.one_hot = model.one_hot
        self.replica_code = (None, None, 0)
        self.replica_levels = (0, 0)
        self.replica_halted = False
        self.tw_state = tw_state
        self.divider_states = list(divider_states)
        self.starts = 0
        self.local_period = int(local_period_ps)
        self.local_offset = int(local_offset_ps)
        self.rng = random.Random(seed * 7919 + 17)

        # bench-side faults and switches
        self.fwd_filter = None
        self.datapath = True

        # divider restarts and the levels written
        self.skip_p0 = 0
        self.skip_dw = 0
        self.dp_out = 0
        self.dw_out = 0
        self.last_p0 = None
        self.p0_count = 0
        self.dp_rises = 0

        self.dp_rise = None
        self.phase_raw = None
        self.trim_raw = None
        self.phases = [0] * LANES
        self.trims = [0] * LANES
        self.start_level = None
        self.lock_level = 0

        self.checker = WordChecker(data_mask)
        self.word_number = 0
        self.tx_word = 0
        self.unknown_tx_reads = 0
        self.events = {"link_up": [], "busy": [], "dll_start": [], "sideband": []}
        self.python_cpu = 0.0
        self.tx_cycles = 0
        self.credits = None

    # clocks and model

    def initial_levels(self):
        dut = self.dut
        for name in ("clk_tx", "clk_tw", "clk_local", "clk_dp", "clk_dw", "dll_lock", "reg_we", "reg_re",
                     "cal_decision", "cal_toggle"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rx_bits.value = 0
        dut.tx_data.value = 0

    def start(self):
        self.initial_levels()
        trace = cocotb.plusargs.get("logic_trace")
        if trace:
            self.credits = CreditMonitor(self.dut, trace)
        cocotb.start_soon(self.run())
        for name in self.events:
            cocotb.start_soon(self.watch(name))

    async def watch(self, name):
        handle = getattr(self.dut, name)
        record = self.events[name]
        while True:
            await handle.value_change
            record.append((now_ps(), str(handle.value)))

    async def run(self):
        dut = self.dut
        clk_tx, clk_tw, clk_local = dut.clk_tx, dut.clk_tw, dut.clk_local
        local_next = self.local_offset
        local_level = 0
        high = self.local_period // 2
        low = self.local_period - high
        await Timer(self.tx_half, unit="ps")
        start = self.tx_half
        clock = time.process_time
        while True:
            begin = clock()
            tw_rise = (self.tx_cycles + self.tw_state) % 2 == 0
            self.tx_rise(start)
            clk_tx.value = 1
            clk_tw.value = 1 if tw_rise else 0
            self.tx_cycles += 1

            end = start + self.tx_period
            events = [(start + self.tx_half, 0)]
            while local_next < end:
                events.append((local_next, 1))
                local_next += high if local_level == 0 else low
                local_level ^= 1
            for edge in self.clock.p0_edges(start, end):
                events.append((min(max(int(round(edge)), start), end - 1), 2))
            events.sort()

            current = start
            for moment, kind in events:
                if moment > current:
                    self.python_cpu += clock() - begin
                    await Timer(moment - current, unit="ps")
                    begin = clock()
                    current = moment
                if kind == 0:
                    clk_tx.value = 0
                    if tw_rise:
                        self.next_tx_word()
                elif kind == 1:
                    clk_local.value = int(clk_local.value) ^ 1
                else:
                    self.p0_edge(moment)
            self.python_cpu += clock() - begin
            await Timer(end - current, unit="ps")
            start = end

    def tx_rise(self, moment):
        dut = self.dut
        bits, unknown = read_int(dut.tx_bits)
        fwd, unknown_fwd = read_int(dut.fwd_bits)
        if unknown or unknown_fwd:
            self.unknown_tx_reads += 1
        for lane, model in enumerate(self.lanes):
            byte = (bits >> (8 * lane)) & 0xFF
            delay = self.delays[lane]
            if delay is not None:
                byte = delay(byte)
            model.send(moment, byte)
        if self.fwd_filter is not None:
            fwd = self.fwd_filter(moment, fwd)
        self.clock.send(moment, fwd)

        level, _ = read_int(dut.dll_start)
        if level != self.start_level:
            self.start_level = level
            self.clock.start(moment, level)
        lock = 1 if self.clock.lock(moment) else 0
        if lock != self.lock_level:
            self.lock_level = lock
            dut.dll_lock.value = lock

        # the replica's selects and code, taken once a clk_tx cycle, well inside the controller's settling
        reference, _ = read_int(dut.cal_reference)
        scan, _ = read_int(dut.cal_scan)
        code, _ = read_int(dut.cal_code)
        self.replica_code = (self.one_hot(reference), self.one_hot(scan), code)

    def next_tx_word(self):
        self.tx_word = self.rng.getrandbits(256)
        self.word_number += 1
        self.checker.sent(self.word_number, self.tx_word)
        self.dut.tx_data.value = self.tx_word

    def p0_edge(self, moment):
        if self.last_p0 is None or moment - self.last_p0 > self.restart_gap:
            self.restart_dividers()
        self.last_p0 = moment
        self.p0_count += 1
        self.replica_edge(moment)
        if not self.datapath:
            return
        if self.skip_p0:
            self.skip_p0 = 0
            return

        dut = self.dut
        if self.dp_out:
            self.dp_out = 0
            if self.dp_rise is not None:
                dut.rx_bits.value = self.sample(self.dp_rise)
                self.dp_rise = None
            dut.clk_dp.value = 0
            return

        dw = self.dw_out
        if self.skip_dw:
            self.skip_dw = 0
        else:
            dw ^= 1
        if dw and not self.dw_out:
            self.monitor(moment)
            if self.credits is not None:
                self.credits.edge(moment)
        self.dp_rise = moment
        self.dp_out = 1
        self.dp_rises += 1
        dut.clk_dp.value = 1
        if dw != self.dw_out:
            self.dw_out = dw
            dut.clk_dw.value = dw

    def replica_edge(self, moment):
        """One edge of the replica's scanned clock, which runs only with both of its selects on."""
        reference, scan, code = self.replica_code
        if reference is None or scan is None or self.replica_halted:
            return
        levels = self.replica.edge(moment, reference, scan, code)
        if levels != self.replica_levels:
            decision, toggle = levels
            if decision != self.replica_levels[0]:
                self.dut.cal_decision.value = decision
            if toggle != self.replica_levels[1]:
                self.dut.cal_toggle.value = toggle
            self.replica_levels = levels

    def restart_dividers(self):
        """Chooses the dividers' start for this run of P0 edges.

        State (a, b) puts the clk_dp rises on the odd P0 edges of the run (counted from 1) when a
        is 0 and on the even ones when a is 1, and the clk_dw rises likewise on the clk_dp rises.
        The levels held while the clock was stopped fix one of the two, so the other is made by
        ignoring the first edge, which gives the waveform of a divider that started the other way.
        """
        a, b = self.divider_states[self.starts % len(self.divider_states)]
        self.starts += 1
        self.skip_p0 = 1 if self.dp_out != a else 0
        self.skip_dw = 1 if self.dw_out != b else 0

    def sample(self, moment):
        """q0..q7 of every lane captured at the clk_dp rising edge at MOMENT.

        Called at the next falling edge, so that a code set on that rising edge is handed to the
        model from that edge on, as the phase select sees it.
        """
        dut = self.dut
        phase, _ = read_int(dut.phase)
        trim, _ = read_int(dut.trim)
        if phase != self.phase_raw:
            self.phase_raw = phase
            self.phases = fields(phase, 2)
        if trim != self.trim_raw:
            self.trim_raw = trim
            self.trims = fields(trim, 5)
        word = 0
        phases, trims = self.phases, self.trims
        for lane, model in enumerate(self.lanes):
            word |= (model.receive(moment, phases[lane], trims[lane]) & 0xFF) << (8 * lane)
        return word

    def monitor(self, moment):
        dut = self.dut
        valid, unknown = read_int(dut.rx_valid)
        if unknown:
            self.checker.received(True, None, moment)
            return
        if valid:
            data, unknown = read_int(dut.rx_data)
            self.checker.received(True, None if unknown else data, moment)
        else:
            self.checker.received(False)

    # register port

    async def write(self, address, data):
        """One register write; returns the time of the local clock edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.clk_local)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.clk_local)
        taken = now_ps()
        await FallingEdge(dut.clk_local)
        dut.reg_we.value = 0
        return taken

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_local)
        dut.reg_addr.value = address
        dut.reg_re.value = 1
        await RisingEdge(dut.clk_local)
        await FallingEdge(dut.clk_local)
        dut.reg_re.value = 0
        await RisingEdge(dut.clk_local)
        value, unknown = read_int(dut.reg_rdata)
        if unknown:
            raise AssertionError(f"register {address:#04x} read back unknown bits: {dut.reg_rdata.value}")
        return value

    # reset and waits

    async def reset(self, cycles=8):
        """Holds rst_n low for CYCLES local cycles and releases it on a local falling edge."""
        dut = self.dut
        dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(dut.clk_local)
        dut.rst_n.value = 1
        return now_ps()

    async def wait_level(self, name, level, limit_ps):
        """Time at which output NAME reaches LEVEL, or None when LIMIT_PS of sim time pass first."""
        handle = getattr(self.dut, name)
        deadline = now_ps() + limit_ps
        while str(handle.value) != str(level):
            left = deadline - now_ps()
            if left <= 0:
                return None
            fired = await First(handle.value_change, Timer(left, unit="ps"))
            if isinstance(fired, Timer):
                return None if str(handle.value) != str(level) else now_ps()
        return now_ps()

    async def wait_steady(self, name, level, hold_ps, limit_ps):
        """Time at which NAME reached LEVEL and then held it for HOLD_PS, or None past LIMIT_PS."""
        handle = getattr(self.dut, name)
        deadline = now_ps() + limit_ps
        while True:
            reached = await self.wait_level(name, level, deadline - now_ps())
            if reached is None:
                return None
            fired = await First(handle.value_change, Timer(hold_ps, unit="ps"))
            if isinstance(fired, Timer):
                return reached
            if now_ps() >= deadline:
                return None

    def codes(self):
        phase, _ = read_int(self.dut.phase)
        trim, _ = read_int(self.dut.trim)
        return fields(phase, 2), fields(trim, 5)
