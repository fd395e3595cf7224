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

from logic_plant import BAND_UNIT, FIXED_LSB, Plant, band_frequency, reaches, step_down, step_up, word_for
from model.logic import FRACTION_BITS, GEAR, REFINE_CYCLES, Tracker, divider_program
from model.loop import T_REF

RESULTS = Path(os.environ["LOGIC_RESULTS"])
PERIOD_NS = T_REF * 1e9

# STATES, REASONS AND REGISTERS
IDLE, BIAS_WAIT, BAND_SEARCH, STEP_TABLE, WORD_SEARCH, FLL, PHASE_LOCK, TRACKING, CAL_FAIL = range(9)
CALIBRATING = (BAND_SEARCH, STEP_TABLE, WORD_SEARCH, FLL)
NO_OSCILLATION, DIVIDER_FAILING, OUT_OF_RANGE, BAD_COUNT = 1, 2, 3, 6
CTRL, STATUS, BAND, WORD, MON_COUNT, MON_IMBALANCE, MON_FLAGS = range(7)
STEP_UP, STEP_DOWN = 0x40, 0x60
N_OUT_OF_RANGE, KI_ZERO, READ_ONLY = 1, 2, 3
FIRST_HIGH, SECOND_HIGH = 4, 6            # steps of band_search

OUTPUTS = ("reg_read_data", "word", "band_therm", "hold", "divider_p", "divider_s", "cal_fail", "locked",
           "monitor_flag")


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
        self.refinements = []
        self.trace = None
        self.saturated = 0
        self.last = None
        self.early = False
        self.boost = False
        self.stopped = False

    # Signals
    def state(self):
        return self.logic.state.value.to_unsigned()

    def word(self):
        return self.dut.word.value.to_unsigned()

    def band(self):
        return self.logic.band.value.to_unsigned()

    def divider_n(self):
        return 2 * self.dut.divider_p.value.to_unsigned() + int(self.dut.divider_s.value)

    def program_errors(self):
        return int(self.dut.program_errors.value)

    def table(self):
        up = {b: self.logic.step_table.up_table[b].value.to_unsigned() for b in range(1, 32)}
        down = {b: self.logic.step_table.down_table[b].value.to_unsigned() for b in range(31)}
        return up, down

    def set_frequency(self, frequency_hz):
        self.dut.ring_period.value = 1e9 / frequency_hz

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
            self.plant.n = self.divider_n()
            self.check_hold(state, hold)
            if not self.states or self.states[-1] != state:
                self.states.append(state)
                if self.on_state is not None:
                    self.on_state(state)

            if state in (PHASE_LOCK, TRACKING) and not hold:
                if not self.closed:
                    self.closed = True
                    self.last = None
                    self.boost = False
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

            # The boost launched on the edge before covers this edge's pump pulse
            if self.tracker.boost != self.boost:
                self.tracker_errors.append((self.cycles, "boost", self.tracker.boost, self.boost))
        elif self.track and state == TRACKING:
            up, down = self.table()
            mantissa = self.logic.ki_mantissa.value.to_unsigned()
            exponent = self.logic.ki_exponent.value.to_unsigned()
            self.tracker = Tracker(band, word, up, down, mantissa, exponent)
            self.tracker.accumulator = self.logic.integrator.accumulator.value.to_unsigned()

        # Hand-overs move word and band on one edge
        plant = self.plant
        if self.last is not None:
            last_word, last_band = self.last
            if band != last_band:
                self.handovers.append(dict(cycle=self.cycles, source=last_band, band=band, word=word,
                                           ideal=plant.ideal_word(band), ideal_source=plant.ideal_word(last_band),
                                           peak_ps=0.0))
                if abs(word - last_word) < 64:
                    self.skew_errors.append((self.cycles, "band moved alone", last_word, word))
            elif abs(word - last_word) > max(step for _, step in GEAR) >> FRACTION_BITS:
                # No step of Ki or of the gear after a hand-over moves the word further
                self.skew_errors.append((self.cycles, "word jumped alone", last_word, word))
        if self.handovers and self.cycles - self.handovers[-1]["cycle"] < 3072:
            wrapped = (plant.phase_s + T_REF / 2) % T_REF - T_REF / 2
            self.handovers[-1]["peak_ps"] = max(self.handovers[-1]["peak_ps"], abs(wrapped) * 1e12)

        # The entry written is the word now driving the DAC
        drift = self.logic.drift_tracker
        if state == TRACKING and drift.refine_write.value:
            self.refinements.append(dict(cycle=self.cycles, band=drift.refine_band.value.to_unsigned(),
                                         up=int(drift.refine_up.value), word=word, ideal=plant.ideal_word(band)))
        if word in (0, 1023):
            self.saturated += 1
        if self.trace is not None:
            self.trace.append((word, band, plant.scale))

        frequency, early = self.plant.cycle(band, word, self.boost)
        self.boost = bool(dut.boost.value)
        dut.early.value = int(early)
        self.early = early
        self.set_frequency(frequency)
        self.last = (word, band)
        self.cycles += 1


def limits(dut):
    """Cycle limits of each calibration step, from the module parameters."""
    band = 12 * ((1 << parameter(dut, "BAND_LOG2")) + 16)
    table = 126 * ((1 << parameter(dut, "TABLE_LOG2")) + 16) + 124 * 32 + 1024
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
# The ramp moves the lock word by 1/48 LSB a cycle, a third of the integral path's slew at Ki = 1/16. Near a
# hand-over, and until the refinement of its entry, it slows to 1/768 LSB a cycle, so that the entry is
# written with 1.3 LSB of drift, as a temperature ramp would leave it, not the 21 LSB of the fast rate.
FAST_LSB, SLOW_LSB = 1 / 48, 1 / 768
STALE_BAND_UNIT = 1.075 * BAND_UNIT       # steps 4 to 6% longer than at calibration
SETTLE_WINDOW = (1024, 3072)              # cycles after a hand-over
SECOND_CROSSING_LSB = 3                   # 2 LSB and the slow ramp's drift over the refinement wait


def directions(handovers):
    ups = [h for h in handovers if h["band"] < h["source"]]
    downs = [h for h in handovers if h["band"] > h["source"]]
    return ups, downs


async def ramp_handovers(bench, limit):
    """Three hand-overs up, three down, then one more each way, each over a pair crossed before in its direction."""
    first = len(bench.handovers)
    start = bench.cycles
    for direction, ups_wanted, downs_wanted in ((-1, 3, 0), (1, 3, 3), (-1, 4, 3), (1, 4, 4)):
        while bench.cycles < start + limit and bench.state() == TRACKING:
            ups, downs = directions(bench.handovers[first:])
            if len(ups) >= ups_wanted and len(downs) >= downs_wanted:
                break
            word = bench.word()
            near = word >= 944 if direction < 0 else word < 80
            last = bench.handovers[-1]["cycle"] if len(bench.handovers) > first else None
            refining = last is not None and bench.cycles - last < REFINE_CYCLES + 256
            rate = SLOW_LSB if near or refining else FAST_LSB
            bench.plant.ramp = direction * rate / (FIXED_LSB + 512)
            await bench.run(64)
    bench.plant.ramp = 0.0
    await bench.run(SETTLE_WINDOW[1] + 256)
    return bench.handovers[first:], start


def judge_handover(bench, handover, start):
    """Preload, settled word and refined entry of one hand-over against the plant, in LSB."""
    plant = bench.plant
    stale = handover["word"] - handover["ideal"]
    result = dict(source=handover["source"], band=handover["band"], stale_lsb=round(stale, 1),
                  stale_pct=round(100 * stale / abs(handover["ideal"] - handover["ideal_source"]), 2),
                  peak_ps=round(handover["peak_ps"], 1), settled_lsb=None, refined_lsb=None)

    first = handover["cycle"] - start
    window = bench.trace[first + SETTLE_WINDOW[0]:first + SETTLE_WINDOW[1]]
    if len(window) == SETTLE_WINDOW[1] - SETTLE_WINDOW[0] and all(band == handover["band"] for _, band, _ in window):
        offsets = [word - word_for(band, plant.target_hz, scale, plant.band_unit) for word, band, scale in window]
        result["settled_lsb"] = round(sum(offsets) / len(offsets), 2)

    up = handover["band"] < handover["source"]
    for refinement in bench.refinements:
        if (handover["cycle"] < refinement["cycle"] <= handover["cycle"] + REFINE_CYCLES
                and refinement["band"] == handover["source"] and refinement["up"] == up):
            result["refined_lsb"] = round(refinement["word"] - refinement["ideal"], 2)
    return result


@cocotb.test()
async def production_sequence(dut):
    bench = Bench(dut, 16, seed=11)
    await bench.reset()
    bench.track = True
    failed = []

    # Calibration at the production lengths
    cycles = await calibrate(bench, 16, mantissa=1, exponent=4)
    up, down = bench.table()
    residual = max([abs(up[b] - step_up(b)) for b in range(1, 32)] + [abs(down[b] - step_down(b)) for b in range(31)])
    quiet, count, flags = await monitor_quiet(bench, 16) if cycles is not None else (False, 0, 0)
    passed = (cycles is not None and bench.state() == TRACKING and residual <= 2 and quiet and not bench.hold_errors
              and bench.divider_n() == 16)
    record("calibration_n16_production", passed,
           f"tracking after {cycles} cycles, table residual {residual:.2f} LSB, monitor count {count} flags {flags}, "
           f"hold errors {len(bench.hold_errors)}, divider N {bench.divider_n()}",
           cycles=cycles, table_residual_lsb=residual, calibration_ms=(cycles or 0) * T_REF * 1e3)
    if not passed:
        failed.append("calibration")

    # Hand-overs on a temperature ramp with stale entries, against the model's copy
    # The band map moves as temperature would move it, with the locked band's frequency kept.
    bench.plant.move_bands(STALE_BAND_UNIT, bench.band())
    bench.trace = []
    slips = bench.plant.slips
    seen = len(bench.states)
    handovers, start = await ramp_handovers(bench, 800_000)
    ups, downs = directions(handovers)
    tracker = bench.tracker
    table_up, table_down = bench.table()
    tables_agree = tracker is not None and tracker.step_up == table_up and tracker.step_down == table_down
    held = bench.plant.slips == slips and bench.state() == TRACKING and bench.states[seen:] == []
    passed = (len(ups) >= 4 and len(downs) >= 4 and tracker is not None and not bench.tracker_errors
              and not bench.skew_errors and tables_agree and held)
    record("handovers_against_tracker", passed,
           f"{len(ups)} up, {len(downs)} down over {bench.cycles - start} cycles, {len(bench.tracker_errors)} cycles "
           f"differ from the model (first {bench.tracker_errors[:1]}), skew {bench.skew_errors[:2]}, "
           f"tables agree {tables_agree}, lock held {held}",
           handovers_up=len(ups), handovers_down=len(downs), model_mismatches=len(bench.tracker_errors))
    if not passed:
        failed.append("handovers")

    # First crossings: stale preload, settled word and refined entry
    for direction, crossings in (("up", ups[:3]), ("down", downs[:3])):
        results = [judge_handover(bench, handover, start) for handover in crossings]
        passed = (len(results) == 3 and held and all(
            3 <= abs(r["stale_pct"]) <= 8 and r["settled_lsb"] is not None and abs(r["settled_lsb"]) <= 2
            and r["refined_lsb"] is not None and abs(r["refined_lsb"]) <= 2 for r in results))
        record(f"ramp_{direction}_settles", passed, f"{results}")
        if not passed:
            failed.append(f"ramp {direction}")

    # The fourth crossing each way repeats a pair, so it preloads the entry refined on the first
    repeats = []
    for first, again in ((ups[0], ups[3]), (downs[2], downs[3])) if len(ups) >= 4 and len(downs) >= 4 else ():
        repeats.append(dict(source=again["source"], band=again["band"], same_pair=first["source"] == again["source"],
                            first_lsb=round(first["word"] - first["ideal"], 1),
                            second_lsb=round(again["word"] - again["ideal"], 1)))
    passed = len(repeats) == 2 and held and all(
        r["same_pair"] and abs(r["second_lsb"]) <= SECOND_CROSSING_LSB for r in repeats)
    record("pair_crossed_twice", passed, f"preload minus plant step, first and second crossing: {repeats}",
           worst_lsb=max((abs(r["second_lsb"]) for r in repeats), default=None))
    if not passed:
        failed.append("pair crossed twice")
    bench.trace = None
    bench.track = False

    # N written while locked, with the plant's divider on the logic's program outputs
    for old, new in ((16, 15), (15, 16), (16, 10)):
        bench.saturated = 0
        bench.hold_errors.clear()
        await bench.write(CTRL, ctrl(new, mantissa=1, exponent=4))
        await bench.run(4)
        cycles = await bench.wait_state((TRACKING, CAL_FAIL), limits(dut)["calibration"])
        quiet, count, flags = await monitor_quiet(bench, new) if cycles is not None else (False, 0, 0)
        program = (bench.dut.divider_p.value.to_unsigned(), int(bench.dut.divider_s.value))
        passed = (cycles is not None and bench.state() == TRACKING and bench.saturated == 0 and quiet
                  and not bench.hold_errors and program == divider_program(new) and bench.program_errors() == 0)
        record(f"n_write_{old}_to_{new}", passed,
               f"tracking after {cycles} cycles, {bench.saturated} saturated cycles, monitor count {count} "
               f"flags {flags}, divider P and S {program}, program moved outside hold {bench.program_errors()}",
               cycles=cycles)
        if not passed:
            failed.append(f"N {old} to {new}")

    # N written in the cycle in which band search finishes
    await bench.write(CTRL, ctrl(13, mantissa=1, exponent=4))
    coincident = await write_as_band_search_ends(bench, ctrl(16, mantissa=1, exponent=4))
    seen = len(bench.states)
    cycles = await bench.wait_state((TRACKING, CAL_FAIL), limits(dut)["calibration"])
    quiet, count, flags = await monitor_quiet(bench, 16) if cycles is not None else (False, 0, 0)
    states = bench.states[seen:]
    passed = (coincident and cycles is not None and states == [WORD_SEARCH, FLL, PHASE_LOCK, TRACKING] and quiet
              and bench.divider_n() == 16 and bench.program_errors() == 0)
    record("n_write_as_band_search_ends", passed,
           f"done and the restart in one cycle {coincident}, states after it {states}, tracking after {cycles} "
           f"cycles, monitor count {count} flags {flags}, divider N {bench.divider_n()}", cycles=cycles)
    if not passed:
        failed.append("N at the end of band search")
    assert not failed, f"failed: {failed}"


async def write_as_band_search_ends(bench, data):
    """Writes CTRL on the edge at which band search raises done. True if done and the restart met."""
    dut, search = bench.dut, bench.logic.band_search
    target = 1 << parameter(dut, "BAND_LOG2")
    for _ in range(limits(dut)["band"]):
        await FallingEdge(dut.refclk)
        ending = (bench.state() == BAND_SEARCH and search.waiting.value and bench.logic.count_done.value
                  and search.step.value.to_unsigned() in (FIRST_HIGH, SECOND_HIGH)
                  and search.count_low.value.to_unsigned() <= target <= bench.logic.divclk_count.value.to_unsigned())
        if ending:
            dut.reg_address.value = CTRL
            dut.reg_write_data.value = data
            dut.reg_write.value = 1
            await FallingEdge(dut.refclk)
            dut.reg_write.value = 0
            return bool(bench.logic.band_done.value and bench.logic.n_changed.value)
    return False


# SLOW PART
# The band map is scaled so that band 31 runs at 0.92 GHz at word 64, as at the slow corner. 4.0 GHz then lies in
# band 0 and 2.5 GHz in band 6, and the whole table is counted at the production length.
SLOW_SCALE = 0.92e9 / band_frequency(31, 64)


async def slow_part(dut, n, seed, case):
    bench = Bench(dut, n, seed)
    bench.plant.scale = SLOW_SCALE
    await bench.reset()
    cycles = await calibrate(bench, n)
    up, down = bench.table()
    errors = [(abs(up[b] - step_up(b)), f"up {b}") for b in range(1, 32)]
    errors += [(abs(down[b] - step_down(b)), f"down {b}") for b in range(31)]
    residual, worst = max(errors)
    quiet, count, flags = await monitor_quiet(bench, n) if cycles is not None else (False, 0, 0)
    status = await bench.status()
    passed = (cycles is not None and status["state"] == TRACKING and status["locked"] and quiet
              and bench.saturated == 0 and not bench.hold_errors and bench.divider_n() == n)
    record(case, passed,
           f"{cycles} cycles to tracking or failure, band {bench.band()}, table residual {residual:.2f} LSB "
           f"({worst}), monitor count {count} flags {flags}, status {status}", cycles=cycles,
           table_residual_lsb=residual)
    bench.stop()
    return passed


@cocotb.test()
async def slow_part_n10(dut):
    assert await slow_part(dut, 10, 60, "slow_part_n10")


@cocotb.test()
async def slow_part_n16(dut):
    assert await slow_part(dut, 16, 61, "slow_part_n16")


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


def retries(states):
    return sum(1 for a, b in zip(states, states[1:]) if (a, b) == (WORD_SEARCH, BAND_SEARCH))


@cocotb.test()
async def relock_after_two_retries(dut):
    # The ring moves 12% as a word search begins, more than the 11% that words 64 to 960 span, so that
    # search ends out of reach and band search runs again. The first two word searches of the calibration
    # and the first of the relock are moved so, each back towards the plant's own scale.
    bench = Bench(dut, 13, 24)
    moves = {1: 1.12, 2: 1 / 1.12, 4: 1.12}
    searches = []

    def move(state):
        if state == WORD_SEARCH:
            searches.append(bench.cycles)
            bench.plant.scale *= moves.get(len(searches), 1.0)

    bench.on_state = move
    await bench.reset()
    cycles = await calibrate(bench, 13)
    await bench.run(2)
    before = list(bench.states)
    calibrated = cycles is not None and bench.state() == TRACKING and retries(before) == 2

    # Loss of lock, then a relock whose first word search is out of reach
    bench.plant.scale *= 1.10
    lost = await bench.wait_state((BAND_SEARCH, CAL_FAIL), 4 << parameter(dut, "LOCK_LOG2"))
    relock = await bench.wait_state((TRACKING, CAL_FAIL), limits(dut)["calibration"]) if lost is not None else None
    quiet, count, flags = await monitor_quiet(bench, 13) if relock is not None else (False, 0, 0)
    status = await bench.status()
    after = bench.states[len(before):]
    passed = (calibrated and relock is not None and status["state"] == TRACKING and retries(after) == 1 and quiet
              and CAL_FAIL not in bench.states)
    record("relock_after_two_retries", passed,
           f"calibration with {retries(before)} retries ({cycles} cycles), states after loss of lock {after}, "
           f"status {status}, monitor count {count} flags {flags}", cycles=relock)
    assert passed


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
                         (ctrl(13, mantissa=0), KI_ZERO), (ctrl(13, mantissa=0, exponent=2), KI_ZERO)):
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
    await bench.write(CTRL, ctrl(13, mantissa=2, override=1, band=31))
    status = await bench.status()
    if status["refused"] != 0 or status["state"] != TRACKING:
        refused.append(("override band 31", status))
    band = await bench.read(BAND)
    word = await bench.read(WORD)
    entry = await bench.read(STEP_UP + 31)
    if band != bench.band() or abs(word - bench.word()) > 2 or entry != bench.table()[0][31] or entry == 0:
        refused.append(("reads", band, word, entry))

    # CTRL = 0 disables whatever N it carries
    await bench.write(CTRL, 0)
    status = await bench.status()
    if status["refused"] != 0 or status["state"] != IDLE or await bench.read(CTRL) != 0:
        refused.append(("disable", status))
    record("refused_writes", locked and not refused, f"{refused}")
    bench.stop()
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


async def calibration_fails(dut, case, reason, n=16, scale=1.0, ring=1, divider=1, div8=1, state=BAND_SEARCH):
    bench = Bench(dut, n, 50)
    bench.plant.scale = scale
    dut.ring_running.value = ring
    dut.divider_running.value = divider
    dut.div8_running.value = div8
    await bench.reset()
    await bench.write(CTRL, ctrl(n))

    # Each of these must end in the state that fails, within band search's limit and one count of the table
    limit = limits(dut)["bias"] + limits(dut)["band"] + 8
    if state == STEP_TABLE:
        limit += (1 << parameter(dut, "TABLE_LOG2")) + 16
    cycles = await bench.wait_state((CAL_FAIL, TRACKING), limit)
    status = await bench.status()
    passed = (cycles is not None and status["state"] == CAL_FAIL and status["reason"] == reason
              and status["fail_state"] == state and not status["table_valid"])
    record(case, passed, f"status {status} after {cycles} cycles (limit {limit})", cycles=cycles)
    dut.ring_running.value = 1
    dut.divider_running.value = 1
    dut.div8_running.value = 1
    bench.stop()
    return passed


@cocotb.test()
async def dead_ring(dut):
    assert await calibration_fails(dut, "dead_ring", NO_OSCILLATION, ring=0)


@cocotb.test()
async def divider_failing(dut):
    assert await calibration_fails(dut, "divider_failing", DIVIDER_FAILING, divider=0)


@cocotb.test()
async def dead_div8(dut):
    # divclk runs, so band search passes and the table's first count finds div8 dead
    assert await calibration_fails(dut, "dead_div8", BAD_COUNT, div8=0, state=STEP_TABLE)


@cocotb.test()
async def target_above_fastest_band(dut):
    # Band 0 at word 960 runs at 3.6 GHz, below the 4 GHz of N = 16
    assert await calibration_fails(dut, "target_above_fastest_band", OUT_OF_RANGE, n=16, scale=0.55)


@cocotb.test()
async def target_below_slowest_band(dut):
    # Band 31 at word 64 runs at 2.57 GHz, above the 2.5 GHz of N = 10
    assert await calibration_fails(dut, "target_below_slowest_band", OUT_OF_RANGE, n=10, scale=1.8)
