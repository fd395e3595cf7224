import functools
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import handover, kick, measure, noise, spice  # noqa: E402
from model import loop as model  # noqa: E402
from model import quantisation  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
N_VALUES = range(10, 17)
SIGMA_FACTORS = (0.5, 1.0, 2.0)
TARGETS_HZ = (2.5e9, 4.0e9)
JITTER_CARRIER_HZ = 4.0e9
JITTER_BAND_HZ = (10e3, 100e6)
NOISE_SPAN_HZ = (1e3, 1e9)
BITS, UNITS, PHASES = 10, 31, 8
CELLS = ("bias", "pfd", "charge_pump", "transconductor", "integral_dac", "ring", "band_driver", "band_bank",
         "phase_buffer", "prescaler", "program_counter", "swallow_counter", "bb_sampler")
MAP_TEMPS_C = (-40, 25, 125)  # band maps of the ramp, the corner's own temperature among them

# BAND MAP
MAP_WORDS = (64, 960)         # the words that the step table matches across a hand-over
PROBE_WORD = 512
PROBE_BANDS = (4, 24)
BAND_REACH = 0.085            # half the word range of a band, with room for the probe's estimate
SETTLE = 300e-12             # the band line drivers (up to about 150 ps at ss) and the switch after them
MAP_EDGES = 2
START_UP = 0.6e-9
MAP_STEP = 3e-12              # the loop bench's limit; 4 ps moved the ramp's stale entries by up to 3.6 LSB
MAP_METHOD = "gear"
LINE_EDGE = 10e-12

# STEPS AND KICKS AT 4 GHZ
WORD_STEP = 300
STEP_WAIT = 1.6e-9
KICKS = 20
KICK_SPACING = 3              # ring cycles between kicks
KICK_CHARGE = 10e-15
KICK_WIDTH = 5e-12
KICK_STEP = 5e-12
START_CHARGE = 5e-15           # on p0 to leave the symmetric point

# NOISE
# Gmin stepping fails at ff and -40 C with the ring free, so its nodes are set near the symmetric
# point that the noise runs need, and the run checks that it got there.
RING_SPREAD = 0.05            # of the supply, between the highest and lowest ring node

# PUMP
PUMP_OFFSET = 100e-12
PUMP_STEP = "2p"

# SOLVER
# Nodes between two off devices leak too little at -40 C for an operating point. 10 GOhm on every node
# settles them and moves no figure.
FLOATING = ".options rshunt=1e10"


def log(*words):
    print(*words, file=sys.stderr, flush=True)


@functools.cache
def cells():
    return spice.netlist_with(CELLS)


CPU = []


def run(folder, name, body, temp=None):
    text, used = spice.run_timed(folder, name, body, netlist=cells(), temp=temp)
    CPU.append(used)
    log(f"{Path(folder).name}: {used:.0f} CPU-s")
    return text


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


# DECK PARTS

def tuning_path(vdd):
    return f"""
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en icp idac igm iring bias

* PUMP ON HOLD
vhold hold 0 {vdd}
vboost boost 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xpump vdd 0 up upb dn dnb hold boost icp vp vref charge_pump

* SUMMING NODE
xgm vdd 0 vp vref igm tune transconductor
xdac vdd 0 {nodes("w", BITS)} idac iring tune integral_dac
vprobe tune itune 0
"""


def oscillator():
    """Ring, band line drivers, band banks and buffers at the top level, so that a kick can reach a ring node."""
    lines = [f"xring vdd 0 itune {nodes('p', PHASES)} ring",
             f"xdriver vdd 0 {nodes('t', UNITS)} {nodes('g', UNITS)} band_driver"]
    for index in range(PHASES):
        lines.append(f"xbank{index} p{index} 0 {nodes('g', UNITS)} band_bank")
        lines.append(f"xbuffer{index} vdd 0 p{index} ph{index} phase_buffer")
        lines.append(f"cspine{index} ph{index} 0 20f")
    return "\n".join(lines)


def start(vdd, kind=".ic"):
    """The ring's latches hold a metastable operating point, so its nodes start on a running waveform.

    With kind "middle" every ring node is set to half the supply, the operating point that the noise
    runs use, and a small charge on p0 starts the ring from there."""
    if kind == "middle":
        peak = 2 * START_CHARGE / KICK_WIDTH
        return (".nodeset " + " ".join(f"v(p{index})={vdd / 2:.4f}" for index in range(PHASES))
                + f"\nistart 0 p0 pwl(0 0 10p 0 {10e-12 + KICK_WIDTH / 2:.4e} {peak:.4e} {10e-12 + KICK_WIDTH:.4e} 0)")
    return f"{kind} " + " ".join(f"v(p{index})={vdd * (0.5 + 0.5 * math.sin(math.radians(22.5 - 45 * index))):.3f}"
                                 for index in range(PHASES))


# RING START
# At -40 C the operating point often fails with the ring nodes held at their .ic values. With .nodeset
# it is found, but the trap rule, and Gear at 8 ps steps, then return NaN within the first nanosecond
# now and then (first free node xbias.enb). Cold decks therefore start from .nodeset under Gear at 4 ps
# at most, and any deck that fails at its operating point or on a time step goes down this list. The
# last entry starts from the ring's symmetric point, which the noise runs find at ff and -40 C where
# the other starts have no operating point.
# The first entry takes the deck's own method and step.
STARTS = (
    (".ic", None, START_UP, None),
    (".nodeset", ".options method=gear", 1.5e-9, 4e-12),
    (".ic", ".options method=gear", START_UP, 4e-12),
    (".nodeset", ".options method=gear", 1.5e-9, 2e-12),
    ("middle", ".options method=gear", 1.5e-9, 4e-12),
)
COLD_C = 0.0                  # at or below this a deck starts at the second entry
FIRST_START = {}              # by temperature, the entry that last worked there
RETRY = ("operating point", "Timestep too small")


def ring_run(folder, name, build, vdd, step, temp=None, method="trap"):
    """Run a ring deck built by build(start_lines, start_up, step_limit); returns the start-up time that it used."""
    at = spice.corner()["temp"] if temp is None else temp
    first = FIRST_START.get(at, 1 if at <= COLD_C else 0)
    for index in range(first, len(STARTS)):
        kind, options, start_up, cap = STARTS[index]
        if options is None:
            options = f".options method={method}" if method != "trap" else ""
        limit = step if cap is None else min(step, cap)
        try:
            run(folder, name, build(f"{options}\n{start(vdd, kind)}", start_up, f"{limit * 1e12:g}p"), temp)
            FIRST_START[at] = index
            return start_up
        except spice.SimulationError as error:
            if index + 1 == len(STARTS) or not any(reason in str(error) for reason in RETRY):
                raise
            log(f"{folder}: {name} failed with {kind}{' ' + options if options else ''}, going on to the next start "
                f"({error})")


def control_lines(schedule, vdd):
    """Word and band lines from (time, band, word) entries, each line a source with 10 ps edges."""
    def level(band, word, line):
        kind, index = line[0], int(line[1:])
        return (word >> index) & 1 if kind == "w" else int(index < band)

    lines = []
    for line in [f"w{index}" for index in range(BITS)] + [f"t{index}" for index in range(UNITS)]:
        points = [(0.0, level(schedule[0][1], schedule[0][2], line))]
        for time, band, word in schedule[1:]:
            value = level(band, word, line)
            if value != points[-1][1]:
                points += [(time, points[-1][1]), (time + LINE_EDGE, value)]
        pairs = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points)
        lines.append(f"v{line} {line} 0 pwl({pairs})")
    return "\n".join(lines)


# RING TRANSIENTS

def ring_windows(folder, name, points, durations, temp, vdd):
    """Frequency and itune current in one window per (band, word) point of one transient.

    The first window is lengthened by the ring's start-up."""
    def timeline(start_up):
        lengths = np.array(durations, dtype=float)
        lengths[0] += start_up
        return np.concatenate([[0.0], np.cumsum(lengths)[:-1]]), lengths

    def build(start_lines, start_up, limit):
        starts, lengths = timeline(start_up)
        schedule = [(time, band, word) for time, (band, word) in zip(starts, points)]
        return f"""
{FLOATING}
{tuning_path(vdd)}
{control_lines(schedule, vdd)}
{oscillator()}
{start_lines}
.tran 1p {float(np.sum(lengths)):.6e} 0 {limit}
.control
run
wrdata {name}.txt v(ph0) i(vprobe)
.endc
"""

    start_up = ring_run(folder, name, build, vdd, MAP_STEP, temp, MAP_METHOD)
    starts, durations = timeline(start_up)
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", ["v(ph0)", "i(vprobe)"])
    edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, +1)
    results = []
    for index, (begin, length) in enumerate(zip(starts, durations)):
        settle = SETTLE + (start_up if index == 0 else 0.0)
        inside = edges[(edges >= begin + settle) & (edges <= begin + length)]
        if len(inside) < MAP_EDGES:
            raise spice.SimulationError(f"{folder}: {len(inside)} edges at band {points[index][0]}, word {points[index][1]}")
        frequency = (len(inside) - 1) / (inside[-1] - inside[0])
        window = (data["time"] >= inside[0]) & (data["time"] <= inside[-1])
        current = np.trapezoid(data["i(vprobe)"][window], data["time"][window]) / (data["time"][window][-1] - data["time"][window][0])
        results.append((frequency, current))
    return results, edges, data


def window(frequency_guess):
    """Settling time and room for MAP_EDGES edges of a ring no slower than the guess."""
    return SETTLE + MAP_EDGES / frequency_guess


def probe(folder, temp, vdd):
    """Band capacitance taken as linear in code: 1/f = a + c*band at mid-scale, from two bands."""
    guesses = (2.5e9, 1.2e9)
    durations = [window(guess) for guess in guesses]
    results, _, _ = ring_windows(folder, "probe", [(band, PROBE_WORD) for band in PROBE_BANDS], durations, temp, vdd)
    (fast, _), (slow, _) = results
    slope = (1 / slow - 1 / fast) / (PROBE_BANDS[1] - PROBE_BANDS[0])
    if slope <= 0:
        raise spice.SimulationError(f"{folder}: band {PROBE_BANDS[1]} is not slower than band {PROBE_BANDS[0]}")
    offset = 1 / fast - slope * PROBE_BANDS[0]
    return lambda band: 1 / (offset + slope * band)


def chosen_bands(estimates, target):
    """Bands that may hold target between the mapped words at any of the estimates' temperatures."""
    return sorted({band for estimate in estimates for band in range(UNITS + 1)
                   if estimate(band) * (1 - BAND_REACH) <= target <= estimate(band) * (1 + BAND_REACH)})


def map_word(folder, bands, estimate, temp, vdd, word):
    """Frequency and itune current of every band at one word, in one transient."""
    points = [(band, word) for band in bands]
    durations = [window(0.85 * estimate(band)) for band in bands]
    return ring_windows(folder, "map", points, durations, temp, vdd)[0]


def band_map(folder, bands, words):
    """The band map of one temperature from the results of map_word at each word."""
    hz = np.array([[frequency for frequency, _ in words[word]] for word in MAP_WORDS]).T
    amps = np.array([[current for _, current in words[word]] for word in MAP_WORDS]).T
    if np.any(np.diff(hz, axis=0) >= 0):
        raise spice.SimulationError(f"{folder}: frequency does not fall with band code")
    if np.any(np.diff(hz, axis=1) <= 0) or np.any(np.diff(amps, axis=1) <= 0):
        raise spice.SimulationError(f"{folder}: frequency or itune does not rise with the word")
    return hz, amps


def holding(bands, hz, target):
    """Band and word that hold target, preferring the band where the word lies nearest mid-range."""
    choices = []
    for row, band in enumerate(bands):
        low, high = hz[row]
        if low <= target <= high:
            word = MAP_WORDS[0] + (target - low) / (high - low) * (MAP_WORDS[1] - MAP_WORDS[0])
            choices.append((abs(word - 512), band, row, word))
    if not choices:
        raise spice.SimulationError(f"no band holds {target / 1e9:g} GHz between words {MAP_WORDS[0]} and {MAP_WORDS[1]}")
    _, band, row, word = min(choices)
    return band, row, word


def kicks_and_steps(folder, band, word, frequency, vdd):
    """Band switch, word step and KICKS charge kicks on p0 at points spread over one cycle, in one transient.

    The run starts a band away and WORD_STEP below the word, switches the band, then steps the word."""
    low_word = max(0, int(round(word)) - WORD_STEP)
    word = int(round(word))
    cycle = 1 / frequency
    neighbour = band + 1 if band < UNITS else band - 1

    def timeline(start_up):
        band_switch = start_up + STEP_WAIT
        word_switch = band_switch + STEP_WAIT
        first_kick = word_switch + STEP_WAIT
        kicks = [first_kick + (KICK_SPACING * index + index / KICKS) * cycle for index in range(KICKS)]
        return band_switch, word_switch, first_kick, kicks

    def build(start_lines, start_up, limit):
        band_switch, word_switch, _, kicks = timeline(start_up)
        stop = kicks[-1] + (KICK_SPACING + 1) * cycle
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        pulses = " ".join(f"{time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} {time + KICK_WIDTH:.6e} 0" for time in kicks)
        schedule = [(0.0, neighbour, low_word), (band_switch, band, low_word), (word_switch, band, word)]
        return f"""
{FLOATING}
{tuning_path(vdd)}
{control_lines(schedule, vdd)}
{oscillator()}
ikick 0 p0 pwl(0 0 {pulses})
{start_lines}
.tran 1p {stop:.6e} 0 {limit}
.control
run
wrdata kicks.txt v(ph0)
.endc
"""

    band_switch, word_switch, first_kick, kicks = timeline(ring_run(folder, "kicks", build, vdd, KICK_STEP))
    data = measure.read_wrdata(Path(folder) / "kicks.txt", ["v(ph0)"])
    edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, +1)
    middle = LINE_EDGE / 2
    band_step = noise.step_moment(edges, band_switch + middle, settle=3, window=3)
    word_step = noise.step_moment(edges, word_switch + middle, settle=3, window=3)
    kicked = edges[edges > first_kick - 3 * cycle]
    shifts, period = noise.kick_shifts(kicked, np.array(kicks) + KICK_WIDTH / 2)

    # Point of the cycle of each kick, from the ph0 edge before it
    phases = np.array([((time + KICK_WIDTH / 2) - kicked[kicked <= time + KICK_WIDTH / 2][-1]) / period for time in kicks])
    sensitivity = -shifts / KICK_CHARGE  # advance per injected charge, s/C
    slope = ph0_slew(data, vdd)
    return {"band_step": band_step, "word_step": word_step, "phases": phases, "sensitivity": sensitivity,
            "period": period, "ph0_slew": slope, "low_word": low_word}


def ph0_slew(data, vdd):
    """Slope of ph0 at its mid-level rising crossings, V/s."""
    time, voltage = data["time"], data["v(ph0)"]
    index = np.nonzero((voltage[:-1] < vdd / 2) & (voltage[1:] >= vdd / 2))[0]
    slopes = (voltage[index + 1] - voltage[index]) / (time[index + 1] - time[index])
    return float(np.median(slopes))


def cycle_mean(phases, values):
    """Mean over one cycle of samples at scattered points, by the trapezoid rule around the circle."""
    order = np.argsort(phases)
    x = np.concatenate([phases[order], [phases[order][0] + 1]])
    y = np.concatenate([values[order], [values[order][0]]])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


# PUMP, FILTER AND TRANSCONDUCTOR

def pump(folder, vdd, boost=False, temp=None):
    """Icp up and down from the extra charge of a 100 ps offset, on-time at zero offset, and reference slew,
    with the boost leg steered into vp when boost is set."""
    edge = 20e-12
    offsets = (0.0, 0.0, PUMP_OFFSET, -PUMP_OFFSET, 0.0)
    ref = [1e-9 + PERIOD * cycle for cycle in range(len(offsets))]
    div = [time + offset for time, offset in zip(ref, offsets)]

    def clock(name, rises):
        points = ["0 0"]
        for rise in rises:
            points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {vdd}",
                       f"{rise + PERIOD / 2 - edge / 2:.6e} {vdd}", f"{rise + PERIOD / 2 + edge / 2:.6e} 0"]
        return f"v{name}_source {name}_s 0 pwl({' '.join(points)})"

    stop = ref[-1] + PERIOD - 0.5e-9
    body = f"""
{FLOATING}
.options itl1=1000
vsupply vdd 0 {vdd}
{clock("ref", ref)}
{clock("div", div)}

* DRIVERS
Nref1p ref_i ref_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref1n ref_i ref_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref2p ref ref_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nref2n ref ref_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ndiv1p div_i div_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndiv1n div_i div_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndiv2p div div_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ndiv2n div div_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
vhold hold 0 0
vboost boost_level 0 {vdd if boost else 0}
rboost boost_level boost 1k

xbias vdd 0 vdd icp idac igm iring bias
Nloaddac idac idac vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nloadgm igm igm vdd vdd pmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Nloadring iring iring vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
xpfd vdd 0 ref div up upb dn dnb pfd
xpump vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
vforce vp vref 0
.tran 1p {stop:.6e} 0 {PUMP_STEP}
.control
run
wrdata pump.txt i(vforce) v(up) v(dn) v(ref)
.endc
"""
    run(folder, "pump", body, temp=temp)
    data = measure.read_wrdata(Path(folder) / "pump.txt", ["i(vforce)", "v(up)", "v(dn)", "v(ref)"])
    time = data["time"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (data["i(vforce)"][1:] + data["i(vforce)"][:-1]) / 2)])
    q = [np.interp(rise + 1.5e-9, time, charge) - np.interp(rise - 1.5e-9, time, charge) for rise in ref]
    up = (q[2] - q[1]) / PUMP_OFFSET
    down = (q[1] - q[3]) / PUMP_OFFSET
    if not (up > 0 and down > 0):
        raise spice.SimulationError(f"pump charges in the wrong direction: up {up:.3g} A, down {down:.3g} A")

    # Both outputs pulse for the PFD's reset time at zero offset
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(time, data[name], vdd / 2, +1)
        falls = measure.crossings(time, data[name], vdd / 2, -1)
        rise = rises[(rises > ref[1] - 0.5e-9) & (rises < ref[1] + 0.5e-9)]
        fall = falls[falls > rise[0]][0] if len(rise) else math.nan
        if len(rise) != 1 or not 0 < fall - rise[0] < PERIOD / 4:
            raise spice.SimulationError(f"no single short {name} pulse at zero offset")
        widths.append(fall - rise[0])
    slew = ph0_slew({"time": time, "v(ph0)": data["v(ref)"]}, vdd)
    return {"icp_up_a": up, "icp_down_a": down, "on_time_s": max(widths), "ref_slew": slew}


def filter_impedance(folder, vdd):
    """R from the real part and Cripple from the imaginary part of the admittance between vp and vref."""
    frequencies = (1e5, 3e7)
    body = f"""
{FLOATING}
vsupply vdd 0 {vdd}
xbias vdd 0 vdd icp idac igm iring bias
Nloaddac idac idac vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nloadring iring iring vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
vhold hold 0 {vdd}
vboost boost 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xpump vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
xgm vdd 0 vp vref igm gmout transconductor
vgmload gmout 0 {vdd / 2}
iac vref vp dc 0 ac 1
.control
""" + "\n".join(f"""ac lin 1 {frequency:g} {frequency:g}
let z = v(vp) - v(vref)
let y_real_{index} = real(1/z)
let y_imag_{index} = imag(1/z)
print y_real_{index} y_imag_{index}""" for index, frequency in enumerate(frequencies)) + "\n.endc\n"
    text = run(folder, "filter", body)
    found = spice.measures(text, ["y_real_0", "y_imag_1"])
    return {"r_ohm": 1 / found["y_real_0"], "cripple_f": found["y_imag_1"] / (2 * math.pi * frequencies[1])}


def transconductance(folder, vdd, word, temp=None):
    """Gm into itune at vp = vref, with the ring's mirror as the load and the word held."""
    levels = "\n".join(f"vw{bit} w{bit} 0 {vdd if (word >> bit) & 1 else 0}" for bit in range(BITS))
    body = f"""
{FLOATING}
vsupply vdd 0 {vdd}
xbias vdd 0 vdd icp idac igm iring bias
Nloadcp icp icp vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
vreference vref 0 {vdd / 2}
vdiff vp vref 0
xgm vdd 0 vp vref igm gmout transconductor
vgm gmout itune 0
{levels}
xdac vdd 0 {nodes("w", BITS)} idac iring itune integral_dac
xring vdd 0 itune {nodes("p", PHASES)} ring
.options abstol=1e-10
.control
dc vdiff -10m 10.1m 10m
let gm = (i(vgm)[2] - i(vgm)[0])/20m
print gm
.endc
"""
    text = run(folder, "gm", body, temp=temp)
    return spice.measures(text, ["gm"])["gm"]


# NOISE

def read_noise(path):
    """Per-device output noise densities of a noise1 plot written as ASCII raw, with inoise and onoise."""
    table = noise.read_raw(path)
    names = set(table)
    devices = {name[len("onoise_"):] for name in names
               if name.startswith("onoise_") and name + "_1overf" in names}
    return table, devices


def grouped(table, devices, groups):
    """Input-referred PSD of each group of devices, split into flicker and the rest."""
    transfer = (table["inoise_spectrum"] / table["onoise_spectrum"]) ** 2
    result = {}
    for group, pattern in groups.items():
        members = [device for device in devices if re.match(pattern, device)]
        if not members:
            raise spice.SimulationError(f"no device of group {group} in the noise run")
        total = sum(table[f"onoise_{device}"] ** 2 for device in members) * transfer
        flicker = sum(table[f"onoise_{device}_1overf"] ** 2 for device in members) * transfer
        result[group] = {"total": total, "flicker": flicker}
    return table["frequency"], result


def noise_deck(folder, name, output, source, body, temp=None, ring_vdd=None):
    """Per-device noise of a deck; with ring_vdd, the ring must sit at its symmetric operating point."""
    # The last argument (points per summary) makes ngspice keep each device's contribution
    span = f"dec 20 {NOISE_SPAN_HZ[0]:g} {NOISE_SPAN_HZ[1]:g} 1"
    check = ""
    if ring_vdd is not None:
        check = "op\n" + "\n".join(f"let ring_{index} = v(p{index})" for index in range(PHASES)) + \
                "\nprint " + " ".join(f"ring_{index}" for index in range(PHASES))
    text = f"""
{body}
.control
set filetype=ascii
{check}
noise {output} {source} {span}
setplot noise1
write {name}.raw
.endc
"""
    # KLU breaks .noise, so these decks keep the default sparse solver that the header leaves in place
    log_text = run(folder, name, text, temp)
    if ring_vdd is not None:
        levels = spice.measures(log_text, [f"ring_{index}" for index in range(PHASES)]).values()
        if max(levels) - min(levels) > RING_SPREAD * ring_vdd:
            raise spice.SimulationError(f"{folder}: the ring is not at its symmetric operating point "
                                        f"({' '.join(f'{level:.3f}' for level in levels)} V)")
    return read_noise(Path(folder) / f"{name}.raw")


def tuning_noise(folder, band, word, vdd):
    """Noise current on itune (pump on hold, R, Gm, DAC and bias) and at ring node p0, at the lock point."""
    schedule = [(0.0, band, word)]
    base = f"""
{FLOATING}
{tuning_path(vdd)}
{control_lines(schedule, vdd)}
{oscillator()}
.nodeset {" ".join(f"v(p{index})={vdd / 2:.4f}" for index in range(PHASES))}
"""
    table, devices = noise_deck(folder / "itune", "itune", "v(itune)", "iinject",
                                base + "iinject 0 itune dc 0 ac 1\n", ring_vdd=vdd)
    groups = {"resistor": r"r\.xpump\.rp$", "pump_hold": r"(n|r)\.xpump\.(?!rp$)", "gm": r"(n|r)\.xgm\.",
              "dac": r"(n|r)\.xdac\.", "bias": r"(n|r)\.xbias\."}
    frequency, itune = grouped(table, devices, groups)

    # Stage 0 drives p0 and p4 and stands for each of the four stages. The mirror that starves every
    # stage is counted once, at p0.
    table, devices = noise_deck(folder / "node", "node", "v(p0)", "iinject",
                                base + "iinject 0 p0 dc 0 ac 1\n", ring_vdd=vdd)
    _, node = grouped(table, devices, {"ring": r"n\.xring\.n(inv[np][04]|lat[np][04]|foot0|head0)",
                                       "ring_mirror": r"(n|r)\.xring\.(ndiode|nleg|npdiode)(_\d+)?$"})
    return frequency, itune, node


def pump_noise(folder, vdd):
    """Noise current of pump and bias into vp while both outputs are on, as in the PFD's reset pulse."""
    body = f"""
{FLOATING}
vsupply vdd 0 {vdd}
xbias vdd 0 vdd icp idac igm iring bias
Nloaddac idac idac vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nloadgm igm igm vdd vdd pmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Nloadring iring iring vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
vhold hold 0 0
vboost boost 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xpump vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
iinject vref vp dc 0 ac 1
"""
    table, devices = noise_deck(folder, "pump_on", "v(vp,vref)", "iinject", body)
    frequency, groups = grouped(table, devices, {"pump": r"(n|r)\.x(pump|bias)\.(?!rp$)"})
    return frequency, groups["pump"]


# The sampler's first stage is swept inside the cell: n1 follows div while ref is low. The PFD's and the
# divider's clocked stages are latches whose trip point is metastable, so their output inverters stand for
# them, taken device by device from the configuration's netlist.
GATES = {
    "sampler": {"cell": "bb_sampler", "line": "xblock vdd 0 ref din early bb_sampler", "node": "xblock.n1",
                "fixed": {"ref": 0}},
    "pfd": {"cell": "pfd", "devices": ("Nupb_p", "Nupb_n"), "pins": {"um": "din", "upb": "dout"}},
    "divider": {"cell": "program_counter", "devices": ("Noutp", "Noutn"), "pins": {"outb": "din", "out": "dout"}},
}


def stage(cell, devices, pins):
    """Device lines of a cell, renamed onto din and dout at the top level."""
    text = cells()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise spice.SimulationError(f"{cell} is not in the bench's netlist")
    lines = []
    for device in devices:
        found = re.search(rf"(?im)^{device}\s.*$", body[0])
        if not found:
            raise spice.SimulationError(f"{device} is not in {cell}")
        words = found[0].split()
        nodes = [pins.get(node, {"vss": "0"}.get(node, node)) for node in words[1:5]]
        if not {"din", "dout"} <= set(nodes) or set(nodes) - {"din", "dout", "vdd", "0"}:
            raise spice.SimulationError(f"{device} of {cell} is not an inverter device: {found[0]}")
        lines.append(" ".join([f"{words[0]}_{cell}", *nodes, *words[5:]]))
    return "\n".join(lines) + "\ncwire dout 0 0.15f"


def gate_noise(folder, name, vdd, temp=None):
    """Rms noise voltage referred to a stage's input at its trip point."""
    gate = GATES[name]
    if "line" in gate:
        circuit, node = gate["line"], gate["node"]
        levels = "\n".join(f"v{pin} {pin} 0 {vdd * level}" for pin, level in gate["fixed"].items())
    else:
        circuit, node, levels = stage(gate["cell"], gate["devices"], gate["pins"]), "dout", ""
    body = f"""
{FLOATING}
.options itl1=1000
vsupply vdd 0 {vdd}
{levels}
vin din 0 dc 0 ac 1
{circuit}
.control
dc vin 0 {vdd} 1m
meas dc trip when v({node})={vdd / 2} cross=1
alter vin = $&trip
noise v({node}) vin dec 20 1e6 1e12
setplot noise1
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
print gain
setplot noise2
let referred = onoise_total
print referred
.endc
"""
    text = run(folder, "gate", body, temp)
    found = spice.measures(text, ["referred", "gain", "trip"])
    if not found["gain"] > 1:
        raise spice.SimulationError(f"{name}: stage gain {found['gain']:.3g} at its trip point")
    return found["referred"] / found["gain"]


# RECORDS

def plain(value):
    """A measured dict or ramp record in JSON's types; arrays become lists and float keys strings."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


def save(path, value):
    Path(path).write_text(json.dumps(plain(value)))


# MODEL

ITUNE_SOURCES = ("resistor", "pump_hold", "gm", "dac", "bias")
RING_SOURCES = {"ring": 4, "ring_mirror": 1}  # nodes that each group's noise reaches

# White edge jitter of the 250 MHz reference. A crystal oscillator with a phase-noise floor of -160 dBc/Hz
# gives 100 fs over the 125 MHz that the loop samples.
REFERENCE_JITTER_S = 100e-15

# SIGMA
SIGMA_TOLERANCE = 0.01
SIGMA_PASSES = 12


def kvco_at(n, kvco):
    """Ring gain at N*250 MHz, linear in frequency between the two measured targets."""
    frequency = n * REFERENCE_HZ
    (low, gain_low), (high, gain_high) = sorted(kvco.items())
    return gain_low + (gain_high - gain_low) * (frequency - low) / (high - low)


def placed(measured, sigma):
    """The measured loop with the Ki that the logic applies after reset."""
    icp = (measured["icp_up_a"] + measured["icp_down_a"]) / 2
    return dict(model.PLAN, kvco_hz_per_a=measured["kvco_hz_per_a"][TARGETS_HZ[1]], ilsb_a=measured["ilsb_a"],
                sigma_s=sigma, icp_a=icp, r_ohm=measured["r_ohm"], cripple_f=measured["cripple_f"],
                gm_s=measured["gm_s"])


def jitter(params, sources, n=16):
    """Output edge-time PSD by source at N, and the PSD of the timing error at the sampler inputs."""
    gain_tf = model.loop_gain(params, n)
    numerator, denominator = gain_tf.num[0][0], gain_tf.den[0][0]
    frequency = sources["frequency"]
    gain = noise.loop_response(numerator, denominator, frequency, PERIOD)
    integral_tf = model.integral_gain(params, n)
    integral = noise.loop_response(integral_tf.num[0][0], integral_tf.den[0][0], frequency, PERIOD)

    output, error = {}, {}
    for name, (kind, psd) in sources["psd"].items():
        if kind == "oscillator":
            output[name] = noise.shaped(gain, oscillator_psd=psd)
            error[name] = output[name]
        elif kind == "input":
            output[name] = noise.shaped(gain, input_psd=psd)
            error[name] = output[name]
        elif kind == "edge":
            # On the reference or divided edge, which the PFD and the sampler both see
            output[name] = noise.shaped(gain, input_psd=psd)
            error[name] = noise.shaped(gain, oscillator_psd=psd)
        else:
            output[name] = np.abs(integral / (1 + gain)) ** 2 * psd
            error[name] = psd
    return output, error


def noise_sources(measured, raw, kvco):
    """Edge-time PSDs at 4 GHz: oscillator sources before the loop acts, input sources at the PFD."""
    frequency = raw["frequency"]
    nyquist = frequency < 0.5 * REFERENCE_HZ
    frequency = frequency[nyquist]
    icp = (measured["icp_up_a"] + measured["icp_down_a"]) / 2
    psd = {}
    for name in ITUNE_SOURCES:
        psd[name] = ("oscillator", noise.free_running(frequency, raw[name][nyquist], kvco, JITTER_CARRIER_HZ))
    for name, count in RING_SOURCES.items():
        white = raw[name]["total"][nyquist] - raw[name]["flicker"][nyquist]
        psd[name] = ("oscillator", noise.ring_device(frequency, white, raw[name]["flicker"][nyquist],
                                                      raw["sensitivity_rms"], raw["sensitivity_mean"], count))
    psd["pump"] = ("input", noise.pump_input(frequency, raw["pump_on"][nyquist], raw["on_time_s"], icp, PERIOD))
    psd["pfd"] = ("input", noise.sampled_white(frequency, math.sqrt(2) * raw["pfd_s"], PERIOD))
    psd["divider"] = ("edge", noise.sampled_white(frequency, raw["divider_s"], PERIOD))
    psd["sampler"] = ("sampler", noise.sampled_white(frequency, raw["sampler_s"], PERIOD))
    psd["reference"] = ("edge", noise.sampled_white(frequency, REFERENCE_JITTER_S, PERIOD))
    return {"frequency": frequency, "psd": psd}


def estimate(measured, sources, sigma=model.PLAN["sigma_s"], cycle_loop=quantisation.shares):
    """Jitter by source and sigma at the sampler, iterated until the loop that sigma gives returns it within 1%.

    The linear shares come from the sampled loop at Kbb(sigma). The quantisation share is the error of the
    cycle loop, whose sampler sees its own error plus a Gaussian error of the linear shares' rms, so sigma
    is the quadrature sum of the two. Returns sigma, the loop, the shares, the total and the linear rms."""
    frequency = sources["frequency"]
    for passes in range(1, SIGMA_PASSES + 1):
        params = placed(measured, sigma)
        output, error = jitter(params, sources)
        linear = math.sqrt(sum(noise.integrate(frequency, psd, frequency[0], frequency[-1]) for psd in error.values()))
        at_sampler, at_output = cycle_loop(measured, linear, (params["ki_mantissa"], params["ki_exponent"]))
        new_sigma = math.hypot(linear, at_sampler)
        if abs(new_sigma / sigma - 1) < SIGMA_TOLERANCE:
            break
        sigma = new_sigma
    else:
        raise ValueError(f"sampler sigma does not settle in {SIGMA_PASSES} passes (last {sigma * 1e12:.3f} ps, "
                         f"then {new_sigma * 1e12:.3f} ps)")
    log(f"sigma settled in {passes} passes")
    shares = {name: noise.rms(frequency, psd, *JITTER_BAND_HZ) for name, psd in output.items()}
    shares["quantisation"] = at_output
    total = math.sqrt(sum(share ** 2 for share in shares.values()))
    return new_sigma, params, shares, total, linear


def margins_over(params, kvco):
    rows = []
    for n in N_VALUES:
        sweep = model.margins_over_sigma(dict(params, kvco_hz_per_a=kvco_at(n, kvco)), n)
        for factor in SIGMA_FACTORS:
            rows.append((n, factor, sweep[factor].crossover_hz, sweep[factor].phase_margin_deg))
    return rows


def dac_lsb(amps):
    """Mean itune step a code over the mapped bands, from the two mapped words."""
    amps = np.asarray(amps, dtype=float)
    if amps.ndim != 2 or amps.shape[0] == 0 or amps.shape[1] != len(MAP_WORDS) or not np.all(np.isfinite(amps)):
        raise spice.SimulationError(f"itune map of shape {amps.shape} is not one finite row a band at words {MAP_WORDS}")
    steps = (amps[:, 1] - amps[:, 0]) / (MAP_WORDS[1] - MAP_WORDS[0])
    if np.any(steps <= 0):
        raise spice.SimulationError("itune does not rise with the word in every mapped band")
    return float(np.mean(steps))


def ring_gains(bands, hz, amps, label=""):
    """Ring gain (Hz/A) and the band and word that hold each target, from one band map."""
    kvco, lock = {}, {}
    for target in TARGETS_HZ:
        band, row, word = holding(bands, hz, target)
        if not amps[row, 1] > amps[row, 0]:
            raise spice.SimulationError(f"itune does not rise with the word at band {band}{label}")
        kvco[target] = (hz[row, 1] - hz[row, 0]) / (amps[row, 1] - amps[row, 0])
        if not (math.isfinite(kvco[target]) and kvco[target] > 0):
            raise spice.SimulationError(f"ring gain {kvco[target]:.4g} Hz/A at band {band}{label}")
        lock[target] = (band, word)
        log(f"{target / 1e9:g} GHz{label}: band {band}, word {word:.0f}, ring gain {kvco[target] * 1e-12:.3f} GHz/mA")
    return kvco, lock


def tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# RAMP AND MONITOR

def ramp_and_monitor(measured, folder):
    from model import monitor, ramp

    # The hand-over cases at N = 10 and 16, each direction in a process of its own, run side by side
    # when the bench has four workers, then the monitor's Icarus runs of the ramp at 4 GHz
    cases = {f"N = {n}": n for n in ramp.HANDOVER_N}
    fresh_n = ramp.HANDOVER_N[-1]
    workers = int(os.environ.get("HOPVINE_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=max(1, min(len(cases), workers // 2))) as pool:
        records = dict(zip(cases, pool.map(lambda n: ramp.run(measured, n=n, workers=2, handover=True,
                                                              fresh=n == fresh_n), cases.values())))

    kicks, shares, fresh = [], [], []
    for name, record in records.items():
        for direction in ("heating", "cooling"):
            item = record[direction]
            start = item["start"]
            where = f" from band {start['band']}, word {start['word']}, band map x{start['scale']:.4f}"
            if start["reason"]:
                where += f" (mid-scale, because {start['reason']})"
            else:
                where += (f", hand-over predicted at {start['predicted_share']:.1%}"
                          + (f" after {start['step_backs']} steps back" if start["step_backs"] else ""))
            kicks += item["kicks_ps"]
            first = ""
            if item["handovers"]:
                share = item["handover_cycles"][0] / item["cycles"]
                if not start["reason"]:
                    shares.append(share)
                first = (f", first at {share:.1%} of the ramp ({item['bands'][0][0]}>{item['bands'][0][1]}, "
                         f"preload error {item['preload_error_lsb'][0]:+.1f} LSB, kick {item['kicks_ps'][0]:+.1f} ps)")
            log(f"ramp at {name}, {direction}{where}: {item['handovers']} hand-overs{first}, peak "
                f"{item['peak_error_ps']:.2f} ps, {item['cycle_slips']} slips")
            if "fresh" in item and item["fresh"]["kicks_ps"]:
                entry = item["fresh"]
                fresh.append(entry["kicks_ps"][0])
                log(f"ramp at {name}, {direction}, table counted at {entry['table_c']:.1f} C: first hand-over at "
                    f"{entry['handover_cycles'][0] / item['cycles']:.1%}, preload error "
                    f"{entry['preload_error_lsb'][0]:+.1f} LSB, kick {entry['kicks_ps'][0]:+.1f} ps, peak "
                    f"{entry['peak_error_ps']:.2f} ps, {entry['cycle_slips']} slips")
    if not shares or not fresh:
        raise ValueError("no hand-over case handed over, so the ramp's hand-over figures cannot be read")
    first = next(iter(records.values()))
    log(f"ramps with Ki {first['ki_mantissa']}*2^-{first['ki_exponent']}, step entries as the logic counts them"
        + (", band map extrapolated in temperature" if first["extrapolated"] else ""))

    detect = monitor.detect_windows(measured)
    flags = monitor.false_flags(records[f"N = {fresh_n}"])
    summary = {}
    for name, record in records.items():
        summary[name] = {key: value for key, value in record.items() if key not in ("heating", "cooling")}
        for direction in ("heating", "cooling"):
            summary[name][direction] = {key: value for key, value in record[direction].items()
                                        if key not in ("window_ring_cycles", "settle_ring_cycles", "window_early",
                                                       "div8_counts")}
    save(folder / "ramp.json", summary)
    handover = [record[direction] for record in records.values() for direction in ("heating", "cooling")]
    return {"ramp_peak_error_ps": max(record["peak_error_ps"] for record in records.values()),
            "ramp_cycle_slips": sum(record["heating"]["cycle_slips"] + record["cooling"]["cycle_slips"]
                                    for record in records.values()),
            "ramp_handovers_fewest": min(item["handovers"] for item in handover if not item["start"]["reason"]),
            "ramp_directions_without_handover": sum(1 for item in handover if item["start"]["reason"]),
            "ramp_handover_latest_share": min(shares),
            "ramp_worst_kick_ps": max(kicks, key=abs),
            "fresh_kick_ps": max(abs(kick) for kick in fresh),
            "monitor_detect_windows": detect, "monitor_false_flags": flags}


# MAIN

def main():
    corner = spice.corner()
    folder, vdd, temp = corner["dir"], corner["vdd"], corner["temp"]
    others = [end for end in MAP_TEMPS_C if end != temp]
    cells()
    log(f"model bench at {corner['name']}, {temp:g} C and {' and '.join(f'{end:g} C' for end in others)}")

    # BLOCKS AND BAND PROBES
    jobs = {
        "pump": lambda: pump(folder / "pump", vdd),
        "pump_boost": lambda: pump(folder / "pump_boost", vdd, boost=True),
        **{f"pump_{end}": (lambda end=end: pump(folder / f"pump_{end}", vdd, temp=end)) for end in others},
        "probe": lambda: probe(folder / "probe", None, vdd),
        **{f"probe_{end}": (lambda end=end: probe(folder / f"probe_{end}", end, vdd)) for end in others},
        "filter": lambda: filter_impedance(folder / "filter", vdd),
        "pump_on": lambda: pump_noise(folder / "pump_on", vdd),
        **{f"gate_{name}": (lambda name=name: gate_noise(folder / f"gate_{name}", name, vdd)) for name in GATES},
    }
    done = dict(zip(jobs, spice.parallel(list(jobs.values()))))

    # BAND MAPS AND THE 4 GHZ POINT
    # The ramps run at 2.5 and 4 GHz and need every band that holds either somewhere in the range, at
    # every mapped temperature. Where fewer than three bands hold a target, a hand-over case can move
    # out of them, so one more band on each side is mapped. The kicks, steps and noise runs take the
    # band nearest 4 GHz at mid-scale from the probe, so they can run beside the band maps.
    estimates = [done["probe"]] + [done[f"probe_{end}"] for end in others]
    ramp_bands = set()
    for target in TARGETS_HZ:
        ends = chosen_bands(estimates, target)
        extra = 1 if ends[-1] - ends[0] < 2 else 0
        ramp_bands |= set(range(max(ends[0] - extra, 0), min(ends[-1] + extra, UNITS) + 1))
    ramp_bands = sorted(ramp_bands)
    bands = ramp_bands
    near = min(range(UNITS + 1), key=lambda band: abs(math.log(done["probe"](band) / TARGETS_HZ[1])))
    log(f"band map over bands {' '.join(map(str, bands))} at {temp:g} C and {' '.join(map(str, ramp_bands))} at "
        f"{' and '.join(f'{end:g} C' for end in others)}, words {MAP_WORDS}; kicks and noise at band {near}, word {PROBE_WORD}")
    ends = {"map": (done["probe"], None, bands), **{f"map_{end}": (done[f"probe_{end}"], end, ramp_bands) for end in others}}
    jobs = {"kicks": lambda: kicks_and_steps(folder / "kicks", near, PROBE_WORD, done["probe"](near), vdd)}
    for word in MAP_WORDS:
        for name, (estimate_hz, end, mapped) in ends.items():
            jobs[(name, word)] = (lambda name=name, word=word, estimate_hz=estimate_hz, end=end, mapped=mapped:
                                  map_word(folder / f"{name}_{word}", mapped, estimate_hz, end, vdd, word))
    jobs["noise"] = lambda: tuning_noise(folder / "noise", near, PROBE_WORD, vdd)
    jobs["gm"] = lambda: transconductance(folder / "gm", vdd, PROBE_WORD)
    for end in others:
        jobs[f"gm_{end}"] = lambda end=end: transconductance(folder / f"gm_{end}", vdd, PROBE_WORD, temp=end)
    jobs["handover"] = lambda: handover.measure_handover(folder / "handover", cells(), corner["name"], log=log)
    done.update(zip(jobs, spice.parallel(list(jobs.values()))))
    CPU.append(done["handover"]["cpu"])
    hz, amps = band_map(folder / "map", bands, {word: done[("map", word)] for word in MAP_WORDS})
    rows_of_ramp = [bands.index(band) for band in ramp_bands]
    hz_by_temp, amps_by_temp = {temp: hz[rows_of_ramp]}, {temp: amps[rows_of_ramp]}
    for end in others:
        hz_by_temp[end], amps_by_temp[end] = band_map(folder / f"map_{end}", ramp_bands,
                                                      {word: done[(f"map_{end}", word)] for word in MAP_WORDS})
    steps, (frequency, itune, ring), gm = done["kicks"], done["noise"], done["gm"]
    log(f"kicks at {1 / steps['period'] / 1e9:.3f} GHz")

    # HAND-OVER
    # The ramp takes the band switch's first moment as the DAC step's plus the difference that a fresh
    # hand-over through the final flop bank leaves, in place of the moment fitted to the band switch
    # alone. The switch's own fitted time constant is kept.
    turned = done["handover"]
    direction, difference = kick.moment_difference(
        {name: turned["run"][name]["settled_s"] for name in handover.DIRECTIONS}, turned["step"]["slower_hz"],
        turned["step"]["slope_hz"] * turned["step"]["step_lsb"])
    dac_moment = sum(steps["word_step"][:2])
    band_moment = max(dac_moment + difference, 0.0)
    band_tau = min(steps["band_step"][1], band_moment)
    band_switch = {"delay_s": band_moment - band_tau, "tau_s": band_tau}
    log(f"hand-over: band switch {difference * 1e12:+.1f} ps after the DAC step ({direction}), so its first moment "
        f"in the ramp is {band_moment * 1e12:.1f} ps against {sum(steps['band_step'][:2]) * 1e12:.1f} ps fitted alone")

    ilsb = dac_lsb(amps)
    kvco, lock = ring_gains(bands, hz, amps)

    sensitivity = steps["sensitivity"]
    raw = {
        "frequency": frequency,
        **{name: itune[name]["total"] for name in ITUNE_SOURCES}, **ring,
        "pump_on": np.interp(frequency, done["pump_on"][0], done["pump_on"][1]["total"]),
        "on_time_s": done["pump"]["on_time_s"],
        "sensitivity_rms": math.sqrt(cycle_mean(steps["phases"], sensitivity ** 2)),
        "sensitivity_mean": cycle_mean(steps["phases"], sensitivity),
        "pfd_s": noise.gate_jitter(done["gate_pfd"], done["pump"]["ref_slew"]),
        "sampler_s": noise.gate_jitter(done["gate_sampler"], done["pump"]["ref_slew"]),
        "divider_s": noise.gate_jitter(done["gate_divider"], steps["ph0_slew"]),
    }
    log(f"impulse sensitivity over {KICKS} kicks: rms {raw['sensitivity_rms'] * 1e-3:.3f} ps/fC, "
        f"mean {raw['sensitivity_mean'] * 1e-3:.4f} ps/fC")
    log(f"edge jitter of the first stages: PFD {raw['pfd_s'] * 1e15:.1f} fs, sampler {raw['sampler_s'] * 1e15:.1f} fs, "
        f"divider {raw['divider_s'] * 1e15:.1f} fs")

    measured = {
        "corner": corner["name"], "temp_c": temp, "vdd": vdd,
        "icp_up_a": done["pump"]["icp_up_a"], "icp_down_a": done["pump"]["icp_down_a"],
        "icp_boost_up_a": done["pump_boost"]["icp_up_a"], "icp_boost_down_a": done["pump_boost"]["icp_down_a"],
        "r_ohm": done["filter"]["r_ohm"], "cripple_f": done["filter"]["cripple_f"], "gm_s": gm, "ilsb_a": ilsb,
        "kvco_hz_per_a": kvco,
        "band_map": {"temps_c": sorted(hz_by_temp), "bands": ramp_bands, "words": list(MAP_WORDS),
                     "hz": np.array([hz_by_temp[end] for end in sorted(hz_by_temp)])},
        "dac_step": {"delay_s": steps["word_step"][0], "tau_s": steps["word_step"][1]},
        "band_switch": band_switch,
    }
    log(f"Icp {measured['icp_up_a'] * 1e6:.2f} up, {measured['icp_down_a'] * 1e6:.2f} down uA, boosted "
        f"{measured['icp_boost_up_a'] * 1e6:.2f} up, {measured['icp_boost_down_a'] * 1e6:.2f} down uA; R {measured['r_ohm'] / 1e3:.3f} kOhm; "
        f"Cripple {measured['cripple_f'] * 1e12:.3f} pF; Gm {gm * 1e3:.4f} mS; LSB {ilsb * 1e6:.4f} uA")

    # NOISE ESTIMATE
    sources = noise_sources(measured, raw, kvco[TARGETS_HZ[1]])
    sigma, params, shares, total, linear = estimate(measured, sources)
    code = (params["ki_mantissa"], params["ki_exponent"])
    continuous = quantisation.shares(measured, linear, code, dac="continuous")[1]
    measured["sigma_s"] = sigma
    measured["noise"] = {
        **{name: {"freq_hz": raw["frequency"], "psd": raw[name], "unit": "A^2/Hz at itune"} for name in ITUNE_SOURCES},
        **{name: {"freq_hz": raw["frequency"], "psd": raw[name]["total"], "unit": "A^2/Hz at p0"} for name in RING_SOURCES},
        "pump": {"freq_hz": raw["frequency"], "psd": raw["pump_on"], "unit": "A^2/Hz at vp, pump on"},
    }
    log("jitter, every share of it and sigma are estimates: device noise from .noise and the ring's impulse "
        "sensitivity (ASAP7's cards set no flicker parameters, so BSIM-CMG's defaults apply), quantisation from a "
        f"seeded cycle loop with the lock halfway between two DAC words, reference from an assumed "
        f"{REFERENCE_JITTER_S * 1e15:g} fs white edge jitter")
    log(f"sigma {sigma * 1e12:.3f} ps from {linear * 1e12:.3f} ps of linear shares and the cycle loop's "
        f"{math.sqrt(max(sigma ** 2 - linear ** 2, 0.0)) * 1e12:.3f} ps at the sampler")

    # LOOP
    rows = margins_over(params, kvco)
    crossovers = [row[2] for row in rows]
    margins = [row[3] for row in rows]
    worst = min(rows, key=lambda row: row[3])
    at_16 = model.margins(dict(params, kvco_hz_per_a=kvco_at(16, kvco)), 16)

    # The loop through a hand-over's hold-off, with the pump's boost leg on
    boosted = dict(params, icp_a=(measured["icp_boost_up_a"] + measured["icp_boost_down_a"]) / 2)
    boosted_rows = margins_over(boosted, kvco)
    log(f"Ki {params['ki_mantissa']}*2^-{params['ki_exponent']}, sigma {sigma * 1e12:.3f} ps; smallest margin at N = {worst[0]}, "
        f"sigma x{worst[1]:g}")

    # LOOP AT THE OTHER TEMPERATURES
    # Icp, Gm, the DAC LSB and the ring gain move with temperature at the corner's process and supply,
    # while R and Cripple do not. The loop is judged again on the blocks measured at each other
    # temperature, over the same N and sampler sigma as at the corner's own.
    ends = {}
    for end in others:
        at_end = dict(measured, icp_up_a=done[f"pump_{end}"]["icp_up_a"], icp_down_a=done[f"pump_{end}"]["icp_down_a"],
                      gm_s=done[f"gm_{end}"], ilsb_a=dac_lsb(amps_by_temp[end]))
        at_end["kvco_hz_per_a"] = ring_gains(ramp_bands, hz_by_temp[end], amps_by_temp[end], f" at {end:g} C")[0]
        ends[end] = (at_end, margins_over(placed(at_end, sigma), at_end["kvco_hz_per_a"]))
        worst_end = min(ends[end][1], key=lambda row: row[3])
        log(f"{end:g} C: Icp {at_end['icp_up_a'] * 1e6:.2f} up, {at_end['icp_down_a'] * 1e6:.2f} down uA; "
            f"Gm {at_end['gm_s'] * 1e3:.4f} mS; LSB {at_end['ilsb_a'] * 1e6:.4f} uA; smallest margin "
            f"{worst_end[3]:.2f} deg at N = {worst_end[0]}, sigma x{worst_end[1]:g}, crossover {worst_end[2] / 1e6:.2f} MHz")
    end_rows = [row for _, rows_at in ends.values() for row in rows_at]

    figures = {
        "bandwidth_min_mhz": min(crossovers) / 1e6,
        "bandwidth_max_mhz": max(crossovers) / 1e6,
        "phase_margin_deg": min(margins),
        "crossover_n16_mhz": at_16.crossover_hz / 1e6,
        "phase_margin_n16_deg": at_16.phase_margin_deg,
        "zero_factor": at_16.crossover_hz / model.zero_hz(params),
        "boost_bandwidth_max_mhz": max(row[2] for row in boosted_rows) / 1e6,
        "boost_phase_margin_deg": min(row[3] for row in boosted_rows),
        "pole_factor": model.ripple_pole_hz(params) / at_16.crossover_hz,
        "bandwidth_min_ends_mhz": min(row[2] for row in end_rows) / 1e6,
        "bandwidth_max_ends_mhz": max(row[2] for row in end_rows) / 1e6,
        "phase_margin_ends_deg": min(row[3] for row in end_rows),
        **{f"phase_margin_at_{tag(end)}_deg": min(row[3] for row in rows_at) for end, (_, rows_at) in ends.items()},
        **{f"icp_at_{tag(end)}_ua": (at_end["icp_up_a"] + at_end["icp_down_a"]) / 2 * 1e6 for end, (at_end, _) in ends.items()},
        **{f"gm_at_{tag(end)}_ms": at_end["gm_s"] * 1e3 for end, (at_end, _) in ends.items()},
        **{f"ilsb_at_{tag(end)}_ua": at_end["ilsb_a"] * 1e6 for end, (at_end, _) in ends.items()},
        **{f"kvco_ghz_per_ma_4g0_at_{tag(end)}": at_end["kvco_hz_per_a"][TARGETS_HZ[1]] * 1e-12
           for end, (at_end, _) in ends.items()},
        "jitter_ps": total * 1e12,
        **{f"jitter_{name}_ps": share * 1e12 for name, share in shares.items()},
        "quantisation_continuous_dac_ps": continuous * 1e12,
        "sigma_ps": sigma * 1e12,
        "icp_up_ua": measured["icp_up_a"] * 1e6,
        "icp_down_ua": measured["icp_down_a"] * 1e6,
        "icp_boost_up_ua": measured["icp_boost_up_a"] * 1e6,
        "icp_boost_down_ua": measured["icp_boost_down_a"] * 1e6,
        "r_kohm": measured["r_ohm"] / 1e3,
        "cripple_pf": measured["cripple_f"] * 1e12,
        "gm_ms": gm * 1e3,
        "ilsb_ua": ilsb * 1e6,
        "kvco_ghz_per_ma_2g5": kvco[TARGETS_HZ[0]] * 1e-12,
        "kvco_ghz_per_ma_4g0": kvco[TARGETS_HZ[1]] * 1e-12,
        "band_4g0": lock[TARGETS_HZ[1]][0],
        "band_2g5": lock[TARGETS_HZ[0]][0],
        "ki_mantissa": params["ki_mantissa"],
        "ki_exponent": params["ki_exponent"],
        "dac_step_moment_ps": sum(steps["word_step"][:2]) * 1e12,
        "band_switch_moment_ps": sum(steps["band_step"][:2]) * 1e12,
        "handover_kick_ps": abs(turned["kick_s"]) * 1e12,
        "handover_moment_difference_ps": difference * 1e12,
        "ramp_band_switch_moment_ps": band_moment * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    measured["ki_mantissa"], measured["ki_exponent"] = params["ki_mantissa"], params["ki_exponent"]
    save(folder / "measured.json", {key: value for key, value in measured.items() if key != "noise"})
    for name, value in ramp_and_monitor(measured, folder).items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"cpu_s = {sum(CPU):.1f}")
    # Everything the bench used, its own Python, the ramp's processes and Icarus included
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_total_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, ImportError) as error:
        log(f"model bench failed: {error}")
        sys.exit(1)
