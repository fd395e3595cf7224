import json
import os
import sys
from pathlib import Path

# The simulator's path starts at benches/, where the model bench's model.py would hide the model
# package, so the project root goes first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, Timer
from cocotb.utils import get_sim_time

from logic_plant import FIXED_LSB, Plant, band_frequency, reaches, step_down, step_up, word_for
from model.logic import Tracker
from model.loop import T_REF

RESULTS = Path(os.environ["LOGIC_RESULTS"])
PERIOD_NS = T_REF * 1e9

# STATES, REASONS AND REGISTERS
IDLE, BIAS_WAIT, BAND_SEARCH, STEP_TABLE, WORD_SEARCH, FLL, PHASE_LOCK, TRACKING, CAL_FAIL = range(9)
CALIBRATING = (BAND_SEARCH, STEP_TABLE, WORD_SEARCH, FLL)
NO_OSCILLATION, DIVIDER_FAILING, OUT_OF_RANGE = 1, 2, 3
CTRL, STATUS, BAND, WORD, MON_COUNT, MON_IMBALANCE, MON_FLAGS = range(7)
STEP_UP, STEP_DOWN = 0x40, 0x60
N_OUT_OF_RANGE, BAND_TOO_SLOW, READ_ONLY = 1, 2, 3

OUTPUTS = ("reg_read_data", "word", "band_therm", "hold", "cal_fail", "locked", "monitor_flag")


def ctrl(n, enable=1, mantissa=1, exponent=5, override=0, band=0):
    return enable | n << 1 | mantissa << 6 | exponent << 10 | override << 14 | band << 15


def record(case, passed, detail="", **figures):
    with RESULTS.open("a") as stream:
        stream.write(json.dumps(dict(case=case, passed=bool(passed), detail=detail, **figures)) + "\n")


def parameter(dut, name):
    return int(getattr(dut, name).value)


# TESTBENCH
class Bench:
    def __init__(self, dut, n, seed):
        self.dut = dut
        self.logic = dut.logic_under_test
        self.plant = Plant(n, seed)
        self.cycles = 0
        self.closed = False
        self.hold_errors = []
        self.states = []
        self.on_state = None
        self.tracker = None
        self.track = False
        self.tracker_errors = []
        self.skew_errors = []
        self.handovers = []
        self.trace = None
        self.saturated = 0
        self.last = None
        self.early = False
        self.stopped = False

    # Signals
    def state(self):
        return self.logic.state.value.to_unsigned()

    def word(self):
        return self.dut.word.value.to_unsigned()

    def band(self):
        return self.logic.band.value.to_unsigned()

    def table(self):
        up = {b: self.logic.step_table.up_table[b].value.to_unsigned() for b in range(1, 31)}
        down = {b: self.logic.step_table.down_table[b].value.to_unsigned() for b in range(30)}
        return up, down

    def set_frequency(self, frequency_hz):
        self.dut.divclk_half.value = self.plant.n / frequency_hz / 2 * 1e9
        self.dut.div8_half.value = 8 / frequency_hz / 2 * 1e9

    # Reset and register port
    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        self.set_frequency(self.plant.frequency(16, 512))
        await Timer(3 * PERIOD_NS + 1, unit="ns")
        dut.rst_n.value = 1
        await FallingEdge(dut.refclk)
        self.task = cocotb.start_soon(self.drive())

    async def write(self, address, data):
        await FallingEdge(self.dut.refclk)
        self.dut.reg_address.value = address
        self.dut.reg_write_data.value = data
        self.dut.reg_write.value = 1
        await FallingEdge(self.dut.refclk)
        self.dut.reg_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.refclk)
        self.dut.reg_address.value = address
        await FallingEdge(self.dut.refclk)
        return self.dut.reg_read_data.value.to_unsigned()

    async def status(self):
        value = await self.read(STATUS)
        return dict(state=value & 15, reason=value >> 4 & 7, refused=value >> 7 & 3,
                    locked=value >> 10 & 1, table_valid=value >> 11 & 1, fail_state=value >> 12 & 15)

    async def wait_state(self, wanted, limit_cycles):
        """Cycles until the state is one of wanted, or None after limit_cycles."""
        start = get_sim_time("ns")
        while True:
            now = get_sim_time("ns")
            if self.state() in wanted:
                cycles = round((now - start) / PERIOD_NS)
                break
            remaining = start + limit_cycles * PERIOD_NS - now
            if remaining <= 0:
                cycles = None
                break
            await First(self.logic.state.value_change, Timer(remaining, unit="ns", round_mode="round"))
            await ReadOnly()
        await Timer(1, unit="ps")
        return cycles

    async def run(self, cycles):
        for _ in range(cycles):
            await FallingEdge(self.dut.refclk)

    # Plant
    def check_hold(self, state, hold):
        if hold != (state in CALIBRATING):
            self.hold_errors.append((get_sim_time("ns"), state, hold))

    def stop(self):
        self.stopped = True

    async def drive(self):
        dut = self.dut
        while not self.stopped:
            state = self.state()
            hold = int(dut.hold.value)
            self.check_hold(state, hold)
            if not self.states or self.states[-1] != state:
                self.states.append(state)
                if self.on_state is not None:
                    self.on_state(state)

            if state in (PHASE_LOCK, TRACKING) and not hold:
                if not self.closed:
                    self.closed = True
                    self.last = None
                    self.plant.release()
                    await FallingEdge(dut.refclk)
                    continue
                self.closed_cycle(state)
                await FallingEdge(dut.refclk)
            else:
                self.closed = False
                self.tracker = None
                self.set_frequency(self.plant.frequency(self.band(), self.word()))
                await First(dut.word.value_change, dut.band_therm.value_change, self.logic.state.value_change)
                await ReadOnly()
                await Timer(1, unit="ps")
                if self.stopped:
                    break

    def closed_cycle(self, state):
        dut = self.dut
        word, band = self.word(), self.band()
        lines = dut.band_therm.value.to_unsigned()
        if lines != (1 << band) - 1:
            self.skew_errors.append((self.cycles, "band lines", lines, band))

        # Model copy of the tracking logic
        if self.tracker is not None:
            expected = self.tracker.clock(self.early)
            if expected != (word, band):
                self.tracker_errors.append((self.cycles, expected, (word, band)))
        elif self.track and state == TRACKING:
            up, down = self.table()
            mantissa = self.logic.ki_mantissa.value.to_unsigned()
            exponent = self.logic.ki_exponent.value.to_unsigned()
            self.tracker = Tracker(band, word, up, down, mantissa, exponent)
            self.tracker.accumulator = self.logic.integrator.accumulator.value.to_unsigned()

        # Hand-overs move word and band on one edge
        if self.last is not None:
            last_word, last_band = self.last
            if band != last_band:
                self.handovers.append(dict(cycle=self.cycles, source=last_band, band=band, word=word))
                if abs(word - last_word) < 64:
                    self.skew_errors.append((self.cycles, "band moved alone", last_word, word))
            elif abs(word - last_word) > 4:
                self.skew_errors.append((self.cycles, "word jumped alone", last_word, word))
        if word in (0, 1023):
            self.saturated += 1
        if self.trace is not None:
            self.trace.append((word, band, self.plant.scale))

        frequency, early = self.plant.cycle(band, word)
        dut.early.value = int(early)
        self.early = early
        self.set_frequency(frequency)
        self.last = (word, band)
        self.cycles += 1


def limits(dut):
    """Cycle limits of each calibration step, from the module parameters."""
    band = 12 * ((1 << parameter(dut, "BAND_LOG2")) + 16)
    table = 122 * ((1 << parameter(dut, "TABLE_LOG2")) + 16) + 120 * 32 + 1024
    word = 11 * ((1 << parameter(dut, "SEARCH_LOG2")) + 16)
    fll = 258 << parameter(dut, "FLL_LOG2")
    lock = 16 << parameter(dut, "LOCK_LOG2")
    bias = parameter(dut, "BIAS_CYCLES")
    return dict(bias=bias, band=band, table=table, word=word, fll=fll, lock=lock,
                calibration=bias + 3 * band + table + 3 * word + fll + lock)


async def monitor_quiet(bench, n):
    """Four monitor windows after lock: no flag, and the last count within 3 of 128 N."""
    await bench.run(4 * 1024 + 8)
    flags = await bench.read(MON_FLAGS)
    count = await bench.read(MON_COUNT)
    return flags & 1 == 0 and flags & 4 and abs(count - 128 * n) <= 3, count, flags


async def calibrate(bench, n, mantissa=1, exponent=5):
    """Enable at N from reset and wait for tracking. Returns cycles, or None."""
    await bench.write(CTRL, ctrl(n, mantissa=mantissa, exponent=exponent))
    return await bench.wait_state((TRACKING, CAL_FAIL), limits(bench.dut)["calibration"])


# RESET
@cocotb.test()
async def reset_outputs(dut):
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    await Timer(3, unit="ns")
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]

    dut.rst_n.value = 1
    for _ in range(300):
        await FallingEdge(dut.refclk)
        unknown += [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    for address in (CTRL, STATUS, BAND, WORD, MON_COUNT, MON_IMBALANCE, MON_FLAGS, STEP_UP + 5, STEP_DOWN + 5):
        dut.reg_address.value = address
        await FallingEdge(dut.refclk)
        if not dut.reg_read_data.value.is_resolvable:
            unknown.append(f"register {address:#x}")
    distinct = sorted(set(unknown))
    record("reset", not distinct, ", ".join(distinct), unknown_outputs=len(distinct))
    assert not distinct, f"unknown after reset: {distinct}"


# PRODUCTION LENGTHS: CALIBRATION, HAND-OVERS, RAMPS AND N WRITES
@cocotb.test()
async def production_sequence(dut):
    bench = Bench(dut, 16, seed=11)
    await bench.reset()
    bench.track = True
    failed = []

    # Calibration at the production lengths
    cycles = await calibrate(bench, 16, mantissa=1, exponent=4)
    up, down = bench.table()
    residual = max([abs(up[b] - step_up(b)) for b in range(1, 31)] + [abs(down[b] - step_down(b)) for b in range(30)])
    quiet, count, flags = await monitor_quiet(bench, 16) if cycles is not None else (False, 0, 0)
    passed = (cycles is not None and bench.state() == TRACKING and residual <= 2 and quiet and not bench.hold_errors)
    record("calibration_n16_production", passed,
           f"tracking after {cycles} cycles, table residual {residual:.2f} LSB, monitor count {count} flags {flags}, "
           f"hold errors {len(bench.hold_errors)}",
           cycles=cycles, table_residual_lsb=residual, calibration_ms=(cycles or 0) * T_REF * 1e3)
    if not passed:
        failed.append("calibration")

    # Three hand-overs each way on a temperature ramp, against the model's copy
    # The ramp moves the lock word by 1/48 LSB a cycle, a third of the integral path's slew at Ki = 1/16.
    rate = 1 / 48 / (FIXED_LSB + 512)
    bench.trace = []
    start = bench.cycles
    ups = downs = 0
    bench.plant.ramp = -rate
    limit = start + 400_000
    while bench.cycles < limit and bench.state() == TRACKING:
        await bench.run(256)
        ups = sum(1 for h in bench.handovers if h["band"] < h["source"])
        downs = sum(1 for h in bench.handovers if h["band"] > h["source"])
        if ups >= 3 and bench.plant.ramp < 0:
            bench.plant.ramp = rate
        if downs >= 3:
            break
    bench.plant.ramp = 0.0
    await bench.run(4096 + 256)
    tracker = bench.tracker
    table_up, table_down = bench.table()
    tables_agree = tracker is not None and tracker.step_up == table_up and tracker.step_down == table_down
    passed = (ups >= 3 and downs >= 3 and tracker is not None and not bench.tracker_errors
              and not bench.skew_errors and tables_agree)
    record("handovers_against_tracker", passed,
           f"{ups} up, {downs} down over {bench.cycles - start} cycles, {len(bench.tracker_errors)} cycles differ "
           f"from the model (first {bench.tracker_errors[:1]}), skew {bench.skew_errors[:2]}, "
           f"tables agree {tables_agree}",
           handovers_up=ups, handovers_down=downs, model_mismatches=len(bench.tracker_errors))
    if not passed:
        failed.append("handovers")

    # Settled word after each hand-over against the entry it preloaded
    offsets = {"up": [], "down": []}
    for handover in bench.handovers:
        first = handover["cycle"] - start
        window = bench.trace[first + 1024:first + 3072]
        if len(window) < 2048 or any(band != handover["band"] for _, band, _ in window):
            continue
        target = bench.plant.target_hz
        ideal_start = word_for(handover["band"], target, bench.trace[first][2])
        drift = [word_for(band, target, scale) - ideal_start for _, band, scale in window]
        settled = sum(word - shift for (word, _, _), shift in zip(window, drift)) / len(window)
        direction = "up" if handover["band"] < handover["source"] else "down"
        offsets[direction].append(round(settled - handover["word"], 2))
    for direction in ("up", "down"):
        worst = max((abs(x) for x in offsets[direction]), default=None)
        passed = len(offsets[direction]) >= 3 and worst is not None and worst <= 2
        record(f"ramp_{direction}_settles", passed, f"settled minus preloaded entry {offsets[direction]} LSB",
               worst_lsb=worst)
        if not passed:
            failed.append(f"ramp {direction}")
    bench.trace = None
    bench.track = False

    # N written while locked
    for old, new in ((16, 15), (15, 16), (16, 10)):
        bench.saturated = 0
        bench.hold_errors.clear()
        await bench.write(CTRL, ctrl(new, mantissa=1, exponent=4))
        bench.plant.n = new
        await bench.run(4)
        cycles = await bench.wait_state((TRACKING, CAL_FAIL), limits(dut)["calibration"])
        quiet, count, flags = await monitor_quiet(bench, new) if cycles is not None else (False, 0, 0)
        passed = (cycles is not None and bench.state() == TRACKING and bench.saturated == 0 and quiet
                  and not bench.hold_errors)
        record(f"n_write_{old}_to_{new}", passed,
               f"tracking after {cycles} cycles, {bench.saturated} saturated cycles, monitor count {count} flags {flags}",
               cycles=cycles)
        if not passed:
            failed.append(f"N {old} to {new}")
    assert not failed, f"failed: {failed}"


# SHORTENED TABLE: LOCK FROM RESET, START ERRORS, BRACKET, FAILURES, HOLD, REGISTERS
async def lock_from_reset(dut, n, seed, case):
    bench = Bench(dut, n, seed)
    await bench.reset()
    cycles = await calibrate(bench, n)
    quiet, count, flags = await monitor_quiet(bench, n) if cycles is not None else (False, 0, 0)
    status = await bench.status()
    passed = (cycles is not None and status["state"] == TRACKING and status["locked"] and quiet
              and bench.saturated == 0 and not bench.hold_errors)
    record(case, passed, f"tracking after {cycles} cycles, monitor count {count} flags {flags}, status {status}",
           cycles=cycles)
    return bench, passed


@cocotb.test()
async def lock_n10_and_loss_of_lock(dut):
    bench, locked = await lock_from_reset(dut, 10, 21, "calibration_n10")

    # A 10% step of the ring, beyond the proportional path's reach, must be seen and recalibrated
    seen = len(bench.states)
    bench.plant.scale *= 1.10
    cycles = await bench.wait_state((BAND_SEARCH, CAL_FAIL), 4 << parameter(dut, "LOCK_LOG2"))
    if cycles is not None:
        cycles = await bench.wait_state((TRACKING, CAL_FAIL), limits(dut)["calibration"])
    passed = locked and cycles is not None and bench.state() == TRACKING and BAND_SEARCH in bench.states[seen:]
    record("loss_of_lock_recalibrates", passed, f"states after the step {bench.states[seen:]}, {cycles} cycles")
    assert locked and passed


@cocotb.test()
async def lock_n13_hold_and_registers(dut):
    bench, locked = await lock_from_reset(dut, 13, 22, "calibration_n13")

    # Hold from band search to the end of the FLL, released for phase lock
    expected = [IDLE, BIAS_WAIT, BAND_SEARCH, STEP_TABLE, WORD_SEARCH, FLL, PHASE_LOCK, TRACKING]
    passed = bench.states[:len(expected)] == expected and not bench.hold_errors
    record("hold_through_calibration", passed, f"states {bench.states}, hold errors {bench.hold_errors[:3]}")

    # Refused writes leave CTRL and the loop alone
    refused = []
    before = await bench.read(CTRL)
    for data, reason in ((ctrl(9), N_OUT_OF_RANGE), (ctrl(17), N_OUT_OF_RANGE), (ctrl(0), N_OUT_OF_RANGE),
                         (ctrl(13, override=1, band=31), BAND_TOO_SLOW)):
        await bench.write(CTRL, data)
        status = await bench.status()
        after = await bench.read(CTRL)
        if status["refused"] != reason or after != before or status["state"] != TRACKING:
            refused.append((hex(data), status, hex(after)))
    await bench.write(STATUS, 0)
    status = await bench.status()
    if status["refused"] != READ_ONLY or status["state"] != TRACKING:
        refused.append(("STATUS", status))
    await bench.write(CTRL, ctrl(13, mantissa=2))
    status = await bench.status()
    after = await bench.read(CTRL)
    if status["refused"] != 0 or after != ctrl(13, mantissa=2) or status["state"] != TRACKING:
        refused.append(("accepted", status, hex(after)))
    band = await bench.read(BAND)
    word = await bench.read(WORD)
    entry = await bench.read(STEP_UP + 5)
    if band != bench.band() or abs(word - bench.word()) > 2 or entry != bench.table()[0][5]:
        refused.append(("reads", band, word, entry))
    record("refused_writes", locked and not refused, f"{refused}")
    assert locked and passed and not refused


async def start_error(dut, sign, case):
    bench = Bench(dut, 16, 30 + sign)

    def shift(state):
        if state == STEP_TABLE and bench.plant.scale == 1.0:
            bench.plant.scale = 1 + 0.05 * sign

    bench.on_state = shift
    await bench.reset()
    cycles = await calibrate(bench, 16)
    quiet, count, flags = await monitor_quiet(bench, 16) if cycles is not None else (False, 0, 0)
    passed = (cycles is not None and bench.state() == TRACKING and bench.plant.scale != 1.0 and quiet
              and bench.saturated == 0 and not bench.hold_errors)
    record(case, passed, f"tracking after {cycles} cycles at scale {bench.plant.scale}, states {bench.states}, "
           f"monitor count {count}", cycles=cycles)
    return passed


@cocotb.test()
async def start_plus_5_percent(dut):
    assert await start_error(dut, +1, "start_plus_5_percent")


@cocotb.test()
async def start_minus_5_percent(dut):
    assert await start_error(dut, -1, "start_minus_5_percent")


@cocotb.test()
async def band_bracket_sweep(dut):
    target = 16 / T_REF
    step = band_frequency(5, 512) / band_frequency(6, 512)
    outcomes = []
    for point in range(8):
        scale = 0.97 * step ** (point / 8)
        bench = Bench(dut, 16, 40 + point)
        bench.plant.scale = scale
        await bench.reset()
        await bench.write(CTRL, ctrl(16))
        cycles = await bench.wait_state((STEP_TABLE, CAL_FAIL), limits(dut)["bias"] + limits(dut)["band"] + 64)
        band = bench.logic.found_band.value.to_unsigned()
        outcomes.append((round(scale, 4), band, cycles is not None and bench.state() == STEP_TABLE
                         and reaches(band, target, scale)))
        bench.stop()
    passed = all(ok for _, _, ok in outcomes)
    record("band_bracket_sweep", passed, f"(scale, band, reaches) {outcomes}")
    assert passed


async def calibration_fails(dut, case, reason, n=16, scale=1.0, ring=1, divider=1):
    bench = Bench(dut, n, 50)
    bench.plant.scale = scale
    dut.ring_running.value = ring
    dut.divider_running.value = divider
    await bench.reset()
    await bench.write(CTRL, ctrl(n))
    # Each of these fails in band search, so it must end within that state's own limit
    limit = limits(dut)["bias"] + limits(dut)["band"] + 8
    cycles = await bench.wait_state((CAL_FAIL, TRACKING), limit)
    status = await bench.status()
    passed = (cycles is not None and status["state"] == CAL_FAIL and status["reason"] == reason
              and status["fail_state"] == BAND_SEARCH)
    record(case, passed, f"status {status} after {cycles} cycles (limit {limit})", cycles=cycles)
    dut.ring_running.value = 1
    dut.divider_running.value = 1
    bench.stop()
    return passed


@cocotb.test()
async def dead_ring(dut):
    assert await calibration_fails(dut, "dead_ring", NO_OSCILLATION, ring=0)


@cocotb.test()
async def divider_failing(dut):
    assert await calibration_fails(dut, "divider_failing", DIVIDER_FAILING, divider=0)


@cocotb.test()
async def target_above_fastest_band(dut):
    # Band 0 at word 960 runs at 3.6 GHz, below the 4 GHz of N = 16
    assert await calibration_fails(dut, "target_above_fastest_band", OUT_OF_RANGE, n=16, scale=0.55)


@cocotb.test()
async def target_below_slowest_band(dut):
    # Band 30 at word 64 runs at 2.64 GHz, above the 2.5 GHz of N = 10
    assert await calibration_fails(dut, "target_below_slowest_band", OUT_OF_RANGE, n=10, scale=1.8)
