import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import logic, ramp  # noqa: E402
from scripts import ramp_breakdown  # noqa: E402

SPAN_C = 6.0          # of ramp either side of the hand-over
OFFSETS_LSB = (0, -30, 30)
SEEDS = (1, 2, 3, 4, 5, 6)
OLD_GEAR = ((logic.HOLDOFF_CYCLES - 3, 8 << logic.FRACTION_BITS),
            (logic.HOLDOFF_CYCLES - 16, 4 << logic.FRACTION_BITS),
            (logic.HOLDOFF_CYCLES - 32, 1 << logic.FRACTION_BITS))
WHOLE_GEAR = ((1, 1 << logic.FRACTION_BITS),)

# DESIGNS
# Boost as a factor on the measured boosted pump over the main leg's current, and the gear as the
# schedule of model.logic.GEAR. The built design is boost 3 with the tapered gear of model.logic.
DESIGNS = {
    "no boost, gear 8/4/1 LSB": (0.0, OLD_GEAR),
    "no boost, gear 1 LSB": (0.0, WHOLE_GEAR),
    "boost x3, no gear": (1.0, ()),
    "boost x3, gear 8/4/1 LSB": (1.0, OLD_GEAR),
    "boost x2, gear 1 LSB": (2.0, WHOLE_GEAR),
    "boost x3, gear 1 LSB": (1.0, WHOLE_GEAR),
    "boost x4, gear 1 LSB": (4.0, WHOLE_GEAR),
    "boost x3, gear 1, 1/2, 1/4 LSB (built)": (1.0, logic.GEAR),
}


def load(path):
    return ramp.checked(ramp_breakdown.load(path))


def with_boost(measured, factor):
    """factor 0 leaves the main leg alone, 1 takes the boosted pump as measured, and 2 or 4 scale the main leg."""
    if factor == 1.0:
        return measured
    up, down = (measured["icp_up_a"], measured["icp_down_a"]) if factor == 0.0 else \
        (measured["icp_up_a"] * factor, measured["icp_down_a"] * factor)
    return dict(measured, icp_boost_up_a=up, icp_boost_down_a=down)


def case(measured, n, begin, end, offset, design, seed):
    """A short ramp through the first hand-over of the direction's stalest start, with the entry it uses
    set offset LSB from its value counted at the hand-over's temperature."""
    start = ramp.handover_start(measured, n, begin, end)
    at_c = begin + (end - begin) * start["predicted_share"]
    sign = 1 if end > begin else -1
    first, last = at_c - sign * SPAN_C, at_c + sign * SPAN_C
    placed = ramp.scaled(measured, start["scale"])
    word = int(round(np.interp(first, *(
        (begin + (end - begin) * start["shares"], start["path"]) if sign > 0 else
        ((begin + (end - begin) * start["shares"])[::-1], start["path"][::-1])))))
    up, down = ramp.step_tables(placed, at_c)
    factor, gear = DESIGNS[design]

    tables, schedule = ramp.step_tables, logic.GEAR
    ramp.step_tables = lambda *_: ({key: value + offset for key, value in up.items()},
                                   {key: value - offset for key, value in down.items()})
    logic.GEAR = gear
    try:
        cycles = int(round(2 * SPAN_C / 5.0 * 1e-3 / ramp.T_REF))
        record = ramp._direction(with_boost(placed, factor), n, first, last, cycles, [seed, 0], (1, 5),
                                 start=(start["band"], word))
    finally:
        ramp.step_tables, logic.GEAR = tables, schedule
    if not record["handovers"]:
        raise RuntimeError(f"no hand-over at N = {n} from {begin:g} C with the entry {offset:+d} LSB off")
    return record["preload_error_lsb"][0], record["kicks_ps"][0], record["cycle_slips"]


def job(arguments):
    path, design, n, begin, end, offset, seed = arguments
    try:
        return (design, n, begin, offset, seed) + case(load(path), n, begin, end, offset, design, seed)
    except ramp.NoHandover as reason:
        return (design, n, begin, offset, seed, str(reason), None, None)


def main():
    parser = argparse.ArgumentParser(description="Hand-over kick against preload error for boost and gear designs")
    parser.add_argument("measured", help="measured.json written by the model bench (with the boosted pump)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    jobs = [(args.measured, design, n, begin, end, offset, seed)
            for design in DESIGNS for n in ramp.HANDOVER_N for begin, end in (ramp.RANGE_C, ramp.RANGE_C[::-1])
            for offset in OFFSETS_LSB for seed in SEEDS]
    worst = {}
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        for design, n, begin, offset, seed, preload, kick, slips in pool.map(job, jobs):
            direction = "heating" if begin < 0 else "cooling"
            if kick is None:
                print(f"{design}: N = {n} {direction}: {preload}", flush=True)
                continue
            print(f"{design}: N = {n} {direction}, entry {offset:+d} LSB, seed {seed}: preload {preload:+.1f} LSB, "
                  f"kick {kick:+.1f} ps, {slips} slips", flush=True)
            key = (design, "fresh" if offset == 0 else "stale")
            worst[key] = max(worst.get(key, 0.0), abs(kick))
    print("| design | worst fresh kick (ps) | worst kick at 30 LSB stale (ps) |")
    print("|---|---|---|")
    for design in DESIGNS:
        print(f"| {design} | {worst[(design, 'fresh')]:.1f} | {worst[(design, 'stale')]:.1f} |")


if __name__ == "__main__":
    main()
