import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
PERIOD_NS = 4

FRACTION_BITS = 9
FULL_SCALE = (1 << (10 + FRACTION_BITS)) - 1
RESET_WORD = 512
RESET_BAND = 16

OUTPUTS = ("word", "band_therm", "at_low", "at_high")


# REFERENCE MODEL
class Reference:
    def __init__(self):
        self.accumulator = RESET_WORD << FRACTION_BITS
        self.step = 1 << (FRACTION_BITS - 5)
        self.band = RESET_BAND

    @property
    def word(self):
        return self.accumulator >> FRACTION_BITS

    def clock(self, enable, early, preset, preset_word, preset_band, ki_load, ki_mantissa, ki_exponent):
        if preset:
            self.accumulator = preset_word << FRACTION_BITS
            self.band = preset_band
        elif enable and early:
            self.accumulator = max(self.accumulator - self.step, 0)
        elif enable:
            self.accumulator = min(self.accumulator + self.step, FULL_SCALE)

        # A new gain acts from the cycle after its load.
        if ki_load:
            exponent = min(max(ki_exponent, 2), 9)
            self.step = ki_mantissa << (FRACTION_BITS - exponent)


# BENCH HELPERS
def idle():
    return dict(enable=0, early=0, preset=0, preset_word=0, preset_band=0, ki_load=0, ki_mantissa=0, ki_exponent=0,
                gear=0)


def therm(band):
    return (1 << band) - 1


def word(dut):
    return dut.word.value.to_unsigned()


def band_lines(dut):
    return dut.band_therm.value.to_unsigned()


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def start(dut):
    for name, value in idle().items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    await Timer(3 * PERIOD_NS + 1, unit="ns")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def cycle(dut, **inputs):
    """Drive inputs at the falling edge, as the sampler does, read after the next rising edge, then return them to idle."""
    values = idle()
    values.update(inputs)
    for name, value in values.items():
        getattr(dut, name).value = value
    await RisingEdge(dut.clk)
    await ReadOnly()
    await FallingEdge(dut.clk)
    for name, value in idle().items():
        getattr(dut, name).value = value


async def preset(dut, word_value, band=RESET_BAND):
    await cycle(dut, preset=1, preset_word=word_value, preset_band=band)


async def load_gain(dut, mantissa, exponent):
    await cycle(dut, ki_load=1, ki_mantissa=mantissa, ki_exponent=exponent)


async def run(dut, cycles, early):
    for _ in range(cycles):
        await cycle(dut, enable=1, early=early)


# RESET
@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert unknown_outputs(dut) == [], "unknown outputs in reset with the inputs floating"
    assert word(dut) == RESET_WORD
    assert band_lines(dut) == therm(RESET_BAND)

    await start(dut)
    assert unknown_outputs(dut) == [], "unknown outputs after reset"
    assert word(dut) == RESET_WORD
    assert band_lines(dut) == therm(RESET_BAND)
    assert dut.at_low.value == 0 and dut.at_high.value == 0

    for _ in range(8):
        await cycle(dut)
        assert unknown_outputs(dut) == [], "unknown outputs while idle"
    assert word(dut) == RESET_WORD


@cocotb.test()
async def reset_is_asynchronous(dut):
    await start(dut)
    await preset(dut, 900, band=3)
    await load_gain(dut, 15, 2)
    assert word(dut) == 900

    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    assert word(dut) == RESET_WORD
    assert band_lines(dut) == therm(RESET_BAND)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)

    await run(dut, 32, early=0)
    assert word(dut) == RESET_WORD + 1, "the gain register did not return to 2^-5"


# KNOWN ANSWERS
@cocotb.test()
async def thirty_two_cycles_raise_one_lsb(dut):
    await start(dut)
    await preset(dut, 300)

    await run(dut, 31, early=0)
    assert word(dut) == 300
    await run(dut, 1, early=0)
    assert word(dut) == 301

    await load_gain(dut, 1, 5)
    await run(dut, 32, early=0)
    assert word(dut) == 302


@cocotb.test()
async def gear_steps_whole_lsb_either_way(dut):
    await start(dut)
    await preset(dut, 500)
    for gear, decisions in ((3, 1), (2, 2), (1, 4)):
        for _ in range(decisions):
            await cycle(dut, enable=1, early=0, gear=gear)
        assert word(dut) == 501
        for _ in range(decisions):
            await cycle(dut, enable=1, early=1, gear=gear)
        assert word(dut) == 500
    await cycle(dut, enable=0, early=0, gear=3)
    assert word(dut) == 500, "the gear moved a disabled accumulator"


@cocotb.test()
async def thirty_two_cycles_lower_one_lsb(dut):
    await start(dut)
    await preset(dut, 300)

    await run(dut, 1, early=1)
    assert word(dut) == 299
    await run(dut, 31, early=1)
    assert word(dut) == 299
    await run(dut, 1, early=1)
    assert word(dut) == 298


@cocotb.test()
async def gain_follows_mantissa_and_exponent(dut):
    await start(dut)
    cases = [
        (1, 2, 8, 2),          # 1/4 a cycle
        (4, 2, 8, 8),          # one LSB a cycle
        (15, 2, 4, 15),        # 3.75 a cycle
        (3, 4, 16, 3),
        (1, 8, 256, 1),
        (1, 9, 511, 0),        # finest gain, an odd mantissa
        (1, 9, 512, 1),
        (7, 9, 512, 7),
    ]
    for mantissa, exponent, cycles, rise in cases:
        await load_gain(dut, mantissa, exponent)
        await preset(dut, 100)
        await run(dut, cycles, early=0)
        assert word(dut) == 100 + rise, f"m = {mantissa}, e = {exponent}"


@cocotb.test()
async def exponent_is_clamped(dut):
    await start(dut)
    for exponent, cycles in ((0, 4), (1, 4), (10, 512), (15, 512)):
        await load_gain(dut, 1, exponent)
        await preset(dut, 100)
        await run(dut, cycles - 1, early=0)
        assert word(dut) == 100, f"e = {exponent}"
        await run(dut, 1, early=0)
        assert word(dut) == 101, f"e = {exponent}"


@cocotb.test()
async def gain_changes_only_on_load(dut):
    await start(dut)
    await preset(dut, 100)
    for _ in range(32):
        await cycle(dut, enable=1, ki_mantissa=15, ki_exponent=2)
    assert word(dut) == 101


@cocotb.test()
async def enable_low_holds(dut):
    await start(dut)
    await load_gain(dut, 15, 2)
    await preset(dut, 500)
    for early in (0, 1):
        for _ in range(20):
            await cycle(dut, enable=0, early=early)
    assert word(dut) == 500


# SATURATION
@cocotb.test()
async def top_end_saturates(dut):
    await start(dut)
    await load_gain(dut, 15, 2)
    await preset(dut, 1020)

    await run(dut, 1, early=0)
    assert word(dut) == 1023
    await run(dut, 100, early=0)
    assert word(dut) == 1023, "the word wrapped at the top"

    # Leaving the top end starts from the saturated fraction, 1023 + 511/512.
    await run(dut, 1, early=1)
    assert word(dut) == 1020
    await run(dut, 1, early=1)
    assert word(dut) == 1016


@cocotb.test()
async def bottom_end_saturates(dut):
    await start(dut)
    await load_gain(dut, 15, 2)
    await preset(dut, 3)

    await run(dut, 1, early=1)
    assert word(dut) == 0
    await run(dut, 100, early=1)
    assert word(dut) == 0, "the word wrapped at the bottom"

    await load_gain(dut, 4, 2)
    await run(dut, 1, early=0)
    assert word(dut) == 1
    await run(dut, 1, early=0)
    assert word(dut) == 2


@cocotb.test()
async def finest_gain_saturates_exactly(dut):
    await start(dut)
    await load_gain(dut, 1, 9)
    await preset(dut, 0)
    await run(dut, 3, early=1)
    assert word(dut) == 0
    await run(dut, 512, early=0)
    assert word(dut) == 1


# PRESET
@cocotb.test()
async def preset_loads_word_and_clears_fraction(dut):
    await start(dut)
    await preset(dut, 300)
    await run(dut, 16, early=0)
    assert word(dut) == 300

    await preset(dut, 700, band=5)
    assert word(dut) == 700
    assert band_lines(dut) == therm(5)
    await run(dut, 31, early=0)
    assert word(dut) == 700, "the fraction survived the preset"
    await run(dut, 1, early=0)
    assert word(dut) == 701


@cocotb.test()
async def preset_wins_over_enable(dut):
    await start(dut)
    await load_gain(dut, 15, 2)
    for _ in range(10):
        await cycle(dut, enable=1, early=0, preset=1, preset_word=42, preset_band=7)
        assert word(dut) == 42
        assert band_lines(dut) == therm(7)

    await run(dut, 1, early=0)
    assert word(dut) == 45


@cocotb.test()
async def band_holds_without_preset(dut):
    await start(dut)
    await preset(dut, 512, band=9)
    for early in (0, 1):
        for _ in range(10):
            await cycle(dut, enable=1, early=early, preset_band=30)
    assert band_lines(dut) == therm(9)


@cocotb.test()
async def band_lines_are_thermometer(dut):
    await start(dut)
    for band in range(32):
        await preset(dut, 512, band=band)
        lines = band_lines(dut)
        assert lines == therm(band), f"band {band}: {lines:031b}"
        assert bin(lines).count("1") == band


# TIMING
@cocotb.test()
async def word_lags_early_by_one_cycle(dut):
    await start(dut)
    await load_gain(dut, 4, 2)
    await preset(dut, 500)

    # Early changes half a cycle after a reference edge and must reach the
    # word at the next edge, neither sooner nor later.
    dut.enable.value = 1
    dut.early.value = 0
    for expected in (501, 502, 503):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert word(dut) == expected
    await FallingEdge(dut.clk)
    dut.early.value = 1
    await Timer(1, unit="ns")
    assert word(dut) == 503, "the word moved between reference edges"
    await RisingEdge(dut.clk)
    await Timer(1, unit="ps")
    assert word(dut) == 502
    await FallingEdge(dut.clk)
    dut.early.value = 0
    await RisingEdge(dut.clk)
    await Timer(1, unit="ps")
    assert word(dut) == 503


@cocotb.test()
async def flags_mark_both_sixteenths(dut):
    await start(dut)
    await load_gain(dut, 4, 2)
    for start_word, early in ((62, 0), (63, 0), (64, 1), (959, 0), (960, 1), (1023, 0)):
        await preset(dut, start_word)
        await cycle(dut, enable=1, early=early)
        moved = word(dut)
        assert dut.at_low.value == (moved < 64), f"at_low at {moved}"
        assert dut.at_high.value == (moved >= 960), f"at_high at {moved}"

    for boundary, low, high in ((0, 1, 0), (63, 1, 0), (64, 0, 0), (959, 0, 0), (960, 0, 1), (1023, 0, 1)):
        await preset(dut, boundary)
        assert dut.at_low.value == low, f"at_low at {boundary}"
        assert dut.at_high.value == high, f"at_high at {boundary}"


# RANDOM AGAINST THE REFERENCE
@cocotb.test()
async def random_sequence_matches_reference(dut):
    await start(dut)
    model = Reference()
    draw = random.Random(int(os.environ.get("INTEGRATOR_SEED", "7")))

    # Runs of 2000 cycles lean up and down in turn so that both ends are reached.
    for index in range(20000):
        lean = 0.2 if (index // 2000) % 2 == 0 else 0.8
        inputs = dict(
            enable=int(draw.random() < 0.9),
            early=int(draw.random() < lean),
            preset=int(draw.random() < 0.002),
            preset_word=draw.choice((0, 1, 62, 500, 961, 1023, draw.randrange(1024))),
            preset_band=draw.randrange(32),
            ki_load=int(draw.random() < 0.005),
            ki_mantissa=draw.randrange(16),
            ki_exponent=draw.randrange(16),
        )
        await cycle(dut, **inputs)
        model.clock(**inputs)
        assert word(dut) == model.word, f"cycle {index}"
        assert band_lines(dut) == therm(model.band), f"cycle {index}"
        assert dut.at_low.value == (model.word < 64), f"cycle {index}"
        assert dut.at_high.value == (model.word >= 960), f"cycle {index}"


# PYTEST ENTRY
def test_integrator():
    from cocotb_tools.runner import get_runner

    build = ROOT / "build" / "logic" / "integrator"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "integrator.sv"],
        hdl_toplevel="integrator",
        build_dir=build,
        build_args=["-Wall"],
        always=True,
    )
    runner.test(
        hdl_toplevel="integrator",
        test_module="test_integrator",
        test_dir=build,
    )
