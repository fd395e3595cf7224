from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
PERIOD_NS = 4

# Ring of the logic bench's plant, in the same units
FIXED_LSB = 7900
BAND_UNIT = 0.101
HZ_PER_LSB = 6.34e12 * 0.117e-6


def frequency(band, word, scale=1.0):
    return scale * HZ_PER_LSB * (FIXED_LSB + word) / (1 + BAND_UNIT * band)


def ideal_up(band):
    return (FIXED_LSB + 960) * (1 + BAND_UNIT * (band - 1)) / (1 + BAND_UNIT * band) - FIXED_LSB


def ideal_down(band):
    return (FIXED_LSB + 64) * (1 + BAND_UNIT * (band + 1)) / (1 + BAND_UNIT * band) - FIXED_LSB


def start_clock(dut):
    Clock(dut.clk, PERIOD_NS, unit="ns").start()


async def reset(dut):
    dut.rst_n.value = 0
    await Timer(3 * PERIOD_NS + 1, unit="ns")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def respond(dut, running, length_log2, n, scale=1.0, divclk_alive=True, ring_alive=True, div8_alive=True,
                  flat_band=None):
    """Answers every count_start after a few cycles, as the frequency counter would, without counting."""
    dut.count_done.value = 0
    while running:
        await RisingEdge(dut.clk)
        if not dut.count_start.value:
            continue
        for _ in range(3):
            await FallingEdge(dut.clk)
        length = 1 << (length_log2 if isinstance(length_log2, int) else dut.count_length_log2.value.to_unsigned())
        band = dut.band.value.to_unsigned()
        word = 512 if band == flat_band else dut.word.value.to_unsigned()
        f = frequency(band, word, scale) if ring_alive else 0.0
        window_s = length * PERIOD_NS * 1e-9
        if hasattr(dut, "divclk_count"):
            dut.divclk_count.value = int(f * window_s / n) if divclk_alive else 0
        if hasattr(dut, "div8_count"):
            dut.div8_count.value = int(f * window_s / 8) if div8_alive else 0
        dut.count_done.value = 1
        await FallingEdge(dut.clk)
        dut.count_done.value = 0


def run_cocotb(module, toplevel, test_module, parameters=None, sources=None):
    from cocotb_tools.runner import get_runner

    build = ROOT / "build" / "logic" / toplevel
    runner = get_runner("icarus")
    runner.build(
        sources=[Path(f"{name}.sv") if isinstance(name, Path) else ROOT / "rtl" / f"{name}.sv"
                 for name in (sources or [toplevel])],
        hdl_toplevel=toplevel,
        build_dir=build,
        build_args=["-Wall"],
        parameters=parameters or {},
        always=True,
    )
    runner.test(hdl_toplevel=toplevel, test_module=test_module, test_dir=Path(module).parent)
