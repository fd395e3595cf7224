"""Hand-over of the running core through the final flop bank, for the hand-over and model benches."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

from hopvine import bands, kick, measure, spice

ROOT = spice.ROOT
BITS, UNITS, PHASES = 10, 31, 8

# BAND PAIR
# The faster band of the pair that holds 4 GHz at each corner, and a guess of its up step from the
# oscillator bench, which the step run brackets.
FASTER_BAND = {"tt": 3, "ss": 0, "ff": 7}
STEP_GUESS = {"tt": 452, "ss": 622, "ff": 299}
STEP_FROM = 960
BRACKET = 40

# SOLVER
# The loop bench's setting. ngspice cuts trtol to 1 when a deck holds an XSPICE device, so it is set back.
SOLVER = ".options method=gear maxord=2 itl1=1000 klu"
FLOATING = ".options rshunt=1e10"
KEEP_TRTOL = "set xtrtol=7"
MAX_STEP = "3p"
LEVEL_RESISTANCE = "1k"
LINE_EDGE = 10e-12

# RING START
# Phases of the ring kick, the second for an operating point that fails with the first (ff, -40 C).
KICK_PHASES = (22.5, 0.0)
START_FAILURE = ("Transient op failed", "operating point could not be simulated", "Timestep too small")

# STEP RUN
# Word 960 of the slower band, then the faster band at two words either side of the guessed match.
# A word step of 500 LSB settles within 0.8 ns and a band switch within 0.2 ns.
STEP_SCHEDULE = (0.0, 2.0e-9, 4.0e-9)
STEP_WINDOWS = ((0.8e-9, 2.0e-9), (3.0e-9, 4.0e-9), (4.6e-9, 5.6e-9))

# HAND-OVER RUN
# The first edge loads the slower band at word 960, the second hands over to the faster band at the
# preload (down in word) and the third hands back (up in word). Each hand-over is judged against the
# clock fitted over BEFORE ahead of its edge, with the period fitted over AFTER from SETTLE on.
PERIOD = 4e-9
RESET_UNTIL = 0.3e-9
FIRST_EDGE = 0.5e-9
HANDOVER_EDGES = (FIRST_EDGE + PERIOD, FIRST_EDGE + 2 * PERIOD)
BEFORE = 1.5e-9
SETTLE = 1.2e-9
AFTER = 1.6e-9
STOP = HANDOVER_EDGES[-1] + SETTLE + AFTER + 0.2e-9
DIRECTIONS = ("down", "up")

# A preload more than about 10 LSB from the match means that a line did not switch or the step is wrong.
RESIDUAL_LIMIT = 2e-3

CORE = """
.subckt clock_driver vdd vss in out wire=1
Nn1 mid in vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Np1 mid in vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nn2 out mid vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Np2 out mid vdd vdd pmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Cmid mid vss {0.15f*wire}
.ends

* The prescaler's and monitor's clock gates on ph0, channels at the rails
.subckt clock_gate_load vdd vss clk
Nn0 vss clk vss vss nmos_lvt nfin=12 l=21n asej=1.287e-15 adej=1.287e-15 psej=3.96e-07 pdej=3.96e-07
Np0 vdd clk vdd vdd pmos_lvt nfin=12 l=21n asej=1.287e-15 adej=1.287e-15 psej=3.96e-07 pdej=3.96e-07
.ends

.subckt handover_core vdd vss en hold boost w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 up upb dn dnb vp vref itune
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 wire=1
xbias vdd vss en icp idac igm iring bias wire={wire}
xcp vdd vss up upb dn dnb hold boost icp vp vref charge_pump wire={wire}
xgm vdd vss vp vref igm tune transconductor wire={wire}
xdac vdd vss w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 idac iring tune integral_dac wire={wire}
vsense tune itune 0
xosc vdd vss itune t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 oscillator wire={wire}
xclock_gates vdd vss ph0 clock_gate_load
cicp icp vss {0.15f*wire}
cidac idac vss {0.15f*wire}
cigm igm vss {0.15f*wire}
ciring iring vss {0.15f*wire}
ctune tune vss {0.15f*wire}
.ends
"""


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def line_levels(band, word):
    """Level of every word and band line for a setting, by name."""
    levels = {f"w{index}": (word >> index) & 1 for index in range(BITS)}
    levels.update({f"t{index}": int(index < band) for index in range(UNITS)})
    return levels


def level(name, value):
    return f"v{name} {name}_level 0 {{vdd*{value}}}\nr{name} {name}_level {name} {LEVEL_RESISTANCE}"


def switched_lines(schedule):
    """Word and band lines from (time, band, word) entries, each through the level resistance."""
    text = []
    for name in [f"w{index}" for index in range(BITS)] + [f"t{index}" for index in range(UNITS)]:
        points = [(0.0, line_levels(*schedule[0][1:])[name])]
        for time, band, word in schedule[1:]:
            value = line_levels(band, word)[name]
            if value != points[-1][1]:
                points += [(time, points[-1][1]), (time + LINE_EDGE, value)]
        pairs = " ".join(f"{time:.6e} {{vdd*{value}}}" for time, value in points)
        text.append(f"v{name} {name}_level 0 pwl({pairs})\nr{name} {name}_level {name} {LEVEL_RESISTANCE}")
    return "\n".join(text)


def ring_kick(phase, vdd):
    return ".ic " + " ".join(f"v(xcore.xosc.p{index})={vdd * (0.5 + 0.5 * math.sin(math.radians(phase - 45 * index))):.3f}"
                             for index in range(PHASES))


def core(lines, start):
    """The running core with the pump on hold and idle, its word and band lines from lines."""
    return f"""
{FLOATING}
{SOLVER}
.param wire=1
.include {ROOT / 'circuits' / 'oscillator.sp'}
{CORE}
vdd vdd 0 {{vdd}}
{level("en", 1)}
{level("hold", 1)}
{level("boost", 0)}
{level("up", 0)}
{level("upb", 1)}
{level("dn", 0)}
{level("dnb", 1)}
{lines}
xcore vdd 0 en hold boost {nodes("w", BITS)} {nodes("t", UNITS)} up upb dn dnb vp vref itune {nodes("ph", PHASES)} handover_core
{"".join(f"cspine{index} ph{index} 0 20f" + chr(10) for index in range(PHASES))}
{start}
"""


def started(folder, name, build, netlist, temp=None):
    """Log and CPU-s of build(start), trying each ring kick in turn where the start fails."""
    vdd = spice.corner()["vdd"]
    for phase in KICK_PHASES:
        try:
            return spice.run_timed(folder, name, build(ring_kick(phase, vdd)), netlist=netlist, temp=temp)
        except spice.SimulationError as error:
            if phase == KICK_PHASES[-1] or not any(text in str(error) for text in START_FAILURE):
                raise
            stderr(f"{folder}: {name} failed with the ring kicked at {phase:g} degrees ({error})")


# STEP

def step_run(folder, netlist, faster, guess, temp=None):
    """Up step of the pair (word 960 of the slower band less the matching word of the faster band)."""
    vdd = spice.corner()["vdd"]
    below, above = STEP_FROM - guess - BRACKET, STEP_FROM - guess + BRACKET
    settings = [(faster + 1, STEP_FROM), (faster, above), (faster, below)]
    schedule = [(time, band, word) for time, (band, word) in zip(STEP_SCHEDULE, settings)]
    stop = STEP_WINDOWS[-1][1] + 20e-12
    ring = [f"v(xcore.xosc.p{index})" for index in range(PHASES)]

    def build(start):
        return core(switched_lines(schedule), start) + transient(stop, ring, "step.txt")

    _, cpu = started(folder, "step", build, netlist, temp)
    data = measure.read_wrdata(Path(folder) / "step.txt", ring)
    frequencies = [bands.phase_frequency(data["time"], [data[name] for name in ring], vdd / 2, begin, end, 4)
                   for begin, end in STEP_WINDOWS]
    target, high, low = frequencies
    if not low < high:
        raise spice.SimulationError(f"{folder}: the faster band does not speed up from word {below} to {above}")

    # Linear between the bracketing words, reaching past them by at most one bracket
    match = below + (target - low) / (high - low) * (above - below)
    if not below - BRACKET <= match <= above + BRACKET:
        raise spice.SimulationError(f"{folder}: the match {match:.1f} lies far outside words {below} to {above}")
    return {"step_lsb": STEP_FROM - match, "match": match, "slower_hz": target, "cpu": cpu,
            "slope_hz": (high - low) / (above - below), "bracketed": below <= match <= above}


# FINAL FLOP BANK

def flop_bank(folder, faster, preload):
    """The integrator RTL in Icarus through d_cosim, loading either setting on each reference edge."""
    image = Path(folder) / "handover_top.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise spice.SimulationError("iverilog is not on the path")
    result = subprocess.run([compiler, "-g2012", "-Wall", "-s", "handover_top", "-o", str(image),
                             str(ROOT / "benches" / "handover_top.sv"), str(ROOT / "rtl" / "integrator.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"the flop bank does not compile: {result.stderr.strip()[:300]}")

    def constant(value, width):
        return " ".join("d_hi" if (value >> index) & 1 else "d_lo" for index in reversed(range(width)))

    words = " ".join(f"d_w{index}" for index in reversed(range(BITS)))
    lines = " ".join(f"d_t{index}" for index in reversed(range(UNITS)))
    second = f"0 0 {FIRST_EDGE + PERIOD / 2:.4e} 0 {FIRST_EDGE + PERIOD / 2 + LINE_EDGE:.4e} {{vdd}} " \
             f"{FIRST_EDGE + 1.5 * PERIOD:.4e} {{vdd}} {FIRST_EDGE + 1.5 * PERIOD + LINE_EDGE:.4e} 0"
    clock = ["0 0"]
    for edge in (FIRST_EDGE, *HANDOVER_EDGES):
        clock += [f"{edge - LINE_EDGE / 2:.6e} 0", f"{edge + LINE_EDGE / 2:.6e} {{vdd}}",
                  f"{edge + PERIOD / 2 - LINE_EDGE / 2:.6e} {{vdd}}", f"{edge + PERIOD / 2 + LINE_EDGE / 2:.6e} 0"]
    resistor = "\n".join(f"r{name} {name}_bridge {name} {LEVEL_RESISTANCE}"
                         for name in [f"w{index}" for index in range(BITS)] + [f"t{index}" for index in range(UNITS)])
    return f"""
* REFERENCE AND CONTROLS
vref_clock refsource 0 pwl({" ".join(clock)})
rref refsource refin 100
xrefdrv vdd 0 refin ref clock_driver
crefload ref 0 {{0.15f*wire}}
vrst rst_level 0 pwl(0 0 {RESET_UNTIL:.4e} 0 {RESET_UNTIL + LINE_EDGE:.4e} {{vdd}})
rrst rst_level rst_n {LEVEL_RESISTANCE}
vsecond second_level 0 pwl({second})
rsecond second_level second {LEVEL_RESISTANCE}
vhi hi_level 0 {{vdd}}
rhi hi_level hi {LEVEL_RESISTANCE}
vlo lo_level 0 0
rlo lo_level lo {LEVEL_RESISTANCE}

* FINAL FLOP BANK
aadc [ref rst_n second hi lo] [d_clk d_rst_n d_second d_hi d_lo] adc_in
.model adc_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=5p fall_delay=5p)
abank [d_clk d_rst_n d_second {constant(STEP_FROM, BITS)} {constant(faster + 1, 5)}
+ {constant(preload, BITS)} {constant(faster, 5)}] [{words} {lines}] flop_bank
.model flop_bank d_cosim(simulation="ivlng" sim_args=["handover_top.vvp"] delay=5p)
adac_word [{words}] [{" ".join(f"w{index}_bridge" for index in reversed(range(BITS)))}] dac_out
adac_band [{lines}] [{" ".join(f"t{index}_bridge" for index in reversed(range(UNITS)))}] dac_out
.model dac_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p)
{resistor}
"""


def transient(stop, vectors, data_file):
    """The run and its saved vectors, at the loop bench's step limit and trtol."""
    names = " ".join(vectors)
    return f"""
.tran 1p {stop:.6e} 0 {MAX_STEP}
.control
{KEEP_TRTOL}
save {names}
run
wrdata {data_file} {names}
.endc
"""


def handover_run(folder, netlist, faster, preload, temp=None):
    """Both hand-overs of the pair through the flop bank: kicks, periods and settled errors by direction."""
    vdd = spice.corner()["vdd"]
    vectors = ["v(ph0)", "v(ref)"]

    def build(start):
        return core(flop_bank(folder, faster, preload), start) + transient(STOP, vectors, "handover.txt")

    _, cpu = started(folder, "handover", build, netlist, temp)
    data = measure.read_wrdata(Path(folder) / "handover.txt", vectors)
    edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, 1)
    clock = measure.crossings(data["time"], data["v(ref)"], vdd / 2, 1)
    results = {"cpu": cpu}
    for direction, nominal in zip(DIRECTIONS, HANDOVER_EDGES):
        near = clock[abs(clock - nominal) < PERIOD / 4]
        if near.size != 1:
            raise spice.SimulationError(f"{folder}: {near.size} reference edges near {nominal * 1e9:g} ns")
        times, errors, before, after, settled = kick.extrapolated_errors(edges, near[0], BEFORE, SETTLE, AFTER)
        if abs(before / after - 1) > RESIDUAL_LIMIT:
            raise spice.SimulationError(f"{folder}: the {direction} hand-over moves the ring from {1 / before / 1e9:.4f} "
                                        f"to {1 / after / 1e9:.4f} GHz")
        results[direction] = {"kick_s": kick.peak(errors), "settled_s": settled, "before_hz": 1 / before,
                              "after_hz": 1 / after, "edge_s": float(near[0]), "errors_s": errors.tolist(),
                              "times_s": times.tolist()}
    return results


def stderr(*words):
    print(*words, file=sys.stderr, flush=True)


def measure_handover(folder, netlist, corner_name, temp=None, log=stderr):
    """Step run, then both hand-overs with the word preloaded by the measured step, at one corner."""
    folder = Path(folder)
    faster = FASTER_BAND[corner_name]
    step = step_run(folder / "step", netlist, faster, STEP_GUESS[corner_name], temp)
    preload = int(round(step["match"]))
    log(f"pair {faster}/{faster + 1}: word {STEP_FROM} of band {faster + 1} at {step['slower_hz'] / 1e9:.4f} GHz, "
        f"up step {step['step_lsb']:.2f} LSB{'' if step['bracketed'] else ' (outside its bracket)'}, "
        f"preload {preload}, {step['cpu']:.0f} CPU-s")
    run = handover_run(folder / "handover", netlist, faster, preload, temp)
    for direction in DIRECTIONS:
        item = run[direction]
        residual = (item["after_hz"] / item["before_hz"] - 1) * 1e6
        log(f"hand-over {direction} at {item['edge_s'] * 1e9:.3f} ns: {item['before_hz'] / 1e9:.4f} to "
            f"{item['after_hz'] / 1e9:.4f} GHz ({residual:+.0f} ppm), kick {item['kick_s'] * 1e12:+.2f} ps, "
            f"settled {item['settled_s'] * 1e12:+.2f} ps; errors "
            + " ".join(f"{error * 1e12:+.1f}" for error in item["errors_s"]))
    direction, worst = kick.worst({name: run[name]["kick_s"] for name in DIRECTIONS})
    return {"step": step, "preload": preload, "run": run, "worst_direction": direction, "kick_s": worst,
            "cpu": step["cpu"] + run["cpu"]}
