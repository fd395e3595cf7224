import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from counting import reset, run_cocotb, start_clock

IDLE, BIAS_WAIT, BAND_SEARCH, STEP_TABLE, WORD_SEARCH, FLL, PHASE_LOCK, TRACKING, CAL_FAIL = range(9)
INPUTS = ("enable", "n_changed", "band_done", "band_fail", "band_reason", "table_done", "table_fail", "fll_looping",
          "fll_unreachable", "fll_done", "fll_fail", "locked", "lost")


async def begin(dut, clock=True):
    if clock:
        start_clock(dut)
    for name in INPUTS:
        getattr(dut, name).value = 0
    await reset(dut)
    dut.enable.value = 1


async def pulse(dut, name, value=1):
    """One cycle of an input, after the entry cycle, in which a sub-block's result is never fresh."""
    if dut.entry.value:
        await FallingEdge(dut.clk)
    getattr(dut, name).value = value
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


def state(dut):
    return dut.state.value.to_unsigned()


async def to_phase_lock(dut):
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    assert state(dut) == BAND_SEARCH and dut.hold.value == 1
    await pulse(dut, "band_done")
    assert state(dut) == STEP_TABLE
    await pulse(dut, "table_done")
    assert state(dut) == WORD_SEARCH
    await pulse(dut, "fll_looping")
    assert state(dut) == FLL and dut.hold.value == 1
    await pulse(dut, "fll_done")
    assert state(dut) == PHASE_LOCK and dut.hold.value == 0


# KNOWN ANSWERS
async def to_word_search_after_retries(dut, retries):
    """From reset through the table to word search, after `retries` out-of-reach word searches."""
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    await pulse(dut, "band_done")
    await pulse(dut, "table_done")
    for _ in range(retries):
        await pulse(dut, "fll_unreachable")
        assert state(dut) == BAND_SEARCH
        await pulse(dut, "band_done")
        assert state(dut) == WORD_SEARCH


@cocotb.test()
async def phase_lock_times_out_as_no_lock(dut):
    await begin(dut)
    await to_phase_lock(dut)
    await ClockCycles(dut.clk, 40)
    await FallingEdge(dut.clk)
    assert state(dut) == CAL_FAIL
    assert dut.reason.value.to_unsigned() == 4 and dut.fail_state.value.to_unsigned() == PHASE_LOCK


@cocotb.test()
async def every_search_state_times_out(dut):
    for steps, failing in ((0, BAND_SEARCH), (1, STEP_TABLE), (2, WORD_SEARCH)):
        await begin(dut, clock=steps == 0)
        await ClockCycles(dut.clk, 20)
        await FallingEdge(dut.clk)
        for name in ("band_done", "table_done")[:steps]:
            await pulse(dut, name)
        await ClockCycles(dut.clk, 40)
        await FallingEdge(dut.clk)
        assert state(dut) == CAL_FAIL and dut.reason.value.to_unsigned() == 5
        assert dut.fail_state.value.to_unsigned() == failing


@cocotb.test()
async def n_write_returns_to_band_search_and_keeps_the_table(dut):
    await begin(dut)
    await to_phase_lock(dut)
    await pulse(dut, "locked")
    assert state(dut) == TRACKING and dut.table_valid.value == 1
    await pulse(dut, "n_changed")
    assert state(dut) == BAND_SEARCH and dut.entry.value == 1 and dut.hold.value == 1
    await pulse(dut, "band_done")
    assert state(dut) == WORD_SEARCH


@cocotb.test()
async def word_out_of_reach_retries_twice(dut):
    await begin(dut)
    await to_word_search_after_retries(dut, 2)
    await pulse(dut, "fll_unreachable")
    assert state(dut) == CAL_FAIL and dut.reason.value.to_unsigned() == 3


@cocotb.test()
async def table_fail_names_its_own_reason(dut):
    await begin(dut)
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    await pulse(dut, "band_done")
    assert state(dut) == STEP_TABLE
    await pulse(dut, "table_fail")
    assert state(dut) == CAL_FAIL and dut.reason.value.to_unsigned() == 6
    assert dut.fail_state.value.to_unsigned() == STEP_TABLE and dut.table_valid.value == 0


@cocotb.test()
async def results_in_the_entry_cycle_are_ignored(dut):
    # A restart in the cycle in which band search finishes: done stays high through the entry cycle
    await begin(dut)
    await to_phase_lock(dut)
    await pulse(dut, "locked")
    await pulse(dut, "n_changed")
    await ClockCycles(dut.clk, 5)
    await FallingEdge(dut.clk)
    dut.band_done.value = 1
    dut.n_changed.value = 1
    await FallingEdge(dut.clk)
    assert state(dut) == BAND_SEARCH and dut.entry.value == 1
    dut.n_changed.value = 0
    await FallingEdge(dut.clk)
    dut.band_done.value = 0
    assert state(dut) == BAND_SEARCH and dut.entry.value == 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    assert state(dut) == BAND_SEARCH


@cocotb.test()
async def retries_clear_in_tracking(dut):
    # Two retries in the calibration, then lock: a relock may still retry twice
    await begin(dut)
    await to_word_search_after_retries(dut, 2)
    await pulse(dut, "fll_looping")
    await pulse(dut, "fll_done")
    await pulse(dut, "locked")
    assert state(dut) == TRACKING
    await pulse(dut, "lost")
    assert state(dut) == BAND_SEARCH
    await pulse(dut, "band_done")
    for _ in range(2):
        await pulse(dut, "fll_unreachable")
        assert state(dut) == BAND_SEARCH
        await pulse(dut, "band_done")
    await pulse(dut, "fll_unreachable")
    assert state(dut) == CAL_FAIL and dut.reason.value.to_unsigned() == 3


@cocotb.test()
async def restart_in_word_search_is_no_retry(dut):
    await begin(dut)
    await to_word_search_after_retries(dut, 2)
    await pulse(dut, "n_changed")
    assert state(dut) == BAND_SEARCH
    await pulse(dut, "band_done")
    await pulse(dut, "fll_unreachable")
    assert state(dut) == BAND_SEARCH, "the restart was counted as a retry"


# PYTEST ENTRY
def test_sequencer():
    run_cocotb(__file__, "sequencer", "test_sequencer", parameters=dict(
        BIAS_CYCLES=10, BAND_TIMEOUT=30, TABLE_TIMEOUT=30, WORD_TIMEOUT=30, FLL_TIMEOUT=30, LOCK_TIMEOUT=30))
