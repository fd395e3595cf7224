import math
import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import measure, spice  # noqa: E402
from model import logic  # noqa: E402
from model import loop as model  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
N = 16
OTHER_N = 10  # whole transistor runs of their own at tt
WORDS = (0, 512, 1023)
SETTLE_CYCLES = 48
LOCK_WINDOW = 40
PULL_CYCLES = 60
HOLD_CYCLES = 16
HOLD_OFFSET = 0.05  # reference period longer than the divided clock's while held
RELEASE_CYCLES = 48
HOLD_SETTLED = 8  # last cycles of the release that must be back in lock
PRESET_OFFSET = 4  # LSB above the lock word at the start of the settling run
START_ERROR = 100e-12
TRANSISTOR_CYCLES = 10  # the specification's ten cycles, step included, all of them counted
STEP_CYCLE = 2
COUNT_MARGIN = 0.15e-9  # record kept past the count window's close
STEP = 20e-12
PUMP_OFFSET = 30e-12
GM_SWING = 15e-3
PRESET_EDGE = 1e-9
PHASE_START = PRESET_EDGE + 0.15e-9  # preset word at itune, 40 ps after the edge and settled in 70 ps more
FIRST_EDGE = 5e-9
TRANSISTOR_START = 4e-9
R_FILTER, C_RIPPLE = 7e3, 0.33e-12  # as drawn, before rfactor and cfactor
SIGMA = 2e-12  # sampler timing sigma assumed by the model until the noise estimate gives one
EDGE_SHARPNESS = 60  # divided edge of about 10 ps, as the counter's last stage gives
WORKERS = int(os.environ.get("HOPVINE_WORKERS", "3"))

ROOT = spice.ROOT
LEVELS = "\n".join(f".include {ROOT / 'circuits' / name}.sp" for name in ("oscillator", "divider", "pll_core"))


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def bits(value, width, prefix):
    return [(f"{prefix}{index}", (value >> index) & 1) for index in range(width)]


# LOGIC LEVELS
# A net that drives only gates carries nothing but Miller and tunnelling current, and on an ideal source
# that branch is where BSIM-CMG's NaN first shows. Every level therefore reaches its gates through 1 kOhm.
LEVEL_RESISTANCE = "1k"


def levels(assignments):
    return "\n".join(f"v{name} {name}_level 0 {{vdd*{level}}}\nr{name} {name}_level {name} {LEVEL_RESISTANCE}"
                     for name, level in assignments)


def stepped(name, points):
    """A logic input that follows pwl points, through the same resistance as the levels."""
    return f"v{name} {name}_level 0 pwl({points})\nr{name} {name}_level {name} {LEVEL_RESISTANCE}\n"


def therm(band):
    return [(f"t{index}", int(index < band)) for index in range(31)]


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


# DIVIDER PROGRAM

def program(n):
    """P and S of the divider for N = 2P + S, with P from 5 to 8 and S 0 or 1."""
    if isinstance(n, bool) or not isinstance(n, int) or not 10 <= n <= 16:
        raise ValueError(f"N must be an integer from 10 to 16, got {n!r}")
    return n // 2, n % 2


def program_levels(n):
    divider_p, divider_s = program(n)
    return levels(bits(divider_p, 4, "p") + [("s", divider_s)])


def target_hz(n):
    return n * REFERENCE_HZ


UNITS = ("pct", "ps", "ghz", "mhz", "mv", "dbc", "deg", "lsb", "cpu", "ua", "ms")


def named(name, n):
    """A figure's name at N, with the N of its own ahead of the unit, and unchanged at N = 16."""
    program(n)
    if n == N:
        return name
    words = name.split("_")
    at = next((index for index, word in enumerate(words) if index and word in UNITS), len(words))
    return "_".join(words[:at] + [f"n{n}"] + words[at:])


# SIMULATOR SLOTS
# Every deck takes one of WORKERS slots, so that the settling run and the whole transistor runs can share
# them as each becomes free.
SLOTS = threading.BoundedSemaphore(max(1, WORKERS))


def simulate(folder, name, body):
    with SLOTS:
        return spice.run_timed(folder, name, body)


def parallel(jobs):
    return spice.parallel(jobs, workers=len(jobs))


# CLOCK DRIVER
# Bench clocks reach the blocks through a source resistance and an inverter pair, as from a clock tree.
DRIVER = "\n" + spice.inverter_pair("clock_driver", 4, 8)

# LOGIC INPUT
# div8 leaves the core for pll_logic, whose input is one clock buffer: the A pin of the kit's BUFx2
# (RVT, TT Liberty). A 2-fin inverter in its place left the probe deck at ss with no operating point.
LOGIC_INPUT_F = 0.53e-15

# FLOATING NODES
# TSPC nodes float while their clocks are low, which leaves the operating point singular. A 10 GOhm
# shunt on every node (70 pA at the supply) lets it converge without moving any waveform.
FLOATING = ".options rshunt=1e10"

# INTEGRATION
# Every deck of the bench runs Gear of order 2 with ngspice's default chgtol and reltol, trtol 7 and one
# step limit a corner, because the ring's frequency moves with them: against chgtol 1e-16 (which sees the
# charge of a 0.15 fF node) the tt ring runs 0.11% slow at 3 ps and 0.07% fast at 5 ps. The fit, probe and
# transistor runs must therefore share the setting, and 1e-16 costs about three times the CPU. BSIM-CMG
# returns NaN when a step of more than a few ps crosses an edge that no source announces, so the limit is
# 3 ps at every corner. KLU gives the same edges as the default solver in 22% less CPU on the whole core.
SOLVER = ".options method=gear maxord=2 itl1=1000 klu"
MAX_STEP = "3p"


def max_step():
    return MAX_STEP


# TRUNCATION ERROR WITH THE INTEGRATOR
# ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE A device (the integrator
# and its bridges). Every deck with the integrator sets it back to 7, as the decks without it have it.
KEEP_TRTOL = "set xtrtol=7"

# DIVIDER OPERATING POINT
# With junction charge on every device, the direct Newton start of the divider deck's operating point
# leaves BSIM-CMG at a NaN iterate, and gmin and source stepping then fail from it. Going straight to
# gmin stepping finds the point (ratio 16 at tt in a run of this deck alone).
DIVIDER_START = ".options noopiter"


# LONG STEPS
# The settling run allows 20 ps steps between reference edges, the one departure from the common step
# limit. Every edge that the solver cannot see coming lies within a window around a rising or falling
# reference edge, and each window is filled with breakpoints 7 ps apart. ngspice starts every interval
# at a tenth of it and at most doubles the step, so no step inside a window exceeds 2.8 ps.
LONG_STEP = "20p"
WINDOW_BEFORE = 150e-12
WINDOW_AFTER = 350e-12
WINDOW_SPACING = 7e-12


# RING START
# The ring's latches hold a metastable operating point, so its nodes start on a running waveform.
KICK_PHASE = 22.5  # degrees
OTHER_KICK_PHASE = 0.0


def kick(phase=KICK_PHASE):
    vdd = spice.corner()["vdd"]
    return ".ic " + " ".join(f"v(xcore.xosc.p{index})={vdd * (0.5 + 0.5 * math.sin(math.radians(phase - 45 * index))):.3f}"
                             for index in range(8))


def core(start, n):
    """The whole core at N. start holds the ring kick, and from held_start() every other node as well."""
    return f"""
{FLOATING}
{SOLVER}
{DRIVER}
{LEVELS}
vdd vdd 0 {{vdd}}
{levels([("en", 1), ("boost", 0)])}
{program_levels(n)}
xcore vdd 0 en ref hold boost {nodes("p", 4)} s {nodes("w", 10)} {nodes("t", 31)} div div8 early vp vref itune {nodes("ph", 8)} pll_core
clogic_div8 div8 0 {LOGIC_INPUT_F:.3g}
{"".join(f"cspine{index} ph{index} 0 20f" + chr(10) for index in range(8))}
{start}
"""


# OSCILLATOR FIT CORE
# The fit needs the ring, its tuning path and the pump's vp and vref, but not the PFD and sampler. ph0
# drives the divider and the monitor's div8 at the fit's N, so the ring sees the same switching drains
# as in the probe and transistor runs, and div8 drives the logic's clock input. div carries a 12-fin
# gate pair for the PFD and sampler inputs.
FIT_CORE = f"""
.subckt clock_gate_load vdd vss clk
Nn0 vss clk vss vss nmos_lvt nfin=12 l=21n asej=1.287e-15 adej=1.287e-15 psej=3.96e-07 pdej=3.96e-07
Np0 vdd clk vdd vdd pmos_lvt nfin=12 l=21n asej=1.287e-15 adej=1.287e-15 psej=3.96e-07 pdej=3.96e-07
.ends

.subckt fit_core vdd vss en hold boost p0 p1 p2 p3 s w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 up upb dn dnb vp vref itune
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
xbias vdd vss en icp idac igm iring bias
xcp vdd vss up upb dn dnb hold boost icp vp vref charge_pump
xgm vdd vss vp vref igm tune transconductor
xdac vdd vss w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 idac iring tune integral_dac
vsense tune itune 0
xosc vdd vss itune t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 oscillator
xdivider vdd vss ph0 p0 p1 p2 p3 s div divider
xmonitor vdd vss ph0 div8 div8
clogic_div8 div8 vss {LOGIC_INPUT_F:.3g}
xdivided_load vdd vss div clock_gate_load
cicp icp vss 0.15f
cidac idac vss 0.15f
cigm igm vss 0.15f
ciring iring vss 0.15f
ctune tune vss 0.15f
cdiv div vss 0.15f
cdiv8 div8 vss 0.15f
.ends
"""


def fit_core(start, n):
    """The ring and its tuning path with the pump on hold and idle, and the dividers at N, for the
    oscillator fit."""
    return f"""
{FLOATING}
{SOLVER}
{LEVELS}
{FIT_CORE}
vdd vdd 0 {{vdd}}
{levels([("en", 1), ("hold", 1), ("boost", 0), ("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)])}
{program_levels(n)}
xcore vdd 0 en hold boost {nodes("p", 4)} s {nodes("w", 10)} {nodes("t", 31)} up upb dn dnb vp vref itune {nodes("ph", 8)} fit_core
{"".join(f"cspine{index} ph{index} 0 20f" + chr(10) for index in range(8))}
{start}
"""


# HELD START
# The probe and transistor decks start with the ring kicked. Their operating point sees band 0 and word 0,
# because the integrator presets its word later. At ff that operating point failed with the kick at
# 22.5 degrees and converged in 39 CPU-s with the kick at 0 degrees, so the other phase comes next. Where
# that fails too, the free operating point of the core (the ring at its balance point) is found, and every
# node of the core is held there by .ic with the ring nodes on their running waveform, and last the run
# starts from the same levels with uic.
LEVEL = re.compile(r"^([a-z_][\w.]*) = ([-+0-9.e]+)\s*$", re.M | re.I)
HELD = re.compile(r"^(xcore\.[\w.]+|vp|vref|itune)$")
RING = re.compile(r"^xcore\.xosc\.p\d$")
START_FAILURE = ("Transient op failed", "operating point could not be simulated")


def free_levels(folder, band, word, n):
    """Node voltages of the core at band, word and N, with the pump on hold, the reference low and the ring free."""
    body = f"""
{core("", n)}
{levels([("hold", 1)] + bits(word, 10, "w") + therm(band))}
vref_clk ref_level 0 0
rref_clk ref_level ref {LEVEL_RESISTANCE}
.control
op
print all
.endc
"""
    text, used = simulate(folder, "free", body)
    found = {match[1].lower(): float(match[2]) for match in LEVEL.finditer(text)}
    missing = [name for name in ("itune", "vp", "vref", "xcore.xosc.p0") if name not in found]
    if missing:
        raise spice.SimulationError(f"{folder}: the free operating point gave no level for {' '.join(missing)}")
    held = {name: level for name, level in found.items() if HELD.match(name) and not RING.match(name)}
    return held, used


def held_start(held):
    names = sorted(held)
    lines = [".ic " + " ".join(f"v({name})={held[name]:.9g}" for name in names[index:index + 8])
             for index in range(0, len(names), 8)]
    return "\n".join(lines) + "\n" + kick()


def start_failed(error):
    return any(text in str(error) for text in START_FAILURE)


def started(folder, name, deck, free_levels_of):
    """Log and CPU-s of deck(start, uic), started as the held start above says. The log names every
    fallback. CPU-s of a failed attempt are not counted."""
    for phase in (KICK_PHASE, OTHER_KICK_PHASE):
        try:
            return simulate(folder, name, deck(kick(phase), False))
        except spice.SimulationError as error:
            if not start_failed(error):
                raise
            log(f"{folder}: no operating point with the ring kicked at {phase:g} degrees ({error})")
    log(f"{folder}: holding the free operating point")
    held, cpu = free_levels_of()
    try:
        text, used = simulate(folder, name, deck(held_start(held), False))
    except spice.SimulationError as error:
        if not start_failed(error):
            raise
        log(f"{folder}: the held start failed ({error}); starting with uic from the free operating point")
        text, used = simulate(folder, name, deck(held_start(held), True))
    return text, used + cpu


# OSCILLATOR CHARACTERISATION (transistors)
# A point stops a little after the last rising edge that it measures, from a period no shorter than
# the band's estimate or the target's (0.73 ns at band 30, 0.258 ns at band 0 and word 0 at ss). A point
# whose edges come later still is run again at twice the length.
RING_START = 0.6e-9
RING_MARGIN = 1.2

# FIT WINDOW
# From the kicked start the ring runs fast for its first nanoseconds: at ss, band 0 and word 230 its
# cycles fell from 4.011 to 4.000 GHz by the ninth rising edge, with itune steady to 0.01%. Edges 4 to 8
# read 4.0012 GHz, 2.3 LSB above the probe of the whole core at the same word, and edges 12 to 20 read
# 4.00004 GHz against the probe's 3.99998 GHz. At ff and -40 C single cycles scatter by about 0.1%
# (2.5 LSB), so the fit reads the eight cycles from edge 10 to edge 18.
FIT_RISES = (10, 18)
CLOSE_WORDS = 16  # a fitted word this near the target word needs no fourth point

# POINTS WITHOUT AN OPERATING POINT
# On the repaired tuning path the operating point with the ring kicked fails at a few words, with NaN
# on every node (band 3, word 0 at ss and band 8, word 1023 at ff), while words close by converge.
# Such a point is measured again further in from the end of the range, and the fit takes the word that
# was run. The CPU-s of the failed attempt are not counted in the fit's.
WORD_MOVES = (0, 32, 64)


def ring_period(band):
    return 0.16e-9 + 0.019e-9 * band


# GM SEGMENTS
# Each forced level of vp lasts 1 ns at N = 16 and longer in proportion at a lower N. Gm is read over
# whole ring cycles from 0.4 to 1.0 of each segment, which must hold at least two rising edges.

def gm_segment(n):
    return 1e-9 * N / n


def oscillator_point(folder, band, word, rises=(4, 8), transconductance=False, n=N):
    """Ring frequency, itune voltage and itune current at one band and a word at or near word, vp held
    at vref, with the word that was run.

    With transconductance set, vp is then forced GM_SWING above and below vref for a nanosecond
    each, and the change of itune current gives Gm with the ring as its load."""
    inward = 1 if word < 512 else -1
    for move in WORD_MOVES:
        run_word = word + inward * move
        try:
            return ring_point(Path(f"{folder}_word{run_word}" if move else folder), band, run_word, rises,
                              transconductance, n)
        except spice.SimulationError as error:
            if move == WORD_MOVES[-1] or not start_failed(error):
                raise
            log(f"band {band}, word {run_word}: no operating point ({error}); moving the point "
                f"{WORD_MOVES[WORD_MOVES.index(move) + 1]} words in from {word}")


def ring_point(folder, band, word, rises, transconductance, n, longer=False):
    vdd = spice.corner()["vdd"]
    first, last = rises
    period = max(ring_period(band), 1 / target_hz(n))
    stop = (RING_START + last * RING_MARGIN * period) * (2 if longer else 1)
    segment = gm_segment(n)
    force, extra = "", ""
    if transconductance:
        points = [(0, 0), (stop, 0), (stop + 20e-12, GM_SWING), (stop + segment, GM_SWING),
                  (stop + segment + 20e-12, -GM_SWING), (stop + 2 * segment, -GM_SWING)]
        force = (f"vforce vp forced pwl({' '.join(f'{time:.4e} {value:.4g}' for time, value in points)})\n"
                 "rforce forced vref 1")
        extra = "wrdata gm.txt v(ph0) i(v.xcore.vsense) v(vp) v(vref)"
        stop += 2 * segment
    body = f"""
{fit_core(kick(), n)}
{levels(bits(word, 10, "w") + therm(band))}
{force}
.tran 1p {stop:.4e} 0 {max_step()}
.control
run
meas tran t_first when v(ph0)={vdd / 2} rise={first}
meas tran t_last when v(ph0)={vdd / 2} rise={last}
let frequency = {last - first}/(t_last-t_first)
print frequency
meas tran v_itune avg v(itune) from=$&t_first to=$&t_last
meas tran i_itune avg i(v.xcore.vsense) from=$&t_first to=$&t_last
{extra}
.endc
"""
    text, used = simulate(folder, "oscillator", body)
    try:
        found = spice.measures(text, ["frequency", "v_itune", "i_itune", "t_last"])
        if transconductance and found["t_last"] > stop - 2 * segment:
            raise spice.SimulationError("the last measured edge falls after vp is forced")
    except spice.SimulationError as error:
        if longer:
            raise
        log(f"band {band}, word {word}: {error}; running the point again at twice its length")
        point = ring_point(folder, band, word, rises, transconductance, n, longer=True)
        point["cpu"] += used
        return point
    point = {"word": word, "frequency": found["frequency"], "voltage": found["v_itune"], "current": found["i_itune"],
             "cpu": used}
    if transconductance:
        point["gm"] = transconductance_from(folder / "gm.txt", stop - 2 * segment, segment)
    return point


def transconductance_from(path, start, segment):
    """Gm from the itune current averaged over whole ring cycles in each forced segment."""
    data = measure.read_wrdata(path, ["v(ph0)", "i(v.xcore.vsense)", "v(vp)", "v(vref)"])
    time = data["time"]
    rises = measure.crossings(time, data["v(ph0)"], spice.corner()["vdd"] / 2, +1)
    levels_seen = []
    for begin in (start + 0.4 * segment, start + 1.4 * segment):
        inside = rises[(rises >= begin) & (rises <= begin + 0.6 * segment)]
        if len(inside) < 2:
            raise spice.SimulationError(f"fewer than two ring cycles in the Gm segment from {begin:.3e} s")
        span = (time >= inside[0]) & (time <= inside[-1])
        weights = np.gradient(time[span])
        current = np.sum(data["i(v.xcore.vsense)"][span] * weights) / np.sum(weights)
        drive = np.mean(data["v(vp)"][span] - data["v(vref)"][span])
        levels_seen.append((drive, current))
    (high, i_high), (low, i_low) = levels_seen
    if high - low < GM_SWING:
        raise spice.SimulationError(f"vp was forced only {(high - low) * 1e3:.2f} mV across the Gm segments")
    # vsense carries the summed current out of the DAC and Gm, so more vp means more current.
    gm = (i_high - i_low) / (high - low)
    if not gm > 0:
        raise spice.SimulationError(f"itune current fell as vp rose: Gm {gm:.4g} S")
    return gm


def choose_band(points, n=N):
    """Band expected to hold the target at mid-scale, taking the band capacitance as linear in code."""
    fast, slow = points[0]["frequency"], points[30]["frequency"]
    share = (1 / target_hz(n) - 1 / fast) / (1 / slow - 1 / fast)
    return min(30, max(0, round(30 * share)))


def fit_oscillator(folder, band, n=N):
    target = target_hz(n)
    cpu = 0.0
    for attempt in range(4):
        points = parallel([lambda word=word: oscillator_point(folder / f"band{band}_word{word}", band, word, FIT_RISES,
                                                              transconductance=word == WORDS[1], n=n) for word in WORDS])
        cpu += sum(point["cpu"] for point in points)
        frequency, voltage, current = (np.array([point[key] for point in points]) for key in ("frequency", "voltage", "current"))
        if not (np.all(np.diff(voltage) > 0) and np.all(np.diff(frequency) > 0) and np.all(np.diff(current) > 0)):
            raise spice.SimulationError(f"tuning curve not monotonic at band {band}: f {frequency}, v {voltage}, i {current}")
        if frequency[0] <= target <= frequency[-1]:
            break
        band += 1 if target < frequency[0] else -1
        log(f"target outside the band, trying band {band}")
    else:
        raise spice.SimulationError(f"no band near {band} reaches {target / 1e9:g} GHz")

    # The three points give a parabola in word. A fourth point at the parabola's target word makes it a
    # cubic through all four, because at ff the parabola alone read that word about 0.7 LSB slow.
    words = np.array([point["word"] for point in points], dtype=float)
    gm = points[1]["gm"]
    near = int(round(crossing(np.polyfit(words, frequency, 2), target)))
    if np.min(np.abs(words - near)) > CLOSE_WORDS:
        extra = oscillator_point(folder / f"band{band}_word{near}", band, near, FIT_RISES, n=n)
        cpu += extra["cpu"]
        words = np.append(words, extra["word"])
        frequency, voltage, current = (np.append(values, extra[key]) for values, key in
                                       ((frequency, "frequency"), (voltage, "voltage"), (current, "current")))
    degree = len(words) - 1
    of_frequency = np.polyfit(words, frequency, degree)
    of_current = np.polyfit(words, current, degree)
    of_voltage = np.polyfit(words, voltage, degree)
    target_word = crossing(of_frequency, target)
    hertz_per_lsb = np.polyval(np.polyder(of_frequency), target_word)
    ilsb = np.polyval(np.polyder(of_current), target_word)
    volts_per_lsb = np.polyval(np.polyder(of_voltage), target_word)

    # The settling run's behavioural ring follows the same curves, so that both runs share a lock word.
    dense = np.linspace(0, 1023, 12)
    curve = {name: np.polyval(fitted, dense)
             for name, fitted in (("voltage", of_voltage), ("current", of_current), ("frequency", of_frequency))}
    if not all(np.all(np.diff(values) > 0) for values in curve.values()):
        raise spice.SimulationError(f"the fitted tuning curves are not monotonic at band {band}")
    return {"n": n, "target_hz": target, "band": band, "target_word": target_word, "curve": curve,
            "of_frequency": of_frequency, "hz_per_lsb": hertz_per_lsb, "ilsb_a": ilsb,
            "kvco_hz_per_a": hertz_per_lsb / ilsb, "gm_s": gm, "volts_per_lsb": volts_per_lsb, "cpu": cpu}


def crossing(polynomial, target):
    """The one word from 0 to 1023 at which a fitted frequency curve reaches target."""
    offset = np.zeros_like(polynomial)
    offset[-1] = target
    roots = np.roots(np.polysub(polynomial, offset))
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and -0.5 <= root.real <= 1023.5]
    if len(roots) != 1:
        raise spice.SimulationError(f"the fitted tuning curve crosses {target / 1e9:g} GHz {len(roots)} times")
    return float(roots[0])


def table(x, y, margin):
    """pwl() pairs, extended linearly beyond the fitted points."""
    before = y[0] - (y[1] - y[0]) / (x[1] - x[0]) * margin
    after = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * margin
    points = [(x[0] - margin, before), *zip(x, y), (x[-1] + margin, after)]
    return ", ".join(f"{a:.6g},{b:.6g}" for a, b in points)


# DIVIDER CHARACTERISATION (transistors)

def divider_latency(folder, n=N):
    """Time from a clock edge to the divided edge that it causes, and the measured ratio, at N."""
    ring_period = 1 / target_hz(n)
    body = f"""
{DRIVER}
{LEVELS}
{FLOATING}
{SOLVER}
{DIVIDER_START}
vdd vdd 0 {{vdd}}
{program_levels(n)}
vclk source 0 pulse(0 {{vdd}} 0 10p 10p {ring_period / 2 - 10e-12:.4e} {ring_period:.4e})
rclk source clkin 100
xdrive vdd 0 clkin clk clock_driver
xbuffer vdd 0 clk clkbuf phase_buffer
cspine clkbuf 0 20f
xdivider vdd 0 clkbuf {nodes("p", 4)} s divraw divider
xdivdrv vdd 0 divraw div clock_driver
.tran 1p 18n 0 {max_step()}
.meas tran t_one when v(div)={{vdd/2}} rise=2
.meas tran t_two when v(div)={{vdd/2}} rise=4
.meas tran ratio param='(t_two-t_one)/2/{ring_period:.6e}'
.meas tran t_clock when v(clk)={{vdd/2}} rise=1
"""
    text, used = simulate(folder, "divider", body)
    found = spice.measures(text, ["ratio", "t_one", "t_clock"])
    latency = (found["t_one"] - found["t_clock"]) % ring_period
    return found["ratio"], latency, used


# PUMP CHARACTERISATION (transistors)

def pump_run(folder):
    """Pump charge per cycle against the phase error at the PFD inputs, with vp forced to vref.

    Cycles 1 and 4 are in phase, cycle 2 has the divided edge PUMP_OFFSET late and cycle 3 as much
    early. Returns the curve's three points, the up and down currents and the driver delay."""
    offsets = [0.0, 0.0, PUMP_OFFSET, -PUMP_OFFSET, 0.0]
    ref_edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(offsets))]
    div_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
    stop = ref_edges[-1] + 0.8 * PERIOD
    body = f"""
{DRIVER}
{FLOATING}
{SOLVER}
vdd vdd 0 {{vdd}}
{levels([("en", 1), ("hold", 0), ("boost", 0)])}
{clock(ref_edges, "ref")}
{clock(div_edges, "div")}
xbias vdd 0 en icp idac igm iring bias
xpfd vdd 0 ref div up upb dn dnb pfd
xcp vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
xsampler vdd 0 ref div early bb_sampler
Nload_dac idac idac vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nload_gm igm igm vdd vdd pmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Nload_ring iring iring vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
vforce vp vref 0
.tran 1p {stop:.4e} 0 {max_step()}
.control
run
wrdata pump.txt v(ref) v(div) i(vforce) v(refsource)
.endc
"""
    used = simulate(folder, "pump", body)[1]
    data = measure.read_wrdata(Path(folder) / "pump.txt", ["v(ref)", "v(div)", "i(vforce)", "v(refsource)"])
    time, vdd = data["time"], spice.corner()["vdd"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, +1)
    div = measure.crossings(time, data["v(div)"], vdd / 2, +1)
    source = measure.crossings(time, data["v(refsource)"], vdd / 2, +1)
    if len(ref) != len(offsets) or len(div) != len(offsets) or len(source) != len(offsets):
        raise spice.SimulationError(f"pump run: {len(ref)} reference and {len(div)} divided edges for {len(offsets)} cycles")
    errors = div - ref

    # Charge of each cycle, from a quarter period before its edges up to the next cycle's window
    starts = np.array(ref_edges) - PERIOD / 4
    charge = measure.window_charges(time, data["i(vforce)"], starts, starts + PERIOD)
    centre_error = (errors[1] + errors[4]) / 2
    centre_charge = (charge[1] + charge[4]) / 2
    icp_up = (charge[2] - centre_charge) / (errors[2] - centre_error)
    icp_down = (centre_charge - charge[3]) / (centre_error - errors[3])
    if not (icp_up > 0 and icp_down > 0):
        raise spice.SimulationError(f"pump charge does not follow the phase error: up {icp_up:.4g} A, down {icp_down:.4g} A")
    curve = sorted([(errors[3], charge[3]), (centre_error, centre_charge), (errors[2], charge[2])])
    driver_delay = float(np.mean(ref - source))
    return {"curve": curve, "icp_up_a": icp_up, "icp_down_a": icp_down, "net_charge_c": centre_charge,
            "driver_delay": driver_delay, "cpu": used}


def error_for_charge(pump, charge):
    """Phase error at which the pump delivers the given charge a cycle, on the measured curve."""
    (low_e, low_q), (mid_e, mid_q), (high_e, high_q) = pump["curve"]
    if charge >= mid_q:
        return mid_e + (charge - mid_q) / (high_q - mid_q) * (high_e - mid_e)
    return mid_e + (charge - mid_q) / (mid_q - low_q) * (mid_e - low_e)


# INTEGRATOR (Icarus through d_cosim)

def integrator(folder, word, band, mantissa, exponent, preset_until, enable="hi"):
    """The accumulator's instance, with its preset, Ki and bridges."""
    image = ROOT / "build" / "rtl" / "integrator.vvp"
    if not image.is_file():
        raise spice.SimulationError(f"{image} is missing: run make rtl")
    link = Path(folder) / "integrator.vvp"
    link.parent.mkdir(parents=True, exist_ok=True)
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    def constant(value, width):
        return " ".join("d_hi" if (value >> index) & 1 else "d_lo" for index in reversed(range(width)))

    return f"""
vrst rst_n 0 pwl(0 0 0.5n 0 0.51n {{vdd}})
vpreset preset 0 pwl(0 {{vdd}} {preset_until:.4e} {{vdd}} {preset_until + 10e-12:.4e} 0)
vhi hi 0 {{vdd}}
vlo_logic lo_logic 0 0
aadc [ref rst_n {enable} early preset hi lo_logic] [d_clk d_rst_n d_enable d_early d_preset d_hi d_lo] adc_in
.model adc_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=5p fall_delay=5p)
aint [d_clk d_rst_n d_enable d_early d_preset {constant(word, 10)} {constant(band, 5)} d_preset
+ {constant(mantissa, 4)} {constant(exponent, 4)} {constant(0, 2)}]
+ [{" ".join(f"d_w{index}" for index in reversed(range(10)))}
+ {" ".join(f"d_t{index}" for index in reversed(range(31)))} d_at_low d_at_high] integrator_rtl
.model integrator_rtl d_cosim(simulation="ivlng" sim_args=["integrator.vvp"] delay=5p)
adac_word [{" ".join(f"d_w{index}" for index in reversed(range(10)))}] [{" ".join(f"w{index}_bridge" for index in reversed(range(10)))}] dac_out
adac_band [{" ".join(f"d_t{index}" for index in reversed(range(31)))}] [{" ".join(f"t{index}_bridge" for index in reversed(range(31)))}] dac_out
.model dac_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p)
{"".join(f"r{name} {name}_bridge {name} {LEVEL_RESISTANCE}" + chr(10) for name in [f"w{index}" for index in range(10)] + [f"t{index}" for index in range(31)])}"""


def reference(first, count, step=0.0, step_cycle=STEP_CYCLE):
    """Reference edges from first on, preceded by the integrator's preset edge and by edges in the same
    phase as first, so that the PFD pairs every divided edge before the pump is released. The pump is on
    hold and the integrator on its preset until half a period before first. Returns the edges, the
    release time and the source lines."""
    edges = [PRESET_EDGE] + [float(edge) for edge in np.arange(first - PERIOD, PRESET_EDGE + PERIOD / 2, -PERIOD)[::-1]]
    edges += [first + cycle * PERIOD + (step if cycle >= step_cycle else 0) for cycle in range(count)]
    release = first - PERIOD / 2
    return edges, release, clock(edges) + stepped("hold", f"0 {{vdd}} {release:.6e} {{vdd}} {release + 10e-12:.6e} 0")


def falls(edges):
    """Falling edges of the reference: half a period after each rise, or a quarter before a sooner one."""
    return [min(edge + PERIOD / 2, following - PERIOD / 4) for edge, following in zip(edges, [*edges[1:], float("inf")])]


def clock(edges, name="ref"):
    """A clock with the given rising edges and 10 ps ramps through a driver."""
    points = ["0 0"]
    for edge, fall in zip(edges, falls(edges)):
        points += [f"{edge:.6e} 0", f"{edge + 10e-12:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + 10e-12:.6e} 0"]
    return (f"v{name}_clk {name}source 0 pwl({' '.join(points)})\nr{name} {name}source {name}in 100\n"
            f"x{name}drv vdd 0 {name}in {name} clock_driver\n")


def windows(edges, stop):
    """A source whose breakpoints hold the step short around every reference edge."""
    marks = [0.0, *edges, *falls(edges), *np.arange(FIRST_EDGE - PERIOD, stop, PERIOD / 2)]
    spacing = WINDOW_SPACING
    times = set()
    for mark in marks:
        begin, end = max(0.0, mark - WINDOW_BEFORE), min(stop, mark + WINDOW_AFTER)
        times.update(np.round(np.arange(begin, end, spacing) / 1e-15) * 1e-15)
    times = sorted(time for time in times if time > 0)
    points = " ".join(f"{time:.6e} {index % 2}m" for index, time in enumerate(times))
    return f"vwindow window 0 pwl(0 0 {points})\nrwindow window 0 1meg\n"


def records_so_far(folder, name, first):
    """What a stopped deck recorded before it stopped, for the log only."""
    try:
        ref, div, errors = phase_record(folder, name, first)
        data = measure.read_wrdata(Path(folder) / f"{name}.txt", ["v(ref)", "v(div)"])
    except (OSError, ValueError, KeyError, spice.SimulationError) as error:
        return f"no record of the stopped run ({error})"
    shown = " ".join(f"{error * 1e12:.2f}" for error in errors)
    return f"the run recorded up to {data['time'][-1] * 1e9:.3f} ns, with phase errors {shown} ps at its {len(errors)} paired edges"


def rising_edges(folder, name):
    """Every rising edge at the sampler inputs over the whole record."""
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", ["v(ref)", "v(div)"])
    vdd = spice.corner()["vdd"]
    return (measure.crossings(data["time"], data["v(ref)"], vdd / 2, +1),
            measure.crossings(data["time"], data["v(div)"], vdd / 2, +1))


def record_end(folder, name):
    """Time of the last point of a deck's clock record."""
    return float(measure.read_wrdata(Path(folder) / f"{name}.txt", ["v(ref)", "v(div)"])["time"][-1])


def phase_record(folder, name, first):
    """Edges at the sampler inputs from the first locked reference edge on, and their phase errors."""
    ref, div = rising_edges(folder, name)
    ref, div = ref[ref > first - PERIOD / 4], div[div > first - PERIOD / 4]
    return ref, div, measure.phase_errors(ref, div, PERIOD)


def words_at(folder, ref):
    """The integrator's word in each cycle, read from the bridge outputs half a period after each edge."""
    names = [f"v(w{index})" for index in range(10)]
    data = measure.read_wrdata(Path(folder) / "word.txt", names)
    samples = ref + PERIOD / 2
    samples = samples[samples <= data["time"][-1]]
    return measure.bus_values(data["time"], [data[name] for name in names], spice.corner()["vdd"] / 2, samples)


# SETTLING RUN (behavioural oscillator and divider, every other block on transistors)

# BEHAVIOURAL START
# The operating point of the behavioural decks finds itune only through gmin stepping, and at ff that
# failed with NaN from a fit that differed by microvolts from fits that converged. The DAC sees word 0
# during the operating point, so itune is seeded by .nodeset at the fitted level of word 0, which is
# where the operating point lies. A deck whose seeded start still fails runs once more without the seed.
SEEDED_STARTS = (True, False)


def behavioural_run(folder, name, body):
    """Log and CPU-s of the deck body(seeded), from the seeded start and then the unseeded one. The log
    names the fallback, and the CPU-s of a failed attempt are not counted."""
    for seeded in SEEDED_STARTS:
        try:
            return simulate(folder, name, body(seeded))
        except spice.SimulationError as error:
            if seeded == SEEDED_STARTS[-1] or not start_failed(error):
                raise
            log(f"{folder}: no operating point with itune seeded ({error}); running without the seed")


def behavioural_deck(folder, fit, gains, word, source, windows_text, start_error, integrator_until, enable="hi",
                     seeded=True):
    """The settling run's deck up to its analysis: the fitted oscillator and divider, every other block
    on transistors and the integrator RTL."""
    volts, amps, hertz = (fit["curve"][name] for name in ("voltage", "current", "frequency"))
    margin = 0.1
    # The divided edge lands start_error after the reference edges; phase counts ring cycles.
    n, target = fit["n"], fit["target_hz"]
    offset = -(target * (FIRST_EDGE + start_error)) % n
    return f"""
{DRIVER}
{FLOATING}
{SOLVER}
vdd vdd 0 {{vdd}}
{levels([("en", 1), ("boost", 0)])}
{source}
{windows_text}

* BEHAVIOURAL OSCILLATOR AND DIVIDER, FITTED AT THIS CORNER
* The diode takes the ring's current from itune; phase runs in ring cycles, less the target's own.
* The DAC sees word 0 until the integrator's preset lands on the first reference edge, so phase is
* counted only once the preset word has reached itune. The run then starts with the preset in place.
bdiode itune 0 i=pwl(v(itune), {table(volts, amps, margin)})
bphase 0 phase i=(pwl(v(itune), {table(volts, hertz, margin)}) - {target:.6e})*1e-9*0.5*(1+tanh((time-{PHASE_START:.4e})/5e-12))
cphase phase 0 1e-9
bdivided divided 0 v={{vdd}}*0.5*(1+tanh({EDGE_SHARPNESS}*sin(2*pi*({target:.6e}*time + v(phase) + {offset:.6f})/{n})))
* The source moves with time alone, which the step control does not see: an RC of 10 ps makes it see the edge.
rdivided divided divraw 1k
cdivided divraw 0 10f
xdivdrv vdd 0 divraw div clock_driver
.ic v(phase)=0
{f".nodeset v(itune)={volts[0]:.6g}" if seeded else ""}

* TRANSISTOR BLOCKS
xbias vdd 0 en icp idac igm iring bias
xpfd vdd 0 ref div up upb dn dnb pfd
xcp vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
xgm vdd 0 vp vref igm itune transconductor
xdac vdd 0 {nodes("w", 10)} idac iring itune integral_dac
xsampler vdd 0 ref div early bb_sampler
{integrator(folder, word, fit["band"], gains["ki_mantissa"], gains["ki_exponent"], integrator_until, enable)}
"""


def settling_run(folder, fit, gains, preset):
    edges, release, source = reference(FIRST_EDGE, SETTLE_CYCLES, step_cycle=SETTLE_CYCLES)
    stop = edges[-1] + PERIOD * 0.9
    body = lambda seeded: f"""
{behavioural_deck(folder, fit, gains, preset, source, windows(edges, stop), START_ERROR, release, seeded=seeded)}
.tran 1p {stop:.4e} 0 {LONG_STEP}
.control
{KEEP_TRTOL}
run
wrdata settle.txt v(ref) v(div)
wrdata tuning.txt v(vp) v(vref) v(itune)
wrdata word.txt {" ".join(f"v(w{index})" for index in range(10))}
.endc
"""
    used = behavioural_run(folder, "settle", body)[1]
    ref, div, errors = phase_record(folder, "settle", FIRST_EDGE)
    return errors, words_at(folder, ref), used


# HOLD CASE (the settling run's deck)
# After release the divided edges leave the windows that the settling run places around the reference
# edges, and filling the release with window breakpoints started every interval at a tenth of its
# length. The hold case therefore runs at the transistor decks' step limit throughout, with no windows.
# The phase needs about 30 cycles to close after 0.8 of a cycle has slipped, so the loop is released
# for 48 and must be back in lock over the last 8.

def hold_reference():
    """Reference edges of the hold case: in phase with the divided clock up to FIRST_EDGE, HOLD_CYCLES
    cycles HOLD_OFFSET slower, then at the divided clock's frequency again. The pump is on hold and
    the integrator disabled until half a period after the last slow edge."""
    edges = [PRESET_EDGE] + [float(edge) for edge in np.arange(FIRST_EDGE - PERIOD, PRESET_EDGE + PERIOD / 2, -PERIOD)[::-1]]
    edges += [FIRST_EDGE + cycle * PERIOD * (1 + HOLD_OFFSET) for cycle in range(HOLD_CYCLES)]
    release = edges[-1] + PERIOD / 2
    edges += [edges[-1] + cycle * PERIOD for cycle in range(1, RELEASE_CYCLES + 1)]
    source = (clock(edges) + stepped("hold", f"0 {{vdd}} {release:.6e} {{vdd}} {release + 10e-12:.6e} 0")
              + f"venable enable 0 pwl(0 0 {release:.6e} 0 {release + 10e-12:.6e} {{vdd}})\n")
    return edges, release, source


def cycle_slips(ref_edges, div_edges, after):
    """Cycles lost or gained by a tri-state PFD after the given time: an edge of one input that arrives
    while the PFD already holds that input's state. Edges before after only set the state."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.ndim != 1 or div.ndim != 1 or ref.size < 2 or div.size < 2:
        raise ValueError(f"cycle_slips needs two edges of each clock, got {ref.size} and {div.size}")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(div)) and np.isfinite(after)):
        raise ValueError("cycle_slips: edges and start must be finite")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(div) <= 0):
        raise ValueError("cycle_slips: edges must rise strictly")
    if not (ref[0] < after < ref[-1] and div[0] < after < div[-1]):
        raise ValueError(f"cycle_slips: {after:.6g} s is not inside both records")

    # A reference edge sorts ahead of a divided edge at the same time.
    events = sorted([(time, 0, +1) for time in ref] + [(time, 1, -1) for time in div])
    state, slips = 0, 0
    for time, _, sign in events:
        if state == sign:
            slips += time > after
        elif state == -sign:
            state = 0
        else:
            state = sign
    return slips


def hold_run(folder, fit, gains, word):
    edges, release, source = hold_reference()
    stop = edges[-1] + PERIOD * 0.6
    body = lambda seeded: f"""
{behavioural_deck(folder, fit, gains, word, source, "", 0.0, FIRST_EDGE - PERIOD / 2, enable="enable", seeded=seeded)}
.tran 1p {stop:.4e} 0 {max_step()}
.control
{KEEP_TRTOL}
run
wrdata hold.txt v(ref) v(div)
wrdata tuning.txt v(vp) v(vref) v(itune)
.endc
"""
    used = behavioural_run(folder, "hold", body)[1]
    vdd = spice.corner()["vdd"]
    folder = Path(folder)
    data = measure.read_wrdata(folder / "hold.txt", ["v(ref)", "v(div)"])
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, +1)
    div = measure.crossings(data["time"], data["v(div)"], vdd / 2, +1)
    if len(ref) != len(edges):
        raise spice.SimulationError(f"the hold run gave {len(ref)} of {len(edges)} reference edges")

    # Hold figures over the slow cycles, against itune at their start
    tuning = measure.read_wrdata(folder / "tuning.txt", ["v(vp)", "v(vref)", "v(itune)"])
    time = tuning["time"]
    held = (time >= FIRST_EDGE - PERIOD / 4) & (time <= release)
    if np.count_nonzero(held) < 100:
        raise spice.SimulationError("the hold run recorded too few points while held")
    vp_error = float(np.max(np.abs(tuning["v(vp)"][held] - tuning["v(vref)"][held])))
    itune = tuning["v(itune)"][held]
    itune_error = float(np.max(np.abs(itune - itune[0])))

    # Release figures
    released = ref[ref > release]
    slips = cycle_slips(ref, div, release)
    settled = measure.phase_errors(released[-HOLD_SETTLED:], div, PERIOD)
    if len(settled) != HOLD_SETTLED:
        raise spice.SimulationError(f"the hold run paired {len(settled)} of its last {HOLD_SETTLED} edges")
    return {"vp_v": vp_error, "itune_v": itune_error, "slips": slips,
            "settled_s": float(np.max(np.abs(settled))), "cpu": used}


# WHOLE TRANSISTOR RUN

def probe_run(folder, fit, gains, word):
    """Where the divided edges fall with the pump on hold and no reference, and the ring's frequency over
    the last 2 ns. The whole deck is identical to the locked run up to its first locked edge, so the
    reference can be placed on these edges."""
    folder = Path(folder)
    stop = TRANSISTOR_START + 2.1e-9
    deck = lambda start, uic: f"""
{core(start, fit["n"])}
{clock([PRESET_EDGE])}
{levels([("hold", 1)])}
{integrator(folder, word, fit["band"], gains["ki_mantissa"], gains["ki_exponent"], PRESET_EDGE + PERIOD / 2)}
.tran 1p {stop:.6e} 0 {max_step()}{" uic" if uic else ""}
.control
{KEEP_TRTOL}
run
wrdata probe.txt v(div) v(ph0)
.endc
"""
    used = started(folder, "probe", deck, lambda: free_levels(folder, fit["band"], word, fit["n"]))[1]
    data = measure.read_wrdata(folder / "probe.txt", ["v(div)", "v(ph0)"])
    vdd = spice.corner()["vdd"]
    divided = measure.crossings(data["time"], data["v(div)"], vdd / 2, +1)
    divided = divided[divided > PRESET_EDGE + 1e-9]
    if len(divided) < 1:
        raise spice.SimulationError("the transistor divider gave no edge after start-up in the probe run")
    ring = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, +1)
    ring = ring[ring > stop - 2.1e-9]
    if len(ring) < 5:
        raise spice.SimulationError("the probe run's ring gave fewer than five edges in its last 2 ns")
    ring_hz = (len(ring) - 1) / (ring[-1] - ring[0])

    # The run stops before the divided edge that the locked run starts on. With the pump on hold the ring
    # runs at a constant frequency, so that edge lies whole divided periods after the last one seen.
    return locked_edge(divided, fit["n"] / ring_hz), ring_hz, used


def locked_edge(divided, period):
    """The divided edge that the locked run starts on, from the probe's divided edges after start-up.

    The preset edge leaves the PFD's up state set, and only a divided edge with its in-phase reference
    edge clears it before the pump is released. The locked run therefore starts on or after
    TRANSISTOR_START and at least one divided period after the first divided edge of the probe."""
    divided = np.asarray(divided, dtype=float)
    if divided.ndim != 1 or divided.size < 1 or not np.all(np.isfinite(divided)) or not period > 0:
        raise ValueError(f"no locked edge from divided edges {divided!r} at a period of {period!r} s")
    last = divided[-1]
    periods = max(0, math.ceil((TRANSISTOR_START - last) / period), round((divided[0] - last) / period) + 1)
    return float(last + periods * period)


def count_close(edges):
    """End of the count window, half a period after the last reference edge of the run."""
    return float(edges[-1]) + PERIOD / 2


def transistor_run(folder, fit, gains, word, first, step):
    """TRANSISTOR_CYCLES reference cycles from lock with a reference phase step at STEP_CYCLE. The run
    stops just after the count window closes, half a period after the last counted edge."""
    folder = Path(folder)
    edges, release, source = reference(first, TRANSISTOR_CYCLES, step)
    stop = count_close(edges) + COUNT_MARGIN
    deck = lambda start, uic: f"""
{core(start, fit["n"])}
{source}
{integrator(folder, word, fit["band"], gains["ki_mantissa"], gains["ki_exponent"], release)}
.tran 1p {stop:.6e} 0 {max_step()}{" uic" if uic else ""}
.control
{KEEP_TRTOL}
run
wrdata transistor.txt v(ref) v(div)
wrdata spur.txt v(ph0)
.endc
"""
    try:
        used = started(folder, "transistor", deck, lambda: free_levels(folder, fit["band"], word, fit["n"]))[1]
    except spice.SimulationError:
        log(f"{folder}: {records_so_far(folder, 'transistor', first)}")
        raise
    ref, div, errors = phase_record(folder, "transistor", first)
    if len(ref) != TRANSISTOR_CYCLES or len(errors) != TRANSISTOR_CYCLES:
        raise spice.SimulationError(f"the transistor run paired {len(errors)} of {TRANSISTOR_CYCLES} reference edges")
    # The count's window opens half a period before the first locked edge, so it takes the whole record,
    # whose in-phase edges before lock lie ahead of it.
    whole_ref, whole_div = rising_edges(folder, "transistor")
    count = measure.count_error(whole_ref, whole_div, ref[0] - PERIOD / 2, count_close(ref),
                                recorded=record_end(folder, "transistor"))

    # The spur is read over the locked cycles ahead of the step, ending before the stepped edge.
    data = measure.read_wrdata(folder / "spur.txt", ["v(ph0)"])
    quiet = (data["time"] >= first - PERIOD / 2) & (data["time"] <= ref[STEP_CYCLE] - abs(step) - 20e-12)
    spur = measure.spur_dbc(data["time"][quiet], data["v(ph0)"][quiet], fit["target_hz"], REFERENCE_HZ)
    return {"ref": ref, "div": div, "errors": errors[:TRANSISTOR_CYCLES], "count": count, "spur": spur, "cpu": used}


def step_agreement(late, early, model_late, model_early, step_cycle=STEP_CYCLE):
    """Largest gap between the difference of the two runs' errors and the model's, from the step on, in
    percent of the model's largest difference."""
    arrays = [np.asarray(values, dtype=float) for values in (late, early, model_late, model_early)]
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1:
        raise ValueError("step_agreement needs four error records of one length")
    if not step_cycle < arrays[0].size or not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("step_agreement needs finite records that reach past the step")
    run = (arrays[0] - arrays[1])[step_cycle:]
    expected = (arrays[2] - arrays[3])[step_cycle:]
    scale = np.max(np.abs(expected))
    if not scale > 0:
        raise ValueError("the model's two step responses do not differ")
    return float(100 * np.max(np.abs(run - expected)) / scale)


def ring_gains(fit, pump, gains, corner):
    """The model's parameters for the pump, filter and transconductor measured or drawn at this corner
    and the ring fitted at the fit's N."""
    icp = (pump["icp_up_a"] + pump["icp_down_a"]) / 2
    return dict(model.PLAN, **gains, kvco_hz_per_a=fit["kvco_hz_per_a"], ilsb_a=fit["ilsb_a"], icp_a=icp,
                r_ohm=R_FILTER * corner["rfactor"], cripple_f=C_RIPPLE * corner["cfactor"], gm_s=fit["gm_s"],
                sigma_s=SIGMA)


def lock_word_of(fit, pump, measured):
    """Word at which the loop locks at the fit's N.

    With the sampler centred the pump still delivers its net charge each cycle, which holds vp above
    vref and adds Gm times that to itune, so the loop settles that many LSB below the fitted word."""
    pump_share = fit["gm_s"] * measured["r_ohm"] * pump["net_charge_c"] / PERIOD / fit["ilsb_a"]
    return fit["target_word"] - pump_share


def fit_figures(fit, measured, lock_word, latency, cpu):
    n = fit["n"]
    margins = model.margins(measured, n)
    figures = [("band", f"{fit['band']}"),
               ("lock_word", f"{lock_word:.2f}"),
               ("kvco_ghz_per_ma", f"{fit['kvco_hz_per_a'] * 1e-12:.4f}"),
               ("ilsb_ua", f"{fit['ilsb_a'] * 1e6:.4f}"),
               ("itune_mv_per_lsb", f"{fit['volts_per_lsb'] * 1e3:.4f}"),
               ("gm_ms", f"{fit['gm_s'] * 1e3:.4f}"),
               ("divider_latency_ps", f"{latency * 1e12:.2f}"),
               ("model_crossover_mhz", f"{margins.crossover_hz / 1e6:.3f}"),
               ("model_phase_margin_deg", f"{margins.phase_margin_deg:.2f}"),
               ("fit_cpu_s", f"{cpu:.1f}")]
    return [(named(name, n), value) for name, value in figures]


def fit_probe_lsb(fit, word, probe_hz):
    """The probe's ring frequency less the fit's at the same word, in LSB of the fit."""
    if not (math.isfinite(probe_hz) and probe_hz > 0 and fit["hz_per_lsb"] > 0 and 0 <= word <= 1023):
        raise ValueError(f"no agreement of fit and probe from {probe_hz!r} Hz at word {word!r} "
                         f"and {fit['hz_per_lsb']!r} Hz a LSB")
    return float((probe_hz - np.polyval(fit["of_frequency"], word)) / fit["hz_per_lsb"])


def whole(folder, fit, pump, gains, measured, lock_word):
    """The probe and the two whole transistor runs at the fit's N, started in lock, and their figures."""
    folder = Path(folder)
    n, target = fit["n"], fit["target_hz"]
    r_filter = measured["r_ohm"]

    # The probe gives the whole deck's own frequency at the chosen word; what is left over from the
    # target is made up by vp, through the static phase error at which the pump supplies it.
    word = int(round(lock_word))
    divided, ring_hz, probe_cpu = probe_run(folder / "probe", fit, gains, word)
    probe_hz = ring_hz
    agreement_lsb = fit_probe_lsb(fit, word, probe_hz)
    residual = (target - ring_hz) / fit["hz_per_lsb"]
    if abs(residual) > 1.5:
        # The corrected word changes the ring's frequency from the moment the preset lands, so the
        # divided edge moves by the ring cycles that the change gains up to it.
        correction = int(round(residual))
        word += correction
        moved_hz = ring_hz + correction * fit["hz_per_lsb"]
        divided = PHASE_START + (divided - PHASE_START) * ring_hz / moved_hz
        log(f"N = {n}: probe at {ring_hz / 1e9:.5f} GHz, {residual:.2f} LSB off: word {word}, "
            f"expected at {moved_hz / 1e9:.5f} GHz")
        ring_hz = moved_hz
    vp_offset = (target - ring_hz) / fit["kvco_hz_per_a"] / fit["gm_s"]
    static = error_for_charge(pump, vp_offset * PERIOD / r_filter)
    first = divided - static - pump["driver_delay"]
    runs = parallel([lambda step=step: transistor_run(folder / f"step{'+' if step > 0 else '-'}", fit, gains, word,
                                                      first, step) for step in (STEP, -STEP)])

    counts, signs, drifts, starts, spurs = [], [], [], [], []
    for run, step in zip(runs, (STEP, -STEP)):
        step_errors = run["errors"]
        counts.append(abs(run["count"]))
        signs.append(measure.correction_sign(step_errors, STEP_CYCLE, step))
        drifts.append(float(np.mean(np.diff(step_errors[:STEP_CYCLE]))))
        starts.append(float(step_errors[0] - static))
        spurs.append(run["spur"])

    # The two runs share their start, offset and drift, so their difference is the loop's answer to a
    # 2*STEP reference step alone. The model's two runs start from the runs' mean first error.
    start = float(np.mean([run["errors"][0] for run in runs]))
    expected = [model.started_step_response(measured, n, TRANSISTOR_CYCLES, STEP_CYCLE, step, static, start)
                for step in (STEP, -STEP)]
    model_drift = float(np.mean(np.diff(expected[0][:STEP_CYCLE])))
    agreement = step_agreement(runs[0]["errors"], runs[1]["errors"], *expected)
    figures = [("transistor_word", f"{word}"),
               ("probe_ring_ghz", f"{probe_hz / 1e9:.6f}"),
               ("fit_probe_lsb", f"{agreement_lsb:.2f}"),
               ("transistor_ring_ghz", f"{ring_hz / 1e9:.6f}"),
               ("lock_vp_offset_mv", f"{vp_offset * 1e3:.3f}"),
               ("lock_static_error_ps", f"{static * 1e12:.2f}"),
               ("transistor_start_offset_ps", f"{max(starts, key=abs) * 1e12:.2f}"),
               ("drift_ps_per_cycle", f"{max(drifts, key=abs) * 1e12:.3f}"),
               ("count_error", f"{max(counts)}"),
               ("correction_sign", f"{min(signs)}"),
               ("model_drift_ps_per_cycle", f"{model_drift * 1e12:.3f}"),
               ("step_agreement_pct", f"{agreement:.2f}"),
               ("reference_spur_dbc", f"{max(spurs):.2f}"),
               ("probe_cpu_s", f"{probe_cpu:.1f}"),
               ("transistor_late_step_cpu_s", f"{runs[0]['cpu']:.1f}"),
               ("transistor_early_step_cpu_s", f"{runs[1]['cpu']:.1f}")]
    return [(named(name, n), value) for name, value in figures]


def checked_ratio(ratio, n):
    if abs(ratio - n) > 0.01:
        raise spice.SimulationError(f"the transistor divider divides by {ratio:.3f}, not {n}")


def main():
    corner = spice.corner()
    folder = corner["dir"]
    log(f"loop bench at {corner['name']}")

    # BAND CHOICE, DIVIDER AND PUMP
    jobs = [lambda band=band: oscillator_point(folder / "oscillator" / f"band{band}", band, 512, rises=(3, 5)) for band in (0, 30)]
    jobs += [lambda: divider_latency(folder / "divider"), lambda: pump_run(folder / "pump")]
    fast, slow, (ratio, latency, divider_cpu), pump = parallel(jobs)
    checked_ratio(ratio, N)
    band = choose_band({0: fast, 30: slow})

    # OSCILLATOR FIT
    fit = fit_oscillator(folder / "oscillator", band)
    fit_cpu = fast["cpu"] + slow["cpu"] + fit["cpu"]
    log(f"band {fit['band']}, word {fit['target_word']:.2f}, kvco {fit['kvco_hz_per_a'] * 1e-12:.3f} GHz/mA, "
        f"latency {latency * 1e12:.1f} ps")

    # MEASURED LOOP
    # Ki is the control register's value after reset, which the logic applies.
    gains = {"ki_mantissa": logic.RESET_KI_MANTISSA, "ki_exponent": logic.RESET_KI_EXPONENT}
    measured = ring_gains(fit, pump, gains, corner)

    # LOCK WORD
    lock_word = lock_word_of(fit, pump, measured)
    preset = int(round(lock_word)) + PRESET_OFFSET
    word = int(round(lock_word))
    if not (0 <= word and preset <= 1023):
        raise spice.SimulationError(f"lock word {lock_word:.2f} leaves no room for the preset offset")

    def settle():
        errors, words, used = settling_run(folder / "settle", fit, gains, preset)
        if len(errors) < LOCK_WINDOW + 4:
            raise spice.SimulationError(f"the settling run paired only {len(errors)} edges")
        if len(words) < min(PULL_CYCLES, SETTLE_CYCLES) - 1:
            raise spice.SimulationError(f"the settling run gave the word for only {len(words)} cycles")
        return [("start_error_ps", f"{errors[0] * 1e12:.2f}"),
                ("lock_error_ps", f"{measure.peak_error(errors, LOCK_WINDOW) * 1e12:.3f}"),
                ("lock_offset_ps", f"{float(np.mean(errors[-LOCK_WINDOW:])) * 1e12:.3f}"),
                ("settle_final_word", f"{int(words[-1])}"),
                ("integral_pull_lsb", f"{preset - int(words[min(PULL_CYCLES, len(words)) - 1])}"),
                ("settle_cpu_s", f"{used:.1f}")]

    def hold():
        held = hold_run(folder / "hold", fit, gains, int(round(lock_word)))
        return [("hold_vp_mv", f"{held['vp_v'] * 1e3:.4f}"),
                ("hold_itune_lsb", f"{held['itune_v'] / fit['volts_per_lsb']:.3f}"),
                ("hold_slips", f"{held['slips']}"),
                ("hold_settled_error_ps", f"{held['settled_s'] * 1e12:.2f}"),
                ("hold_cpu_s", f"{held['cpu']:.1f}")]

    def other():
        # The other N has a fit, divider deck and lock word of its own, from the same band choice and pump.
        base = folder / f"n{OTHER_N}"
        (other_ratio, other_latency, other_divider_cpu), other_fit = parallel([
            lambda: divider_latency(base / "divider", OTHER_N),
            lambda: fit_oscillator(base / "oscillator", choose_band({0: fast, 30: slow}, OTHER_N), OTHER_N)])
        checked_ratio(other_ratio, OTHER_N)
        other_measured = ring_gains(other_fit, pump, gains, corner)
        other_lock_word = lock_word_of(other_fit, pump, other_measured)
        if not 0 <= round(other_lock_word) <= 1023:
            raise spice.SimulationError(f"lock word {other_lock_word:.2f} at N = {OTHER_N} lies outside the DAC")
        log(f"N = {OTHER_N}: band {other_fit['band']}, word {other_fit['target_word']:.2f}, "
            f"kvco {other_fit['kvco_hz_per_a'] * 1e-12:.3f} GHz/mA")
        figures = fit_figures(other_fit, other_measured, other_lock_word, other_latency, other_fit["cpu"])
        figures.append((named("divider_cpu_s", OTHER_N), f"{other_divider_cpu:.1f}"))
        return figures + whole(base, other_fit, pump, gains, other_measured, other_lock_word)

    # The hold case and the runs at N = 10 run at the typical corner only, beside the settling run,
    # because they cost about 10 and 17 CPU-minutes at tt. A failed branch leaves the figures of the
    # others printed, and the bench then fails.
    cases = [("whole transistor runs", lambda: whole(folder, fit, pump, gains, measured, lock_word)),
             ("settling run", settle)]
    if corner["name"] == "tt":
        cases += [("hold case", hold), (f"whole transistor runs at N = {OTHER_N}", other)]
    with ThreadPoolExecutor(max_workers=len(cases)) as branches:
        running = [(name, branches.submit(case)) for name, case in cases]
        figures = fit_figures(fit, measured, lock_word, latency, fit_cpu)
        figures += [("settle_preset_word", f"{preset}"),
                    ("icp_up_ua", f"{pump['icp_up_a'] * 1e6:.3f}"),
                    ("icp_down_ua", f"{pump['icp_down_a'] * 1e6:.3f}"),
                    ("pump_net_charge_fc", f"{pump['net_charge_c'] * 1e15:.4f}"),
                    ("ki_mantissa", f"{gains['ki_mantissa']}"),
                    ("ki_exponent", f"{gains['ki_exponent']}"),
                    ("divider_cpu_s", f"{divider_cpu:.1f}"),
                    ("pump_cpu_s", f"{pump['cpu']:.1f}")]
        failures = []
        for name, branch in running:
            try:
                figures += branch.result()
            except (spice.SimulationError, ValueError) as error:
                failures.append(f"{name}: {error}")

    # Every ngspice run of the bench, failed attempts included
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_s", f"{children.ru_utime + children.ru_stime:.1f}"))
    for name, value in figures:
        print(f"{name} = {value}")
    for failure in failures:
        log(f"loop bench failed in its {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
