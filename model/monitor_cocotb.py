import os

import cocotb
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer

REFERENCE_NS = 4


@cocotb.test()
async def windows(dut):
    count = int(os.environ["MONITOR_WINDOWS"])

    # Reset, then let the wrapper run through its window table
    dut.n.value = int(os.environ["MONITOR_N"])
    dut.rst_n.value = 0
    await Timer(13, unit="ns")
    dut.rst_n.value = 1
    dut.div8_enable.value = 1
    await ClockCycles(dut.clk, 8, rising=False)
    dut.run.value = 1

    limit = Timer((count + 4) * 1024 * REFERENCE_NS, unit="ns")
    finished = RisingEdge(dut.finished)
    if await First(finished, limit) is not finished:
        raise AssertionError(f"the wrapper did not finish {count} windows in time")
