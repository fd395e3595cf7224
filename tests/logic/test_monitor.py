from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
PERIOD_PS = 4000


async def start(dut, n, div8_period_ps, clocks):
    for clock in clocks:
        clock.stop()
    clocks.clear()
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.early.value = 0
    dut.n.value = n
    dut.div8.value = 0
    clocks.append(Clock(dut.clk, PERIOD_PS, unit="ps"))
    clocks[-1].start()
    await Timer(3 * PERIOD_PS + 100, unit="ps")
    dut.rst_n.value = 1
    await Timer(333, unit="ps")
    clocks.append(Clock(dut.div8, div8_period_ps, unit="ps"))
    clocks[-1].start()
    await ClockCycles(dut.clk, 8)
    await FallingEdge(dut.clk)
    dut.run.value = 1


async def next_window(dut):
    await RisingEdge(dut.done)
    await FallingEdge(dut.clk)
    return dut.count.value.to_unsigned(), dut.imbalance.value.to_signed(), int(dut.miss.value), int(dut.flag.value)


# KNOWN ANSWERS
@cocotb.test()
async def locked_counts_are_quiet(dut):
    clocks = []
    for n in (10, 16):
        await start(dut, n, 8 * PERIOD_PS // n, clocks)
        for _ in range(3):
            count, _, miss, flag = await next_window(dut)
            assert abs(count - 128 * n) <= 1, f"N = {n}: count {count}"
            assert miss == 0 and flag == 0


@cocotb.test()
async def half_percent_is_flagged_in_one_window(dut):
    clocks = []
    for n, sign in ((10, 1), (10, -1), (16, 1), (16, -1)):
        period = round(8 * PERIOD_PS / n / (1 + sign * 0.005))
        await start(dut, n, period, clocks)
        count, _, miss, flag = await next_window(dut)
        expected = 1024 * PERIOD_PS / period
        assert abs(count - expected) <= 1, f"N = {n}: count {count}, expected {expected:.1f}"
        assert miss == 1 and flag == 1, f"N = {n}, sign {sign}"


@cocotb.test()
async def flag_is_sticky_until_run_falls(dut):
    clocks = []
    await start(dut, 16, 1990, clocks)
    await next_window(dut)
    clocks[-1].stop()
    Clock(dut.div8, 2000, unit="ps").start()
    _, _, miss, flag = await next_window(dut)
    _, _, miss, flag = await next_window(dut)
    assert miss == 0 and flag == 1

    dut.run.value = 0
    await ClockCycles(dut.clk, 2)
    assert int(dut.flag.value) == 0 and dut.count.value.to_unsigned() == 0
    dut.run.value = 1
    _, _, miss, flag = await next_window(dut)
    assert miss == 0 and flag == 0


@cocotb.test()
async def imbalance_is_early_minus_late(dut):
    await start(dut, 13, round(8 * PERIOD_PS / 13), [])
    await next_window(dut)
    for index in range(1024):
        dut.early.value = int(index < 700)
        await FallingEdge(dut.clk)
    assert int(dut.done.value) == 1
    imbalance = dut.imbalance.value.to_signed()
    assert imbalance == 700 - 324, f"imbalance {imbalance}"


# PYTEST ENTRY
def test_monitor():
    from cocotb_tools.runner import get_runner

    build = ROOT / "build" / "logic" / "monitor"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "monitor.sv"],
        hdl_toplevel="monitor",
        build_dir=build,
        build_args=["-Wall"],
        always=True,
    )
    runner.test(hdl_toplevel="monitor", test_module="test_monitor", test_dir=Path(__file__).parent)
