import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from counting import reset, run_cocotb, start_clock

IDLE, BIAS_WAIT, BAND_SEARCH, STEP_TABLE, WORD_SEARCH, FLL, PHASE_LOCK, TRACKING, CAL_FAIL = range(9)
INPUTS = ("enable", "n_changed", "band_done", "band_fail", "band_reason", "table_done", "fll_looping",
          "fll_unreachable", "fll_done", "fll_fail", "locked", "lost")


async def begin(dut, clock=True):
    if clock:
        start_clock(dut)
    for name in INPUTS:
        getattr(dut, name).value = 0
    await reset(dut)
    dut.enable.value = 1


async def pulse(dut, name, value=1):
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
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    await pulse(dut, "band_done")
    await pulse(dut, "table_done")
    for _ in range(2):
        await pulse(dut, "fll_unreachable")
        assert state(dut) == BAND_SEARCH
        await pulse(dut, "band_done")
        assert state(dut) == WORD_SEARCH
    await pulse(dut, "fll_unreachable")
    assert state(dut) == CAL_FAIL and dut.reason.value.to_unsigned() == 3


# PYTEST ENTRY
def test_sequencer():
    run_cocotb(__file__, "sequencer", "test_sequencer", parameters=dict(
        BIAS_CYCLES=10, BAND_TIMEOUT=30, TABLE_TIMEOUT=30, WORD_TIMEOUT=30, FLL_TIMEOUT=30, LOCK_TIMEOUT=30))
