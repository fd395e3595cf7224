import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import bands, measure, spice  # noqa: E402

TARGET_HZ = 4e9
BITS = 10
UNITS = 31
WORDS = (0, 1023)
N_PROGRAM, S_SWALLOW = 8, 0  # N = 16, as the loop runs at 4 GHz
PATH_CELLS = ("ring", "band_driver", "band_bank", "phase_buffer", "bias", "integral_dac", "transconductor",
              "charge_pump", "prescaler", "program_counter", "swallow_counter", "div8")

# SEEDS
# Every transistor of the oscillator and of the clock inputs on ph0 gets its own threshold offset, drawn
# with sigma MISMATCH_SIGMA (15 mV) from the seed. The tuning path runs without offsets, because the loop
# locks each part at 4 GHz with whatever word and band its own tuning path needs, which gives the ring
# the itune that it has without them.
SEEDS = range(1, 31)
WORKERS = int(os.environ.get("HOPVINE_WORKERS", "2"))
TUNING_CELLS = ("bias", "integral_dac", "transconductor", "charge_pump")
TUNING_SEEDS = 1000  # the tuning path of seed s draws its offsets from seed 1000 + s

# SEARCH
# Band and word are first searched on the deck without offsets. A band that misses 4 GHz at both words
# moves one code towards it, and the word then follows the secant of the two nearest runs. These runs
# start held at the levels of the guessed band at mid word (switched start below), because the kicked
# operating point of each run took most of its 27 to 55 CPU-s at ss.
#
# The band map takes its band scale from runs at the nominal word in the bands next to the nominal one
# and BAND_SPAN away. A scale taken as linear from the far band alone read band 1 at ss 0.8 to 1.1% slow
# at words 292 and 600, and all 16 seeds whose first whole run was in band 1 then ran fast, six of them
# by more than 1%.
BAND_GUESS = {"tt": 3, "ss": 0, "ff": 7}
START_WORD = 511
BAND_MOVES = 4
WORD_ROUNDS = 4
WORD_TOLERANCE = 2e-3  # of the target frequency
BAND_SPAN = 4

# SEED SEARCH
# Each seed is then brought to 4 GHz with its own band and word, as calibration and the loop would put
# that part. The runs aim on the band map of the deck without offsets, scaled by the seed's own
# frequency ratio, and once two whole runs exist by the secant of the seed's two nearest. A seed that
# ends outside SEED_TOLERANCE after SEED_ROUNDS runs is printed and fails the bench.
#
# The first run of a seed, at the nominal setting, only aims the next. It is cut to FIRST_LENGTH and
# pools the edges of all eight phases after AIM_SETTLE. A 0.4 ns run read seeds at ss up to about 2%
# fast, and seven of them then missed 4 GHz in five runs. The 0.6 ns run still read the deck without
# offsets 1.0% fast at ss, so the seed's ratio is taken against the same short run without offsets. The
# errors are judged against each cycle's own eighth, so a seed within 1% of 4 GHz has its spacing errors
# within about 1% of their value at 4 GHz.
SEED_ROUNDS = 5
SEED_TOLERANCE = 1e-2  # of the target frequency
FIRST_LENGTH = 0.6e-9
AIM_SETTLE = 0.1e-9
WORD_MARGIN = 0.1  # of the band, kept from either word end where a neighbouring band reaches as well

# SWITCHED START
# Every search and seed run starts with each node held at the kicked operating point of the guessed band
# at START_WORD without offsets, and its band and word lines switch to the run's own setting at
# LINE_SWITCH. A start run of its own for each band and word cost 47.7 of the bench's 77.5 CPU-minutes at
# ss. Seed 13 at tt and band 2, word 500 gave the same frequency within 0.003% and the same spacing errors
# within 0.02 ps either way, because the DAC settles from the starting word well inside the cycles before
# the last three.
LINE_SWITCH = 1e-12
LINE_EDGE = 10e-12

# RANGE
# Every seed also runs with its tuning path seeded, at the fastest setting and then at the slowest, each
# started held at the fastest setting's levels without offsets. The part must reach RANGE_SPAN at the
# corner's temperature. The first cycles from the held start ran 0.3% slow (seed 13 at tt and ss), so
# the fast window opens after FAST_SETTLE. It still read seed 13 at tt 0.2% under its frequency after
# 1.2 ns, which errs towards a miss. The slow run switches its lines at SLOW_SWITCH, and its window
# opens SLOW_SETTLE later, which covers the band drivers and the DAC's full-scale step. The windows are sized
# from the same runs without offsets, taken down by FAST_MARGIN and SLOW_MARGIN, although the seeded
# tuning path spreads itune at word 0 from 440 to 1040 uA at tt, where the slowest seed ran at 0.78 of
# the slowest setting without offsets. A slow window that still holds too few
# cycles is run again at twice its length. The pump's vref starts at its level without offsets and moves
# little within the runs, because its time constant is 20 ns.
#
# These runs leave out the divider, div8 and their next stages on ph0, as the oscillator bench does, which
# saves their 200 devices.
#
# The slow run's step limit is 8 ps, 50 steps a cycle at 2.5 GHz, so a seed near the 2.4 GHz limit is
# measured as finely as the 3 ps limit of the fast run measures the fastest setting. The oscillator bench's looser
# setting (reltol 2e-3 and 8 ps) ran seeds 1, 2 and 4 about 1% slower at the fastest setting, so the fast
# run keeps the loop bench's setting.
FASTEST = (0, WORDS[1])
SLOWEST = (UNITS, WORDS[0])
RANGE_SPAN = (2.4e9, 4.2e9)
FAST_SETTLE = 0.45e-9
FAST_CYCLES = 1.5
FAST_MARGIN = 0.8
SLOW_SWITCH = 0.1e-9  # switched 1 ps in, seed 14 at ff stopped on a NaN (timestep too small) at 16 ps
SLOW_SETTLE = 0.4e-9
SLOW_CYCLES = 1.15
SLOW_MARGIN = 0.8
RANGE_PERIODS = 2  # cycles pooled over the eight phases and both edges

# RUN LENGTH
# The ring starts on evenly spaced sine levels, and the spacing is read over the last cycles of the run.
# In the first seed runs at tt every pair held its error to 0.3 ps from the second cycle on.
RUN_LENGTH = 1.6e-9
CYCLES = 3
LONGEST = 6.4e-9  # seed 2 at ff runs at 1.18 GHz, and a run with one ph0 edge would otherwise guess 0.31 GHz

# SOLVER
# The loop bench's setting: Gear of order 2, KLU and a 3 ps step limit. The deck has no XSPICE device,
# so xtrtol only keeps the setting the same as the loop's.
SOLVER = ".options method=gear maxord=2 itl1=1000 klu"
MAX_STEP = "3p"
KEEP_TRTOL = "set xtrtol=7"
SLOW_STEP = "8p"
RANGE_TAIL = 10e-12  # past the slow window, since the deck gives the stop time to four places

# TSPC nodes of the prescaler and div8 float while their clocks are low, which leaves the operating point
# singular. 10 GOhm on every node lets it converge.
FLOATING = ".options rshunt=1e10"

LEVEL_RESISTANCE = "1k"
CLOCK_NETS = ("div", "monitor_clock", "pfd_in", "bb_in", "monitor_in")
SPINE = "20f"
KICK_PHASES = (22.5, 0.0)  # degrees; the second start is tried where the first has no operating point

# HELD START
# With offsets on every device the operating point with the ring kicked failed at tt (seed 1, both kick
# phases, 40 CPU-s each, NaN on every node), and so did the free operating point without offsets. Each
# seed therefore starts with every node held by .ic at the kicked operating point of the deck without
# offsets, and the offsets then act from the first step.
#
# The fastest setting, where every seed's range run begins, gets a start of its own, whose operating
# point is given the levels of the first start through .nodeset. Holding those levels of the ring and
# the bias lines at another word instead, with the rest as .nodeset, sent the DAC's operating point into
# gmin and source stepping for minutes.
NODE = re.compile(r"^[a-z_][\w.]*$")


def log(*words):
    print(*words, file=sys.stderr, flush=True)


# NETLIST

def cells():
    return spice.netlist_with(PATH_CELLS)


def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", text)
    if match is None:
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    return match[0]


def own_copies(text):
    """The netlist with the divider level and the oscillator level, whose eight band banks and phase buffers each get their own
    copy of the cell. Offsets are drawn on the cell's lines, so eight instances of one cell would share them."""
    oscillator = (spice.ROOT / "circuits" / "oscillator.sp").read_text()
    copies = []
    for cell, prefix in (("band_bank", "Xbank"), ("phase_buffer", "Xbuffer")):
        body = subckt(text, cell)
        for index in range(8):
            copies.append(re.sub(rf"(?im)^\.subckt\s+{cell}\s", f".subckt {cell}_{index} ", body, count=1))
            oscillator, found = re.subn(rf"(?im)^({prefix}{index}\s.*\s){cell}(\s+wire=)", rf"\g<1>{cell}_{index}\2",
                                        oscillator)
            if found != 1:
                raise spice.SimulationError(f"no instance {prefix}{index} of {cell} in the oscillator")
    divider = (spice.ROOT / "circuits" / "divider.sp").read_text()
    return text + "\n" + "\n".join(copies) + "\n" + oscillator + "\n" + divider


def with_offsets(text, seed, tuning=False):
    """The netlist with seeded offsets on every cell except the tuning path's, which gets offsets of its own if tuning is set.

    The other cells draw the same offsets either way, so a seed is the same part in both."""
    blocks = [subckt(text, cell) for cell in TUNING_CELLS]
    for block in blocks:
        text = text.replace(block, "")
    path = "\n".join(blocks)
    if tuning:
        path = spice.with_mismatch(path, TUNING_SEEDS + seed)
    return spice.with_mismatch(text, seed) + "\n" + path


# DECK

def levels(assignments):
    return "\n".join(f"v{name} {name}_level 0 {{vdd*{level}}}\nr{name} {name}_level {name} {LEVEL_RESISTANCE}"
                     for name, level in assignments)


def switched_levels(name, steps):
    """A line driven through LEVEL_RESISTANCE by a source that takes each level of steps, (time, level), in turn."""
    vdd = spice.corner()["vdd"]
    if len({level for _, level in steps}) == 1:
        return levels([(name, steps[0][1])])
    points = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + LINE_EDGE, level)]
    pairs = " ".join(f"{time:.6g} {vdd * level:.4g}" for time, level in points)
    return f"v{name} {name}_level 0 pwl({pairs})\nr{name} {name}_level {name} {LEVEL_RESISTANCE}"


def setting_lines(schedule):
    """Word and band lines for a schedule of (time, band, word), the first entry at time 0."""
    if not schedule or schedule[0][0] != 0 or any(later[0] <= earlier[0] for earlier, later in zip(schedule, schedule[1:])):
        raise spice.SimulationError(f"a schedule must start at time 0 and rise: {schedule}")
    words = [switched_levels(f"w{bit}", [(time, (word >> bit) & 1) for time, _, word in schedule]) for bit in range(BITS)]
    units = [switched_levels(f"t{index}", [(time, int(index < band)) for time, band, _ in schedule]) for index in range(UNITS)]
    return "\n".join(words + units)


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def kick(phase):
    vdd = spice.corner()["vdd"]
    return ".ic " + " ".join(f"v(xosc.p{index})={vdd * (0.5 + 0.5 * math.sin(math.radians(phase - 45 * index))):.3f}"
                             for index in range(8))


def deck(schedule, start, stop=RUN_LENGTH, step=MAX_STEP, output="wrdata phases.txt " + " ".join(f"v(ph{index})" for index in range(8)),
         clocked=True):
    """The deck, with the divider, div8 and their next stages on ph0 where clocked is set."""
    program = [(f"p{index}", (N_PROGRAM >> index) & 1) for index in range(4)] + [("s", S_SWALLOW)]
    clock_inputs = f"""xdivider vdd 0 ph0 {nodes("p", 4)} s div divider
xmonitor vdd 0 ph0 monitor_clock div8

* NEXT STAGES (PFD and sampler inputs on div, a monitor flop on div8)
Npfdn pfd_in div 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfdp pfd_in div vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbbn bb_in div 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbbp bb_in div vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nmonn monitor_in monitor_clock 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nmonp monitor_in monitor_clock vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08"""
    wired = ("icp", "idac", "igm", "iring", "tune") + (CLOCK_NETS if clocked else ())
    return f"""
{FLOATING}
{SOLVER}
.param wire=1
vdd vdd 0 {{vdd}}
{levels([("en", 1), ("hold", 1), ("boost", 0), ("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)])}
{setting_lines(schedule)}
{levels(program)}

* TUNING PATH
xbias vdd 0 en icp idac igm iring bias
xcp vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
xgm vdd 0 vp vref igm tune transconductor
xdac vdd 0 {nodes("w", BITS)} idac iring tune integral_dac
vsense tune itune 0

* OSCILLATOR, SPINES AND THE CLOCK INPUTS ON PH0
xosc vdd 0 itune {nodes("t", UNITS)} {nodes("ph", 8)} oscillator
{chr(10).join(f"cspine{index} ph{index} 0 {SPINE}" for index in range(8))}
{clock_inputs if clocked else ""}

* WIRE LOAD
{chr(10).join(f"c{name} {name} 0 {{0.15f*wire}}" for name in wired)}

{start}
.tran 1p {stop:.4e} 0 {step}
.control
{KEEP_TRTOL}
set wr_vecnames
set wr_singlescale
run
{output}
.endc
"""


def held(levels, kind=".ic"):
    names = sorted(levels)
    return "\n".join(f"{kind} " + " ".join(f"v({name})={levels[name]:.9g}" for name in names[index:index + 8])
                     for index in range(0, len(names), 8))


def start_levels(folder, band, word, guess=None):
    """Node voltages of the kicked operating point without offsets, and the CPU-s that it took.

    guess, the levels of another setting's start, is given through .nodeset."""
    hints = ""
    if guess is not None:
        hints = held({name: level for name, level in guess.items() if not re.match(r"xosc\.p\d$", name)}, ".nodeset")
    for phase in KICK_PHASES:
        try:
            _, cpu = spice.run_timed(folder, "start", deck([(0, band, word)], kick(phase) + "\n" + hints, stop=2e-12, step="1p",
                                                           output="wrdata start.txt all"), netlist=own_copies(cells()))
            break
        except spice.SimulationError as error:
            if "operating point" not in str(error) or phase == KICK_PHASES[-1]:
                raise
            log(f"{folder}: no operating point with the ring kicked at {phase:g} degrees ({error})")
    # time comes first and again among the vectors
    lines = (folder / "start.txt").read_text().split("\n")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or names[0] != "time":
        raise spice.SimulationError(f"{folder}: {len(names)} names for {len(values)} values in start.txt")
    try:
        values = [float(value) for value in values]
    except ValueError:
        raise spice.SimulationError(f"{folder}: start.txt holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise spice.SimulationError(f"{folder}: the start holds NaN")
    levels = {name: value for name, value in zip(names, values)
              if NODE.match(name) and name != "time" and not name.endswith("_level")}
    if not any(name.startswith("xosc.xring.") for name in levels) or "itune" not in levels:
        raise spice.SimulationError(f"{folder}: the start has no level for the ring or itune")
    return levels, cpu



def run(folder, band, word, seed=None, levels=None, stop=RUN_LENGTH, stretch=True, origin=None):
    """Frequency, spacing errors of rising and falling edges, and CPU-s of one run.

    Without levels the run starts from the kicked operating point, with them from those levels held, and
    the lines then switch from origin, the setting that the levels belong to. A run with too few cycles is
    run again for longer if stretch is set, and otherwise returns its frequency only."""
    netlist = own_copies(cells())
    if seed is not None:
        netlist = with_offsets(netlist, seed)
    schedule = [(0, band, word)]
    if origin is not None and tuple(origin) != (band, word):
        schedule = [(0, *origin), (LINE_SWITCH, band, word)]
    if levels is not None:
        _, used = spice.run_timed(folder, "phases", deck(schedule, held(levels), stop), netlist=netlist)
    else:
        for phase in KICK_PHASES:
            try:
                _, used = spice.run_timed(folder, "phases", deck(schedule, kick(phase), stop), netlist=netlist)
                break
            except spice.SimulationError as error:
                if "operating point" not in str(error) or phase == KICK_PHASES[-1]:
                    raise
                log(f"{folder}: no operating point with the ring kicked at {phase:g} degrees ({error})")

    vdd = spice.corner()["vdd"]
    names = [f"v(ph{index})" for index in range(8)]
    data = measure.read_wrdata(folder / "phases.txt", names)
    starts = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, 1)

    # A seed whose ring runs far below 4 GHz is run again long enough for its cycles, up to LONGEST. A
    # run that only aims takes its frequency from the edges of all eight phases after AIM_SETTLE.
    frequency = (starts.size - 1) / (starts[-1] - starts[0]) if starts.size > 1 else 0.5 / stop
    if starts.size < CYCLES + 2:
        if not stretch or stop != RUN_LENGTH:
            try:
                frequency = bands.phase_frequency(data["time"], [data[name] for name in names], vdd / 2, AIM_SETTLE,
                                                  data["time"][-1], 1)
            except ValueError:
                log(f"{folder}: too few edges to aim by, {frequency / 1e9:.2f} GHz taken from ph0")
            return {"cpu": used, "frequency": frequency}
        needed = min((CYCLES + 2.5) / frequency, LONGEST)
        log(f"{folder}: {starts.size} rising edges of ph0 at about {frequency / 1e9:.2f} GHz, run again over {needed * 1e9:.2f} ns")
        result = run(folder, band, word, seed, levels, stop=max(needed, RUN_LENGTH), origin=origin)
        result["cpu"] += used
        return result

    result = {"cpu": used, "frequency": CYCLES / (starts[-1] - starts[-CYCLES - 1])}
    for direction, label in ((1, "rising"), (-1, "falling")):
        edges = [measure.crossings(data["time"], data[name], vdd / 2, direction) for name in names]
        result[label] = measure.phase_spacing(edges, CYCLES)
    result["worst"] = max(abs(result["rising"]["worst"]), abs(result["falling"]["worst"]))
    return result


def describe(result):
    if "rising" not in result:
        return f"{result['frequency'] / 1e9:.4f} GHz, too few cycles to measure"
    pairs = " ".join(f"{value * 1e12:+.2f}" for value in result["rising"]["mean"])
    return f"{result['frequency'] / 1e9:.4f} GHz, rising spacing errors (ph0-ph1 .. ph7-ph0) {pairs} ps, worst {result['worst'] * 1e12:.2f} ps"


def near(result, tolerance):
    return abs(result["frequency"] / TARGET_HZ - 1) <= tolerance


# SEARCH

def search(folder, levels, origin):
    """Band and word that give 4 GHz on the deck without offsets, the words run in that band, and the CPU-s.

    Every run starts from levels, those of the setting origin."""
    band = origin[0]
    runs = []
    for _ in range(BAND_MOVES + 1):
        low, high = spice.parallel([lambda word=word: run(folder / f"band{band}_word{word}", band, word, levels=levels,
                                                          origin=origin) for word in WORDS], workers=WORKERS)
        runs += [low, high]
        log(f"band {band}: {low['frequency'] / 1e9:.4f} GHz at word 0, {high['frequency'] / 1e9:.4f} GHz at word 1023")
        if low["frequency"] <= TARGET_HZ <= high["frequency"]:
            break
        band += 1 if TARGET_HZ < low["frequency"] else -1
        if not 0 <= band < UNITS + 1:
            raise spice.SimulationError("no band reaches 4 GHz")
    else:
        raise spice.SimulationError(f"4 GHz not found within {BAND_MOVES} band moves")

    points = [(WORDS[0], low), (WORDS[1], high)]
    for _ in range(WORD_ROUNDS):
        points.sort(key=lambda point: abs(point[1]["frequency"] - TARGET_HZ))
        (word_a, a), (word_b, b) = points[:2]
        word = word_a + (TARGET_HZ - a["frequency"]) * (word_b - word_a) / (b["frequency"] - a["frequency"])
        word = min(max(round(word), WORDS[0]), WORDS[1])
        if any(word == known for known, _ in points):
            break
        result = run(folder / f"band{band}_word{word}", band, word, levels=levels, origin=origin)
        runs.append(result)
        points.append((word, result))
        log(f"band {band}, word {word}: {describe(result)}")
        if near(result, WORD_TOLERANCE):
            break
    word, nominal = min(points, key=lambda point: abs(point[1]["frequency"] - TARGET_HZ))
    if not near(nominal, 5 * WORD_TOLERANCE):
        raise spice.SimulationError(f"the word search ended {nominal['frequency'] / 1e9:.4f} GHz at band {band}")
    table = sorted((word, result["frequency"]) for word, result in points)
    return band, word, nominal, table, sum(result["cpu"] for result in runs)


class BandMap:
    """Frequency of the deck without offsets at any band and word, from the words run in one band and
    other bands run at the nominal word. The scale between bands is linear between the bands run and
    carries on with the slope of the end pieces beyond them."""

    def __init__(self, band, table, word, others):
        self.band = band
        self.words = np.array([known for known, _ in table], dtype=float)
        self.speeds = np.array([frequency for _, frequency in table])
        if np.any(np.diff(self.speeds) <= 0):
            raise spice.SimulationError(f"frequency does not rise with the word at band {band}")
        if not others or any(other == band for other, _ in others) or len({other for other, _ in others}) != len(others):
            raise spice.SimulationError(f"the band map needs other bands than {band}, each once: {others}")
        nominal = float(np.interp(word, self.words, self.speeds))
        points = sorted([(band, 1.0)] + [(other, nominal / frequency) for other, frequency in others])
        self.codes = np.array([code for code, _ in points], dtype=float)
        self.scales = np.array([scale for _, scale in points])
        if np.any(np.diff(self.scales) <= 0):
            raise spice.SimulationError(f"frequency does not fall with the band at the bands run: {points}")

    def scale(self, band):
        if band < self.codes[0]:
            ends = slice(0, 2)
        elif band > self.codes[-1]:
            ends = slice(-2, None)
        else:
            return float(np.interp(band, self.codes, self.scales))
        (code_a, code_b), (scale_a, scale_b) = self.codes[ends], self.scales[ends]
        return float(scale_a + (band - code_a) * (scale_b - scale_a) / (code_b - code_a))

    def at(self, band, word):
        return float(np.interp(word, self.words, self.speeds)) / self.scale(band)

    def setting(self, frequency, band_now):
        """Band and word nearest a frequency, in the present band where it lies inside WORD_MARGIN."""
        fractions = {}
        for band in range(UNITS + 1):
            needed = frequency * self.scale(band)
            if self.speeds[0] <= needed <= self.speeds[-1]:
                fractions[band] = float(np.interp(needed, self.speeds, self.words)) / WORDS[1]
        if not fractions:
            fastest = self.at(0, WORDS[1])
            return (0, WORDS[1]) if frequency > fastest else (UNITS, WORDS[0])
        inside = [band for band, fraction in fractions.items() if WORD_MARGIN <= fraction <= 1 - WORD_MARGIN]
        if band_now in inside:
            band = band_now
        else:
            band = min(inside or fractions, key=lambda code: abs(fractions[code] - 0.5))
        return band, round(fractions[band] * WORDS[1])


def seed_search(folder, seed, band_map, levels, origin, first, first_plain):
    """Runs of one seed towards 4 GHz, the last one measured. Returns the runs and whether 4 GHz was met.

    Every run starts from levels, those of the setting origin. The first run, at the setting first, is
    placed on the map at first_plain, the frequency of the same run without offsets."""
    runs = []
    band, word = first
    for round in range(SEED_ROUNDS):
        stop = FIRST_LENGTH if round == 0 else RUN_LENGTH
        result = run(folder / f"band{band}_word{word}", band, word, seed, levels, stop, stretch=False, origin=origin)
        result |= {"band": band, "word": word, "map": first_plain if round == 0 else band_map.at(band, word)}
        runs.append(result)
        if near(result, SEED_TOLERANCE) and "rising" in result and round > 0:
            return runs, True

        # Secant of log frequency on the log of the map's frequency, through the seed's two nearest runs.
        # The aiming run is left out once a whole run exists, because the secant through it sent seeds 7
        # and 13 at ss 1.6% past 4 GHz the other way.
        ranked = sorted(runs[1:] or runs, key=lambda entry: abs(math.log(entry["frequency"] / TARGET_HZ)))
        x_a, y_a = math.log(ranked[0]["map"]), math.log(ranked[0]["frequency"])
        slope = 1.0
        if len(ranked) > 1 and ranked[1]["map"] != ranked[0]["map"]:
            secant = (math.log(ranked[1]["frequency"]) - y_a) / (math.log(ranked[1]["map"]) - x_a)
            if 0.25 <= secant <= 4:
                slope = secant
        aim = math.exp(x_a + (math.log(TARGET_HZ) - y_a) / slope)
        setting = band_map.setting(aim, band)
        extreme = setting in (FASTEST, SLOWEST)
        if setting == (band, word) and extreme:
            return runs, False
        if any((entry["band"], entry["word"]) == setting for entry in runs[1:]):
            break
        band, word = setting
    return runs, False


# RANGE

def range_run(folder, seed, levels, guesses, slow_scale=1.0):
    """Frequency and itune at the fastest and the slowest setting, and the CPU-s.

    A seed runs with its tuning path seeded too, and without a seed the deck has no offsets. guesses holds
    the frequencies that size the two windows."""
    netlist = own_copies(cells())
    if seed is not None:
        netlist = with_offsets(netlist, seed, tuning=True)
    names = [f"v(ph{index})" for index in range(8)]
    output = "wrdata phases.txt " + " ".join(names) + " i(vsense)"
    vdd = spice.corner()["vdd"]
    result = {"cpu": 0.0}
    fast = (FAST_SETTLE, FAST_SETTLE + FAST_CYCLES / guesses[0])
    slow = (SLOW_SWITCH + SLOW_SETTLE, SLOW_SWITCH + SLOW_SETTLE + slow_scale * SLOW_CYCLES / guesses[1])
    runs = (("fastest", [(0, *FASTEST)], fast, MAX_STEP), ("slowest", [(0, *FASTEST), (SLOW_SWITCH, *SLOWEST)], slow, SLOW_STEP))
    unclocked = {name: level for name, level in levels.items()
                 if name not in CLOCK_NETS and not name.startswith(("xdivider.", "xmonitor."))}
    for label, schedule, (start, stop), step in runs:
        _, used = spice.run_timed(folder / label, "range", deck(schedule, held(unclocked), stop + RANGE_TAIL, step, output,
                                                                clocked=False), netlist=netlist)
        result["cpu"] += used
        data = measure.read_wrdata(folder / label / "phases.txt", names + ["i(vsense)"])
        try:
            result[label] = bands.phase_frequency(data["time"], [data[name] for name in names], vdd / 2, start, stop,
                                                  RANGE_PERIODS)
        except ValueError as error:
            if label != "slowest" or slow_scale > 1:
                raise ValueError(f"{folder}: {label} setting, {error}") from None
            log(f"{folder}: slowest setting, {error}, run again with a window twice as long")
            again = range_run(folder, seed, levels, guesses, 2 * slow_scale)
            again["cpu"] += result["cpu"]
            return again
        result[f"{label}_itune"] = bands.window_mean(data["time"], data["i(vsense)"], start, stop)
    return result


def seed_part(folder, seed, band_map, start, nominal, first_plain, fastest_levels, guesses):
    """A seed's range run and its runs towards 4 GHz. start holds the levels of the held start and its setting."""
    reach = range_run(folder / "range", seed, fastest_levels, guesses)
    log(f"seed {seed}: {reach['fastest'] / 1e9:.4f} GHz at the fastest setting, {reach['slowest'] / 1e9:.4f} GHz at the "
        f"slowest, itune {reach['fastest_itune'] * 1e6:.1f} and {reach['slowest_itune'] * 1e6:.1f} uA, {reach['cpu']:.1f} CPU-s")
    runs, met = seed_search(folder, seed, band_map, *start, nominal, first_plain)
    return reach, runs, met


def main():
    corner = spice.corner()
    folder = corner["dir"]
    cells()

    # HELD START
    start_folder = folder / "start"
    origin = (BAND_GUESS[corner["process"]], START_WORD)
    origin_levels, origin_cpu = start_levels(start_folder / f"band{origin[0]}_word{origin[1]}", *origin)

    # NOMINAL SETTING AND BAND MAP
    band, word, nominal, table, search_cpu = search(folder / "search", origin_levels, origin)
    log(f"band {band}, word {word} without offsets: {describe(nominal)}")
    far = band + BAND_SPAN if band + BAND_SPAN <= UNITS else band - BAND_SPAN
    others = sorted({code for code in (band - 1, band + 1, far) if 0 <= code <= UNITS})
    band_runs = spice.parallel([lambda code=code: run(folder / "search" / f"band{code}_word{word}", code, word, levels=origin_levels,
                                                      origin=origin) for code in others], workers=WORKERS)
    band_map = BandMap(band, table, word, [(code, result["frequency"]) for code, result in zip(others, band_runs)])
    log("band scale at word " + str(word) + ": " + ", ".join(f"band {code:.0f} {scale:.4f}"
                                                             for code, scale in zip(band_map.codes, band_map.scales)))
    aim = run(folder / "search" / "aim", band, word, None, origin_levels, FIRST_LENGTH, stretch=False, origin=origin)
    log(f"aiming run without offsets: {aim['frequency'] / 1e9:.4f} GHz")

    # SEEDS AT 4 GHZ AND AT THE ENDS OF THEIR RANGE
    fastest_levels, fastest_cpu = start_levels(start_folder / "fastest", *FASTEST, origin_levels)
    plain = range_run(folder / "search" / "range", None, fastest_levels,
                      (FAST_MARGIN * band_map.at(*FASTEST), SLOW_MARGIN * band_map.at(*SLOWEST)))
    log(f"without offsets: {plain['fastest'] / 1e9:.4f} GHz at the fastest setting, {plain['slowest'] / 1e9:.4f} GHz at the "
        f"slowest, itune {plain['fastest_itune'] * 1e6:.1f} and {plain['slowest_itune'] * 1e6:.1f} uA, {plain['cpu']:.1f} CPU-s")
    guesses = (FAST_MARGIN * plain["fastest"], SLOW_MARGIN * plain["slowest"])
    parts = spice.parallel([lambda seed=seed: seed_part(folder / f"seed{seed}", seed, band_map, (origin_levels, origin), (band, word),
                                                        aim["frequency"], fastest_levels, guesses) for seed in SEEDS],
                           workers=WORKERS)
    searches = [(runs, met) for _, runs, met in parts]
    reaches = [reach for reach, _, _ in parts]

    # RANGE
    fastest = np.array([reach["fastest"] for reach in reaches])
    slowest = np.array([reach["slowest"] for reach in reaches])
    span = bands.range_misses(fastest, slowest, RANGE_SPAN[1], RANGE_SPAN[0])
    for index in span["misses"]:
        log(f"seed {SEEDS[index]} misses {RANGE_SPAN[0] / 1e9:g} to {RANGE_SPAN[1] / 1e9:g} GHz: {fastest[index] / 1e9:.4f} GHz "
            f"at the fastest setting, {slowest[index] / 1e9:.4f} GHz at the slowest")
    log(f"slowest fastest setting: seed {SEEDS[span['slowest_top']]}, {fastest.min() / 1e9:.4f} GHz; fastest slowest setting: "
        f"seed {SEEDS[span['fastest_bottom']]}, {slowest.max() / 1e9:.4f} GHz")

    missed = []
    for seed, (runs, met) in zip(SEEDS, searches):
        last = runs[-1]
        trail = ", ".join(f"{entry['band']}/{entry['word']} {entry['frequency'] / 1e9:.4f}" for entry in runs)
        cpu = sum(entry["cpu"] for entry in runs)
        if met:
            log(f"seed {seed}: band {last['band']}, word {last['word']}, {describe(last)}, falling worst "
                f"{last['falling']['worst'] * 1e12:+.2f} ps, {len(runs)} runs ({trail} GHz), {cpu:.1f} CPU-s")
        else:
            missed.append(seed)
            log(f"seed {seed}: 4 GHz not reached, {len(runs)} runs ({trail} GHz), {cpu:.1f} CPU-s")
    if missed:
        reached = np.array([runs[-1]["worst"] for runs, met in searches if met])
        if reached.size > 1:
            log(f"{reached.size} seeds at 4 GHz: |mean| + 3 sigma {(abs(reached.mean()) + 3 * reached.std(ddof=1)) * 1e12:.2f} ps, "
                f"worst {reached.max() * 1e12:.2f} ps")
        log(f"range: {len(span['misses'])} seeds miss, fastest setting {fastest.min() / 1e9:.4f} GHz at worst, slowest "
            f"{slowest.max() / 1e9:.4f} GHz at worst")
        raise spice.SimulationError(f"seeds {missed} did not reach 4 GHz within {SEED_TOLERANCE:g} in {SEED_ROUNDS} runs")
    results = [runs[-1] for runs, _ in searches]

    # FIGURES
    worst = np.array([result["worst"] for result in results])
    frequency = np.array([result["frequency"] for result in results])
    seed_bands = np.array([result["band"] for result in results])
    worst_index = int(np.argmax(worst))
    log(f"worst seed {SEEDS[worst_index]}: band {results[worst_index]['band']}, word {results[worst_index]['word']}, "
        f"{describe(results[worst_index])}")
    seed_cpu = sum(entry["cpu"] for runs, _ in searches for entry in runs)
    figures = {
        "spacing_error_ps": (abs(worst.mean()) + 3 * worst.std(ddof=1)) * 1e12,
        "worst_seed_ps": worst.max() * 1e12,
        "worst_seed": SEEDS[worst_index],
        "mean_error_ps": worst.mean() * 1e12,
        "sigma_error_ps": worst.std(ddof=1) * 1e12,
        "nominal_error_ps": nominal["worst"] * 1e12,
        "band": band,
        "word": word,
        "frequency_ghz": nominal["frequency"] / 1e9,
        "seed_frequency_low_ghz": frequency.min() / 1e9,
        "seed_frequency_high_ghz": frequency.max() / 1e9,
        "seed_band_low": seed_bands.min(),
        "seed_band_high": seed_bands.max(),
        "seed_runs": sum(len(runs) for runs, _ in searches),
        "mismatch_sigma_mv": spice.MISMATCH_SIGMA * 1e3,
        "seeds": len(SEEDS),
        "range_misses": len(span["misses"]),
        "range_fastest_low_ghz": fastest.min() / 1e9,
        "range_fastest_low_seed": SEEDS[span["slowest_top"]],
        "range_slowest_high_ghz": slowest.max() / 1e9,
        "range_slowest_high_seed": SEEDS[span["fastest_bottom"]],
        "range_fastest_plain_ghz": plain["fastest"] / 1e9,
        "range_slowest_plain_ghz": plain["slowest"] / 1e9,
        "search_cpu_s": search_cpu + sum(result["cpu"] for result in band_runs) + aim["cpu"] + origin_cpu + fastest_cpu + plain["cpu"],
        "seed_cpu_s": seed_cpu,
        "range_cpu_s": sum(reach["cpu"] for reach in reaches),
    }
    spice.report(figures)


if __name__ == "__main__":
    spice.bench_main(main, "phases")
