import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer


@cocotb.test()
async def windows(dut):
    job = json.loads(Path(os.environ["MONITOR_JOB"]).read_text())
    periods, early = job["div8_period_ns"], job["early"]
    ahead = lambda values, index: values[min(index, len(values) - 1)]

    # Reset with the first window loaded
    dut.n.value = job["n"]
    dut.next_div8_period_ns.value = periods[0]
    dut.next_early_count.value = early[0]
    dut.rst_n.value = 0
    await Timer(13, unit="ns")
    dut.rst_n.value = 1
    dut.div8_enable.value = 1
    await ClockCycles(dut.clk, 8, rising=False)
    dut.run.value = 1
    dut.next_div8_period_ns.value = ahead(periods, 1)
    dut.next_early_count.value = ahead(early, 1)

    # At each window's end the one after next is written, and the wrapper writes the results
    for index in range(len(periods)):
        await RisingEdge(dut.done)
        dut.next_div8_period_ns.value = ahead(periods, index + 2)
        dut.next_early_count.value = ahead(early, index + 2)
    await FallingEdge(dut.clk)
    await ClockCycles(dut.clk, 2)
