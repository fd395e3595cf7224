import functools
import math
import re
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import bands, measure, spice  # noqa: E402

# BANDS
# Codes 0 to 31, every code that the logic's band search and drift tracking can select; band 31
# at word 0 is the slowest setting.
BANDS = 32
UNITS = 31
BITS = 10
WORDS = (0, 1023)
TARGET_HZ = 4e9
PATH_CELLS = ("ring", "band_bank", "phase_buffer", "bias", "integral_dac", "transconductor", "charge_pump")

# OTHER END OF THE TEMPERATURE RANGE
# The end of -40 to 125 C farther from the corner's own temperature, which is 125 C at tt and ff and
# -40 C at ss. It is found from the temperature and not the corner's name, so that the crossings'
# corners have one too.
TEMP_ENDS = (-40, 125)

# WINDOWS
# Each transient holds several band or word settings one after the other. A setting's window opens
# after it settles and is sized from a frequency guess below the true one. Its frequency pools the
# rising and falling edges of the eight ring nodes, whose slow edges interpolate to about 0.1 ps, so a
# sweep window needs little more than one cycle. A band switch reaches the ring about 0.1 ns after
# the line's edge at tt. The DAC settles to 0.02% of a full-scale step in 0.8 ns.
START_PERIODS = 2
SWEEP_CYCLES = 1.15           # window length in guessed cycles, about three cycles over the sixteen edges
STEP_CYCLES = 2.0
# A band switch settles within 0.2 ns at ss and 125 C, the slowest case of the band line drivers. The
# drivers' first moments at tt and ff are 0.75 and 0.54 of that at ss (model bench), so the settling
# time is scaled with some margin for their other end at 125 C.
BAND_SETTLE = {"ss": 0.2e-9, "tt": 0.17e-9, "ff": 0.14e-9}
JUMP_SETTLE = 1               # more cycles of the new band after a switch of more than one unit
WORD_SETTLE = 1.0e-9
GROUP_SPREAD = 2.2            # fastest over slowest setting of one run, since the fastest sets the time step
GUESS_MARGIN = 0.93
RANGE_RATIO = 0.86            # frequency at word 0 over word 1023 in one band, 0.85 to 0.88 in every run so far
MAX_STEP = 8e-12
BOTTOM_GUESS = {"ss": 0.85e9, "tt": 1.15e9, "ff": 1.65e9}   # 11 to 15% below the slowest setting at either end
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

# A colder operating point that its seed does not reach is walked over from the warmer end through
# LADDER temperatures between the two.
LADDER = 3

# LINE DRIVERS
EDGE = 10e-12
SOURCE_R = "1k"

# OTHER END
# The other end sweeps only the bands that reach 2.4 to 4.2 GHz, with one more on either side, and
# the slowest and the fastest settings. The bands are chosen from the band map estimated from its own
# end runs, widened by SPAN_MARGIN, and a band found missing is swept afterwards.
LOCK_SPAN = (2.4e9, 4.2e9)
SPAN_MARGIN = 1.04

# STEP TABLE
# The up entry of a band pair: the word in the faster band that matches word 960 of the slower one.
# It is found between two words of the faster band placed BRACKET LSB either side of the word
# interpolated from the sweep's ends of that band, which lies within 10 LSB of the match.
STEP_FROM = 960
BRACKET = 48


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
vboost boost_level 0 0
rboost boost_level boost 1k
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xpump vdd 0 up upb dn dnb hold boost ibias_cp vp vref charge_pump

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

* KLU at the default reltol, as the loop bench runs
.options klu
"""


def operating_point(folder, temp, word, seed=None):
    """Node voltages of the whole deck at word and band 0, with the ring at its balance point.

    seed, the levels of another operating point, is given through .nodeset.
    """
    vdd = spice.corner()["vdd"]
    names = sorted(seed or {})
    seeds = "\n".join(".nodeset " + " ".join(f"v({name})={seed[name]:.9g}" for name in names[index:index + 8])
                      for index in range(0, len(names), 8))
    body = circuit([(0, word)], [0.0], vdd) + seeds + """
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


class Starts:
    """Operating points by temperature and word, each found once by whichever run needs it first.

    At -40 C gmin and source stepping both fail from scratch, and the transient search that follows
    took over four CPU-minutes a point at ss. So only the warmer end is found from scratch. The colder
    end at word 1023 is seeded with the warmer end's, and at word 0 with its own at word 1023, which
    converge by gmin stepping in about 20 CPU-s (word 0 seeded from the warmer end failed as well).
    Where a seeded point still fails, it is walked over from the warmer end at the same word in steps
    of temperature, each seeded with the one before.
    """

    def __init__(self, folder, temps):
        self.folder = folder
        self.warm, self.cold = sorted(temps, key=lambda temp: -spice_temp(temp))
        self.lock = threading.Lock()
        self.found = {}

    def seed(self, temp, word):
        if temp == self.warm:
            return None
        return self(self.warm, word) if word == WORDS[1] else self(temp, WORDS[1])

    def __call__(self, temp, word):
        with self.lock:
            entry = self.found.setdefault((temp, word), {"lock": threading.Lock(), "levels": None})
        with entry["lock"]:
            if entry["levels"] is None:
                name = f"{temp if temp is not None else 'corner'}_word{word}"
                try:
                    entry["levels"] = operating_point(self.folder / name, temp, word, self.seed(temp, word))
                except spice.SimulationError as error:
                    if temp == self.warm:
                        raise
                    log(f"{name}: no operating point from its seed, walked over from {spice_temp(self.warm):g} C ({error})")
                    entry["levels"] = self.ladder(temp, word)
            return entry["levels"]

    def ladder(self, temp, word):
        """The colder end's operating point reached in LADDER steps of temperature from the warmer end's."""
        warm, cold = spice_temp(self.warm), spice_temp(temp)
        levels = self(self.warm, word)
        for step in range(1, LADDER + 2):
            between = warm + (cold - warm) * step / (LADDER + 1)
            name = f"ladder{between:g}_word{word}" if step <= LADDER else f"{temp}_word{word}_ladder"
            levels = operating_point(self.folder / name, between, word, levels)
        return levels


def spice_temp(temp):
    """A run's temperature: None is the corner's own."""
    return spice.corner()["temp"] if temp is None else temp


def schedule(points, guesses, cycles):
    """Switch times and windows (settled start, stop) for points of (band, word) with frequency guesses."""
    switches, windows = [], []
    time = 0.0
    previous = None
    for point, guess, length in zip(points, guesses, cycles):
        if previous is None:
            settle = START_PERIODS / guess
        elif point[1] != previous[1]:
            settle = WORD_SETTLE
        elif abs(point[0] - previous[0]) > 1:
            settle = BAND_SETTLE[spice.corner()["process"]] + JUMP_SETTLE / guess
        else:
            settle = BAND_SETTLE[spice.corner()["process"]]
        stop = time + settle + length / guess
        switches.append(time)
        windows.append((time + settle, stop))
        time, previous = stop, point
    return switches, windows


def transient(folder, points, guesses, temp, levels, cycles=SWEEP_CYCLES, fastest=None):
    """One transient through points of (band, word), started from levels. Returns a result for each point.

    guesses should not exceed the true frequencies, and fastest, which sets the time step, should not fall
    below the highest one. cycles is the window length in guessed cycles, for every point or a list. A run
    whose window holds too few cycles is rerun with windows twice as long, and one that stops on a short
    time step is rerun at half the step.
    """
    vdd = spice.corner()["vdd"]
    guesses = list(guesses)
    cycles = list(cycles) if isinstance(cycles, (list, tuple)) else [cycles] * len(points)
    fastest = fastest or max(guesses) / GUESS_MARGIN
    step_scale = 1.0
    free = False
    vectors = [f"v(xosc.p{index})" for index in range(8)] + [f"v(ph{index})" for index in range(8)] + ["i(vprobe)", "i(vsupply)"]
    for attempt in range(3):
        switches, windows = schedule(points, guesses, cycles)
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
            return [window(data, vdd, begin, end) | {"band": band, "word": word}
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


def window(data, vdd, start, stop):
    """Frequency, tuning current, supply current and lags of ph1..ph7 behind ph0 in one window."""
    time = data["time"]
    nodes = [data[f"v(xosc.p{index})"] for index in range(8)]
    frequency = bands.phase_frequency(time, nodes, vdd / 2, start, stop, 2)
    firsts = []
    for index in range(8):
        edges = measure.crossings(time, data[f"v(ph{index})"], vdd / 2, 1)
        edges = edges[edges >= start]
        if edges.size == 0:
            raise ValueError(f"no rising edge of ph{index} after the window opens")
        firsts.append(edges[0])
    return {
        "frequency": frequency,
        "itune": bands.window_mean(time, data["i(vprobe)"], start, stop),
        "supply": -bands.window_mean(time, data["i(vsupply)"], start, stop),
        "lags": [((edge - firsts[0]) * frequency * 360) % 360 for edge in firsts[1:]],
    }


# SWEEPS

def estimate(low, high, band):
    """Frequency expected at a band from the two end bands, taking the band capacitance as linear in code."""
    slope = (high / low - 1) / (BANDS - 1)
    return high / (1 + slope * band)


def expected(top, bottom, band, word):
    """Frequency expected at a setting from the fastest and the slowest settings."""
    if word == WORDS[0]:
        return estimate(bottom, RANGE_RATIO * top, band)
    return estimate(bottom / RANGE_RATIO, top, band)


def groups(points, speeds):
    """Consecutive points in as few runs as keep each within GROUP_SPREAD in frequency, of even length."""
    spread = math.log(max(speeds) / min(speeds))
    count = min(max(math.ceil(spread / math.log(GROUP_SPREAD) - 0.25), 1), len(points))
    edges = [round(index * len(points) / count) for index in range(count + 1)]
    return [points[first:last] for first, last in zip(edges, edges[1:])]


def sweep_jobs(folder, temp, starts, speeds, settings):
    """Runs over settings of (band, word), word by word and fastest band first, sized from speeds.

    speeds maps a setting to its expected frequency.
    """
    jobs = []
    for word in WORDS:
        chosen = sorted(band for band, setting_word in settings if setting_word == word)
        points = [(band, word) for band in chosen]
        for run in groups(points, [speeds[point] for point in points]):
            guesses = [GUESS_MARGIN * speeds[point] for point in run]
            fastest = max(speeds[point] for point in run)
            jobs.append(lambda run=run, guesses=guesses, fastest=fastest, word=word, name=f"word{word}_band{run[0][0]}":
                        transient(folder / name, run, guesses, temp, starts(temp, word), fastest=fastest))
    return jobs


def end_jobs(folder, temp, starts):
    """The fastest and the slowest settings that the logic can select, whose runs size every other window."""
    top, bottom = (0, WORDS[1]), (BANDS - 1, WORDS[0])
    bottom_guess = BOTTOM_GUESS[spice.corner()["process"]]
    return [lambda: transient(folder / "top", [top], [3.5e9], temp, starts(temp, top[1]), fastest=6.5e9)[0],
            lambda: transient(folder / "bottom", [bottom], [bottom_guess], temp, starts(temp, bottom[1]),
                              fastest=2.5e9)[0]]


def collect(runs):
    results = {}
    for run in runs:
        for result in run:
            results[(result["band"], result["word"])] = result
    return results


def check(results, chosen, label):
    for band in chosen:
        low, high = (results[(band, word)]["frequency"] for word in WORDS)
        log(f"{label} band {band:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        if high <= low:
            raise spice.SimulationError(f"{label}: frequency does not rise with itune at band {band}")
    for word in WORDS:
        speeds = [results[(band, word)]["frequency"] for band in chosen]
        if any(later >= earlier for earlier, later in zip(speeds, speeds[1:])):
            raise spice.SimulationError(f"{label}: frequency does not fall with band code at word {word}")


def span_bands(results, chosen):
    """The bands of chosen that reach 2.4 to 4.2 GHz, with one band beyond on each side within 0 to 30."""
    lows = [results[(band, WORDS[0])]["frequency"] for band in chosen]
    highs = [results[(band, WORDS[1])]["frequency"] for band in chosen]
    reach = bands.reaching_bands(list(chosen), lows, highs, LOCK_SPAN)
    return range(max(reach[0] - 1, 0), min(reach[-1] + 2, BANDS))


def nearest_band(results):
    def distance(band):
        low, high = (results[(band, word)]["frequency"] for word in WORDS)
        return abs(math.log(math.sqrt(low * high) / TARGET_HZ))

    return min(range(BANDS - 1), key=distance)


def bracket(results, band):
    """Words of the faster band either side of its match to word 960 of the slower band, from the band's ends."""
    slow_low, slow_high = (results[(band + 1, word)]["frequency"] for word in WORDS)
    low, high = (results[(band, word)]["frequency"] for word in WORDS)
    target = slow_low + (slow_high - slow_low) * STEP_FROM / WORDS[1]
    middle = round(WORDS[1] * (target - low) / (high - low))
    return target, max(middle - BRACKET, 1), min(middle + BRACKET, WORDS[1] - 1)


def step_job(folder, temp, starts, results, band):
    """Word 960 of the slower band, then the faster band at its two bracketing words, in one run.

    The run starts at word 1023 of the slower band, whose operating point is known, and its first window
    is dropped. The free operating point at word 960 failed at ff and -40 C.
    """
    target, below, above = bracket(results, band)
    slow_high = results[(band + 1, WORDS[1])]["frequency"]
    points = [(band + 1, WORDS[1]), (band + 1, STEP_FROM), (band, above), (band, below)]
    guesses = [GUESS_MARGIN * frequency for frequency in (slow_high, target, target, target)]
    log(f"{folder.name}: pair {band}/{band + 1}, words {below} and {above} around {target / 1e9:.4f} GHz")
    return lambda: transient(folder, points, guesses, temp, starts(temp, WORDS[1]), [SWEEP_CYCLES] + [STEP_CYCLES] * 3,
                             fastest=slow_high * 1.05)[1:]


def step_entry(results, run, band):
    """Step in LSB of the up entry: word 960 of the slower band less the matching word of the faster one."""
    target = run[0]["frequency"]
    table = {word: results[(band, word)]["frequency"] for word in WORDS}
    table.update({result["word"]: result["frequency"] for result in run[1:]})
    words = sorted(table)
    match = bands.matching_word(words, [table[word] for word in words], target)
    inner = sorted(result["word"] for result in run[1:])
    if not inner[0] <= match <= inner[1]:
        log(f"pair {band}/{band + 1}: the match {match:.1f} lies outside words {inner[0]} to {inner[1]}")
    return STEP_FROM - match


def summary(results, chosen):
    lows = [results[(band, WORDS[0])]["frequency"] for band in chosen]
    highs = [results[(band, WORDS[1])]["frequency"] for band in chosen]
    share, worst = bands.smallest_overlap(lows, highs)
    return share, chosen[worst]


def main():
    corner = spice.corner()
    folder = corner["dir"]
    other = max(TEMP_ENDS, key=lambda end: abs(end - corner["temp"]))
    label, label_other = f"{corner['temp']:g} C", f"{other} C"
    cells()
    starts = Starts(folder / "start", (None, other))
    top_point, bottom_point = (0, WORDS[1]), (BANDS - 1, WORDS[0])

    # ENDS AT BOTH TEMPERATURES
    ends = spice.parallel(end_jobs(folder / "ends", None, starts) + end_jobs(folder / "ends_other", other, starts))
    results, results_other = collect([ends[:2]]), collect([ends[2:]])
    speeds, speeds_other = ({(band, word): expected(found[top_point]["frequency"], found[bottom_point]["frequency"], band, word)
                             for band in range(BANDS) for word in WORDS} for found in (results, results_other))
    for name, found in ((label, results), (label_other, results_other)):
        log(f"ends at {name}: {found[bottom_point]['frequency'] / 1e9:.4f} to {found[top_point]['frequency'] / 1e9:.4f} GHz")

    # SWEEPS AT BOTH TEMPERATURES
    here = [(band, word) for band in range(BANDS) for word in WORDS if (band, word) not in results]
    wide = [band for band in range(BANDS) if speeds_other[(band, WORDS[0])] / SPAN_MARGIN <= LOCK_SPAN[1]
            and speeds_other[(band, WORDS[1])] * SPAN_MARGIN >= LOCK_SPAN[0]]
    chosen = range(max(wide[0] - 1, 0), min(wide[-1] + 2, BANDS))
    there = [(band, word) for band in chosen for word in WORDS if (band, word) not in results_other]
    jobs_here = sweep_jobs(folder / "sweep", None, starts, speeds, here)
    jobs_there = sweep_jobs(folder / "sweep_other", other, starts, speeds_other, there)
    runs = spice.parallel(jobs_here + jobs_there)
    results.update(collect(runs[:len(jobs_here)]))
    results_other.update(collect(runs[len(jobs_here):]))
    check(results, range(BANDS), label)

    # A band beyond the span that the estimate left out is swept afterwards.
    missing = [code for code in span_bands(results_other, chosen) if code not in chosen]
    extra = [(code, word) for code in missing for word in WORDS if (code, word) not in results_other]

    # STEP OF THE 4 GHZ PAIR AT BOTH ENDS
    band = nearest_band(results)
    jobs = [step_job(folder / "step", None, starts, results, band),
            step_job(folder / "step_other", other, starts, results_other, band)]
    if missing:
        log(f"{label_other}: bands {missing} missing from the sweep, swept now")
        jobs += sweep_jobs(folder / "sweep_other_extra", other, starts, speeds_other, extra)
    step_run, step_run_other, *extra_runs = spice.parallel(jobs)
    results_other.update(collect(extra_runs))
    swept = range(min(chosen[0], *missing), max(chosen[-1], *missing) + 1) if missing else chosen
    lock = span_bands(results_other, swept)

    # A band swept late can itself reach the span, so the band beyond it is swept in turn.
    rounds = 0
    while lock[0] < swept[0] or lock[-1] > swept[-1]:
        rounds += 1
        beyond = [code for code in lock if code not in swept]
        log(f"{label_other}: bands {beyond} at the edge of the span missing, swept now")
        extra = [(code, word) for code in beyond for word in WORDS if (code, word) not in results_other]
        results_other.update(collect(spice.parallel(sweep_jobs(folder / f"sweep_other_beyond{rounds}", other, starts,
                                                                speeds_other, extra))))
        swept = range(min(swept[0], *beyond), max(swept[-1], *beyond) + 1)
        lock = span_bands(results_other, swept)
    check(results_other, lock, label_other)
    step = step_entry(results, step_run, band)
    step_other = step_entry(results_other, step_run_other, band)
    log(f"pair {band}/{band + 1}: up step {step:.2f} LSB at {label}, {step_other:.2f} LSB at {label_other}")

    # FIGURES
    low, high = (results[(band, word)] for word in WORDS)
    gain = (high["frequency"] - low["frequency"]) / (high["itune"] - low["itune"])
    log(f"band {band} nearest {TARGET_HZ / 1e9:g} GHz: lags of ph1..ph7 " + " ".join(f"{lag:.1f}" for lag in low["lags"]))
    order_error = max(abs(lag - 45 * (index + 1)) for index, lag in enumerate(low["lags"]))
    overlap, worst = summary(results, range(BANDS))
    overlap_other, worst_other = summary(results_other, lock)
    log(f"smallest overlap between bands {worst} and {worst + 1}, at {label_other} between {worst_other} and {worst_other + 1} "
        f"(bands {lock[0]} to {lock[-1]})")
    low_other, high_other = (results_other[(band, word)] for word in WORDS)

    figures = {
        "lowest_ghz": results[bottom_point]["frequency"] / 1e9,
        "highest_ghz": results[top_point]["frequency"] / 1e9,
        "overlap_min": overlap,
        "gain_band": band,
        "gain_ghz_per_ma": gain / 1e9 / 1e3,
        "ph2_lag_deg": low["lags"][1],
        "phase_order_error_deg": order_error,
        "power_mw": corner["vdd"] * (low["supply"] + high["supply"]) / 2 * 1e3,
        "lowest_ghz_other": results_other[bottom_point]["frequency"] / 1e9,
        "highest_ghz_other": results_other[top_point]["frequency"] / 1e9,
        "overlap_min_other": overlap_other,
        "itune_low_ma": low["itune"] * 1e3,
        "itune_high_ma": high["itune"] * 1e3,
        "itune_low_ma_other": low_other["itune"] * 1e3,
        "itune_high_ma_other": high_other["itune"] * 1e3,
        "step_lsb": step,
        "step_lsb_other": step_other,
        "step_drift_pct": abs(step_other - step) / step * 100,
    }
    spice.report(figures)


if __name__ == "__main__":
    spice.bench_main(main, "oscillator")
