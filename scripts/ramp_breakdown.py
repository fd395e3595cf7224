import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import logic, ramp  # noqa: E402

RANGE_C = ramp.RANGE_C


def load(path):
    measured = json.loads(Path(path).read_text())
    measured["kvco_hz_per_a"] = {float(key): value for key, value in measured["kvco_hz_per_a"].items()}
    measured["band_map"]["hz"] = np.array(measured["band_map"]["hz"])
    return measured


def temperature(record, cycle):
    return record["start_c"] + (record["stop_c"] - record["start_c"]) * cycle / record["cycles"]


# VARIANTS
# Each variant takes one cause away and leaves the others as measured.

def same_moment(measured):
    """The DAC's current step given the band switch's delay and time constant."""
    return dict(measured, dac_step=dict(measured["band_switch"]))


def without(measured, temp_c):
    """The band map without one of its temperatures, interpolated or extrapolated from the others."""
    band_map = measured["band_map"]
    keep = [index for index, temp in enumerate(band_map["temps_c"]) if temp != temp_c]
    return dict(measured, band_map=dict(band_map, temps_c=[band_map["temps_c"][index] for index in keep],
                                        hz=np.asarray(band_map["hz"])[keep]))


def fresh_entries(measured, baseline):
    """Each step entry counted at the temperature of its own hand-over in the baseline run."""
    used = {}
    for direction in ("heating", "cooling"):
        record = baseline[direction]
        for cycle, (old, new) in zip(record["handover_cycles"], record["bands"]):
            used[(direction, old, new)] = temperature(record, cycle)
    return used


class ShiftingTracker(logic.Tracker):
    """The logic's copy with a refinement that also moves every other entry of its direction by its correction.

    A study of a logic change; the RTL does not do this."""

    def clock(self, early):
        before = (dict(self.step_up), dict(self.step_down))
        result = super().clock(early)
        for table, old in zip((self.step_up, self.step_down), before):
            changed = [key for key in table if table[key] != old[key]]
            if len(changed) == 1:
                correction = table[changed[0]] - old[changed[0]]
                for key in table:
                    if key != changed[0]:
                        table[key] = min(max(table[key] + correction, 0), logic.WORD_MAX)
        return result


def run_variant(name, measured, used=None, seed=1, shifting=False):
    original, tracker = ramp.step_tables, logic.Tracker
    if shifting:
        logic.Tracker = ShiftingTracker
    if used is not None:

        def step_tables(checked, temp_c):
            direction = "heating" if temp_c == RANGE_C[0] else "cooling"
            step_up, step_down = original(checked, temp_c)
            for (kind, old, new), at in used.items():
                if kind != direction:
                    continue
                up, down = original(checked, at)
                if new == old - 1:
                    step_up[old] = up[old]
                else:
                    step_down[old] = down[old]
            return step_up, step_down

        ramp.step_tables = step_tables

    # A pool's process runs several variants, so the table is put back after each
    try:
        result = ramp.run(measured, seed=seed)
    finally:
        ramp.step_tables, logic.Tracker = original, tracker
    return name, result


def summary(result):
    lines = []
    for direction in ("heating", "cooling"):
        record = result[direction]
        lines.append(f"  {direction}: peak {record['peak_error_ps']:.1f} ps, mean {record['mean_error_ps']:.2f} ps, "
                     f"rms {record['rms_error_ps']:.2f} ps, {record['handovers']} hand-overs, "
                     f"{record['cycle_slips']} slips")
        for cycle, bands, kick, preload in zip(record["handover_cycles"], record["bands"], record["kicks_ps"],
                                              record["preload_error_lsb"]):
            lines.append(f"    cycle {cycle:8d} at {temperature(record, cycle):6.1f} C, band {bands[0]} to {bands[1]}: "
                         f"preload {preload:+7.1f} LSB, kick {kick:+7.1f} ps")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Ramp peak error with each cause taken away in turn")
    parser.add_argument("measured", help="measured.json written by the model bench")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only-maps", action="store_true", help="leave out the DAC and entry variants")
    args = parser.parse_args()
    measured = load(args.measured)

    _, baseline = run_variant("as measured", measured)
    used = fresh_entries(measured, baseline)
    variants = [] if args.only_maps else [("DAC moment equal to the band switch's", same_moment(measured), None, 1, False),
                                          ("entries counted at their hand-over", measured, used, 1, False),
                                          ("both", same_moment(measured), used, 1, False),
                                          ("refinement moving its whole direction", measured, None, 1, True)]
    temps = measured["band_map"]["temps_c"]
    for temp in temps[1:-1]:
        variants.append((f"band map without {temp:g} C", without(measured, temp), None, 1, False))
    if len(temps) > 2:
        variants.append((f"band map without {temps[0]:g} C", without(measured, temps[0]), None, 1, False))
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(run_variant, *zip(*variants)))

    print(f"as measured: peak {baseline['peak_error_ps']:.1f} ps, Ki {baseline['ki_mantissa']}*2^-{baseline['ki_exponent']}")
    print(summary(baseline))
    for name, result in results:
        print(f"{name}: peak {result['peak_error_ps']:.1f} ps")
        print(summary(result))


if __name__ == "__main__":
    main()
