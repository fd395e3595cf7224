import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hopvine import measure, spice  # noqa: E402

CYCLES = 48
DETECTOR_PERIOD = 4e-9
DETECTOR_OFFSETS = np.arange(-8, 9) * 1e-12  # div edge after ref, one a cycle
GM_STEP = 0.03  # vp - vref for the transconductance, V
LATE_WINDOW = 16  # cycles at the end of the run, after the proportional settling
DECAY_FIRST = 2  # first cycle of the decay fit, after the pump's release
DIGITAL_DELAY = 5e-12
NOTE = ROOT / "doc" / "loop-swaps.md"

# Each configuration names the blocks that run on transistors; the DAC always takes the bias with it.
CONFIGURATIONS = [
    ("behavioural", ()),
    ("pfd", ("pfd",)),
    ("pump", ("pump",)),
    ("transconductor", ("transconductor",)),
    ("dac", ("dac", "bias")),
    ("sampler", ("sampler",)),
    ("transistors", ("pfd", "pump", "transconductor", "dac", "bias", "sampler")),
]
COST_ORDER = ["transistors", "dac", "pump", "pfd", "sampler", "transconductor", "behavioural"]


def log(*words):
    print(*words, file=sys.stderr, flush=True)


# CORNER SETUP
# The loop bench reads its corner from the variables that signoff sets. The study writes the same
# header, cell netlist and start-up file itself, because no signoff bench runs it.

def prepare(name, folder):
    limits = tomllib.loads((ROOT / "signoff" / "hopvine.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "hopvine.toml").read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if corner is None:
        raise spice.SimulationError(f"corner {name} is not in the limits file")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
    models = kit / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    osdi = kit / "osdi" / "bsimcmg.osdi"
    for path in (models, osdi):
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")

    folder.mkdir(parents=True, exist_ok=True)
    params = corner.get("params", {})
    header = [f"* {name}", f".include {models}", f".option seed=1 {config.get('spice', {}).get('options', '')}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}", *(f".param {key}={value}" for key, value in params.items())]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    cells = ["* The cells of the swap study"]
    for cell in config["library"]["cells"]:
        text = (ROOT / config["library"]["schematic"].format(cell=cell)).read_text()
        lines = [re.sub(r"\s+\$\s.*$", "", line).rstrip() for line in text.splitlines()]
        cells += [f"* {cell}", *(line for line in lines if line and not line.startswith("*"))]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")

    init = folder / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {osdi}",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")

    os.environ.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]), "SPICE_USERINIT_DIR": str(init),
        "OMP_NUM_THREADS": "1", **{f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()}})
    lock_limit = next(row["max"] for row in limits["spec"] if row["name"] == "lock_typical")
    return lock_limit * 1e-12


# WORKERS
# The loop bench's fit asks for up to three ngspice processes at once. main() caps every pool at
# HOPVINE_WORKERS, so that the study keeps to the cores that it is given.

WORKERS = max(1, int(os.environ.get("HOPVINE_WORKERS", "1")))
_parallel = spice.parallel


def capped(jobs, workers=None):
    return _parallel(jobs, workers=min(workers or WORKERS, WORKERS))


# DETECTOR MEASUREMENTS

def pulse_widths(time, voltage, edges, level, window):
    """Width of the one pulse of voltage that starts within window of each edge."""
    rises = measure.crossings(time, voltage, level, +1)
    falls = measure.crossings(time, voltage, level, -1)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a non-empty list of finite times")
    widths = []
    for edge in edges:
        start = rises[np.abs(rises - edge) < window]
        if start.size != 1:
            raise ValueError(f"{start.size} pulses start within {window:.3g} s of the edge at {edge:.6g} s")
        end = falls[falls > start[0]]
        if end.size == 0:
            raise ValueError(f"the pulse from {start[0]:.6g} s does not end in the record")
        widths.append(end[0] - start[0])
    return np.array(widths)


def decay_per_cycle(errors, first, last):
    """Geometric mean ratio of neighbouring phase errors from cycle first to cycle last. Both errors
    must have the same sign, since a crossing of zero has no ratio."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not 0 <= first < last < errors.size:
        raise ValueError(f"cycles {first} to {last} lie outside {errors.size} errors")
    if not np.all(np.isfinite(errors[first:last + 1])):
        raise ValueError("errors contain NaN or infinity")
    if errors[first] * errors[last] <= 0:
        raise ValueError(f"errors at cycles {first} and {last} differ in sign or are zero")
    return float((errors[last] / errors[first]) ** (1 / (last - first)))


def decision_threshold(offsets, early):
    """Offset midway between the last early and the first late decision. The decisions must go from
    early to late exactly once as the offset grows."""
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early)
    if offsets.ndim != 1 or offsets.shape != early.shape or offsets.size < 2:
        raise ValueError(f"{offsets.size} offsets against {early.size} decisions")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be finite and increasing")
    if early.dtype != bool:
        raise ValueError(f"decisions must be booleans, got {early.dtype}")
    if not (early[0] and not early[-1]) or np.any(np.diff(early.astype(int)) > 0):
        raise ValueError(f"decisions do not step once from early to late: {early.astype(int)}")
    last = np.flatnonzero(early)[-1]
    return float(offsets[last] + offsets[last + 1]) / 2


# TUNING PATH OPERATING POINTS (transistors)

def tuning_points(folder, fit):
    """Bias currents into their loads, pump currents, Gm and DAC currents at the fit's itune voltages."""
    corner = spice.corner()
    vdd = corner["vdd"]
    word = int(round(fit["target_word"]))
    volts = fit["curve"]["voltage"]
    itune_at = lambda code: float(np.interp(code, np.linspace(0, 1023, len(volts)), volts))  # noqa: E731

    def word_sources(code):
        return "\n".join(f"vw{bit} w{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(10))

    def set_word(code):
        return "\n".join(f"alter vw{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(10))

    def point(name, *changes, value):
        return "\n".join([*changes, "op", f"let {name} = {value}", f"print {name}"])

    body = f"""
{loop.FLOATING}
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en bias_cp bias_dac bias_gm bias_ring bias
vmcp icp bias_cp 0
vmdac idac bias_dac 0
vmgm igm bias_gm 0
vmring iring bias_ring 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 {vdd}
vboost boost 0 0
xcp vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
vforce vp vref 0
xgm vdd 0 vp vref igm gm_out transconductor
vmgm_out gm_out itune 0
{word_sources(word)}
xdac vdd 0 {loop.nodes("w", 10)} idac iring dac_out integral_dac
vmdac_out dac_out itune 0
vitune itune 0 {itune_at(word)}
.control
{point("bias_cp", value="i(vmcp)")}
let bias_dac = i(vmdac)
print bias_dac
let bias_gm = i(vmgm)
print bias_gm
let bias_ring = i(vmring)
print bias_ring
let gm_standing = i(vmgm_out)
print gm_standing
let dac_preset = i(vmdac_out)
print dac_preset
{point("pump_up", "alter vhold dc = 0", f"alter vup dc = {vdd}", "alter vupb dc = 0", value="i(vforce)")}
{point("pump_down", "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0", value="-i(vforce)")}
{point("gm_high", "alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vhold dc = {vdd}", f"alter vforce dc = {GM_STEP}", value="i(vmgm_out)")}
{point("gm_low", f"alter vforce dc = {-GM_STEP}", value="i(vmgm_out)")}
{point("dac_low", "alter vforce dc = 0", set_word(0), f"alter vitune dc = {itune_at(0)}", value="i(vmdac_out)")}
{point("dac_high", set_word(1023), f"alter vitune dc = {itune_at(1023)}", value="i(vmdac_out)")}
.endc
"""
    names = ["bias_cp", "bias_dac", "bias_gm", "bias_ring", "gm_standing", "dac_preset", "pump_up", "pump_down",
             "gm_high", "gm_low", "dac_low", "dac_high"]
    found = spice.measures(spice.run(folder, "tuning", body), names)
    for name in names:
        if name not in ("gm_low",) and found[name] <= 0:
            raise spice.SimulationError(f"{name} is {found[name]:.4g} A at the operating point")
    found["gm"] = (found["gm_high"] - found["gm_low"]) / (2 * GM_STEP)
    if found["gm"] <= 0:
        raise spice.SimulationError(f"transconductance is {found['gm']:.4g} S")
    return found


# DETECTOR TIMING (transistors)

def detector_points(folder, bias_cp):
    """PFD pulse width at zero offset and its gain, and the sampler's decision threshold, from one run
    in which the divided edge steps through DETECTOR_OFFSETS, one offset a cycle."""
    period = DETECTOR_PERIOD
    rises = [2e-9 + period * (cycle + 1) for cycle in range(len(DETECTOR_OFFSETS))]

    def clock(name, edges):
        points = ["0 0"]
        for edge in edges:
            points += [f"{edge:.6e} 0", f"{edge + 10e-12:.6e} {{vdd}}", f"{edge + period / 2:.6e} {{vdd}}",
                       f"{edge + period / 2 + 10e-12:.6e} 0"]
        return f"v{name}_clk {name}source 0 pwl({' '.join(points)})\nr{name} {name}source {name}in 100\n" \
               f"x{name}drv vdd 0 {name}in {name} clock_driver\n"

    stop = rises[-1] + period
    body = f"""
{loop.DRIVER}
{loop.FLOATING}
{loop.SOLVER}
vdd vdd 0 {{vdd}}
{clock("ref", rises)}
{clock("div", [edge + offset for edge, offset in zip(rises, DETECTOR_OFFSETS)])}
xpfd vdd 0 ref div up upb dn dnb pfd
ibias icp 0 {bias_cp:.6e}
vhold hold 0 0
vboost boost 0 0
xcp vdd 0 up upb dn dnb hold boost icp vp vref charge_pump
xsampler vdd 0 ref div early bb_sampler
.tran 1p {stop:.6e} 0 {loop.MAX_STEP}
.control
run
wrdata detector.txt v(ref) v(up) v(dn) v(early)
.endc
"""
    spice.run(folder, "detector", body)
    data = measure.read_wrdata(Path(folder) / "detector.txt", ["v(ref)", "v(up)", "v(dn)", "v(early)"])
    half = spice.corner()["vdd"] / 2
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], half, +1)
    if len(ref) != len(rises):
        raise spice.SimulationError(f"the detector run gave {len(ref)} reference edges, not {len(rises)}")

    up = pulse_widths(time, data["v(up)"], ref, half, period / 4)
    down = pulse_widths(time, data["v(dn)"], ref, half, period / 4)
    zero = int(np.argmin(np.abs(DETECTOR_OFFSETS)))
    gain = float(np.polyfit(DETECTOR_OFFSETS, up - down, 1)[0])

    # Each decision is read just before the next reference edge, where the retimed output holds it.
    early = np.interp(ref + 0.9 * period, time, data["v(early)"]) > half
    threshold = decision_threshold(DETECTOR_OFFSETS, early)
    return {"pulse": float((up[zero] + down[zero]) / 2), "pfd_gain": gain, "threshold": threshold}


# INPUT LOADS (transistors)
# Every stand-in loads the nets that it reads with the input capacitance of the cell that it
# replaces. Without these loads, decks with the PFD stand-in stopped at a divided edge with the
# BSIM-CMG NaN ("timestep too small") at 3 ps steps.

INPUTS = {"pfd": ("ref", "div"), "sampler": ("ref", "div"), "pump": ("up", "upb", "dn", "dnb")}


def input_loads(folder, bias_cp):
    vdd = spice.corner()["vdd"]
    levels = {"ref": 0, "div": 0, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd}
    sources = "\n".join(f"v{block}_{pin} {block}_{pin} 0 dc {levels[pin]} ac 1" for block, pins in INPUTS.items() for pin in pins)
    body = f"""
{loop.FLOATING}
vdd vdd 0 {vdd}
{sources}
xpfd vdd 0 pfd_ref pfd_div pfd_up pfd_upb pfd_dn pfd_dnb pfd
xsampler vdd 0 sampler_ref sampler_div sampler_early bb_sampler
ibias icp 0 {bias_cp:.6e}
vhold hold 0 0
vboost boost 0 0
xcp vdd 0 pump_up pump_upb pump_dn pump_dnb hold boost icp vp vref charge_pump
.ac lin 1 1e9 1e9
.control
run
{chr(10).join(f"let {block}_{pin} = -imag(i(v{block}_{pin}))/(2*pi*1e9){chr(10)}print {block}_{pin}" for block, pins in INPUTS.items() for pin in pins)}
.endc
"""
    names = [f"{block}_{pin}" for block, pins in INPUTS.items() for pin in pins]
    found = spice.measures(spice.run(folder, "loads", body), names)
    for name in names:
        if not 0 < found[name] < 100e-15:
            raise spice.SimulationError(f"input capacitance {name} is {found[name]:.4g} F")
    return found


# STAND-INS

def digital_models(vdd):
    return f"""
.model swap_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model swap_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)
.model swap_flop d_dff(clk_delay={DIGITAL_DELAY} set_delay={DIGITAL_DELAY} reset_delay={DIGITAL_DELAY} ic=0 rise_delay=1p fall_delay=1p)
.model swap_inverter d_inverter(rise_delay=1p fall_delay=1p)
"""


def delay_model(name, delay):
    return f".model {name} d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})\n"


def stand_in(block, fits, vdd, on_transistors):
    """Behavioural lines of one block, on the same nodes as its cell, with the cell's input load."""
    tuning, detector = fits["tuning"], fits["detector"]
    load = "".join(f"cload_{block}_{pin} {pin} 0 {fits['loads'][f'{block}_{pin}']:.4e}\n" for pin in INPUTS.get(block, ()))
    return load + lines(block, fits, vdd, on_transistors)


def lines(block, fits, vdd, on_transistors):
    tuning, detector = fits["tuning"], fits["detector"]
    share = lambda node: f"min(max(v({node})/{vdd},0),1)"  # noqa: E731
    if block == "pfd":
        # The AND delay sets the overlap of both pulses at zero offset to the cell's measured width. The
        # flops' own output delays add 1 ps.
        return f"""apfd_in [ref div vdd] [pfd_ref pfd_div pfd_one] swap_adc
apfd_up pfd_one pfd_ref NULL pfd_reset pfd_up pfd_upb swap_flop
apfd_dn pfd_one pfd_div NULL pfd_reset pfd_dn pfd_dnb swap_flop
apfd_reset [pfd_up pfd_dn] pfd_reset pfd_and
.model pfd_and d_and(rise_delay={detector["pulse"] - DIGITAL_DELAY - 1e-12:.4e} fall_delay=1p)
apfd_out [pfd_up pfd_upb pfd_dn pfd_dnb] [up upb dn dnb] swap_dac
"""
    if block == "pump":
        corner = spice.corner()
        return f"""bpump 0 vp i=({tuning["pump_up"]:.6e}*{share("up")} - {tuning["pump_down"]:.6e}*{share("dn")})*(1-{share("hold")})
rfilter vp vref {loop.R_FILTER * corner["rfactor"]:.6g}
cripple vp vref {loop.C_RIPPLE * corner["cfactor"]:.6g}
rref_top vdd vref {10e3 * corner["rfactor"]:.6g}
rref_bottom vref 0 {10e3 * corner["rfactor"]:.6g}
cref vref 0 {4e-12 * corner["cfactor"]:.6g}
"""
    if block == "transconductor":
        return f"bgm 0 itune i={tuning['gm_standing']:.6e} + {tuning['gm']:.6e}*(v(vp)-v(vref))\n"
    if block == "dac":
        word = " + ".join(f"{1 << bit}*v(w{bit})" for bit in range(10))
        points = f"0,{tuning['dac_low']:.6e}, {fits['word']},{tuning['dac_preset']:.6e}, 1023,{tuning['dac_high']:.6e}"
        return f"bdac 0 itune i=pwl(({word})/{vdd}, {points})\n"
    if block == "bias":
        # Only a line that a transistor cell draws from gets its sink, since a sink on an open node has no solution.
        return "".join(f"i{name} {name} 0 {tuning['bias_' + key]:.6e}\n"
                       for name, key, user in (("icp", "cp", "pump"), ("igm", "gm", "transconductor"),
                                               ("idac", "dac", "dac"), ("iring", "ring", "dac")) if user in on_transistors)
    if block == "sampler":
        late = detector["threshold"]
        return f"""asample_in [ref div] [sample_ref sample_div] swap_adc
asample_ref sample_ref sample_clock sample_ref_delay
asample_div sample_div sample_data sample_div_delay
{delay_model("sample_ref_delay", 1e-12 + max(late, 0))}{delay_model("sample_div_delay", 1e-12 + max(-late, 0))}asample sample_data sample_clock NULL NULL sample_q NULL swap_flop
asample_invert sample_ref sample_refb swap_inverter
aretime sample_q sample_refb NULL NULL sample_early NULL swap_flop
asample_out [sample_early] [early] swap_dac
"""
    raise ValueError(block)


TRANSISTORS = {
    "pfd": "xpfd vdd 0 ref div up upb dn dnb pfd",
    "pump": "xcp vdd 0 up upb dn dnb hold boost icp vp vref charge_pump",
    "transconductor": "xgm vdd 0 vp vref igm itune transconductor",
    "dac": f"xdac vdd 0 {loop.nodes('w', 10)} idac iring itune integral_dac",
    "bias": "xbias vdd 0 en icp idac igm iring bias",
    "sampler": "xsampler vdd 0 ref div early bb_sampler",
}


def blocks(on_transistors, fits, vdd):
    lines = ["* TRANSISTOR BLOCKS"] + [TRANSISTORS[block] for block in TRANSISTORS if block in on_transistors]
    lines += ["", "* BEHAVIOURAL BLOCKS"] + [stand_in(block, fits, vdd, on_transistors) for block in TRANSISTORS if block not in on_transistors]
    if "bias" in on_transistors:
        # The bias cell's pump and Gm lines are idle here; they sink from the supply.
        lines += [f"vidle_{node} {node} vdd 0" for node, block in (("icp", "pump"), ("igm", "transconductor"))
                  if block not in on_transistors]
    return "\n".join(lines)


# SETTLING RUN
# A copy of the loop bench's settling run, whose block lines and cycle count are fixed. The plant
# lines (fitted diode, phase and divided edge) are the same as there.

def settling_run(folder, fits, gains, on_transistors):
    fit = fits["oscillator"]
    vdd = spice.corner()["vdd"]
    volts, amps, hertz = (fit["curve"][name] for name in ("voltage", "current", "frequency"))
    margin = 0.1
    edges, release, source = loop.reference(loop.FIRST_EDGE, CYCLES)
    offset = -(loop.TARGET_HZ * (loop.FIRST_EDGE + loop.START_ERROR)) % loop.N
    stop = edges[-1] + loop.PERIOD * 0.9
    body = f"""
{loop.DRIVER}
{loop.FLOATING}
{loop.SOLVER}
{digital_models(vdd)}
vdd vdd 0 {{vdd}}
{loop.levels([("en", 1)])}
{source}

* BEHAVIOURAL OSCILLATOR AND DIVIDER
bdiode itune 0 i=pwl(v(itune), {loop.table(volts, amps, margin)})
bphase 0 phase i=(pwl(v(itune), {loop.table(volts, hertz, margin)}) - {loop.TARGET_HZ:.6e})*1e-9
cphase phase 0 1e-9
bdivided divided 0 v={{vdd}}*0.5*(1+tanh({loop.EDGE_SHARPNESS}*sin(2*pi*({loop.TARGET_HZ:.6e}*time + v(phase) + {offset:.6f})/{loop.N})))
rdivided divided divraw 1k
cdivided divraw 0 10f
xdivdrv vdd 0 divraw div clock_driver
.ic v(phase)=0

{blocks(on_transistors, fits, vdd)}
{loop.integrator(folder, fits["word"], fit["band"], gains["ki_mantissa"], gains["ki_exponent"], release)}
.tran 1p {stop:.4e} 0 {loop.MAX_STEP}
.control
run
wrdata settle.txt v(ref) v(div)
wrdata tuning.txt v(vp) v(vref) v(itune)
.endc
"""
    used = spice.run_timed(folder, "settle", body)[1]
    return used


def lock_figures(folder, limit):
    """Errors at the sampler inputs from the first locked edge on. A record that cannot be paired,
    or whose peak error over the lock window exceeds the limit, is a loop that did not lock."""
    try:
        data = measure.read_wrdata(Path(folder) / "settle.txt", ["v(ref)", "v(div)"])
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None
    half = spice.corner()["vdd"] / 2
    first = loop.FIRST_EDGE - loop.PERIOD / 4
    try:
        ref = measure.crossings(data["time"], data["v(ref)"], half, +1)
        div = measure.crossings(data["time"], data["v(div)"], half, +1)
        errors = measure.phase_errors(ref[ref > first], div[div > first], loop.PERIOD)
        lock_error = measure.peak_error(errors, loop.LOCK_WINDOW)
        late_error = measure.peak_error(errors, LATE_WINDOW)
        decay = decay_per_cycle(errors, DECAY_FIRST, CYCLES - loop.LOCK_WINDOW)
    except ValueError as error:
        return {"lock_error": None, "late_error": None, "first_error": None, "decay": None, "locked": False, "reason": str(error)}
    return {"lock_error": lock_error, "late_error": late_error, "first_error": float(errors[0]), "decay": decay,
            "locked": lock_error <= limit,
            "reason": "" if lock_error <= limit else f"peak error {lock_error * 1e12:.1f} ps over the lock window"}


# NOTE

def picoseconds(value):
    return "" if value is None else f"{value * 1e12:.1f}"


def write_note(corner, command, fits, gains, results, total_cpu):
    fit, tuning, detector, loads = fits["oscillator"], fits["tuning"], fits["detector"], fits["loads"]
    names = {"pfd": "PFD", "pump": "charge pump", "transconductor": "transconductor", "dac": "DAC", "bias": "bias",
             "sampler": "sampler"}
    labels = {"behavioural": "behavioural loop", "dac": "DAC with the bias", "transistors": "transistor loop",
              **{name: names[name] for name in ("pfd", "pump", "transconductor", "sampler")}}
    rows = []
    for index, (name, on_transistors) in enumerate(CONFIGURATIONS, 1):
        result = results[name]
        which = "none" if not on_transistors else "all" if len(on_transistors) == len(TRANSISTORS) else \
            " and ".join(names[block] for block in on_transistors)
        locked = "yes" if result["locked"] else f"no ({result['reason']})"
        decay = "" if result["decay"] is None else f"{result['decay']:.3f}"
        rows.append(f"| {index} | {which} | {picoseconds(result['lock_error'])} | {picoseconds(result['late_error'])} | "
                    f"{picoseconds(result['first_error'])} | {decay} | "
                    f"{locked} | {result['cpu']:.0f} | `{command}`, deck `build/swaps/{corner}/{name}/settle.sp` |")

    behavioural = results["behavioural"]
    changes = []
    for name, on_transistors in CONFIGURATIONS[1:-1]:
        result = results[name]
        if result["lock_error"] is not None and behavioural["lock_error"] is not None:
            changes.append((abs(result["lock_error"] - behavioural["lock_error"]), name, result))
    unlocked = [name for name, _ in CONFIGURATIONS if not results[name]["locked"]]
    findings = []
    if unlocked:
        findings.append(f"These configurations did not lock: {', '.join(labels[name] for name in unlocked)}.")
    else:
        findings.append(f"Every configuration locked, with a peak error of at most "
                        f"{max(results[name]['lock_error'] for name, _ in CONFIGURATIONS) * 1e12:.1f} ps over the lock window.")
    if changes:
        change, name, result = max(changes)
        findings.append(f"Of the single swaps, the {labels[name]} moved the lock error most from the behavioural loop "
                        f"({picoseconds(behavioural['lock_error'])} ps to {picoseconds(result['lock_error'])} ps).")
    decays = [(results[name]["decay"], name) for name, _ in CONFIGURATIONS[1:-1] if results[name]["decay"] is not None]
    if decays and behavioural["decay"] is not None and results["transistors"]["decay"] is not None:
        findings.append(f"The decay per cycle goes from {behavioural['decay']:.3f} in the behavioural loop to "
                        f"{results['transistors']['decay']:.3f} with every block on transistors, and the {labels[max(decays)[1]]} "
                        f"alone slows it most ({max(decays)[0]:.3f}).")
        measured = [name for name, _ in CONFIGURATIONS if results[name]["decay"] is not None]
        if len(measured) > 2 and sorted(measured, key=lambda name: results[name]["decay"]) == \
                sorted(measured, key=lambda name: results[name]["lock_error"]):
            findings.append("The lock error over the window ranks the configurations as the decay does, because the "
                            "window opens while the start error is still settling.")

    text = f"""# Loop swap study

The settling run of the loop bench closes the loop on a behavioural ring and divider fitted at the corner, with every other block on transistors. This study runs the same settling run with those other blocks replaced by behavioural stand-ins, first all of them and then one block at a time on transistors, so that each block's effect on the settled loop can be seen on its own. The last configuration has every block on transistors, as in the loop bench's own settling run.

This file is written by `scripts/swaps.py`. Every figure below comes from the invocation `{command}` at {corner}, and the schematic figures come from ngspice on the ASAP7 models.

## Setup

Each run covers {CYCLES} reference cycles from the preset band and word, with the behavioural divider phased {loop.START_ERROR * 1e12:.0f} ps behind the first locked reference edge, as in the loop bench. The word is 0 until the integrator loads its preset on the first reference edge, so the ring runs slow until then and the error measured at the first locked edge comes out larger. The decks run Gear integration with a {loop.MAX_STEP[:-1]} ps step limit throughout, and the integrator RTL runs in Icarus through d_cosim. The lock error is the peak phase error at the sampler inputs over the last {loop.LOCK_WINDOW} cycles (`hopvine.measure.peak_error`), as in the specification's lock rows, and a run counts as locked when that error is within their {fits["limit"] * 1e12:.0f} ps and every reference edge pairs with a divided edge. With {CYCLES} cycles that window opens at cycle {CYCLES - loop.LOCK_WINDOW}, where the proportional settling can still show, so the peak over the last {LATE_WINDOW} cycles is given as well. The decay per cycle is the geometric mean ratio of neighbouring errors from cycle {DECAY_FIRST} to cycle {CYCLES - loop.LOCK_WINDOW}, which shows the proportional path's settling.

The study writes its own corner header and cell netlist, because it is not a signoff bench. The header holds the kit's model file for the corner, the solver option of `signoff/hopvine.toml`, the corner's temperature, vdd, rfactor and cfactor from the locked limits, and seed 1. The netlist holds the cells listed in `signoff/hopvine.toml` from `circuits/`, with comments stripped. The start-up file loads the BSIM-CMG OSDI model and sets one thread. This follows what `signoff sim signoff/hopvine.toml bias --corner tt` leaves in its run folder under `build/signoff/`. The loop bench's fit, reference, plant and integrator pieces are imported from the bench, and only its settling deck is copied, because its block lines and cycle count are fixed there. The copy differs from the bench's settling deck in its step control and preset. The bench allows {loop.LONG_STEP[:-1]} ps steps outside short-step windows around the reference edges and presets {loop.PRESET_OFFSET} LSB above its lock word, while the study keeps the {loop.MAX_STEP[:-1]} ps limit and presets the fitted word rounded.

## Fits

The oscillator fit is the loop bench's own (three words of one band on the whole transistor core), shared by all seven configurations. The tuning path, detector and load figures come from three short runs of the transistor cells at the corner.

| item | value | source |
|---|---|---|
| band, preset word | {fit["band"]}, {fits["word"]} | loop bench fit |
| ring gain at the target | {fit["kvco_hz_per_a"] * 1e-12:.3f} GHz/mA of itune | loop bench fit |
| DAC LSB over the word | {fit["ilsb_a"] * 1e6:.4f} µA | loop bench fit |
| Ki | {gains["ki_mantissa"]}·2^−{gains["ki_exponent"]} | model placement from the fit |
| pump current, up and down | {tuning["pump_up"] * 1e6:.2f} and {tuning["pump_down"] * 1e6:.2f} µA | operating point, vp held at vref |
| transconductance | {tuning["gm"] * 1e3:.4f} mS over ±{GM_STEP * 1e3:.0f} mV | operating point |
| transconductor current at vp = vref | {tuning["gm_standing"] * 1e6:.2f} µA | operating point |
| DAC current at words 0, {fits["word"]} and 1023 | {tuning["dac_low"] * 1e6:.2f}, {tuning["dac_preset"] * 1e6:.2f} and {tuning["dac_high"] * 1e6:.2f} µA | operating point at the fitted itune voltages |
| bias currents (pump, DAC, Gm, ring pedestal) | {tuning["bias_cp"] * 1e6:.2f}, {tuning["bias_dac"] * 1e6:.2f}, {tuning["bias_gm"] * 1e6:.2f} and {tuning["bias_ring"] * 1e6:.2f} µA | operating point, into the cells' own mirrors |
| PFD pulse width at zero offset | {detector["pulse"] * 1e12:.1f} ps | transient of the PFD into the pump |
| PFD gain (up minus down width per unit offset) | {detector["pfd_gain"]:.3f} | the same transient, offsets ±{DETECTOR_OFFSETS[-1] * 1e12:.0f} ps |
| sampler threshold (div after ref) | {detector["threshold"] * 1e12:+.1f} ps | the same transient, 1 ps steps |
| input load of the PFD (ref, div) | {loads["pfd_ref"] * 1e15:.3f} and {loads["pfd_div"] * 1e15:.3f} fF | AC run at 1 GHz |
| input load of the sampler (ref, div) | {loads["sampler_ref"] * 1e15:.3f} and {loads["sampler_div"] * 1e15:.3f} fF | AC run at 1 GHz |
| input load of the pump (up, upb, dn, dnb) | {loads["pump_up"] * 1e15:.3f}, {loads["pump_upb"] * 1e15:.3f}, {loads["pump_dn"] * 1e15:.3f} and {loads["pump_dnb"] * 1e15:.3f} fF | AC run at 1 GHz |

## Stand-ins

Each stand-in sits on the same nodes as the cell that it replaces, takes its values from the fits above, and loads its input nets with the cell's measured input capacitance. Without those loads, short trial runs stopped at a divided edge with the BSIM-CMG NaN ("timestep too small"), as the failure note "Swap study stopped at a divided edge with an unloaded stand-in" records. The tuning path and bias figures come from one operating point of the bias, pump, transconductor and DAC together, with itune held at the voltage that the oscillator fit found for each word.

- **PFD.** Two XSPICE flip-flops reset by an AND gate, whose delay gives the measured pulse width at zero offset. Its gain is 1, against the cell's measured gain above.
- **Charge pump.** A current of the measured up or down value into vp while up or dn is asserted and hold is not, with R ∥ Cripple and the pump's vref divider as in the cell.
- **Transconductor.** A current into itune of the standing current plus Gm·(vp − vref).
- **DAC.** A current into itune, piecewise linear in the word through words 0, the preset and 1023, with the pedestal in it. It follows the word bridges at once, so it leaves out the cell's switching and gate-line lag.
- **Bias.** An ideal sink of the measured current on each line that a transistor cell draws from. When the DAC runs on transistors the bias cell does too, and its idle pump and Gm lines sink from the supply.
- **Sampler.** A flip-flop that takes div at the reference edge, shifted by the measured threshold, and a second one that retimes the decision on the falling reference edge, as the cell does.

Note that an XSPICE bridge senses an edge at the first analog time point past the crossing, so a digital stand-in can place an edge up to one time step (3 ps at most) late.

## Results

| # | on transistors | lock error (ps) | peak over the last {LATE_WINDOW} cycles (ps) | error at first locked edge (ps) | decay per cycle | locked | CPU (s) | command and deck |
|---|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}

{" ".join(findings)}

The CPU seconds are those of each settling run. The whole invocation took {total_cpu / 60:.0f} CPU-minutes, the fits included. Only the typical corner was run.
"""
    NOTE.write_text(text)


# STUDY

def main(argv=None):
    parser = argparse.ArgumentParser(description="settling run with each block swapped for its transistors in turn")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    command = " ".join([".venv/bin/python scripts/swaps.py", *(argv if argv is not None else sys.argv[1:])])
    folder = ROOT / "build" / "swaps" / arguments.corner
    limit = prepare(arguments.corner, folder)
    spice.parallel = capped
    log(f"swap study at {arguments.corner}, workers: {WORKERS}")

    jobs = [lambda band=band: loop.oscillator_point(folder / "oscillator" / f"band{band}", band, 512, rises=(3, 5)) for band in (0, 30)]
    fast, slow = loop.parallel(jobs)
    fit = loop.fit_oscillator(folder / "oscillator", loop.choose_band({0: fast, 30: slow}))
    word = int(round(fit["target_word"]))
    gains = loop.model.size(fit["kvco_hz_per_a"], n=loop.N, ilsb_a=fit["ilsb_a"])
    log(f"band {fit['band']}, word {word}, Ki {gains['ki_mantissa']}*2^-{gains['ki_exponent']}")
    tuning = tuning_points(folder / "tuning", fit)
    detector = detector_points(folder / "detector", tuning["bias_cp"])
    loads = input_loads(folder / "loads", tuning["bias_cp"])
    fits = {"oscillator": fit, "word": word, "tuning": tuning, "detector": detector, "loads": loads, "limit": limit}
    log(f"Icp {tuning['pump_up'] * 1e6:.2f}/{tuning['pump_down'] * 1e6:.2f} uA, Gm {tuning['gm'] * 1e3:.4f} mS, "
        f"PFD pulse {detector['pulse'] * 1e12:.1f} ps, sampler threshold {detector['threshold'] * 1e12:+.1f} ps")

    def job(name):
        on_transistors = dict(CONFIGURATIONS)[name]
        try:
            cpu = settling_run(folder / name, fits, gains, on_transistors)
        except spice.SimulationError as error:
            log(f"{name}: {error}")
            return name, {"lock_error": None, "late_error": None, "first_error": None, "decay": None, "locked": False, "cpu": 0.0,
                          "reason": f"simulation failed: {error}", "failed": True}
        result = lock_figures(folder / name, limit)
        log(f"{name}: lock error {picoseconds(result['lock_error'])} ps, {cpu:.0f} CPU-s")
        return name, dict(result, cpu=cpu, failed=False)

    results = dict(spice.parallel([lambda name=name: job(name) for name in COST_ORDER]))
    total_cpu = sum(getattr(resource.getrusage(resource.RUSAGE_CHILDREN), key) for key in ("ru_utime", "ru_stime"))
    write_note(arguments.corner, command, fits, gains, results, total_cpu)

    for name, _ in CONFIGURATIONS:
        result = results[name]
        print(f"{name}_lock_error_ps = {picoseconds(result['lock_error']) or 'none'}")
        print(f"{name}_cpu_s = {result['cpu']:.1f}")
    failed = [name for name in results if results[name]["failed"]]
    if failed:
        log(f"simulations failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        log(f"swap study failed: {error}")
        sys.exit(1)
