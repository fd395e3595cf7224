import functools
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import measure, spice  # noqa: E402

BITS = 10
CODES = 1 << BITS
MIDSCALE = CODES // 2
WORKERS = int(os.environ.get("HOPVINE_WORKERS", "2"))

# WORD EDGES
# An edge that flips more than one bit is followed by breakpoints that hold the time step short
# while the decoder switches. Longer steps there have run the kit's models into NaN, which ends the
# run as "timestep too small". A piece that still stops runs once more with denser breakpoints.
EDGE = 10e-12
SOURCE_R = "1k"
HOLDS = (5e-12, 10e-12, 15e-12, 20e-12, 30e-12, 50e-12)
RETRY_HOLDS = (2e-12, 4e-12, 6e-12, 8e-12, 10e-12, 15e-12, 20e-12, 30e-12, 50e-12, 100e-12)

# STAIRCASE
PIECES = 8
CODE_TIME = 0.5e-9
# A run whose codes still move more than they may in their last samples runs once more with twice
# the time per code. At ss and with doubled wire loads the unit sources' gate lines recover slowly, while
# the loop changes the word only once a reference period (4 ns). The rerun is decided on the same LSB
# as the final check, so a run cannot pass the first and fail the second.
LONGER_CODES = 2
UNSETTLED_LSB = 0.25          # the staircase without offsets; seeds allow SEED_SETTLED
SAMPLE_LEAD = 20e-12          # sample this long before the next code
CHECK_LEAD = 150e-12          # second sample, to show the code had settled
STAIRCASE_STEP = 250e-12

# SETTLING
SETTLE_START = 1e-9
SETTLE_WINDOW = 4e-9          # one reference period
SETTLE_STEP = 5e-12

# MISMATCH AT THE SEGMENT CARRIES
# Every transistor of the cells takes a seeded threshold offset of sigma 15 mV (spice.MISMATCH_SIGMA), one
# ngspice run a seed. Each run steps through code 0, both codes of every carry of the thermometer segment
# (32k - 1 and 32k) and code 1023, so the LSB of each seed comes from its own end points.
SEEDS = range(1, 31)
SEGMENT = 32
# A seed's sample must move less than the row's 0.5 LSB over its last 130 ps. The gate line's kick from a
# mismatched carry has left 0.29 LSB of tail there, far below the carry DNL that the seeds show. The LSB
# is the smaller of the seed's own and the one without offsets, because the seeds' LSB spreads widely.
SEED_SETTLED = 0.5
CARRY_CODES = [0] + [code for unit in range(1, CODES // SEGMENT) for code in (unit * SEGMENT - 1, unit * SEGMENT)] + [CODES - 1]

# TRANSCONDUCTOR
GM_SPAN = 0.1
GM_STEP = 0.005
GM_LINEAR = 0.06


def log(*words):
    print(*words, file=sys.stderr, flush=True)


@functools.cache
def cells():
    """The configuration's netlist. A block of this bench that it lacks is an error."""
    text = spice.corner()["netlist"].read_text()
    for name in ("integral_dac", "transconductor", "bias"):
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise spice.SimulationError(f"{name} is not in the bench's netlist")
    return text


def word_drivers(schedule, vdd, holds):
    """Each bit from a PWL source through a resistor and an inverter. schedule holds (time, code) pairs."""
    lines = []
    for bit in range(BITS):
        points = []
        level = None
        previous = None
        for start, code in schedule:
            new = 0.0 if (code >> bit) & 1 else vdd  # the inverter restores the bit
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(start, level), (start + EDGE, new)]
                if bin(code ^ previous).count("1") > 1:
                    points += [(start + EDGE + hold, new) for hold in holds]
            level, previous = new, code
        pairs = [f"{time:.6g} {value:.4g}" for time, value in points]
        rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
        lines.append(f"vword{bit} raw{bit} 0 pwl(" + "\n+ ".join(rows) + ")")
        lines.append(f"rword{bit} raw{bit} drive{bit} {SOURCE_R}")
        lines.append(f"Nword{bit}n w{bit} drive{bit} 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08")
        lines.append(f"Nword{bit}p w{bit} drive{bit} vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08")
    return "\n".join(lines)


def circuit(schedule, vdd, holds=HOLDS):
    words = " ".join(f"w{bit}" for bit in range(BITS))
    return f"""
* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 vdd ibias_cp ibias_dac ibias_gm ibias_ring bias
Npumpload ibias_cp ibias_cp vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ the charge pump's bias diode

* WORD
{word_drivers(schedule, vdd, holds)}

* BLOCKS
xdac vdd 0 {words} ibias_dac ibias_ring dacout integral_dac
vdac dacout itune 0
vreference vref 0 {vdd / 2}               $ the pump's vref, a low-impedance node
vdiff vp vref 0
xgm vdd 0 vp vref ibias_gm gmout transconductor
vgm gmout itune 0

* RING INPUT
* The starving mirror's input as in the ring: diode, the PMOS leg and the gates of the twenty feet.
* The ring itself is left out, so the staircase can take long steps.
Nringdiode itune itune 0 0 nmos_lvt nfin=256 l=42n asej=2.746e-14 adej=2.746e-14 psej=8.448e-06 pdej=8.448e-06
Nringleg pbias itune 0 0 nmos_lvt nfin=100 l=42n asej=1.073e-14 adej=1.073e-14 psej=3.3e-06 pdej=3.3e-06
Nringpdiode pbias pbias vdd vdd pmos_lvt nfin=100 l=42n asej=1.073e-14 adej=1.073e-14 psej=3.3e-06 pdej=3.3e-06
Nringfeet 0 itune 0 0 nmos_lvt nfin=3600 l=42n asej=3.861e-13 adej=3.861e-13 psej=0.0001188 pdej=0.0001188

* At -40 C the operating point is not found from scratch, because nodes between two off devices
* leak too little to be defined. 10 G to ground on every node settles them and costs itune 34 pA.
.options rshunt=1e10
"""


# RUNS

def staircase(folder, codes, vdd, netlist=None, code_time=CODE_TIME):
    """DAC output current sampled at the end of every code in turn, and again a little earlier."""
    folder = Path(folder) if code_time == CODE_TIME else Path(folder) / "longer"
    return stepped(folder, codes, vdd, netlist, code_time)


def movement(sample, check, lsb):
    """Largest change of any code over its last samples, in LSB."""
    if not lsb > 0:
        raise ValueError(f"the LSB must be positive, got {lsb}")
    sample, check = np.asarray(sample, dtype=float), np.asarray(check, dtype=float)
    if sample.shape != check.shape or sample.size == 0 or not np.all(np.isfinite(sample - check)):
        raise ValueError("the staircase samples are missing or garbled")
    return float(np.max(np.abs(sample - check))) / lsb


def seed_lsb(sample, nominal):
    """The smaller of a seed's own LSB, from its end codes, and the LSB without offsets."""
    own = (sample[-1] - sample[0]) / (CODES - 1)
    if not own > 0:
        raise ValueError("the seed's DAC current does not rise from code 0 to full scale")
    return min(own, nominal)


def nominal_lsb(pieces):
    return (pieces[-1][0][-1] - pieces[0][0][0]) / (CODES - 1)


def stepped(folder, codes, vdd, netlist, code_time):
    schedule = [(index * code_time, code) for index, code in enumerate(codes)]
    stop = len(codes) * code_time
    for holds in (HOLDS, RETRY_HOLDS):
        body = circuit(schedule, vdd, holds) + f"""
* Trap rule rings on the long steps between codes and moves the sampled current by several LSB,
* so the staircase alone runs on Gear.
.options method=gear
.control
save i(vdac)
tran 10p {stop:.6g} 0 {STAIRCASE_STEP:.6g}
wrdata {folder}/staircase.txt i(vdac)
.endc
"""
        try:
            spice.run(folder, "staircase", body, netlist=netlist or cells())
            break
        except spice.SimulationError as error:
            if holds is RETRY_HOLDS or "Timestep too small" not in str(error):
                raise
            log(f"{folder.name}: rerun with other breakpoints ({error})")
    data = measure.read_wrdata(folder / "staircase.txt", ["i(vdac)"])
    time, current = data["time"], data["i(vdac)"]
    ends = (np.arange(len(schedule)) + 1) * code_time
    return np.interp(ends - SAMPLE_LEAD, time, current), np.interp(ends - CHECK_LEAD, time, current)


def settling(folder, vdd):
    """Mid-scale major carry up and back, with the DAC current and its MSB input."""
    schedule = [(0.0, MIDSCALE - 1), (SETTLE_START, MIDSCALE), (SETTLE_START + SETTLE_WINDOW, MIDSCALE - 1)]
    stop = SETTLE_START + 2 * SETTLE_WINDOW
    body = circuit(schedule, vdd) + f"""
.control
save i(vdac) v(w{BITS - 1})
tran 1p {stop:.6g} 0 {SETTLE_STEP:.6g}
wrdata {folder}/settling.txt i(vdac) v(w{BITS - 1})
.endc
"""
    spice.run(folder, "settling", body, netlist=cells())
    data = measure.read_wrdata(folder / "settling.txt", ["i(vdac)", f"v(w{BITS - 1})"])
    return data["time"], data["i(vdac)"], data[f"v(w{BITS - 1})"]


def transconductor(folder, code, vdd):
    """DC sweep of vp about vref with the word held, and the headroom of the three output devices."""
    devices = {"ped": ("n.xdac.nped", "itune"), "dac": ("n.xdac.nsrc00", "xdac.u00"), "gm": ("n.xgm.nout", "itune")}
    vectors = ["i(vgm)", "i(vdac)", "v(itune)", "v(xdac.u00)"]
    vectors += [f"@{device}[vdssat]" for device, drain in devices.values()]
    body = circuit([(0.0, code)], vdd) + f"""
* The kit's cards leave a few pA of numerical noise on the gate currents, so no DC point meets the
* default abstol of 1 pA and every one falls back to gmin stepping.
.options abstol=1e-10
.control
save {" ".join(vectors)}
dc vdiff {-GM_SPAN} {GM_SPAN + GM_STEP / 2} {GM_STEP}
wrdata {folder}/sweep.txt {" ".join(vectors)}
.endc
"""
    spice.run(folder, "sweep", body, netlist=cells())
    data = measure.read_wrdata(folder / "sweep.txt", vectors)
    result = {"vdiff": data["time"], "gm": data["i(vgm)"], "dac": data["i(vdac)"], "itune": data["v(itune)"]}
    for name, (device, drain) in devices.items():
        result[f"headroom_{name}"] = vdd - data[f"v({drain})"] - np.abs(data[f"@{device}[vdssat]"])
    return result


# FIGURES

def dac_figures(current):
    lsb = (current[-1] - current[0]) / (CODES - 1)
    steps = np.diff(current) / lsb
    dnl = steps - 1
    inl = (current - current[0]) / lsb - np.arange(CODES)
    worst = int(np.argmax(np.abs(dnl)))
    log(f"worst DNL {dnl[worst]:+.3f} LSB from code {worst} to {worst + 1}")
    return {
        "dac_lsb_ua": lsb * 1e6,
        "dac_fullscale_ua": (current[-1] - current[0]) * 1e6,
        "dac_dnl_lsb": float(np.max(np.abs(dnl))),
        "dac_inl_lsb": float(np.max(np.abs(inl))),
        "dac_monotonic": 1 if np.all(steps > 0) else 0,
        "pedestal_ua": current[0] * 1e6,
    }


def carry_steps(current):
    """DNL in LSB of every segment carry, from currents at CARRY_CODES."""
    current = np.asarray(current, dtype=float)
    if current.shape != (len(CARRY_CODES),) or not np.all(np.isfinite(current)):
        raise ValueError(f"expected {len(CARRY_CODES)} finite currents at the carry codes, got {current.shape}")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the DAC current does not rise from code 0 to full scale")
    steps = current[2:-1:2] - current[1:-1:2]
    return steps / lsb - 1


def carry_figures(seeds, names=None):
    """Figures over seeds, from each seed's currents at CARRY_CODES: the spread of the worst carry DNL
    (signed) as |mean| + 3 sigma, the worst seed, the count of carries that do not rise, and the
    spreads of the LSB and the pedestal."""
    if len(seeds) < 2:
        raise ValueError("the carry figures need at least two seeds")
    names = list(range(1, len(seeds) + 1)) if names is None else list(names)
    if len(names) != len(seeds):
        raise ValueError(f"{len(names)} seed names for {len(seeds)} seeds")
    worst, falls, pedestal, lsb = [], 0, [], []
    for current in seeds:
        dnl = carry_steps(current)
        worst.append(dnl[int(np.argmax(np.abs(dnl)))])
        falls += int(np.sum(dnl <= -1))
        pedestal.append(current[0])
        lsb.append((current[-1] - current[0]) / (CODES - 1))
    worst, pedestal, lsb = np.array(worst), np.array(pedestal), np.array(lsb)
    worst_seed = int(np.argmax(np.abs(worst)))
    return {
        "dac_carry_dnl_lsb": abs(worst.mean()) + 3 * worst.std(ddof=1),
        "dac_carry_dnl_worst_lsb": float(np.max(np.abs(worst))),
        "dac_carry_worst_seed": names[worst_seed],
        "dac_carry_nonmonotonic": falls,
        "dac_lsb_mean_ua": lsb.mean() * 1e6,
        "dac_lsb_sigma_ua": lsb.std(ddof=1) * 1e6,
        "dac_lsb_sigma_pct": 100 * lsb.std(ddof=1) / abs(lsb.mean()),
        "pedestal_mean_ua": pedestal.mean() * 1e6,
        "pedestal_sigma_ua": pedestal.std(ddof=1) * 1e6,
        "pedestal_sigma_pct": 100 * pedestal.std(ddof=1) / abs(pedestal.mean()),
    }


def crossing(time, wave, level, after):
    """First time after the given one at which wave crosses level, linearly interpolated."""
    index = np.nonzero(time > after)[0]
    above = wave[index] > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if len(change) == 0:
        raise spice.SimulationError(f"no crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    k = index[change[0]]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def settle_time(time, current, edge, end, final, lsb):
    """Time from edge until current stays within one LSB of final, up to end."""
    inside = (time > edge) & (time < end)
    outside = np.nonzero(inside & (np.abs(current - final) > lsb))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    return time[min(last + 1, len(time) - 1)] - edge


def settle_figure(time, current, msb, lsb, vdd):
    up = crossing(time, msb, vdd / 2, SETTLE_START)
    down = crossing(time, msb, vdd / 2, SETTLE_START + SETTLE_WINDOW)
    tail = 0.5e-9

    # The way up settles to the end of its window. The way back must return to the operating point of
    # code 511 at the start, so a slow tail that never shows within one window is still caught.
    before = (time > SETTLE_START - tail) & (time < SETTLE_START)
    after_up = (time > SETTLE_START + SETTLE_WINDOW - tail) & (time < SETTLE_START + SETTLE_WINDOW)
    start_level = float(np.mean(current[before]))
    up_level = float(np.mean(current[after_up]))
    rise = settle_time(time, current, up, SETTLE_START + SETTLE_WINDOW, up_level, lsb)
    fall = settle_time(time, current, down, time[-1] + 1, start_level, lsb)
    log(f"settling: up {rise * 1e9:.3f} ns, down {fall * 1e9:.3f} ns, "
        f"step {(up_level - start_level) * 1e9:.1f} nA")
    return max(rise, fall)


def gm_figures(sweep):
    vdiff, current = sweep["vdiff"], sweep["gm"]
    centre = int(np.argmin(np.abs(vdiff)))
    if abs(vdiff[centre]) > 1e-9:
        raise spice.SimulationError("the vp sweep misses vp = vref")
    gm = (current[centre + 1] - current[centre - 1]) / (vdiff[centre + 1] - vdiff[centre - 1])

    # Straight line fitted over the linear range; the deviation is a share of the line's own span.
    linear = np.abs(vdiff) <= GM_LINEAR + 1e-9
    slope, offset = np.polyfit(vdiff[linear], current[linear], 1)
    deviation = np.max(np.abs(current[linear] - (slope * vdiff[linear] + offset)))
    return {
        "gm_ms": gm * 1e3,
        "gm_linearity_pct": deviation / (slope * 2 * GM_LINEAR) * 100,
        "iq_ua": current[centre] * 1e6,
    }


def headroom_figures(sweep):
    """Drain-source voltage above saturation at full scale and vp - vref = +60 mV, the highest itune."""
    point = int(np.argmin(np.abs(sweep["vdiff"] - GM_LINEAR)))
    return {
        "itune_v": sweep["itune"][point],
        "pedestal_headroom_mv": sweep["headroom_ped"][point] * 1e3,
        "dac_headroom_mv": sweep["headroom_dac"][point] * 1e3,
        "gm_headroom_mv": sweep["headroom_gm"][point] * 1e3,
    }


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    root = corner["dir"]
    log(f"tuning bench at {corner['name']}: vdd {vdd} V, {corner['temp']} C")
    cells()

    # Staircase pieces share their end codes, so each major carry of a quarter falls inside one run.
    bounds = [index * CODES // PIECES for index in range(PIECES)] + [CODES - 1]
    staircases = [(f"staircase-{first}", range(first, last + 1), None) for first, last in zip(bounds[:-1], bounds[1:])]
    staircases += [(f"seed-{seed}", CARRY_CODES, seed) for seed in SEEDS]

    def job(name, codes, seed, code_time=CODE_TIME):
        netlist = None if seed is None else spice.with_mismatch(cells(), seed)
        return lambda: staircase(root / name, codes, vdd, netlist, code_time)

    jobs = [job(*entry) for entry in staircases]
    jobs += [
        lambda: settling(root / "settling", vdd),
        lambda: transconductor(root / "gm-midscale", MIDSCALE, vdd),
        lambda: transconductor(root / "gm-fullscale", CODES - 1, vdd),
    ]
    results = spice.parallel(jobs, workers=WORKERS)
    runs, (settle_run, midscale, fullscale) = results[:len(staircases)], results[len(staircases):]

    # LONGER CODES
    lsb = nominal_lsb(runs[:PIECES])
    again = []
    for index, ((name, _, seed), (sample, check)) in enumerate(zip(staircases, runs)):
        limit, allowed = (lsb, UNSETTLED_LSB) if seed is None else (seed_lsb(sample, lsb), SEED_SETTLED)
        moved = movement(sample, check, limit)
        if moved > allowed:
            log(f"{name}: codes move {moved:.3f} LSB in their last samples, run again at "
                f"{LONGER_CODES * CODE_TIME * 1e9:g} ns a code")
            again.append(index)
    longer = spice.parallel([job(*staircases[index], LONGER_CODES * CODE_TIME) for index in again], workers=WORKERS)
    for index, run in zip(again, longer):
        runs[index] = run
    pieces, seeds = runs[:PIECES], runs[PIECES:]

    # CONSISTENCY
    current = pieces[0][0]
    offsets = []
    for (before, _), (sample, _) in zip(pieces[:-1], pieces[1:]):
        offsets.append(before[-1] - sample[0])
        current = np.concatenate([current[:-1], sample + current[-1] - sample[0]])
    figures = dac_figures(current)
    lsb = figures["dac_lsb_ua"] * 1e-6
    unsettled = max(float(np.max(np.abs(sample - check))) for sample, check in pieces) / lsb
    log(f"staircase: pieces differ by {max(map(abs, offsets)) * 1e9:.2f} nA at shared codes, codes move "
        f"{unsettled:.3f} LSB in their last {(CHECK_LEAD - SAMPLE_LEAD) * 1e12:.0f} ps")
    if max(map(abs, offsets)) > 0.25 * lsb or unsettled > UNSETTLED_LSB:
        raise spice.SimulationError("staircase samples are not settled or the pieces disagree")
    centre = int(np.argmin(np.abs(midscale["vdiff"])))
    dc_gap = abs(midscale["dac"][centre] - current[MIDSCALE]) / lsb
    log(f"mid-scale DAC current: DC sweep and staircase differ by {dc_gap:.3f} LSB")
    if dc_gap > 1:
        raise spice.SimulationError("the DC operating point and the staircase disagree at mid-scale")

    # SEEDS
    moved = [movement(sample, check, seed_lsb(sample, lsb)) for sample, check in seeds]
    log(f"seeds: carry codes move up to {max(moved):.3f} LSB in their last {(CHECK_LEAD - SAMPLE_LEAD) * 1e12:.0f} ps")
    for seed, seed_moved in zip(SEEDS, moved):
        if seed_moved > SEED_SETTLED:
            raise spice.SimulationError(f"seed {seed}: a carry code moved {seed_moved:.3f} LSB in its last samples")
    log(f"carries over {len(SEEDS)} seeds at a threshold sigma of {spice.MISMATCH_SIGMA * 1e3:g} mV")
    figures.update(carry_figures([sample for sample, _ in seeds], SEEDS))

    time, settle_current, msb = settle_run
    figures["dac_settle_ns"] = settle_figure(time, settle_current, msb, lsb, vdd) * 1e9
    figures.update(gm_figures(midscale))
    figures.update(headroom_figures(fullscale))

    spice.report(figures)


if __name__ == "__main__":
    spice.bench_main(main, "tuning")
