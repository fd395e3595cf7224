"""ngspice runs for the command benches."""

import math
import os
import random
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hopvine import junction

ROOT = Path(__file__).resolve().parent.parent
MISMATCH_SIGMA = 0.015  # threshold offset, V

# Lines of a log that void the run. A failed measure is caught by name in measures().
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"Cannot open shared library|failed to load simulation binary|mismatched XSPICE|impossible delay", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|failed)\s*(?:at|from|targ|$)", re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, as a dict. A bench never runs without it."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER") if name not in os.environ]
    if missing:
        raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "rfactor": float(os.environ.get("SIGNOFF_RFACTOR", "1")),
        "cfactor": float(os.environ.get("SIGNOFF_CFACTOR", "1")),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


def header(temp=None):
    """The corner's header, with its temperature replaced where a bench runs the other end of the range."""
    text = corner()["header"].read_text()
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    return text


def with_mismatch(netlist, seed, sigma=MISMATCH_SIGMA):
    """The netlist with a seeded Gaussian threshold offset on every transistor instance."""
    draw = random.Random(seed)

    # The offset goes ahead of an inline comment, where ngspice would read it as part of the comment.
    def offset(match):
        line, dollar, comment = match[0].partition(" $")
        line = re.sub(r"\s+delvtrand=\S+", "", line)
        return f"{line} delvtrand={draw.gauss(0.0, sigma):.6f}{dollar}{comment}"

    return re.sub(r"(?im)^N\S*\s.*$", offset, netlist)


# PARALLEL INSTANCES
# A device split into parallel instances only so that seeded offsets average is simulated as one
# device of the summed fins and junction areas whenever a deck carries no offsets. BSIM-CMG scales
# exactly with nfin and the junction terms are linear, so the deck is the same at a fraction of the cost.
SUMMED = ("nfin", "asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+[A-Za-z]\w*=\S+)*)\s*(\$.*)?$")


def merged_parallel(netlist):
    """The netlist with each group of identical transistors on the same four nodes of one subcircuit as one device."""
    lines = netlist.split("\n")
    groups, order, cell = {}, [], ""
    for index, line in enumerate(lines):
        head = line.split()[0].lower() if line.strip() else ""
        if head == ".subckt":
            cell = line.split()[1].lower()
        elif head == ".ends":
            cell = ""
        match = DEVICE.match(line)
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if match is None or following.startswith("+"):
            continue
        parameters = [item.split("=", 1) for item in match[7].split()]
        fixed = tuple(sorted((name.lower(), value) for name, value in parameters if name.lower() not in SUMMED))
        key = (cell, *(field.lower() for field in match.groups()[1:6]), fixed)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((index, match, parameters))
    dropped = set()
    for key in order:
        members = groups[key]
        if len(members) < 2:
            continue
        index, match, parameters = members[0]
        totals = {}
        for _, _, others in members:
            for name, value in others:
                if name.lower() in SUMMED:
                    totals[name.lower()] = totals.get(name.lower(), 0.0) + float(value)
        words = [f"{name}={totals[name.lower()]:.6g}" if name.lower() in SUMMED else f"{name}={value}"
                 for name, value in parameters]
        comment = f" {match[8]}" if match[8] else ""
        lines[index] = " ".join(match.groups()[:6]) + " " + " ".join(words) + comment
        dropped.update(member[0] for member in members[1:])
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped)


def run(folder, name, body, netlist=None, temp=None):
    """Run one deck in its own folder and return the log. Any ngspice error raises SimulationError."""
    return run_timed(folder, name, body, netlist, temp)[0]


def run_timed(folder, name, body, netlist=None, temp=None):
    """As run, with the CPU seconds that the ngspice process used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist if netlist is not None else corner()["netlist"].read_text()
    if "delvtrand" not in cells:
        cells = merged_parallel(cells)
    (folder / "cells.spice").write_text(cells)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header(temp)}.include {folder / 'cells.spice'}\n{body}\n.end\n")
    with open(folder / f"{name}.log", "w+") as output:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if process.returncode != 0 or errors:
        raise SimulationError(f"{deck}: {errors[:2] or ['exit code %d' % process.returncode]}")
    return log, usage.ru_utime + usage.ru_stime


def measures(log, names):
    """The named measures of a log. A missing or failed one raises SimulationError."""
    found = {}
    for match in VALUE.finditer(log):
        found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None or text == "failed":
            raise SimulationError(f"measure {name} failed")
        values[name] = float(text)
        if not math.isfinite(values[name]):
            raise SimulationError(f"measure {name} is {text}")
    return values


def parallel(jobs, workers=None):
    """Run callables on one thread each; ngspice itself stays single-threaded."""
    workers = workers or int(os.environ.get("HOPVINE_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


def netlist_with(names):
    """The configuration's netlist. A block of the bench that it lacks is an error."""
    text = corner()["netlist"].read_text()
    missing = [name for name in names if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if missing:
        raise SimulationError(f"not in the bench's netlist: {' '.join(missing)}")
    return text


def inverter_pair(name, first, second):
    """A two-stage clock driver of minimum-length lvt inverters, with a wire load on its middle node."""
    lines = [f".subckt {name} vdd vss in out"]
    for stage, (source, sink, fins) in enumerate((("in", "mid", first), ("mid", "out", second)), start=1):
        area, perimeter = junction.region(fins, junction.SHARED)
        sizes = f"nfin={fins} l=21n asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"
        lines.append(f"Nn{stage} {sink} {source} vss vss nmos_lvt {sizes}")
        lines.append(f"Np{stage} {sink} {source} vdd vdd pmos_lvt {sizes}")
    lines += ["Cmid mid vss 0.15f", ".ends"]
    return "\n".join(lines) + "\n"


def report(figures):
    """Print each figure as name = value, with the CPU of the ngspice runs that this process reaped."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def bench_main(main, bench):
    """Run a bench's main; a failed simulation or measurement ends it with exit code 1."""
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"{bench} bench failed: {error!r}", file=sys.stderr, flush=True)
        sys.exit(1)
