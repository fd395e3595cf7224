import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from counting import frequency, ideal_down, ideal_up, reset, respond, run_cocotb, start_clock

SLOW_SCALE = 0.92e9 / frequency(31, 64)         # band 31 at 0.92 GHz at word 64


async def measure(dut, **plant):
    await reset(dut)
    for name in ("refine_write", "refine_up", "refine_band", "refine_word", "current_band", "read_up", "read_band"):
        getattr(dut, name).value = 0
    running = [True]
    cocotb.start_soon(respond(dut, running, 13, 16, **plant))
    dut.run.value = 1
    dut.entry.value = 1
    await FallingEdge(dut.clk)
    dut.entry.value = 0
    for cycle in range(20000):
        await RisingEdge(dut.clk)
        if dut.done.value or dut.fail.value:
            break
    running.clear()
    await FallingEdge(dut.clk)
    return cycle


async def entry(dut, up, band):
    dut.read_up.value = up
    dut.read_band.value = band
    await FallingEdge(dut.clk)
    return dut.read_entry.value.to_unsigned()


async def worst_entry(dut):
    """Largest distance of an entry of either direction from the band map, in LSB."""
    worst = 0.0
    for band in range(1, 32):
        worst = max(worst, abs(await entry(dut, 1, band) - ideal_up(band)))
    for band in range(31):
        worst = max(worst, abs(await entry(dut, 0, band) - ideal_down(band)))
    return worst


# KNOWN ANSWERS
@cocotb.test()
async def entries_match_the_band_map(dut):
    start_clock(dut)
    await measure(dut)
    assert dut.done.value == 1 and dut.fail.value == 0, "the table did not finish"
    worst = await worst_entry(dut)
    assert worst <= 1.0, f"worst entry {worst:.2f} LSB from the band map"
    assert await entry(dut, 1, 0) == 0 and await entry(dut, 0, 31) == 0

    # Both directions differ: band 6 up is about 403, band 5 down about 598
    assert abs(await entry(dut, 1, 6) - 402.8) <= 1
    assert abs(await entry(dut, 0, 5) - 598.5) <= 1


@cocotb.test()
async def dead_div8_or_flat_band_fails(dut):
    start_clock(dut)
    # A dead div8 fails at the first count, a band that does not rise with the word at its own
    await measure(dut, div8_alive=False)
    assert (dut.done.value, dut.fail.value) == (0, 1) and dut.band.value.to_unsigned() == 0
    await measure(dut, flat_band=3)
    assert (dut.done.value, dut.fail.value) == (0, 1) and dut.band.value.to_unsigned() == 3
    await measure(dut, flat_band=31)
    assert (dut.done.value, dut.fail.value) == (0, 1) and dut.band.value.to_unsigned() == 31


@cocotb.test()
async def slow_part_passes(dut):
    start_clock(dut)
    await measure(dut, scale=SLOW_SCALE)
    assert dut.done.value == 1 and dut.fail.value == 0, "the table failed on a slow part"

    # One div8 count is about 2 LSB at band 31 here, against 1.4 LSB at the typical scale
    worst = await worst_entry(dut)
    assert worst <= 2.0, f"worst entry {worst:.2f} LSB from the band map"


@cocotb.test()
async def ring_below_250_mhz_fails(dut):
    start_clock(dut)
    # At this scale band 27 runs at 254 MHz at word 64 and band 28 at 247 MHz
    await measure(dut, scale=0.16)
    assert (dut.done.value, dut.fail.value) == (0, 1) and dut.band.value.to_unsigned() == 28


@cocotb.test()
async def refinement_writes_one_entry(dut):
    start_clock(dut)
    await measure(dut)
    before = [await entry(dut, 0, 7), await entry(dut, 1, 7)]
    dut.run.value = 0
    dut.refine_write.value = 1
    dut.refine_up.value = 1
    dut.refine_band.value = 7
    dut.refine_word.value = 777
    await FallingEdge(dut.clk)
    dut.refine_write.value = 0
    assert [await entry(dut, 0, 7), await entry(dut, 1, 7)] == [before[0], 777]
    dut.current_band.value = 7
    await FallingEdge(dut.clk)
    assert dut.up_entry.value.to_unsigned() == 777
    assert dut.down_entry.value.to_unsigned() == before[0]


# PYTEST ENTRY
def test_step_table():
    run_cocotb(__file__, "step_table", "test_step_table")
