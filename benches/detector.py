import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import measure, spice  # noqa: E402

PERIOD = 4e-9  # reference at 250 MHz, N = 16 at 4 GHz
FIRST_EDGE = 1e-9
SEEDS = range(1, 31)
SIGMA = 0.015  # delvtrand on every transistor instance, V
BRACKET = 32e-12  # either side of CENTRE at the sources
CENTRE = -10e-12  # the divided clock's driver is about 10 ps slower at tt
ROUNDS = 10  # halvings of the bracket, 0.0625 ps at the end
CHECK_CYCLES = 3  # settling at the late end, then the early end and the late end
CYCLES = CHECK_CYCLES + ROUNDS
DECISION_DELAY = 0.75 * PERIOD  # early is retimed on the falling reference edge
RESOLUTION = 0.1e-12
WORKERS = int(os.environ.get("HOPVINE_WORKERS", "1"))
BLOCKS = ("bias", "pfd", "charge_pump", "transconductor", "bb_sampler")


def log(*words):
    print(*words, file=sys.stderr, flush=True)


# INTEGRATION
# The loop bench's solver. Its 3 ps step limit holds within windows around every reference edge, and
# between them the step may grow to the first of STEP_LIMITS, because nothing switches fast there and
# the filter's 5 ns relaxation is smooth. ngspice starts every interval between breakpoints at a tenth
# of it and at most doubles the step, so no step inside a window exceeds 2.8 ps. HOPVINE_DETECTOR_STEP=3p
# runs the loop bench's limit throughout, at about four times the CPU, to compare the two.
# Near the lock point the sampler's n2 hangs half way through the high phase while the master follows qb
# in its high-gain region. At ss seed 3 stopped there with a NaN under 100 ps steps and ran through at
# 10 ps, so a seed that stops runs once more with the limit at 20 ps, the loop's settling run's.
SOLVER = ".options method=gear maxord=2 itl1=1000 klu"

# START
# TSPC nodes float while their clocks are low, so a 10 GOhm shunt on every node makes the operating
# point defined. Even so, the operating point of a seeded deck is found by chance: at tt one seed in
# ten failed direct Newton, gmin and source stepping after 30 CPU-s, and removing the offsets of any
# one of several blocks mended it. The deck without offsets converges by source stepping, and from its
# levels as nodesets direct Newton finds each seeded point in a few iterations, with source stepping
# left as the fallback. At ff seed 6 still failed every method, and with a 1 GOhm shunt source stepping
# found it, and at ff seed 28 needed gmin stepping from the nodesets with that shunt, so a seed whose
# point is not found runs again with each in turn. The shunt leaks 0.7 nA, which moves a floating TSPC
# node by about 1 mV over the 2 ns that it holds. Nodesets rule out stopping and resuming the transient, which then ends in a
# NaN on the first step after the stop, so the search runs inside the deck.
# A nodeset only guides the search and is released once the point is found, so every seed's transient
# starts from its own operating point. vref shows it: at tt seed 1 starts at 461.4 mV, its own .op
# level, where the nodeset says 347.7 mV.
# With both clocks low either state of the PFD's flops is a DC solution, and at tt seed 29 came up with
# up asserted, which put the pump's source on vp and walked vref by 129 mV over the run. .ic holds ub
# and db high while the point is found, so every seed starts between edges as it runs at lock, and a
# run whose vref moves by more than VREF_DRIFT fails.
SEED_STARTS = (("1e10", "gminsteps=0"), ("1e9", "gminsteps=0"), ("1e9", "noopiter"))  # shunt, then method
STARTS = (".options noopiter", "")
VREF_DRIFT = 2e-3  # V, over the whole run
LEVEL = re.compile(r"^([a-z_][\w.]*) = ([-+0-9.e]+)$", re.M | re.I)
STEP_LIMITS = (os.environ.get("HOPVINE_DETECTOR_STEP", "100p"), "20p")
WINDOW_BEFORE = 40e-12  # ahead of the earliest divided edge
RISE_WINDOW_AFTER = 300e-12  # PFD reset and pump switching
FALL_WINDOW_AFTER = 150e-12  # retiming
SETTLING_WINDOW_AFTER = 1e-9  # the first cycle from the operating point
WINDOW_SPACING = 7e-12

# RECORD
# The pump's net charge into its filter is the current through Rp and Cripple over one reference
# period from a quarter period ahead of each rising edge of the bisection, so that no edge lies on
# either end of a window.
RECORDED = ["v(ref)", "v(div)", "v(early)", "v(up)", "v(dn)", "v(vref)", "@r.xcp.rp[i]", "@c.xcp.cripple[i]"]

# NEIGHBOURS
# The reference arrives through a clock driver as in the loop bench. The divided clock leaves the
# program counter through its 4-fin output inverter, driven by a 2-fin stage. Each driver is its own
# subcircuit, so the seeded offsets differ between them.
NEIGHBOURS = spice.inverter_pair("reference_driver", 4, 8) + "\n" + spice.inverter_pair("divided_driver", 2, 4) + """
* The DAC and ring mirrors take their bias currents, and itune flows into the ring's diode.
.subckt detector_loads vdd vss idac iring itune early
Nload_dac idac idac vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nload_ring iring iring vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nring_diode itune itune vss vss nmos_lvt nfin=256 l=42n asej=2.746e-14 adej=2.746e-14 psej=8.448e-06 pdej=8.448e-06
Nretime_n earlyb early vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nretime_p earlyb early vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Cearlyb earlyb vss 0.15f
.ends
"""


def rising_edges():
    return [FIRST_EDGE + cycle * PERIOD for cycle in range(CYCLES)]


def decision_times():
    return [edge + DECISION_DELAY for edge in rising_edges()]


def stop_time():
    return decision_times()[-1] + 0.05 * PERIOD


def reference_source():
    points = ["0 0"]
    for edge in rising_edges():
        fall = edge + PERIOD / 2
        points += [f"{edge - 5e-12:.6e} 0", f"{edge + 5e-12:.6e} {{vdd}}", f"{fall - 5e-12:.6e} {{vdd}}",
                   f"{fall + 5e-12:.6e} 0"]
    return f"vref_clk refsource 0 pwl({' '.join(points)})\nrref refsource refin 100\n"


# SEARCH
# One transient a seed, and every round costs one cycle. The divided clock is the reference's pattern
# delayed by v(skew), in ps: two check cycles at the ends of the bracket, then a bisection from the
# centre. After each retimed decision a current pulse moves the bisection node sar by half the last
# step, up when early and down when late. The decision reaches the pulse through a tanh of 20 mV, so it
# is exactly +1 or -1 once early has settled. Every change falls while the divided clock is low.
# sar holds its charge on 100 pF, so the shunt moves it by less than 1e-5 ps a cycle.
SAR_FARAD = 1e-10
PULSE_DELAY = 0.6 * PERIOD
PULSE_RAMP = 20e-12
PULSE_FLAT = 160e-12


def schedule():
    """Skews in ps of the fixed part, by cycle: settling and checks, then the bisection's centre."""
    ends = [CENTRE + BRACKET, CENTRE - BRACKET, CENTRE + BRACKET]
    return [skew * 1e12 for skew in ends] + [CENTRE * 1e12] * ROUNDS


def divided_source():
    """The divided clock's pattern, shifted by v(skew) in ps. The shift is not a breakpoint, so an RC
    of 10 ps smooths the edge inside its window."""
    edges = rising_edges()
    points = ["-1e-9,0"]
    for edge in edges:
        fall = edge + PERIOD / 2
        points += [f"{edge - 5e-12:.6e},0", f"{edge + 5e-12:.6e},{{vdd}}", f"{fall - 5e-12:.6e},{{vdd}}",
                   f"{fall + 5e-12:.6e},0"]
    points.append(f"{stop_time() + PERIOD:.6e},0")

    skews = schedule()
    fixed = [f"0 {skews[0]:.4f}"]
    for edge, before, after in zip(edges, skews, skews[1:]):
        fixed += [f"{edge + PULSE_DELAY:.6e} {before:.4f}", f"{edge + PULSE_DELAY + PULSE_RAMP:.6e} {after:.4f}"]

    # A pulse of height h for PULSE_RAMP + PULSE_FLAT moves sar by h ps.
    pulse = ["0 0"]
    for round_ in range(1, ROUNDS):
        start = edges[CHECK_CYCLES + round_ - 1] + PULSE_DELAY
        height = BRACKET * 1e12 / 2 ** round_
        pulse += [f"{start:.6e} 0", f"{start + PULSE_RAMP:.6e} {height:.6f}",
                  f"{start + PULSE_RAMP + PULSE_FLAT:.6e} {height:.6f}", f"{start + 2 * PULSE_RAMP + PULSE_FLAT:.6e} 0"]
    per_second = SAR_FARAD / (PULSE_RAMP + PULSE_FLAT)
    return (f"vfixed fixed 0 pwl({' '.join(fixed)})\n"
            f"vpulse pulse 0 pwl({' '.join(pulse)})\n"
            f"bsar 0 sar i={per_second:.6e}*v(pulse)*tanh((v(early)-{{vdd/2}})/20m)\n"
            f"csar sar 0 {SAR_FARAD:.1e}\n"
            f"bskew skew 0 v=v(fixed)+v(sar)\n"
            f"bdiv divpattern 0 v=pwl(time-1e-12*v(skew),{','.join(points)})\n"
            f"rdiv divpattern divin 1k\ncdiv divin 0 10f\n")


def windows():
    times = set()
    for cycle, edge in enumerate(rising_edges()):
        rise_after = SETTLING_WINDOW_AFTER if cycle == 0 else RISE_WINDOW_AFTER
        for mark, after in ((edge, rise_after), (edge + PERIOD / 2, FALL_WINDOW_AFTER)):
            begin = mark + CENTRE - BRACKET - WINDOW_BEFORE
            times.update(np.round(np.arange(begin, mark + after, WINDOW_SPACING) / 1e-15) * 1e-15)
    points = " ".join(f"{time:.6e} {index % 2}m" for index, time in enumerate(sorted(times)))
    return f"vwindow window 0 pwl(0 0 {points})\nrwindow window 0 1meg\n"


def levels(assignments):
    return "\n".join(f"v{name} {name}_level 0 {{vdd*{level}}}\nr{name} {name}_level {name} 1k"
                     for name, level in assignments)


def search(step_limit):
    vdd = spice.corner()["vdd"]
    return f"""
.ic v(xpfd.ub)={vdd} v(xpfd.db)={vdd}
.control
set num_threads=1
save {" ".join(RECORDED)}
tran 1p {stop_time():.6e} 0 {step_limit}
wrdata detector.txt {" ".join(RECORDED)}
rusage totalcputime
.endc
"""


def deck(levels_text, analysis, start=SEED_STARTS[0]):
    return f"""
{SOLVER}
.options rshunt={start[0]} {start[1]}
{levels_text}
vdd vdd 0 {{vdd}}
{levels([("en", 1), ("hold", 0), ("boost", 0)])}
{reference_source()}
{divided_source()}
{windows()}
xrefdrv vdd 0 refin ref reference_driver
xdivdrv vdd 0 divin div divided_driver

* BLOCKS
xbias vdd 0 en icp idac igm iring bias
xpfd vdd 0 ref div up upb dn dnb pfd
xcp vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
xgm vdd 0 vp vref igm itune transconductor
xsampler vdd 0 ref div early bb_sampler
xloads vdd 0 idac iring itune early detector_loads

* WIRE LOAD
{chr(10).join(f"cw{net} {net} 0 0.15f" for net in ("ref", "div", "up", "upb", "dn", "dnb", "icp", "idac", "igm", "iring", "itune", "early"))}
{analysis}
"""


def cells():
    return spice.netlist_with(BLOCKS) + NEIGHBOURS


def start_levels(folder):
    """Node voltages of the deck without offsets at its operating point, as nodesets, with vref's level."""
    analysis = ".control\nset num_threads=1\nop\nprint all\n.endc"
    for start in STARTS:
        try:
            text = spice.run(Path(folder) / "start", "start", deck(start, analysis), netlist=cells())
        except spice.SimulationError:
            log(f"operating point without offsets not found with {start or 'the default start'}, next start")
            continue
        found = [(name, value) for name, value in LEVEL.findall(text) if name.lower() != "totalcputime"]
        if len(found) < 50:
            raise spice.SimulationError(f"the operating point printed only {len(found)} node voltages")
        named = {name.lower(): float(value) for name, value in found}
        missing = [name for name in ("vref", "up", "dn") if name not in named]
        if missing:
            raise spice.SimulationError(f"the operating point printed no {' or '.join(missing)}")
        if max(named["up"], named["dn"]) > spice.corner()["vdd"] / 2:
            raise spice.SimulationError("the operating point without offsets has up or dn asserted")
        return "\n".join(f".nodeset v({name})={value}" for name, value in found), named["vref"]
    raise spice.SimulationError("no start found the operating point of the deck without offsets")


def seed_run(folder, seed, levels_text):
    """The lock point of one seed at the sampler inputs, vref and the pump's charge, and the CPU of its run."""
    folder = Path(folder) / f"seed{seed}"
    netlist = spice.with_mismatch(cells(), seed, SIGMA)
    used = None
    for start in SEED_STARTS:
        for step_limit in STEP_LIMITS:
            try:
                _, used = spice.run_timed(folder, "detector", deck(levels_text, search(step_limit), start),
                                          netlist=netlist)
                break
            except spice.SimulationError as error:
                if "operating point" in str(error):
                    log(f"seed {seed} found no operating point with a {start[0]} Ohm shunt and {start[1]}")
                    break
                if "Timestep too small" not in str(error):
                    raise
                log(f"seed {seed} ended early with a {step_limit} step limit")
        if used is not None:
            break
    if used is None:
        raise spice.SimulationError(f"seed {seed}: no start and step limit of the bench ran the deck through")
    data = measure.read_wrdata(folder / "detector.txt", RECORDED)
    vdd = spice.corner()["vdd"]
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, +1)
    div = measure.crossings(data["time"], data["v(div)"], vdd / 2, +1)
    skews = measure.phase_errors(ref, div, PERIOD)
    if skews.size != CYCLES:
        raise spice.SimulationError(f"seed {seed}: {skews.size} paired edges for {CYCLES} cycles")
    early = measure.bus_values(data["time"], [data["v(early)"]], vdd / 2, decision_times()) == 1
    point = measure.lock_point(skews[1:], early[1:], checks=CHECK_CYCLES - 1, resolution=RESOLUTION)

    # VREF AND CHARGE
    if data["time"][0] != 0:
        raise spice.SimulationError(f"seed {seed}: the record starts at {data['time'][0]:.4g} s")
    if max(data["v(up)"][0], data["v(dn)"][0]) > vdd / 2:
        raise spice.SimulationError(f"seed {seed}: up or dn asserted at the operating point")
    vref = data["v(vref)"]
    if abs(vref[-1] - vref[0]) > VREF_DRIFT:
        raise spice.SimulationError(f"seed {seed}: vref moves from {vref[0] * 1e3:.1f} to {vref[-1] * 1e3:.1f} mV "
                                    f"over the run, so it did not start at its own operating point")
    edges = np.array(rising_edges()[CHECK_CYCLES:])
    current = data["@r.xcp.rp[i]"] + data["@c.xcp.cripple[i]"]
    charges = measure.window_charges(data["time"], current, edges - PERIOD / 4, edges + 3 * PERIOD / 4)
    pump = measure.charge_at_lock(skews[CHECK_CYCLES:], charges, point)
    result = {"point": point, "vref": float(vref[0]), "drift": float(vref[-1] - vref[0]),
              "charge": pump["charge"], "current": pump["current"], "cpu": used}
    log(f"seed {seed}: lock point {point * 1e12:+.3f} ps, vref {result['vref'] * 1e3:.1f} mV "
        f"(moves {result['drift'] * 1e3:+.2f} mV over the run), net charge {result['charge'] * 1e15:+.4f} fC a cycle "
        f"at lock, pump gain {result['current'] * 1e6:.1f} uA, {used:.1f} CPU-s")
    return result


def main():
    folder = spice.corner()["dir"] / "detector"
    levels_text, nominal_vref = start_levels(folder)
    log(f"vref without offsets {nominal_vref * 1e3:.1f} mV")
    results = spice.parallel([lambda seed=seed: seed_run(folder, seed, levels_text) for seed in SEEDS],
                             workers=WORKERS)
    points = np.array([result["point"] for result in results])
    summary = measure.seed_spread(points)
    print(f"static_phase_error_ps = {summary['error'] * 1e12:.3f}")
    print(f"static_phase_error_mean_ps = {summary['mean'] * 1e12:.3f}")
    print(f"static_phase_error_sigma_ps = {summary['sigma'] * 1e12:.3f}")
    print(f"static_phase_error_worst_ps = {summary['worst'] * 1e12:.3f}")
    print(f"static_phase_error_worst_seed = {SEEDS[summary['worst_index']]}")

    # VREF
    vrefs = np.array([result["vref"] for result in results])
    shift = measure.level_shift(vrefs, nominal_vref)
    print(f"vref_shift_mv = {shift['error'] * 1e3:.2f}")
    print(f"vref_shift_mean_mv = {shift['mean'] * 1e3:.2f}")
    print(f"vref_shift_sigma_mv = {shift['sigma'] * 1e3:.2f}")
    print(f"vref_shift_worst_mv = {shift['worst'] * 1e3:.2f}")
    print(f"vref_shift_worst_seed = {SEEDS[shift['worst_index']]}")
    print(f"vref_nominal_mv = {nominal_vref * 1e3:.2f}")
    print(f"vref_min_mv = {vrefs.min() * 1e3:.2f}")
    print(f"vref_max_mv = {vrefs.max() * 1e3:.2f}")
    drifts = np.array([result["drift"] for result in results])
    print(f"vref_drift_worst_mv = {drifts[np.argmax(np.abs(drifts))] * 1e3:.3f}")

    # PUMP CHARGE AT LOCK
    charges = measure.seed_spread(np.array([result["charge"] for result in results]))
    print(f"pump_charge_fc = {charges['error'] * 1e15:.4f}")
    print(f"pump_charge_mean_fc = {charges['mean'] * 1e15:.4f}")
    print(f"pump_charge_sigma_fc = {charges['sigma'] * 1e15:.4f}")
    print(f"pump_charge_worst_fc = {charges['worst'] * 1e15:.4f}")
    print(f"pump_charge_worst_seed = {SEEDS[charges['worst_index']]}")
    gains = np.array([result["current"] for result in results])
    print(f"pump_gain_min_ua = {gains.min() * 1e6:.2f}")
    print(f"pump_gain_min_seed = {SEEDS[int(np.argmin(gains))]}")
    print(f"pump_gain_max_ua = {gains.max() * 1e6:.2f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"cpu_seed_max_s = {max(result['cpu'] for result in results):.1f}")


if __name__ == "__main__":
    main()
