import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from hopvine import measure, spice  # noqa: E402

# LOCK POINT AT 4 GHZ
# Band and word of the 4 GHz lock point that the loop bench's fit finds at each corner. The bench prints
# the frequency that its own run reaches there. The integrator drives them, as in the loop bench's
# transistor runs, held on its preset from the first reference edge to the end of the run.
LOCK_POINTS = {"tt": (3, 648), "ss": (0, 230), "ff": (7, 396)}

PERIOD = loop.PERIOD
FIRST_EDGE = 1e-9
WINDOW_START = 3e-9               # after the ring and divider have started
WINDOW_CYCLES = 1
STOP = WINDOW_START + WINDOW_CYCLES * PERIOD
KI_MANTISSA, KI_EXPONENT = 1, 5   # unused while the preset holds
LOGIC_ESTIMATE_MW = 1.0           # synthesised logic, not in the core

# SUPPLY BRANCHES
# Each block instance of the core, the oscillator and the divider is fed from its own zero-volt source.
# The level files are copied here with their instances' supply pins renamed, so the circuits stay as drawn.
LEVELS = {
    "pll_core": ["xbias", "xpfd", "xcp", "xgm", "xsampler", "xdac", "xosc", "xdivider", "xmonitor"],
    "oscillator": ["xring", "xdriver"] + [f"xbuffer{index}" for index in range(8)],
    "divider": ["xprescaler", "xprogram", "xswallow"],
}
SHARES = {
    "bias": ["xbias"],
    "pfd": ["xpfd"],
    "pump": ["xcp"],
    "transconductor": ["xgm"],
    "sampler": ["xsampler"],
    "dac": ["xdac"],
    "ring": ["xosc.xring"],
    "band_driver": ["xosc.xdriver"],
    "buffers": [f"xosc.xbuffer{index}" for index in range(8)],
    "prescaler": ["xdivider.xprescaler"],
    "program_counter": ["xdivider.xprogram"],
    "swallow_counter": ["xdivider.xswallow"],
    "monitor": ["xmonitor"],
}
GROUPS = {"divider": ["prescaler", "program_counter", "swallow_counter"]}


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def supply(path):
    """Supply net of a branch, from its instance path."""
    return "vdd_" + path.replace(".", "_")


def split_level(level):
    """The level's subcircuit as split_<level>, with one supply pin for every listed instance."""
    text = (spice.ROOT / "circuits" / f"{level}.sp").read_text()
    text = re.sub(r"(?m)^\.subckt\s+" + level + r"\s+vdd\s", f".subckt split_{level} vdd ", text)
    pins = []
    for instance in LEVELS[level]:
        if instance in ("xosc", "xdivider"):
            continue
        pattern = re.compile(rf"(?im)^({instance})\s+vdd\s")
        if not pattern.search(text):
            raise spice.SimulationError(f"{level}: no instance {instance} on vdd")
        pin = f"vdd_{instance}"
        text = pattern.sub(rf"\1 {pin} ", text)
        pins.append(pin)

    # Instances of the lower levels take the split subcircuits and pass their pins on.
    for lower in ("oscillator", "divider"):
        if level != "pll_core":
            break
        owner = "xosc" if lower == "oscillator" else "xdivider"
        lower_pins = " ".join(f"vdd_{owner}_{instance}" for instance in LEVELS[lower])
        text = re.sub(rf"(?im)^({owner}\s+vdd\s)(.*?)\s{lower}(\s+wire=)",
                      rf"\1\2 {lower_pins} split_{lower}\3", text, flags=re.S)
        pins += lower_pins.split()
    header = re.search(rf"(?m)^\.subckt split_{level} .*?(?=\s+wire=)", text, flags=re.S)
    text = text[:header.end()] + " " + " ".join(pins) + text[header.end():]
    return text


def branches():
    """Every supply branch of the core, as pin name of split_pll_core and instance path."""
    pins = [f"vdd_{instance}" for instance in LEVELS["pll_core"] if instance not in ("xosc", "xdivider")]
    pins += [f"vdd_xosc_{instance}" for instance in LEVELS["oscillator"]]
    pins += [f"vdd_xdivider_{instance}" for instance in LEVELS["divider"]]
    names = [pin[4:].replace("xosc_", "xosc.").replace("xdivider_", "xdivider.") for pin in pins]
    return list(zip(pins, names))


def deck(folder, band, word, split=True):
    """The core at the lock point, with every block on its own supply branch, or on one supply where
    split is false."""
    core_pins = branches() if split else []
    feeds = "\n".join(f"vs_{pin} vdd_core {pin} 0" for pin, _ in core_pins)
    saves = " ".join(f"i(vs_{pin})" for pin, _ in core_pins)
    levels_text = "\n".join(split_level(level) for level in ("oscillator", "divider", "pll_core")) if split else ""
    instance = (f"{' '.join(pin for pin, _ in core_pins)} split_pll_core" if split else "pll_core")
    stop = STOP if split else START_STEP

    def body(start, uic):
        return f"""
{loop.FLOATING}
{loop.SOLVER}
{loop.DRIVER}
{loop.LEVELS}
{levels_text}

* SUPPLIES
* The bench's drivers and levels hang on vdd, the core on vdd_core alone.
vdd vdd 0 {{vdd}}
vcore vdd_core 0 {{vdd}}
{feeds}

* LEVELS AND REFERENCE
{loop.levels([("en", 1), ("boost", 0), ("hold", 1)])}
{loop.program_levels(loop.N)}
{loop.clock([FIRST_EDGE + index * PERIOD for index in range(WINDOW_CYCLES + 1)])}
{loop.integrator(folder, word, band, KI_MANTISSA, KI_EXPONENT, STOP + PERIOD)}

* CORE
xcore vdd_core 0 en ref hold boost {loop.nodes("p", 4)} s {loop.nodes("w", 10)} {loop.nodes("t", 31)} div div8 early vp vref itune {loop.nodes("ph", 8)} {instance}
clogic_div8 div8 0 {loop.LOGIC_INPUT_F:.3g}
{"".join(f"cspine{index} ph{index} 0 20f" + chr(10) for index in range(8))}
{start}
.tran 1p {stop:.6e} 0 {loop.max_step()}{" uic" if uic else ""}
.control
{loop.KEEP_TRTOL}
run
{f"wrdata power.txt v(ph0) i(vcore) {saves}" if split else ""}
.endc
"""
    return body


# START
# With the supply split into branches the operating point failed from either ring kick and from the free
# core, although the same core on one supply starts. The core on one supply therefore runs its first
# step, and its initial solution holds every node of the split core by .ic, the ring on its kick.
START_STEP = 2e-12
SOLUTION = re.compile(r"^Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n-+\s+-+\s*\n(.*?)\n\s*\n", re.M | re.S)


def initial_solution(text):
    """Node voltages of the initial transient solution in an ngspice log."""
    found = SOLUTION.search(text)
    if not found:
        raise spice.SimulationError("the single-supply run printed no initial solution")
    levels = {}
    for line in found[1].splitlines():
        words = line.split()
        if len(words) == 2 and "#" not in words[0]:
            levels[words[0].lower()] = float(words[1])
    return levels


def held(levels, phase):
    names = sorted(name for name in levels if loop.HELD.match(name) and not loop.RING.match(name))
    lines = [".ic " + " ".join(f"v({name})={levels[name]:.9g}" for name in names[index:index + 8])
             for index in range(0, len(names), 8)]
    return "\n".join(lines) + "\n" + loop.kick(phase)


def start(folder, band, word):
    """Log and CPU-s of the split core's run, held on the single-supply core's initial solution."""
    single = deck(folder / "single", band, word, split=False)
    for phase in (loop.KICK_PHASE, loop.OTHER_KICK_PHASE):
        try:
            text, used = loop.simulate(folder / "single", "single", single(loop.kick(phase), False))
        except spice.SimulationError as error:
            if not loop.start_failed(error):
                raise
            log(f"{folder}: the single-supply core found no operating point with the ring kicked at {phase:g} degrees")
            continue
        levels = initial_solution(text)
        log(f"{folder}: holding {len(levels)} levels of the single-supply core, ring kicked at {phase:g} degrees")
        text, more = loop.simulate(folder, "power", deck(folder, band, word)(held(levels, phase), False))
        return text, used + more
    raise spice.SimulationError("the single-supply core found no operating point")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"] / "power"
    if corner["name"] not in LOCK_POINTS:
        raise spice.SimulationError(f"no 4 GHz lock point for corner {corner['name']}")
    band, word = LOCK_POINTS[corner["name"]]
    log(f"power bench at {corner['name']}: band {band}, word {word}, hold asserted, N = {loop.N}")

    start(folder, band, word)
    pins = branches()
    names = [f"i(vs_{pin})" for pin, _ in pins]
    data = measure.read_wrdata(folder / "power.txt", ["v(ph0)", "i(vcore)"] + names)
    time = data["time"]
    if time[-1] < STOP * 0.999:
        raise spice.SimulationError(f"the run ended at {time[-1] * 1e9:.3f} ns")

    # FREQUENCY IN THE WINDOW
    edges = measure.crossings(time, data["v(ph0)"], vdd / 2, +1)
    edges = edges[(edges >= WINDOW_START) & (edges <= STOP)]
    if len(edges) < 5:
        raise spice.SimulationError(f"ph0 gave {len(edges)} rising edges in the window")
    figures = {"frequency_ghz": (len(edges) - 1) / (edges[-1] - edges[0]) * 1e-9}

    # AVERAGE POWER OF EACH BRANCH
    def average_mw(current):
        charge = measure.window_charges(time, current, [WINDOW_START], [STOP])[0]
        return charge / (STOP - WINDOW_START) * vdd * 1e3

    branch_mw = {name: average_mw(data[f"i(vs_{pin})"]) for pin, name in pins}
    core_mw = -average_mw(data["i(vcore)"])
    for share, paths in SHARES.items():
        figures[f"{share}_mw"] = sum(branch_mw[path] for path in paths)
    for group, members in GROUPS.items():
        figures[f"{group}_mw"] = sum(figures[f"{member}_mw"] for member in members)
    counted = sum(figures[f"{share}_mw"] for share in SHARES)
    if abs(counted - core_mw) > 0.01 * core_mw:
        raise spice.SimulationError(f"the branches carry {counted:.4f} mW of the core's {core_mw:.4f} mW")
    figures["total_mw"] = core_mw
    figures["logic_estimate_mw"] = LOGIC_ESTIMATE_MW
    figures["with_logic_mw"] = core_mw + LOGIC_ESTIMATE_MW

    spice.report(figures)


if __name__ == "__main__":
    spice.bench_main(main, "power")
