import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from counting import ideal_down, ideal_up, reset, respond, run_cocotb, start_clock


async def measure(dut):
    await reset(dut)
    for name in ("refine_write", "refine_up", "refine_band", "refine_word", "current_band", "read_up", "read_band"):
        getattr(dut, name).value = 0
    running = [True]
    cocotb.start_soon(respond(dut, running, 13, 16))
    dut.run.value = 1
    dut.entry.value = 1
    await FallingEdge(dut.clk)
    dut.entry.value = 0
    for _ in range(20000):
        await RisingEdge(dut.clk)
        if dut.done.value:
            break
    running.clear()
    await FallingEdge(dut.clk)
    assert dut.done.value == 1, "the table did not finish"


async def entry(dut, up, band):
    dut.read_up.value = up
    dut.read_band.value = band
    await FallingEdge(dut.clk)
    return dut.read_entry.value.to_unsigned()


# KNOWN ANSWERS
@cocotb.test()
async def entries_match_the_band_map(dut):
    start_clock(dut)
    await measure(dut)
    worst = 0.0
    for band in range(1, 31):
        worst = max(worst, abs(await entry(dut, 1, band) - ideal_up(band)))
    for band in range(30):
        worst = max(worst, abs(await entry(dut, 0, band) - ideal_down(band)))
    assert worst <= 1.0, f"worst entry {worst:.2f} LSB from the band map"

    # Both directions differ: band 6 up is about 403, band 5 down about 598
    assert abs(await entry(dut, 1, 6) - 402.8) <= 1
    assert abs(await entry(dut, 0, 5) - 598.5) <= 1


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
