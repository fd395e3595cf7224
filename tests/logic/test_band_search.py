import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from counting import frequency, reset, respond, run_cocotb, start_clock

TARGET_HZ = 4e9
NO_OSCILLATION, DIVIDER_FAILING, OUT_OF_RANGE = 1, 2, 3


async def search(dut, n=16, scale=1.0, override=None, **plant):
    await reset(dut)
    dut.n.value = n
    dut.override.value = override is not None
    dut.override_band.value = override or 0
    running = [True]
    cocotb.start_soon(respond(dut, running, 8, n, scale, **plant))
    dut.run.value = 1
    dut.entry.value = 1
    await FallingEdge(dut.clk)
    dut.entry.value = 0
    for _ in range(5000):
        await RisingEdge(dut.clk)
        if dut.done.value or dut.fail.value:
            break
    running.clear()
    await FallingEdge(dut.clk)
    return int(dut.done.value), int(dut.fail.value), dut.reason.value.to_unsigned(), dut.band.value.to_unsigned()


def reaches(band, target, scale=1.0):
    return frequency(band, 64, scale) <= target <= frequency(band, 960, scale)


# KNOWN ANSWERS
@cocotb.test()
async def nearer_bracket_band_is_kept(dut):
    start_clock(dut)
    # At scale 1 band 6 (3.885 GHz at mid-scale) is nearer 4 GHz than band 5 (4.146 GHz)
    done, fail, _, band = await search(dut)
    assert (done, fail, band) == (1, 0, 6)
    done, fail, _, band = await search(dut, scale=0.985)
    assert (done, fail) == (1, 0) and band == 5 and reaches(band, TARGET_HZ, 0.985)


@cocotb.test()
async def slowest_band_is_31(dut):
    start_clock(dut)
    # At scale 1.655 band 31 runs at 2.50 GHz at mid-scale and band 30 at 2.57 GHz
    done, fail, _, band = await search(dut, n=10, scale=1.655)
    assert (done, fail, band) == (1, 0, 31) and reaches(31, 2.5e9, 1.655)
    done, fail, _, band = await search(dut, n=10, scale=1.655, override=31)
    assert (done, fail, band) == (1, 0, 31)


@cocotb.test()
async def override_band_is_checked_for_reach(dut):
    start_clock(dut)
    done, fail, _, band = await search(dut, override=5)
    assert (done, fail, band) == (1, 0, 5)
    done, fail, reason, _ = await search(dut, override=20)
    assert (done, fail, reason) == (0, 1, OUT_OF_RANGE)


@cocotb.test()
async def failures_name_their_reason(dut):
    start_clock(dut)
    assert (await search(dut, ring_alive=False))[:3] == (0, 1, NO_OSCILLATION)
    assert (await search(dut, divclk_alive=False))[:3] == (0, 1, DIVIDER_FAILING)
    assert (await search(dut, scale=0.55))[:3] == (0, 1, OUT_OF_RANGE)
    assert (await search(dut, n=10, scale=1.8))[:3] == (0, 1, OUT_OF_RANGE)


# PYTEST ENTRY
def test_band_search():
    run_cocotb(__file__, "band_search", "test_band_search")
