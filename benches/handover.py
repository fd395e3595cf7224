import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import handover, spice  # noqa: E402

# The whole pll_logic is not driven here: the flop bank that it ends in (the integrator, with its
# preset held asserted) runs alone in Icarus from handover_top.sv, loaded with the two settings of
# the hand-over. The pump is on hold through both hand-overs, since the loop's crossover of 4 to
# 12 MHz is far slower than their transients. Nominal devices, no mismatch.
CELLS = ("ring", "band_driver", "band_bank", "phase_buffer", "bias", "integral_dac", "transconductor", "charge_pump")


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def main():
    corner = spice.corner()
    netlist = spice.netlist_with(CELLS)

    found = handover.measure_handover(corner["dir"], netlist, corner["name"], log=log)
    run = found["run"]
    figures = {
        "kick_ps": abs(found["kick_s"]) * 1e12,
        "kick_down_ps": run["down"]["kick_s"] * 1e12,
        "kick_up_ps": run["up"]["kick_s"] * 1e12,
        "settled_down_ps": run["down"]["settled_s"] * 1e12,
        "settled_up_ps": run["up"]["settled_s"] * 1e12,
        "step_lsb": found["step"]["step_lsb"],
        "preload_word": found["preload"],
        "band_faster": handover.FASTER_BAND[corner["name"]],
        "residual_down_ppm": (run["down"]["after_hz"] / run["down"]["before_hz"] - 1) * 1e6,
        "residual_up_ppm": (run["up"]["after_hz"] / run["up"]["before_hz"] - 1) * 1e6,
    }
    spice.report(figures)


if __name__ == "__main__":
    spice.bench_main(main, "hand-over")
