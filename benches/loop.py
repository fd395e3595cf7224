import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import measure, spice  # noqa: E402
from model import loop as model  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
N, P, S = 16, 8, 0
TARGET_HZ = N * REFERENCE_HZ
WORDS = (0, 512, 1023)
SETTLE_CYCLES = 64
LOCK_WINDOW = 40
START_ERROR = 100e-12
TRANSISTOR_CYCLES = 16
STEP_CYCLE = 5
STEP = 20e-12
PRESET_EDGE = 1e-9
FIRST_EDGE = 5e-9
TRANSISTOR_START = 4e-9
ICP, R_FILTER, C_RIPPLE, GM = 50e-6, 7e3, 0.76e-12, 0.54e-3  # as built, Gm referred to itune
EDGE_SHARPNESS = 60  # divided edge of about 10 ps, as the counter's last stage gives

ROOT = spice.ROOT
LEVELS = "\n".join(f".include {ROOT / 'circuits' / name}.sp" for name in ("oscillator", "divider", "pll_core"))


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def bits(value, width, prefix):
    return [(f"{prefix}{index}", (value >> index) & 1) for index in range(width)]


def levels(assignments):
    return "\n".join(f"v{name} {name} 0 {{vdd*{level}}}" for name, level in assignments)


def therm(band):
    return [(f"t{index}", int(index < band)) for index in range(31)]


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


# CLOCK DRIVER
# Bench clocks reach the blocks through a source resistance and an inverter pair, as from a clock tree.
DRIVER = """
.subckt clock_driver vdd vss in out
Nn1 mid in vss vss nmos_lvt nfin=4 l=21n
Np1 mid in vdd vdd pmos_lvt nfin=4 l=21n
Nn2 out mid vss vss nmos_lvt nfin=8 l=21n
Np2 out mid vdd vdd pmos_lvt nfin=8 l=21n
Cmid mid vss 0.15f
.ends
"""

# FLOATING NODES
# TSPC nodes float while their clocks are low, which leaves the operating point singular. A 10 GOhm
# shunt on every node (70 pA at the supply) lets it converge without moving any waveform.
FLOATING = ".options rshunt=1e10"

# INTEGRATION
# Steps longer than a few ps across an edge that no source announces (a divided edge, a latch) let
# BSIM-CMG return NaN, which ngspice reports as 'timestep too small' at a random node. Gear at 3 ps
# ran every deck of this bench; the whole transistor deck stopped at 5 ps after 25 ns.
SOLVER = ".options method=gear"
MAX_STEP = "3p"

# RING START
# The ring's latches hold a metastable operating point, so its nodes start on a running waveform.
def kick():
    vdd = spice.corner()["vdd"]
    return ".ic " + " ".join(f"v(xcore.xosc.p{index})={vdd * (0.5 + 0.5 * math.sin(math.radians(22.5 - 45 * index))):.3f}"
                             for index in range(8))



def core():
    return f"""
{FLOATING}
{SOLVER}
{DRIVER}
{LEVELS}
vdd vdd 0 {{vdd}}
{levels([("en", 1)])}
{levels(bits(P, 4, "p") + [("s", S)])}
xcore vdd 0 en ref hold {nodes("p", 4)} s {nodes("w", 10)} {nodes("t", 31)} div early vp vref itune {nodes("ph", 8)} pll_core
{"".join(f"cspine{index} ph{index} 0 20f" + chr(10) for index in range(8))}
{kick()}
"""


# OSCILLATOR CHARACTERISATION (transistors)

def oscillator_point(folder, band, word):
    """Ring frequency, itune voltage and itune current at one band and word, vp held at vref."""
    vdd = spice.corner()["vdd"]
    body = f"""
{core()}
{levels([("hold", 1)] + bits(word, 10, "w") + therm(band))}
vref_clk ref 0 0
.tran 1p {4e-9 + 0.15e-9 * band:.4g} 0 5p
.control
run
meas tran t_first when v(ph0)={vdd / 2} rise=4
meas tran t_last when v(ph0)={vdd / 2} rise=8
let frequency = 4/(t_last-t_first)
print frequency
meas tran v_itune avg v(itune) from=$&t_first to=$&t_last
meas tran i_itune avg i(v.xcore.vsense) from=$&t_first to=$&t_last
.endc
"""
    text = spice.run(folder, "oscillator", body)
    found = spice.measures(text, ["frequency", "v_itune", "i_itune"])
    return found["frequency"], found["v_itune"], found["i_itune"]


def choose_band(folder):
    """Band expected to hold the target at mid-scale, taking the band capacitance as linear in code."""
    fast, slow = spice.parallel([lambda band=band: oscillator_point(folder / f"band{band}", band, 512)[0] for band in (0, 30)], workers=2)
    share = (1 / TARGET_HZ - 1 / fast) / (1 / slow - 1 / fast)
    return min(30, max(0, round(30 * share)))


def fit_oscillator(folder):
    band = choose_band(folder)
    for attempt in range(4):
        points = spice.parallel([lambda word=word: oscillator_point(folder / f"band{band}_word{word}", band, word) for word in WORDS], workers=3)
        frequency, voltage, current = (np.array(column) for column in zip(*points))
        if not (np.all(np.diff(voltage) > 0) and np.all(np.diff(frequency) > 0) and np.all(np.diff(current) > 0)):
            raise spice.SimulationError(f"tuning curve not monotonic at band {band}: f {frequency}, v {voltage}, i {current}")
        if frequency[0] <= TARGET_HZ <= frequency[-1]:
            break
        band += 1 if TARGET_HZ < frequency[0] else -1
        log(f"target outside the band, trying band {band}")
    else:
        raise spice.SimulationError(f"no band near {band} reaches {TARGET_HZ / 1e9:g} GHz")
    word = int(round(np.interp(TARGET_HZ, frequency, WORDS)))
    middle = np.searchsorted(frequency, TARGET_HZ)
    slope = (frequency[middle] - frequency[middle - 1]) / (current[middle] - current[middle - 1])
    return {"band": band, "word": word, "frequency": frequency, "voltage": voltage, "current": current,
            "kvco_hz_per_a": slope, "ilsb_a": (current[-1] - current[0]) / 1023}


def table(x, y, margin):
    """pwl() pairs, extended linearly beyond the fitted points."""
    before = y[0] - (y[1] - y[0]) / (x[1] - x[0]) * margin
    after = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * margin
    points = [(x[0] - margin, before), *zip(x, y), (x[-1] + margin, after)]
    return ", ".join(f"{a:.6g},{b:.6g}" for a, b in points)


# DIVIDER CHARACTERISATION (transistors)

def divider_latency(folder):
    """Time from a clock edge to the divided edge that it causes, and the measured ratio."""
    ring_period = 1 / TARGET_HZ
    body = f"""
{DRIVER}
{LEVELS}
{FLOATING}
{SOLVER}
vdd vdd 0 {{vdd}}
{levels(bits(P, 4, "p") + [("s", S)])}
vclk source 0 pulse(0 {{vdd}} 0 10p 10p {ring_period / 2 - 10e-12:.4e} {ring_period:.4e})
rclk source clkin 100
xdrive vdd 0 clkin clk clock_driver
xbuffer vdd 0 clk clkbuf phase_buffer
cspine clkbuf 0 20f
xdivider vdd 0 clkbuf {nodes("p", 4)} s divraw divider
xdivdrv vdd 0 divraw div clock_driver
.tran 1p 18n 0 2p
.meas tran t_one when v(div)={{vdd/2}} rise=2
.meas tran t_two when v(div)={{vdd/2}} rise=4
.meas tran ratio param='(t_two-t_one)/2/{ring_period:.6e}'
.meas tran t_clock when v(clk)={{vdd/2}} rise=1
"""
    text = spice.run(folder, "divider", body)
    found = spice.measures(text, ["ratio", "t_one", "t_clock"])
    latency = (found["t_one"] - found["t_clock"]) % ring_period
    return found["ratio"], latency


# INTEGRATOR (Icarus through d_cosim)

def integrator(folder, word, band, mantissa, exponent, preset_until):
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
aadc [ref rst_n hi early preset hi lo_logic] [d_clk d_rst_n d_enable d_early d_preset d_hi d_lo] adc_in
.model adc_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=5p fall_delay=5p)
aint [d_clk d_rst_n d_enable d_early d_preset {constant(word, 10)} {constant(band, 5)} d_preset
+ {constant(mantissa, 4)} {constant(exponent, 4)}]
+ [{" ".join(f"d_w{index}" for index in reversed(range(10)))}
+ {" ".join(f"d_t{index}" for index in reversed(range(31)))} d_at_low d_at_high] integrator_rtl
.model integrator_rtl d_cosim(simulation="ivlng" sim_args=["integrator.vvp"] delay=5p)
adac_word [{" ".join(f"d_w{index}" for index in reversed(range(10)))}] [{" ".join(f"w{index}" for index in reversed(range(10)))}] dac_out
adac_band [{" ".join(f"d_t{index}" for index in reversed(range(31)))}] [{" ".join(f"t{index}" for index in reversed(range(31)))}] dac_out
.model dac_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p)
"""


def reference(first, count, step=0.0):
    """Reference edges from first on, preceded by the integrator's preset edge and by edges in the same
    phase as first, so that the PFD pairs every divided edge before the pump is released. The pump is on hold and the integrator on its preset until half a
    period before first. Returns the edges, the release time and the source lines."""
    edges = [PRESET_EDGE] + [float(edge) for edge in np.arange(first - PERIOD, PRESET_EDGE + PERIOD / 2, -PERIOD)[::-1]]
    edges += [first + cycle * PERIOD + (step if cycle >= STEP_CYCLE else 0) for cycle in range(count)]
    release = first - PERIOD / 2
    return edges, release, clock(edges) + f"vhold hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 10e-12:.6e} 0)\n"


def falls(edges):
    """Falling edges of the reference: half a period after each rise, or a quarter before a sooner one."""
    return [min(edge + PERIOD / 2, following - PERIOD / 4) for edge, following in zip(edges, [*edges[1:], float("inf")])]


def clock(edges):
    """A reference clock with the given rising edges and 10 ps ramps through a driver."""
    points = ["0 0"]
    for edge, fall in zip(edges, falls(edges)):
        points += [f"{edge:.6e} 0", f"{edge + 10e-12:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + 10e-12:.6e} 0"]
    return f"vref_clk refsource 0 pwl({' '.join(points)})\nrref refsource refin 100\nxrefdrv vdd 0 refin ref clock_driver\n"


def phase_record(folder, name, first):
    """Edges at the sampler inputs from the first locked reference edge on, and their phase errors."""
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", ["v(ref)", "v(div)"])
    vdd = spice.corner()["vdd"]
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, +1)
    div = measure.crossings(data["time"], data["v(div)"], vdd / 2, +1)
    ref, div = ref[ref > first - PERIOD / 4], div[div > first - PERIOD / 4]
    return ref, div, measure.phase_errors(ref, div, PERIOD)


# SETTLING RUN (behavioural oscillator and divider, every other block on transistors)

def settling_run(folder, fit, latency, gains):
    volts, amps, hertz = fit["voltage"], fit["current"], fit["frequency"]
    margin = 0.1
    edges, release, source = reference(FIRST_EDGE, SETTLE_CYCLES)
    # The divided edge lands START_ERROR after the reference edges; phase counts ring cycles.
    offset = -(TARGET_HZ * (FIRST_EDGE + START_ERROR)) % N
    stop = edges[-1] + PERIOD * 0.9
    body = f"""
{DRIVER}
{FLOATING}
{SOLVER}
vdd vdd 0 {{vdd}}
{levels([("en", 1)])}
{source}

* BEHAVIOURAL OSCILLATOR AND DIVIDER, FITTED AT THIS CORNER
* The diode takes the ring's current from itune; phase runs in ring cycles, less the target's own.
bdiode itune 0 i=pwl(v(itune), {table(volts, amps, margin)})
bphase 0 phase i=(pwl(v(itune), {table(volts, hertz, margin)}) - {TARGET_HZ:.6e})*1e-9
cphase phase 0 1e-9
bdivided divided 0 v={{vdd}}*0.5*(1+tanh({EDGE_SHARPNESS}*sin(2*pi*({TARGET_HZ:.6e}*time + v(phase) + {offset:.6f})/{N})))
* The source moves with time alone, which the step control does not see: an RC of 10 ps makes it see the edge.
rdivided divided divraw 1k
cdivided divraw 0 10f
xdivdrv vdd 0 divraw div clock_driver
.ic v(phase)=0

* TRANSISTOR BLOCKS
xbias vdd 0 en icp idac igm iring bias
xpfd vdd 0 ref div up upb dn dnb pfd
xcp vdd 0 up upb dn dnb hold icp vp vref charge_pump
xgm vdd 0 vp vref igm itune transconductor
xdac vdd 0 {nodes("w", 10)} idac iring itune integral_dac
xsampler vdd 0 ref div early bb_sampler
{integrator(folder, fit["word"], fit["band"], gains["ki_mantissa"], gains["ki_exponent"], release)}
.tran 1p {stop:.4e} 0 {MAX_STEP}
.control
run
wrdata settle.txt v(ref) v(div)
wrdata tuning.txt v(vp) v(vref) v(itune)
.endc
"""
    used = spice.run_timed(folder, "settle", body)[1]
    ref, div, errors = phase_record(folder, "settle", FIRST_EDGE)
    locked = np.array(edges[-SETTLE_CYCLES:])
    count = min(len(ref), len(locked)) // 2
    driver_delay = float(np.mean(ref[:count] - locked[:count]))
    return errors, driver_delay, used


# WHOLE TRANSISTOR RUN

def probe_run(folder, fit, gains, word):
    """Where the divided edges fall with the pump on hold and no reference: the whole deck is identical to
    the locked run up to its first locked edge, so the reference can be placed on these edges."""
    folder = Path(folder)
    body = f"""
{core()}
{clock([PRESET_EDGE])}
vhold hold 0 {{vdd}}
{integrator(folder, word, fit["band"], gains["ki_mantissa"], gains["ki_exponent"], PRESET_EDGE + PERIOD / 2)}
.tran 1p {TRANSISTOR_START + 1.2 * PERIOD:.6e} 0 {MAX_STEP}
.control
run
wrdata probe.txt v(div)
.endc
"""
    used = spice.run_timed(folder, "probe", body)[1]
    data = measure.read_wrdata(folder / "probe.txt", ["v(div)"])
    divided = measure.crossings(data["time"], data["v(div)"], spice.corner()["vdd"] / 2, +1)
    divided = divided[divided > TRANSISTOR_START]
    if len(divided) < 1:
        raise spice.SimulationError("the transistor divider gave no edge after start-up in the probe run")
    return divided[0], used


def transistor_run(folder, fit, gains, word, first, step):
    """TRANSISTOR_CYCLES reference cycles from lock, with a reference phase step at STEP_CYCLE."""
    folder = Path(folder)
    edges, release, source = reference(first, TRANSISTOR_CYCLES, step)
    stop = edges[-1] + PERIOD * 0.9
    body = f"""
{core()}
{source}
{integrator(folder, word, fit["band"], gains["ki_mantissa"], gains["ki_exponent"], release)}
.tran 1p {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata transistor.txt v(ref) v(div)
wrdata spur.txt v(ph0)
.endc
"""
    used = spice.run_timed(folder, "transistor", body)[1]
    return (*phase_record(folder, "transistor", first), used)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    log(f"loop bench at {corner['name']}")

    fit = fit_oscillator(folder / "oscillator")
    ratio, latency = divider_latency(folder / "divider")
    if abs(ratio - N) > 0.01:
        raise spice.SimulationError(f"the transistor divider divides by {ratio:.3f}, not {N}")
    log(f"band {fit['band']}, word {fit['word']}, kvco {fit['kvco_hz_per_a'] * 1e-15:.3f} GHz/uA, latency {latency * 1e12:.1f} ps")

    # Ki is placed by the model from the measured ring gain and LSB; the margins are those of the
    # pump, filter and transconductor as built at this corner.
    gains = model.size(fit["kvco_hz_per_a"], n=N, ilsb_a=fit["ilsb_a"])
    built = dict(gains, icp_a=ICP, r_ohm=R_FILTER * corner["rfactor"], cripple_f=C_RIPPLE * corner["cfactor"], gm_s=GM)
    margins = model.margins(built, N)

    errors, driver_delay, settle_cpu = settling_run(folder / "settle", fit, latency, gains)
    if len(errors) < LOCK_WINDOW + 10:
        raise spice.SimulationError(f"the settling run paired only {len(errors)} edges")
    lock_error = measure.peak_error(errors, LOCK_WINDOW)
    lock_offset = float(np.mean(errors[-LOCK_WINDOW:]))

    divided, probe_cpu = probe_run(folder / "probe", fit, gains, fit["word"])
    first = divided - lock_offset - driver_delay
    runs = spice.parallel([lambda step=step: transistor_run(folder / f"step{'+' if step > 0 else '-'}", fit, gains, fit["word"], first, step)
                           for step in (STEP, -STEP)], workers=2)
    counts, signs, cpu = [], [], []
    for (ref, div, step_errors, used), step in zip(runs, (STEP, -STEP)):
        counts.append(abs(measure.count_error(ref, div, ref[STEP_CYCLE] - PERIOD / 2, ref[STEP_CYCLE + 10] - PERIOD / 2)))
        signs.append(measure.correction_sign(step_errors, STEP_CYCLE, step))
        cpu.append(used)
    data = measure.read_wrdata(folder / "step+" / "spur.txt", ["v(ph0)"])
    late = data["time"] >= data["time"][-1] - 10 * PERIOD
    spur = measure.spur_dbc(data["time"][late], data["v(ph0)"][late], TARGET_HZ, REFERENCE_HZ)

    print(f"band = {fit['band']}")
    print(f"preset_word = {fit['word']}")
    print(f"kvco_ghz_per_ma = {fit['kvco_hz_per_a'] * 1e-12:.4f}")
    print(f"ilsb_ua = {fit['ilsb_a'] * 1e6:.4f}")
    print(f"divider_latency_ps = {latency * 1e12:.2f}")
    print(f"ki_mantissa = {gains['ki_mantissa']}")
    print(f"ki_exponent = {gains['ki_exponent']}")
    print(f"model_crossover_mhz = {margins.crossover_hz / 1e6:.3f}")
    print(f"model_phase_margin_deg = {margins.phase_margin_deg:.2f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"lock_offset_ps = {lock_offset * 1e12:.3f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"count_error = {max(counts)}")
    print(f"correction_sign = {min(signs)}")
    print(f"reference_spur_dbc = {spur:.2f}")
    print(f"probe_cpu_s = {probe_cpu:.1f}")
    print(f"transistor_cpu_s = {max(cpu):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
