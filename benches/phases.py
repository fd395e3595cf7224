import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import measure, spice  # noqa: E402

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
WORKERS = 2
TUNING_CELLS = ("bias", "integral_dac", "transconductor", "charge_pump")

# SEARCH
# Band and word are searched on the deck without offsets. A band that misses 4 GHz at both words moves
# one code towards it, and the word then follows the secant of the two nearest runs.
BAND_GUESS = {"tt": 3, "ss": 0, "ff": 7}
BAND_MOVES = 4
WORD_ROUNDS = 4
WORD_TOLERANCE = 2e-3  # of the target frequency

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

# TSPC nodes of the prescaler and div8 float while their clocks are low, which leaves the operating point
# singular. 10 GOhm on every node lets it converge.
FLOATING = ".options rshunt=1e10"

LEVEL_RESISTANCE = "1k"
SPINE = "20f"
KICK_PHASES = (22.5, 0.0)  # degrees; the second start is tried where the first has no operating point

# HELD START
# With offsets on every device the operating point with the ring kicked failed at tt (seed 1, both kick
# phases, 40 CPU-s each, NaN on every node), and so did the free operating point without offsets. Each
# seed therefore starts with every node held by .ic at the kicked operating point of the deck without
# offsets, which converges in a few CPU-s, and the offsets then act from the first step.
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


def with_offsets(text, seed):
    """The netlist with seeded offsets on every cell except the tuning path's."""
    tuning = [subckt(text, cell) for cell in TUNING_CELLS]
    for block in tuning:
        text = text.replace(block, "")
    return spice.with_mismatch(text, seed) + "\n" + "\n".join(tuning)


# DECK

def levels(assignments):
    return "\n".join(f"v{name} {name}_level 0 {{vdd*{level}}}\nr{name} {name}_level {name} {LEVEL_RESISTANCE}"
                     for name, level in assignments)


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def kick(phase):
    vdd = spice.corner()["vdd"]
    return ".ic " + " ".join(f"v(xosc.p{index})={vdd * (0.5 + 0.5 * math.sin(math.radians(phase - 45 * index))):.3f}"
                             for index in range(8))


def deck(band, word, start, stop=RUN_LENGTH, step=MAX_STEP, output="wrdata phases.txt " + " ".join(f"v(ph{index})" for index in range(8))):
    program = [(f"p{index}", (N_PROGRAM >> index) & 1) for index in range(4)] + [("s", S_SWALLOW)]
    return f"""
{FLOATING}
{SOLVER}
.param wire=1
vdd vdd 0 {{vdd}}
{levels([("en", 1), ("hold", 1), ("boost", 0), ("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)])}
{levels([(f"w{bit}", (word >> bit) & 1) for bit in range(BITS)])}
{levels([(f"t{index}", int(index < band)) for index in range(UNITS)])}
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
xdivider vdd 0 ph0 {nodes("p", 4)} s div divider
xmonitor vdd 0 ph0 monitor_clock div8

* NEXT STAGES (PFD and sampler inputs on div, a monitor flop on div8)
Npfdn pfd_in div 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfdp pfd_in div vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbbn bb_in div 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbbp bb_in div vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nmonn monitor_in monitor_clock 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nmonp monitor_in monitor_clock vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* WIRE LOAD
{chr(10).join(f"c{name} {name} 0 {{0.15f*wire}}" for name in ("icp", "idac", "igm", "iring", "tune", "div", "monitor_clock", "pfd_in", "bb_in", "monitor_in"))}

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


def held(levels):
    names = sorted(levels)
    return "\n".join(".ic " + " ".join(f"v({name})={levels[name]:.9g}" for name in names[index:index + 8])
                     for index in range(0, len(names), 8))


def start_levels(folder, band, word):
    """Node voltages of the kicked operating point without offsets, and the CPU-s that it took."""
    for phase in KICK_PHASES:
        try:
            _, cpu = spice.run_timed(folder, "start", deck(band, word, kick(phase), stop=2e-12, step="1p",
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



def run(folder, band, word, seed=None, levels=None, stop=RUN_LENGTH):
    """Frequency, spacing errors of rising and falling edges, and CPU-s of one run.

    Without levels the run starts from the kicked operating point, with them from those levels held."""
    netlist = own_copies(cells())
    if seed is not None:
        netlist = with_offsets(netlist, seed)
    if levels is not None:
        _, used = spice.run_timed(folder, "phases", deck(band, word, held(levels), stop), netlist=netlist)
    else:
        for phase in KICK_PHASES:
            try:
                _, used = spice.run_timed(folder, "phases", deck(band, word, kick(phase), stop), netlist=netlist)
                break
            except spice.SimulationError as error:
                if "operating point" not in str(error) or phase == KICK_PHASES[-1]:
                    raise
                log(f"{folder}: no operating point with the ring kicked at {phase:g} degrees ({error})")

    vdd = spice.corner()["vdd"]
    names = [f"v(ph{index})" for index in range(8)]
    data = measure.read_wrdata(folder / "phases.txt", names)
    starts = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, 1)

    # A seed whose ring runs far below 4 GHz is run again long enough for its cycles, up to LONGEST.
    frequency = (starts.size - 1) / (starts[-1] - starts[0]) if starts.size > 1 else 0.5 / stop
    needed = min((CYCLES + 2.5) / frequency, LONGEST)
    if starts.size < CYCLES + 2 and stop == RUN_LENGTH:
        log(f"{folder}: {starts.size} rising edges of ph0 at about {frequency / 1e9:.2f} GHz, run again over {needed * 1e9:.2f} ns")
        result = run(folder, band, word, seed, levels, stop=max(needed, RUN_LENGTH))
        result["cpu"] += used
        return result

    result = {"cpu": used, "frequency": CYCLES / (starts[-1] - starts[-CYCLES - 1])}
    for direction, label in ((1, "rising"), (-1, "falling")):
        edges = [measure.crossings(data["time"], data[name], vdd / 2, direction) for name in names]
        result[label] = measure.phase_spacing(edges, CYCLES)
    result["worst"] = max(abs(result["rising"]["worst"]), abs(result["falling"]["worst"]))
    return result


def describe(result):
    pairs = " ".join(f"{value * 1e12:+.2f}" for value in result["rising"]["mean"])
    return f"{result['frequency'] / 1e9:.4f} GHz, rising spacing errors (ph0-ph1 .. ph7-ph0) {pairs} ps, worst {result['worst'] * 1e12:.2f} ps"


# SEARCH

def search(folder):
    """Band and word that give 4 GHz on the deck without offsets, with the run nearest the target."""
    band = BAND_GUESS[spice.corner()["process"]]
    runs = []
    for _ in range(BAND_MOVES + 1):
        low, high = spice.parallel([lambda word=word: run(folder / f"band{band}_word{word}", band, word) for word in WORDS],
                                   workers=WORKERS)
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
        result = run(folder / f"band{band}_word{word}", band, word)
        runs.append(result)
        points.append((word, result))
        log(f"band {band}, word {word}: {describe(result)}")
        if abs(result["frequency"] / TARGET_HZ - 1) < WORD_TOLERANCE:
            break
    word, nominal = min(points, key=lambda point: abs(point[1]["frequency"] - TARGET_HZ))
    if abs(nominal["frequency"] / TARGET_HZ - 1) > 5 * WORD_TOLERANCE:
        raise spice.SimulationError(f"the word search ended {nominal['frequency'] / 1e9:.4f} GHz at band {band}")
    return band, word, nominal, sum(result["cpu"] for result in runs)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    cells()

    band, word, nominal, search_cpu = search(folder / "search")
    log(f"band {band}, word {word} without offsets: {describe(nominal)}")

    levels, start_cpu = start_levels(folder / "start", band, word)
    results = spice.parallel([lambda seed=seed: run(folder / f"seed{seed}", band, word, seed, levels) for seed in SEEDS],
                             workers=WORKERS)
    for seed, result in zip(SEEDS, results):
        log(f"seed {seed}: {describe(result)}, falling worst {result['falling']['worst'] * 1e12:+.2f} ps, "
            f"{result['cpu']:.1f} CPU-s")

    # FIGURES
    worst = np.array([result["worst"] for result in results])
    frequency = np.array([result["frequency"] for result in results])
    seed_cpu = sum(result["cpu"] for result in results)
    figures = {
        "spacing_error_ps": (abs(worst.mean()) + 3 * worst.std(ddof=1)) * 1e12,
        "worst_seed_ps": worst.max() * 1e12,
        "worst_seed": SEEDS[int(np.argmax(worst))],
        "mean_error_ps": worst.mean() * 1e12,
        "sigma_error_ps": worst.std(ddof=1) * 1e12,
        "nominal_error_ps": nominal["worst"] * 1e12,
        "band": band,
        "word": word,
        "frequency_ghz": nominal["frequency"] / 1e9,
        "seed_frequency_low_ghz": frequency.min() / 1e9,
        "seed_frequency_high_ghz": frequency.max() / 1e9,
        "mismatch_sigma_mv": spice.MISMATCH_SIGMA * 1e3,
        "seeds": len(SEEDS),
        "search_cpu_s": search_cpu + start_cpu,
        "seed_cpu_s": seed_cpu,
    }
    spice.report(figures)


if __name__ == "__main__":
    spice.bench_main(main, "phases")
