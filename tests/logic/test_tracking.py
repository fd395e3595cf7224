import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

from counting import ROOT, reset, run_cocotb, start_clock

sys.path.insert(0, str(ROOT))
from model.logic import Tracker  # noqa: E402

INPUTS = ("run", "early", "start", "start_word", "start_band", "ki_load", "ki_mantissa", "ki_exponent",
          "load", "load_up", "load_band", "load_word")


async def begin(dut, draw, mantissa, exponent, band, word):
    start_clock(dut)
    for name in INPUTS:
        getattr(dut, name).value = 0
    await reset(dut)

    # Tables and gain, then the starting point
    up = {b: draw.randrange(40, 990) for b in range(1, 32)}
    down = {b: draw.randrange(40, 990) for b in range(31)}
    dut.load.value = 1
    for table, flag in ((up, 1), (down, 0)):
        for b, value in table.items():
            dut.load_up.value = flag
            dut.load_band.value = b
            dut.load_word.value = value
            await FallingEdge(dut.clk)
    dut.load.value = 0
    dut.ki_mantissa.value = mantissa
    dut.ki_exponent.value = exponent
    dut.ki_load.value = 1
    dut.start.value = 1
    dut.start_word.value = word
    dut.start_band.value = band
    await FallingEdge(dut.clk)
    dut.ki_load.value = 0
    dut.start.value = 0
    dut.run.value = 1
    return Tracker(band, word, up, down, mantissa, exponent)


async def compare(dut, draw, tracker, cycles, lean_period):
    handovers = []
    refinements = 0
    before = (dict(tracker.step_up), dict(tracker.step_down))
    for index in range(cycles):
        lean = 0.25 if (index // lean_period) % 2 == 0 else 0.75
        early = draw.random() < lean
        dut.early.value = int(early)
        await FallingEdge(dut.clk)
        last_band = tracker.band
        expected = tracker.clock(early)
        actual = (dut.word.value.to_unsigned(), dut.band.value.to_unsigned())
        assert actual == expected, f"cycle {index}: RTL {actual}, model {expected}"
        assert dut.band_therm.value.to_unsigned() == (1 << actual[1]) - 1
        if tracker.band != last_band:
            handovers.append(index)
        now = (tracker.step_up, tracker.step_down)
        refinements += now != before
        before = (dict(now[0]), dict(now[1]))
    return handovers, refinements


# AGAINST THE MODEL
@cocotb.test()
async def fast_gain_chains_handovers(dut):
    # Entries near the ends make hand-overs follow each other as fast as the hold-off allows
    draw = random.Random(3)
    tracker = await begin(dut, draw, 15, 2, band=15, word=500)
    handovers, _ = await compare(dut, draw, tracker, 8000, lean_period=700)
    gaps = [b - a for a, b in zip(handovers, handovers[1:])]
    assert len(handovers) >= 15 and min(gaps) == 64, f"hand-overs at {handovers}"


@cocotb.test()
async def slow_gain_refines_entries(dut):
    draw = random.Random(4)
    tracker = await begin(dut, draw, 8, 5, band=10, word=900)
    handovers, refinements = await compare(dut, draw, tracker, 60000, lean_period=6000)
    assert len(handovers) >= 4 and refinements >= 3, f"hand-overs at {handovers}, {refinements} refinements"


# PYTEST ENTRY
def test_tracking():
    run_cocotb(__file__, "tracking_top", "test_tracking",
               sources=["integrator", "drift_tracker", "step_table", Path(__file__).parent / "tracking_top"])
