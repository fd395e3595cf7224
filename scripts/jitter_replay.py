import argparse
import importlib.util
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hopvine import noise, spice  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# REPLAY
# Every deck is read back from the run's own folder instead of being simulated. A deck that differs from
# the one that ran is refused as a time-step failure, so the ring decks go down the bench's list of starts
# until they meet the start that the run used.

def replay(folder, name, body, temp=None):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    if not deck.exists() or body.strip() not in deck.read_text():
        raise spice.SimulationError(f"{deck}: Timestep too small (not the deck that ran)")
    return (folder / f"{name}.log").read_text()


def corner_of(folder, measured):
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": measured["corner"],
                       "SIGNOFF_VDD": str(measured["vdd"]), "SIGNOFF_TEMP": str(measured["temp_c"])})


def sources_of(folder, measured):
    """The noise sources of the bench run in folder, as the bench assembles them."""
    vdd = measured["vdd"]
    probe = bench.probe(folder / "probe", None, vdd)
    near = min(range(bench.UNITS), key=lambda band: abs(math.log(probe(band) / bench.TARGETS_HZ[1])))
    steps = bench.kicks_and_steps(folder / "kicks", near, bench.PROBE_WORD, probe(near), vdd)
    frequency, itune, ring = bench.tuning_noise(folder / "noise", near, bench.PROBE_WORD, vdd)
    pump = bench.pump(folder / "pump", vdd)
    pump_on = bench.pump_noise(folder / "pump_on", vdd)
    gates = {name: bench.gate_noise(folder / f"gate_{name}", name, vdd) for name in bench.GATES}

    sensitivity = steps["sensitivity"]
    raw = {
        "frequency": frequency,
        **{name: itune[name]["total"] for name in bench.ITUNE_SOURCES}, **ring,
        "pump_on": np.interp(frequency, pump_on[0], pump_on[1]["total"]),
        "on_time_s": pump["on_time_s"],
        "sensitivity_rms": math.sqrt(bench.cycle_mean(steps["phases"], sensitivity ** 2)),
        "sensitivity_mean": bench.cycle_mean(steps["phases"], sensitivity),
        "pfd_s": noise.gate_jitter(gates["pfd"], pump["ref_slew"]),
        "sampler_s": noise.gate_jitter(gates["sampler"], pump["ref_slew"]),
        "divider_s": noise.gate_jitter(gates["divider"], steps["ph0_slew"]),
    }
    bench.log(f"impulse sensitivity rms {raw['sensitivity_rms'] * 1e-3:.3f} ps/fC, mean {raw['sensitivity_mean'] * 1e-3:.4f} ps/fC")
    return bench.noise_sources(measured, raw, measured["kvco_hz_per_a"][bench.TARGETS_HZ[1]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/jitter_replay.py",
                                     description="The model bench's jitter estimate on the decks of an earlier run.")
    parser.add_argument("folder", type=Path, help="the model bench's folder of one corner, with measured.json")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()

    measured = json.loads((folder / "measured.json").read_text())
    measured["kvco_hz_per_a"] = {float(key): value for key, value in measured["kvco_hz_per_a"].items()}
    measured["band_map"]["hz"] = np.array(measured["band_map"]["hz"])
    corner_of(folder, measured)
    bench.run = replay

    sources = sources_of(folder, measured)
    started = time.process_time()
    sigma, params, shares, total, linear = bench.estimate(measured, sources)
    code = (params["ki_mantissa"], params["ki_exponent"])
    continuous = bench.quantisation.shares(measured, linear, code, dac="continuous")[1]
    bench.log(f"estimate and the continuous DAC's run: {time.process_time() - started:.1f} CPU-s")

    kvco = measured["kvco_hz_per_a"]
    rows = bench.margins_over(params, kvco)
    at_16 = bench.model.margins(dict(params, kvco_hz_per_a=bench.kvco_at(16, kvco)), 16)

    print(f"bandwidth_min_mhz = {min(row[2] for row in rows) / 1e6:.6g}")
    print(f"bandwidth_max_mhz = {max(row[2] for row in rows) / 1e6:.6g}")
    print(f"phase_margin_deg = {min(row[3] for row in rows):.6g}")
    print(f"jitter_ps = {total * 1e12:.6g}")
    for name, share in shares.items():
        print(f"jitter_{name}_ps = {share * 1e12:.6g}")
    print(f"quantisation_continuous_dac_ps = {continuous * 1e12:.6g}")
    print(f"sigma_ps = {sigma * 1e12:.6g}")
    print(f"linear_sigma_ps = {linear * 1e12:.6g}")
    print(f"crossover_n16_mhz = {at_16.crossover_hz / 1e6:.6g}")
    print(f"phase_margin_n16_deg = {at_16.phase_margin_deg:.6g}")
    print(f"zero_factor = {at_16.crossover_hz / bench.model.zero_hz(params):.6g}")
    print(f"pole_factor = {bench.model.ripple_pole_hz(params) / at_16.crossover_hz:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
