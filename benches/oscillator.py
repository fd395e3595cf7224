import functools
import math
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import bands, measure, spice  # noqa: E402

BANDS = 32
UNITS = 31
BITS = 10
WORDS = (0, 1023)
TARGET_HZ = 4e9
PATH_CELLS = ("ring", "band_bank", "phase_buffer", "bias", "integral_dac", "transconductor", "charge_pump")

# OTHER END OF THE TEMPERATURE RANGE
OTHER_TEMP = {"tt": 125, "ss": -40, "ff": 125}

# WINDOWS
# Each transient holds several band or word settings one after the other. A window is measured from
# its settling time on, and its length is sized from a frequency guess below the true one.
START_PERIODS = 3
PERIODS = 3
STEP_PERIODS = 12
BAND_SETTLE = 0.3e-9
WORD_SETTLE = 1.0e-9
GROUP = 8                     # bands a sweep run
GUESS_MARGIN = 0.9
RANGE_RATIO = 0.86            # frequency at word 0 over word 1023 in one band, 0.85 to 0.88 in every run so far
MAX_STEP = 8e-12
SPINE = "20f"

# START
# Every run starts from an operating point with the ring nodes held apart by .ic. Found from scratch, that
# operating point failed at ff and -40 C, so an operating point of the whole deck at the run's first word
# with the ring free is found first and seeds it through .nodeset. Starting with uic from those levels
# instead kicked the DAC's filtered gate lines and left itune 0.3 to 0.6% low for the whole run, so it
# serves only where the held operating point still fails, and the log names each such run. Band lines
# and bank nodes are not seeded, because the run's first band differs from the seed's.
LEVEL = re.compile(r"^([a-z_][\w.]*) = ([-+0-9.e]+)\s*$", re.M | re.I)
FREE = re.compile(r"^(t(raw|drive)?\d+|xosc\.xbank\d\.x\d+)$")

# LINE DRIVERS
EDGE = 10e-12
SOURCE_R = "1k"

# OTHER END
# The other end sweeps only the bands that can hold 2.4 to 4.2 GHz. Its lowest and highest
# frequencies come from the end runs, which are the slowest and the fastest settings.
LOCK_SPAN = (2.4e9, 4.2e9)
SPAN_MARGIN = 1.1

# STEP TABLE
# The up entry of a band pair: the word in the faster band that matches word 960 of the slower one.
STEP_FROM = 960
STEP_WORDS = (256, 512, 768)


def log(*words):
    print(*words, file=sys.stderr, flush=True)


@functools.cache
def cells():
    """The configuration's netlist. Every cell of the oscillator and of its tuning path must be in it."""
    text = spice.corner()["netlist"].read_text()
    missing = [name for name in PATH_CELLS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if missing:
        raise spice.SimulationError(f"not in the bench's netlist: {' '.join(missing)}")
    return text


# DECK

def lines(prefix, count, levels, vdd):
    """Logic lines driven from PWL sources through a resistor and an inverter. levels holds (time, [bool])."""
    text = []
    for index in range(count):
        points = []
        level = None
        for start, values in levels:
            new = 0.0 if values[index] else vdd  # the inverter restores the level
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(start, level), (start + EDGE, new)]
            level = new
        pairs = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)
        text += [
            f"v{prefix}{index} {prefix}raw{index} 0 pwl({pairs})",
            f"r{prefix}{index} {prefix}raw{index} {prefix}drive{index} {SOURCE_R}",
            f"N{prefix}{index}n {prefix}{index} {prefix}drive{index} 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08",
            f"N{prefix}{index}p {prefix}{index} {prefix}drive{index} vlog vlog pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08",
            f"c{prefix}{index} {prefix}{index} 0 {{0.15f*wire}}",
        ]
    return "\n".join(text)


def circuit(points, switches, vdd):
    """Bias, pump on hold, DAC, transconductor and oscillator, with word and band lines set as points say."""
    words = [(time, [bool((word >> bit) & 1) for bit in range(BITS)]) for time, (band, word) in zip(switches, points)]
    therm = [(time, [index < band for index in range(UNITS)]) for time, (band, word) in zip(switches, points)]
    pins = " ".join(f"t{index}" for index in range(UNITS))
    phases = " ".join(f"ph{index}" for index in range(8))
    spines = "\n".join(f"cspine{index} ph{index} 0 {SPINE}" for index in range(8))
    return f"""
.include {spice.ROOT / 'circuits' / 'oscillator.sp'}
.param wire=1
vsupply vdd 0 {vdd}
vlogic vlog 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_cp ibias_dac ibias_gm ibias_ring bias

* PUMP ON HOLD
vhold hold 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xpump vdd 0 up upb dn dnb hold ibias_cp vp vref charge_pump

* WORD AND BAND LINES
{lines("w", BITS, words, vdd)}
{lines("t", UNITS, therm, vdd)}

* SUMMING NODE AND OSCILLATOR
xdac vdd 0 {" ".join(f"w{bit}" for bit in range(BITS))} ibias_dac ibias_ring tune integral_dac
xgm vdd 0 vp vref ibias_gm tune transconductor
vprobe tune itune 0
xosc vdd 0 itune {pins} {phases} oscillator
{spines}

* WIRE LOAD
cibias_cp ibias_cp 0 {{0.15f*wire}}
cibias_dac ibias_dac 0 {{0.15f*wire}}
cibias_gm ibias_gm 0 {{0.15f*wire}}
cibias_ring ibias_ring 0 {{0.15f*wire}}
ctune tune 0 {{0.15f*wire}}

* At -40 C the operating point is not found from scratch, because nodes between two off devices
* leak too little to be defined. 10 G to ground on every node settles them.
.options rshunt=1e10
"""


def operating_point(folder, temp, word):
    """Node voltages of the whole deck at word and band 0, with the ring at its balance point."""
    vdd = spice.corner()["vdd"]
    body = circuit([(0, word)], [0.0], vdd) + """
.control
op
print all
.endc
"""
    text = spice.run(folder, "op", body, netlist=cells(), temp=temp)
    levels = {match[1].lower(): float(match[2]) for match in LEVEL.finditer(text)}
    missing = [name for name in ("itune", "xdac.gunit", "xdac.gped", "xgm.gbias", "vp", "vref") if name not in levels]
    if missing:
        raise spice.SimulationError(f"{folder}: no operating point for {' '.join(missing)}")
    return {name: level for name, level in levels.items() if not FREE.match(name)}


def schedule(points, guesses, periods):
    """Switch times and windows (settled start, stop) for points of (band, word) with frequency guesses."""
    switches, windows = [], []
    time = 0.0
    previous = None
    for point, guess in zip(points, guesses):
        if previous is None:
            settle = START_PERIODS / guess
        else:
            settle = WORD_SETTLE if point[1] != previous[1] else BAND_SETTLE
        stop = time + settle + (periods + 1) / guess
        switches.append(time)
        windows.append((time + settle, stop))
        time, previous = stop, point
    return switches, windows


def transient(folder, points, guesses, temp, levels, periods=PERIODS, fastest=None):
    """One transient through points of (band, word), started from levels. Returns a result for each point.

    guesses should not exceed the true frequencies, and fastest, which sets the time step, should not fall
    below the highest one. A run whose window holds too few cycles is rerun
    with windows twice as long, and one that stops on a short time step is rerun at half the step.
    """
    vdd = spice.corner()["vdd"]
    guesses = list(guesses)
    fastest = fastest or max(guesses) / GUESS_MARGIN
    step_scale = 1.0
    free = False
    vectors = [f"v(ph{index})" for index in range(8)] + ["i(vprobe)", "i(vsupply)"]
    for attempt in range(3):
        switches, windows = schedule(points, guesses, periods)
        stop = windows[-1][1]
        step = min(1 / (50 * fastest), MAX_STEP) * step_scale

        # Start the ring close to its running waveform, so the odd and even stages begin evenly spaced.
        ring = {f"xosc.p{index}": vdd * (0.5 + 0.5 * math.sin(math.radians(22.5 - 45 * index))) for index in range(8)}
        names = sorted(name for name in levels if name not in ring)
        kind = ".ic" if free else ".nodeset"
        seeds = "\n".join(f"{kind} " + " ".join(f"v({name})={levels[name]:.9g}" for name in names[index:index + 8])
                           for index in range(0, len(names), 8))
        body = circuit(points, switches, vdd) + f"""
{seeds}
.ic {" ".join(f"v({name})={level:.3f}" for name, level in ring.items())}
.control
save {" ".join(vectors)}
tran {step:.4g} {stop + 4 * step:.6g}{" uic" if free else ""}
wrdata {folder}/windows.txt {" ".join(vectors)}
.endc
"""
        try:
            spice.run(folder, "oscillator", body, netlist=cells(), temp=temp)
            data = measure.read_wrdata(folder / "windows.txt", vectors)
            return [window(data, vdd, begin, end, periods) | {"band": band, "word": word}
                    for (band, word), (begin, end) in zip(points, windows)]
        except (spice.SimulationError, ValueError) as error:
            if attempt == 2:
                raise spice.SimulationError(f"{folder}: {error}") from None
            if "cycles in the window" in str(error):
                guesses = [guess / 2 for guess in guesses]
            elif "operating point could not be simulated" in str(error) and not free:
                free = True
            elif "Timestep too small" in str(error):
                step_scale /= 2
            else:
                raise spice.SimulationError(f"{folder}: {error}") from None
            log(f"{folder}: rerun{' with uic from the free operating point' if free else ''} ({error})")


def window(data, vdd, start, stop, periods):
    """Frequency, tuning current, supply current and phase lags of one window."""
    time = data["time"]
    frequency = bands.window_frequency(time, data["v(ph0)"], vdd / 2, start, stop, periods)
    first = measure.crossings(time, data["v(ph0)"], vdd / 2, 1)
    first = first[first >= start][0]
    lags = []
    for index in range(1, 8):
        edges = measure.crossings(time, data[f"v(ph{index})"], vdd / 2, 1)
        edges = edges[(edges >= first) & (edges <= stop)]
        if edges.size == 0:
            raise ValueError(f"no rising edge of ph{index} in the window")
        lags.append(((edges[0] - first) * frequency * 360) % 360)
    return {
        "frequency": frequency,
        "itune": bands.window_mean(time, data["i(vprobe)"], start, stop),
        "supply": -bands.window_mean(time, data["i(vsupply)"], start, stop),
        "lags": lags,
    }


# SWEEPS

def estimate(low, high, band):
    """Frequency expected at a band from the two end bands, taking the band capacitance as linear in code."""
    slope = (high / low - 1) / (BANDS - 1)
    return high / (1 + slope * band)


def guess(top, bottom, band, word):
    """Frequency guess below the true one, from the fastest and slowest settings."""
    if word == WORDS[0]:
        return GUESS_MARGIN * estimate(bottom, RANGE_RATIO * top, band)
    return GUESS_MARGIN * estimate(bottom / RANGE_RATIO, top, band)


def end_jobs(folder, temp, starts):
    """The fastest and slowest settings, which size the windows of the sweep."""
    return [lambda: transient(folder / "top", [(0, WORDS[1])], [3e9], temp, starts[WORDS[1]], fastest=9e9)[0]["frequency"],
            lambda: transient(folder / "bottom", [(BANDS - 1, WORDS[0])], [0.7e9], temp, starts[WORDS[0]],
                              fastest=2.5e9)[0]["frequency"]]


def sweep_jobs(folder, temp, starts, top, bottom, chosen=range(BANDS)):
    """Runs of up to GROUP chosen bands each at both DAC ends, band lines switched along each run."""
    chosen = list(chosen)
    jobs = []
    for word in WORDS:
        for first in range(0, len(chosen), GROUP):
            points = [(band, word) for band in chosen[first:first + GROUP]]
            guesses = [guess(top, bottom, band, word) for band, _ in points]
            jobs.append(lambda points=points, guesses=guesses, name=f"word{word}_band{points[0][0]}":
                        transient(folder / name, points, guesses, temp, starts[points[0][1]]))
    return jobs


def collect(runs):
    results = {}
    for run in runs:
        for result in run:
            results[(result["band"], result["word"])] = result
    return results


def lock_bands(top, bottom):
    """Bands whose estimated range meets 2.4 to 4.2 GHz widened by SPAN_MARGIN, with one more on either side."""
    near = [band for band in range(BANDS)
            if estimate(bottom, RANGE_RATIO * top, band) <= LOCK_SPAN[1] * SPAN_MARGIN
            and estimate(bottom / RANGE_RATIO, top, band) >= LOCK_SPAN[0] / SPAN_MARGIN]
    if not near:
        raise spice.SimulationError("no band can hold 2.4 to 4.2 GHz")
    return range(max(near[0] - 1, 0), min(near[-1] + 2, BANDS))


def check(results, chosen, label):
    for band in chosen:
        low, high = (results[(band, word)]["frequency"] for word in WORDS)
        log(f"{label} band {band:2d}: {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
        if high <= low:
            raise spice.SimulationError(f"{label}: frequency does not rise with itune at band {band}")
    for word in WORDS:
        speeds = [results[(band, word)]["frequency"] for band in chosen]
        if any(later >= earlier for earlier, later in zip(speeds, speeds[1:])):
            raise spice.SimulationError(f"{label}: frequency does not fall with band code at word {word}")

    # The swept bands must reach past 2.4 to 4.2 GHz on both sides, or the overlap misses a pair in use.
    if chosen[0] > 0 and results[(chosen[0], WORDS[0])]["frequency"] <= LOCK_SPAN[1]:
        raise spice.SimulationError(f"{label}: band {chosen[0]} reaches below 4.2 GHz, so band {chosen[0] - 1} is needed")
    if chosen[-1] < BANDS - 1 and results[(chosen[-1], WORDS[1])]["frequency"] >= LOCK_SPAN[0]:
        raise spice.SimulationError(f"{label}: band {chosen[-1]} reaches above 2.4 GHz, so band {chosen[-1] + 1} is needed")


def nearest_band(results):
    def distance(band):
        low, high = (results[(band, word)]["frequency"] for word in WORDS)
        return abs(math.log(math.sqrt(low * high) / TARGET_HZ))

    return min(range(BANDS - 1), key=distance)


def step_job(folder, temp, starts, results, band):
    """Word 960 of the slower band, then the faster band at the inner words, in one run.

    The run starts at word 1023 of the slower band, whose operating point is known, and its first window
    is dropped. The free operating point at word 960 failed at ff and -40 C.
    """
    slow = results[(band + 1, WORDS[1])]["frequency"]
    fast = results[(band, WORDS[0])]["frequency"]
    points = [(band + 1, WORDS[1]), (band + 1, STEP_FROM)] + [(band, word) for word in STEP_WORDS]
    guesses = [0.95 * results[(band + 1, WORDS[0])]["frequency"]] * 2 + [0.95 * fast] * len(STEP_WORDS)
    log(f"{folder.name}: pair {band}/{band + 1}, slower band up to {slow / 1e9:.4f} GHz")
    return lambda: transient(folder, points, guesses, temp, starts[WORDS[1]], STEP_PERIODS)[1:]


def step_entry(results, run, band):
    """Step in LSB of the up entry: word 960 of the slower band less the matching word of the faster one."""
    target = run[0]["frequency"]
    table = {WORDS[0]: results[(band, WORDS[0])]["frequency"], WORDS[1]: results[(band, WORDS[1])]["frequency"]}
    table.update({result["word"]: result["frequency"] for result in run[1:]})
    words = sorted(table)
    match = bands.matching_word(words, [table[word] for word in words], target)
    return STEP_FROM - match


def summary(results, chosen=range(BANDS)):
    lows = [results[(band, WORDS[0])]["frequency"] for band in chosen]
    highs = [results[(band, WORDS[1])]["frequency"] for band in chosen]
    share, worst = bands.smallest_overlap(lows, highs)
    return min(lows), max(highs), share, chosen[worst]


def main():
    corner = spice.corner()
    folder = corner["dir"]
    other = OTHER_TEMP[corner["name"]]
    cells()

    # OPERATING POINTS
    keys = [(temp, word) for temp in (None, other) for word in WORDS]
    levels = spice.parallel([lambda temp=temp, word=word: operating_point(folder / "start" / f"{temp or 'corner'}_word{word}", temp, word)
                             for temp, word in keys])
    starts = {word: level for (temp, word), level in zip(keys, levels) if temp is None}
    starts_other = {word: level for (temp, word), level in zip(keys, levels) if temp is not None}

    # WINDOW SIZES
    jobs = end_jobs(folder / "ends", None, starts) + end_jobs(folder / "ends_other", other, starts_other)
    top, bottom, top_other, bottom_other = spice.parallel(jobs)
    log(f"ends: {bottom / 1e9:.3f} to {top / 1e9:.3f} GHz, other end {bottom_other / 1e9:.3f} to {top_other / 1e9:.3f} GHz")

    # SWEEPS AT BOTH ENDS
    chosen = lock_bands(top_other, bottom_other)
    here = sweep_jobs(folder / "sweep", None, starts, top, bottom)
    there = sweep_jobs(folder / "sweep_other", other, starts_other, top_other, bottom_other, chosen)
    runs = spice.parallel(here + there)
    results, results_other = collect(runs[:len(here)]), collect(runs[len(here):])
    check(results, range(BANDS), f"{corner['temp']:g} C")
    check(results_other, chosen, f"{other} C")

    # STEP OF THE 4 GHZ PAIR AT BOTH ENDS
    band = nearest_band(results)
    if band not in chosen or band + 1 not in chosen:
        raise spice.SimulationError(f"pair {band}/{band + 1} was not swept at {other} C")
    jobs = [step_job(folder / "step", None, starts, results, band),
            step_job(folder / "step_other", other, starts_other, results_other, band)]
    step_run, step_run_other = spice.parallel(jobs)
    step = step_entry(results, step_run, band)
    step_other = step_entry(results_other, step_run_other, band)
    log(f"pair {band}/{band + 1}: up step {step:.2f} LSB at {corner['temp']:g} C, {step_other:.2f} LSB at {other} C")

    # FIGURES
    low, high = (results[(band, word)] for word in WORDS)
    gain = (high["frequency"] - low["frequency"]) / (high["itune"] - low["itune"])
    log(f"band {band} nearest {TARGET_HZ / 1e9:g} GHz: lags of ph1..ph7 " + " ".join(f"{lag:.1f}" for lag in low["lags"]))
    order_error = max(abs(lag - 45 * (index + 1)) for index, lag in enumerate(low["lags"]))
    lowest, highest, overlap, worst = summary(results)
    _, _, overlap_other, worst_other = summary(results_other, chosen)
    log(f"smallest overlap between bands {worst} and {worst + 1}, at {other} C between {worst_other} and {worst_other + 1}")
    low_other, high_other = (results_other[(band, word)] for word in WORDS)

    figures = {
        "lowest_ghz": lowest / 1e9,
        "highest_ghz": highest / 1e9,
        "overlap_min": overlap,
        "top_ghz": results[(0, WORDS[1])]["frequency"] / 1e9,
        "band30_ghz": results[(30, WORDS[0])]["frequency"] / 1e9,
        "gain_band": band,
        "gain_ghz_per_ma": gain / 1e9 / 1e3,
        "ph2_lag_deg": low["lags"][1],
        "phase_order_error_deg": order_error,
        "power_mw": corner["vdd"] * (low["supply"] + high["supply"]) / 2 * 1e3,
        "lowest_ghz_other": bottom_other / 1e9,
        "highest_ghz_other": top_other / 1e9,
        "overlap_min_other": overlap_other,
        "itune_low_ma": low["itune"] * 1e3,
        "itune_high_ma": high["itune"] * 1e3,
        "itune_low_ma_other": low_other["itune"] * 1e3,
        "itune_high_ma_other": high_other["itune"] * 1e3,
        "step_lsb": step,
        "step_lsb_other": step_other,
        "step_drift_pct": abs(step_other - step) / step * 100,
    }
    # ngspice runs are reaped by wait4, so their time adds to the children's usage
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        log(f"oscillator bench failed: {error}")
        sys.exit(1)
