import functools
import math
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import spice  # noqa: E402

BANDS = 32
UNITS = 31
WORDS = (0, 1023)
SKIP_PERIODS = 3
PERIODS = 5
SPINE = "20f"
MAX_STEP = 8e-12
TARGET_HZ = 4e9

# TUNING PATH
# The end currents come from an operating point of the real path at the corner. The ring transients
# then drive itune from an ideal source at those currents, because the 452 DAC devices would make
# every transient far slower.
BITS = 10
PATH_CELLS = ("ring", "band_bank", "phase_buffer", "bias", "integral_dac", "transconductor", "charge_pump")

# OTHER END OF THE TEMPERATURE RANGE
OTHER_TEMP = {"tt": 125, "ss": -40, "ff": 125}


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


def tuning_deck(word, vdd):
    """Operating point of the tuning path at one DAC word, with vp held at vref by the pump's filter."""
    levels = "\n".join(f"vw{bit} w{bit} 0 {vdd if (word >> bit) & 1 else 0}" for bit in range(BITS))
    words = " ".join(f"w{bit}" for bit in range(BITS))
    pins = " ".join(f"p{index}" for index in range(8))
    return f"""
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_cp ibias_dac ibias_gm ibias_ring bias

* PUMP ON HOLD
vhold hold 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xpump vdd 0 up upb dn dnb hold ibias_cp vp vref charge_pump

* WORD
{levels}

* SUMMING NODE AND RING
xdac vdd 0 {words} ibias_dac ibias_ring tune integral_dac
xgm vdd 0 vp vref ibias_gm tune transconductor
vprobe tune itune 0
xring vdd 0 itune {pins} ring

* At -40 C the operating point is not found from scratch, because nodes between two off devices
* leak too little to be defined. 10 G to ground on every node settles them.
.options rshunt=1e10
.control
op
let itune_probe = i(vprobe)
let v_itune = v(itune)
let vp_offset = v(vp) - v(vref)
print itune_probe v_itune vp_offset
.endc
"""


def tuning_range(folder, temp=None):
    """Current into itune at word 0 and at full scale. Returns {word: current}."""
    vdd = spice.corner()["vdd"]
    jobs = [lambda word=word: spice.run(folder / f"word{word}", "tuning", tuning_deck(word, vdd), netlist=cells(), temp=temp)
            for word in WORDS]
    currents = {}
    for word, text in zip(WORDS, spice.parallel(jobs)):
        found = spice.measures(text, ["itune_probe", "v_itune", "vp_offset"])
        log(f"{folder.name}: word {word} gives {found['itune_probe'] * 1e3:.4f} mA into itune at {found['v_itune']:.4f} V, "
            f"vp - vref {found['vp_offset'] * 1e3:.3f} mV")
        currents[word] = found["itune_probe"]
    if not 0 < currents[WORDS[0]] < currents[WORDS[1]]:
        raise spice.SimulationError(f"{folder}: tuning current does not rise from word 0 to word 1023")
    return currents


def deck(band, itune, vdd, guess_hz, step_scale=1.0):
    """Transient body for one band and tuning current."""
    period = 1 / guess_hz
    stop = (SKIP_PERIODS + PERIODS + 1.5) * period
    step = min(period / 50, MAX_STEP) * step_scale
    therm = "\n".join(f"vt{index} t{index} 0 {vdd if index < band else 0}" for index in range(UNITS))
    pins = " ".join(f"t{index}" for index in range(UNITS))
    phases = " ".join(f"ph{index}" for index in range(8))
    spines = "\n".join(f"cspine{index} ph{index} 0 {SPINE}" for index in range(8))

    # Start the ring close to its running waveform, so the odd and even stages begin evenly spaced.
    start = " ".join(f"v(xosc.p{index})={vdd * (0.5 + 0.5 * math.sin(math.radians(22.5 - 45 * index))):.3f}"
                     for index in range(8))

    lags = "\n".join(f"meas tran t_ph{index} when v(ph{index})={vdd / 2} rise={SKIP_PERIODS + PERIODS}"
                     for index in range(1, 8))
    return f"""
.include {spice.ROOT / 'circuits' / 'oscillator.sp'}
vdd vdd 0 {vdd}
iitune 0 itune {itune}
{therm}
xosc vdd 0 itune {pins} {phases} oscillator
{spines}
.ic {start}
.tran {step:.4g} {stop:.4g} uic
.control
run
meas tran t_first when v(ph0)={vdd / 2} rise={SKIP_PERIODS}
meas tran t_last when v(ph0)={vdd / 2} rise={SKIP_PERIODS + PERIODS}
{lags}
meas tran supply avg i(vdd) from=$&t_first to=$&t_last
meas tran v_itune avg v(itune) from=$&t_first to=$&t_last
.endc
"""


def frequency(folder, band, itune, temp=None, guess_hz=3e9):
    """Ring frequency at ph0 for one band and tuning current, with supply current, itune voltage and phase lags.

    guess_hz should not exceed the true frequency: the transient is sized from it, and is rerun twice as
    long when the last edge falls outside it.
    """
    vdd = spice.corner()["vdd"]
    step_scale = 1.0
    for attempt in range(3):
        try:
            text = spice.run(folder, "oscillator", deck(band, itune, vdd, guess_hz, step_scale), netlist=cells(), temp=temp)
            break
        except spice.SimulationError as error:
            if attempt == 2:
                raise
            if "out of interval" in str(error):
                guess_hz /= 2
            elif "Timestep too small" in str(error):
                step_scale /= 2
            else:
                raise
            log(f"{folder}: rerun ({error})")
    names = ["t_first", "t_last", "supply", "v_itune"] + [f"t_ph{index}" for index in range(1, 8)]
    found = spice.measures(text, names)
    period = (found["t_last"] - found["t_first"]) / PERIODS
    if not period > 0:
        raise spice.SimulationError(f"{folder}: no oscillation at ph0")
    lags = [((found[f"t_ph{index}"] - found["t_last"]) / period * 360) % 360 for index in range(1, 8)]
    return {
        "frequency": 1 / period,
        "itune": itune,
        "v_itune": found["v_itune"],
        "supply": -found["supply"],
        "lags": lags,
    }


def estimate(low, high, band):
    """Frequency expected at a band from the two end bands, taking the band capacitance as linear in code."""
    ratio = low / high
    slope = (1 / ratio - 1) / (BANDS - 1)
    return high / (1 + slope * band)


def sweep(folder, currents, temp=None):
    """Every band at both ends of the DAC. Returns {(band, word): result}."""
    ends = [(0, WORDS[1]), (BANDS - 1, WORDS[0])]
    jobs = [lambda band=band, word=word: frequency(folder / f"band{band}_word{word}", band, currents[word], temp, 4e9 if band == 0 else 1e9)
            for band, word in ends]
    results = dict(zip(ends, spice.parallel(jobs)))
    top = results[ends[0]]["frequency"]
    bottom = results[ends[1]]["frequency"]

    rest = [(band, word) for band in range(BANDS) for word in WORDS if (band, word) not in results]
    jobs = [lambda band=band, word=word: frequency(folder / f"band{band}_word{word}", band, currents[word], temp,
                                                   0.85 * estimate(bottom, top, band) * (0.85 if word == 0 else 1.0))
            for band, word in rest]
    results.update(zip(rest, spice.parallel(jobs)))
    return results


def overlaps(results):
    """Overlap of each neighbouring band pair, as a fraction of the wider band of the pair."""
    shares = []
    for band in range(BANDS - 1):
        fast_low, fast_high = (results[(band, word)]["frequency"] for word in WORDS)
        slow_low, slow_high = (results[(band + 1, word)]["frequency"] for word in WORDS)
        wider = max(fast_high - fast_low, slow_high - slow_low)
        shares.append((min(fast_high, slow_high) - max(fast_low, slow_low)) / wider)
    return shares


def main():
    corner = spice.corner()
    folder = corner["dir"]
    other = OTHER_TEMP[corner["name"]]
    cells()

    # TUNING RANGE
    currents = tuning_range(folder / "tuning")
    currents_other = tuning_range(folder / "tuning_other", other)

    # MAIN SWEEP
    results = sweep(folder / "sweep", currents)
    for band in range(BANDS):
        low, high = (results[(band, word)]["frequency"] for word in WORDS)
        log(f"band {band:2d}: {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    for word in WORDS:
        speeds = [results[(band, word)]["frequency"] for band in range(BANDS)]
        if any(later >= earlier for earlier, later in zip(speeds, speeds[1:])):
            raise spice.SimulationError(f"frequency does not fall with band code at word {word}")
    for band in range(BANDS):
        if results[(band, WORDS[1])]["frequency"] <= results[(band, WORDS[0])]["frequency"]:
            raise spice.SimulationError(f"frequency does not rise with itune at band {band}")

    # OTHER TEMPERATURE END
    ends = [(0, WORDS[1], 4e9), (BANDS - 1, WORDS[0], 1e9)]
    jobs = [lambda band=band, word=word, guess=guess: frequency(folder / f"other{band}_word{word}", band, currents_other[word], other, guess)
            for band, word, guess in ends]
    highest_other, lowest_other = (result["frequency"] for result in spice.parallel(jobs))

    # BAND NEAREST THE TARGET
    def distance(band):
        low, high = (results[(band, word)]["frequency"] for word in WORDS)
        return abs(math.log(math.sqrt(low * high) / TARGET_HZ))

    band = min(range(BANDS), key=distance)
    low, high = (results[(band, word)] for word in WORDS)
    gain = (high["frequency"] - low["frequency"]) / (high["itune"] - low["itune"])
    log(f"band {band} nearest {TARGET_HZ / 1e9:g} GHz: lags of ph1..ph7 " + " ".join(f"{lag:.1f}" for lag in low["lags"]))
    order_error = max(abs(lag - 45 * (index + 1)) for index, lag in enumerate(low["lags"]))
    power = corner["vdd"] * (low["supply"] + low["itune"] + high["supply"] + high["itune"]) / 2

    shares = overlaps(results)
    worst = min(range(BANDS - 1), key=lambda index: shares[index])
    log(f"smallest overlap between bands {worst} and {worst + 1}")

    figures = {
        "lowest_ghz": min(result["frequency"] for result in results.values()) / 1e9,
        "highest_ghz": max(result["frequency"] for result in results.values()) / 1e9,
        "overlap_min": shares[worst],
        "top_ghz": results[(0, WORDS[1])]["frequency"] / 1e9,
        "band30_ghz": results[(30, WORDS[0])]["frequency"] / 1e9,
        "gain_band": band,
        "gain_ghz_per_ma": gain / 1e9 / 1e3,
        "ph2_lag_deg": low["lags"][1],
        "phase_order_error_deg": order_error,
        "power_mw": power * 1e3,
        "lowest_ghz_other": lowest_other / 1e9,
        "highest_ghz_other": highest_other / 1e9,
        "itune_low_ma": currents[WORDS[0]] * 1e3,
        "itune_high_ma": currents[WORDS[1]] * 1e3,
        "itune_low_ma_other": currents_other[WORDS[0]] * 1e3,
        "itune_high_ma_other": currents_other[WORDS[1]] * 1e3,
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
