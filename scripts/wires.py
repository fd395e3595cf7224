"""Every bench at tt with every estimated wire load doubled, written to doc/wire-loads.md."""

import argparse
import csv
import json
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402

SCALE = 2
MOVED = 0.25  # share of a margin worth a note
OUT = study.ROOT / "build" / "wires"
NOTES = "studies/wire-notes.toml"
SOURCES = ("circuits/*.sp", "benches/*.sp", "benches/*.py", "hopvine/*.py", "model/*.py")
FROM = {"model": "model on schematic measurements", "logic": "RTL and plant model"}

# WIRE LOADS
# A block's default, a bench's .param and an instance line that passes wire=1 all scale. A capacitor
# written as a bare 0.15f (a bench's own net, a driver in hopvine/) scales too, and one written through
# the parameter is counted. Any other spelling of 0.15 fF stops the study, since it would stay unscaled.
WIRE_PARAMETER = re.compile(r"\bwire\s*=\s*1(?![\w.])")
WIRE_CAPACITOR = re.compile(r"(?<![\w.])0\.15f(?![\w*])(?!\s*\*\s*wire)")
THROUGH_PARAMETER = re.compile(r"(?<![\w.])0\.15f\s*\*\s*wire\b")
OTHER_SPELLING = re.compile(r"(?<![\w.])(0\.15e-15|1\.5e-16|150e-18|150a)(?![\w.])", re.I)


def scaled(text):
    """The text with its wire loads scaled, and how many of each kind it held."""
    new, parameters = WIRE_PARAMETER.subn(f"wire={SCALE}", text)
    new, capacitors = WIRE_CAPACITOR.subn(f"{0.15 * SCALE:g}f", new)
    return new, {"parameters": parameters, "capacitors": capacitors, "through_parameter": len(THROUGH_PARAMETER.findall(text))}


def commit():
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=study.ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def doubled_tree(head):
    """A copy of the committed tree at head with its wire loads scaled, made once a commit."""
    folder = OUT / f"tree-{head[:12]}"
    record = folder / "scaled.json"
    if record.exists():
        return folder, json.loads(record.read_text())

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", head], cwd=study.ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    (folder / ".venv").symlink_to(study.ROOT / ".venv")

    files = {}
    for pattern in SOURCES:
        for path in sorted(folder.glob(pattern)):
            text = path.read_text()
            found = OTHER_SPELLING.findall(text)
            if found:
                raise study.StudyError(f"{path.relative_to(folder)}: wire load written as {found[0]}, not scaled")
            new, counts = scaled(text)
            if any(counts.values()):
                files[str(path.relative_to(folder))] = counts
            if new != text:
                path.write_text(new)
    if not any(counts["parameters"] + counts["capacitors"] for counts in files.values()):
        raise study.StudyError("no wire load found to scale")
    subprocess.run(["make", "-s", "rtl"], cwd=folder, check=True)

    # written last, so a copy cut short is made again
    record.write_text(json.dumps(files, indent=1))
    return folder, files


# ROWS AND RUNS

def configuration():
    """Each row of the configuration and its limits file, and the benches in running order."""
    config = tomllib.loads((study.ROOT / study.CONFIG).read_text())
    included = tomllib.loads((study.ROOT / config["include"]).read_text())
    rows = {spec["name"]: spec for spec in included.get("spec", []) + config.get("spec", [])}
    benches = sorted(config["bench"], key=lambda bench: (bench["name"] != "loop", -bench.get("minutes", 10)))
    return rows, [bench["name"] for bench in benches]


def values(path):
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["where"].split("_")[0] == "tt":
                table[row["row"]] = float(row["value"]) if row["value"] else None
    return table


def stored(bench):
    """A bench's stored doubled run, or None when it is missing."""
    record = OUT / f"{bench}.json"
    if not record.exists():
        return None
    run = json.loads(record.read_text())
    table = OUT / f"{bench}.doubled" / "spec" / "values.csv"

    # signoff exits 1 for a missed row as well as for a run that broke, whose summary holds no figures
    run["ran"] = bool(re.fullmatch(rf"{bench} tt[^:]*: \w+=\S+(, \w+=\S+)*( and \d+ more)?", run["figures"])) and table.exists()
    run["values"] = values(table) if run["ran"] else {}
    printed = OUT / f"{bench}.doubled" / "spec" / bench / "tt" / "command.log"
    run["printed"] = dict(re.findall(r"(?m)^(\w+) = (\S+)$", printed.read_text())) if printed.exists() else {}
    return run


def run_benches(benches, workers, head, tree):
    for bench in benches:
        (OUT / f"{bench}.json").unlink(missing_ok=True)
    jobs = [(bench, "tt", (), OUT / f"{bench}.doubled", tree) for bench in benches]

    def one(job):
        try:
            result = study.run(*job)
        except Exception as error:  # recorded as a failed run, so the others go on
            result = {"bench": job[0], "command": " ".join(study.command(*job[:4])), "status": -1, "figures": "",
                      "tail": [str(error)], "cpu_s": 0.0, "wall_s": 0.0}
        result["commit"] = head
        (OUT / f"{job[0]}.json").write_text(json.dumps(result, indent=1))
        state = "ran" if result["status"] == 0 else f"failed (exit {result['status']})"
        print(f"{job[0]}: {state}, {result['cpu_s'] / 60:.1f} CPU-min", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


# PAGE

def margin(spec, value):
    if value is None:
        return None
    if "max" in spec:
        return spec["max"] - value
    return value - spec["min"]


def cell(value):
    return f"{value:.4g}" if value is not None else ""


def page(rows, benches, runs, base, baseline_name, scaled_files, notes):
    """The page, and the rows that moved by more than MOVED or fail doubled but have no note."""
    parameters = sum(counts["parameters"] for counts in scaled_files.values())
    capacitors = sum(counts["capacitors"] for counts in scaled_files.values())
    through = sum(counts["through_parameter"] for counts in scaled_files.values())
    measured = base is not None
    base = base or {}

    lines = [
        "# Wire loads doubled",
        "",
        "On ASAP7 nothing analog is drawn, so every schematic carries an estimated wire load of 0.15 fF on each "
        "local net, written either through the `wire` parameter that every block carries or as a bench's own "
        "capacitor. We double every one of them and run each bench of the sign-off configuration at tt on that "
        "copy of the tree. A row that fails with doubled loads must be mended in the circuit so that it holds with both.",
        "",
        f"The copy is the committed tree with `wire` set to {SCALE} in {parameters} places (block defaults, bench "
        f"parameters and instance lines), which scales the {through} capacitors written as `{{0.15f*wire}}`, and "
        f"{capacitors} places that write a capacitor as a bare 0.15f (benches' own nets and their clock drivers) "
        f"set to {0.15 * SCALE:g}f, over {len(scaled_files)} files. The 20 fF clock spine on each phase is the "
        "specification's load, not an estimate, and stays.",
        "",
        (f"The 1× figures come from {baseline_name}. " if measured else "The 1× figures are not measured yet. ")
        + "The 2× figures come from the runs listed under Runs, each in "
        "the copy. A margin is the distance to the row's bound (negative fails), and a margin that moved by more "
        f"than a quarter of its 1× value has a note below. The page is written by `make wires` (scripts/wires.py), "
        "and remade from the stored runs by `.venv/bin/python scripts/wires.py --page-only --baseline FILE "
        "--baseline-name TEXT`.",
        "",
        "## Rows",
        "",
        "| row | from | bound | 1× | 2× | margin 1× | margin 2× | moved | met at 2× |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    moved, failing, unrun = [], [], []
    pending = set(re.findall(r"(?m)^\w[\w-]*:spec:(\w+)", (study.ROOT / "signoff" / "pending").read_text()))
    for name, spec in rows.items():
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        if "tt" not in spec.get("corners", ["tt"]):
            unrun.append(name)
            continue
        run = runs.get(bench)
        one = base.get(name)
        two = run["values"].get(name) if run else None
        first, second = margin(spec, one), margin(spec, two)
        change = ""
        if first is not None and second is not None and first != 0 and abs(second - first) > MOVED * abs(first):
            change = f"{(second - first) / abs(first):+.0%}"
            moved.append(name)
        if two is None:
            held = "failed"
            failing.append(name)
        elif second >= 0:
            held = "yes"
        elif spec.get("stretch"):
            held = "no (stretch row)"
        elif name in pending:
            held = "no (open at 1×)"
        else:
            held = "**no**"
            failing.append(name)
        bound = f"≤ {spec['max']:g}" if "max" in spec else f"≥ {spec['min']:g}"
        missing_one = "" if measured else "not measured"
        lines.append("| " + " | ".join([
            name, FROM.get(bench, "schematic"), f"{bound} {spec.get('unit', '')}".strip(),
            cell(one) or missing_one, cell(two) or "failed", cell(first) or missing_one, cell(second) or "failed",
            change, held]) + " |")
    if unrun:
        lines += ["", f"Rows judged at other corners only ({', '.join(unrun)}) are left out."]

    lines += ["", "## Loop bandwidth with the doubled-load oscillator gain", ""]
    lines += bandwidth(rows, runs.get("model"), runs.get("loop"))

    unnoted = [name for name in moved + failing if name not in notes]
    lines += ["", "## Moved and failing margins", ""]
    if moved or failing:
        for name in dict.fromkeys(failing + moved):
            lines.append(f"- {name}: {notes.get(name, 'no note yet')}")
    elif measured:
        lines.append(f"No margin moved by more than a quarter, and every row holds with doubled loads.")
    else:
        lines.append("The 1× figures are not measured yet, so no move is judged.")
        for name in failing:
            lines.append(f"- {name}: {notes.get(name, 'no note yet')}")

    lines += ["", "## Runs", "", "| bench | command in the copy | state | commit | CPU-min | wall-min |",
              "|---|---|---|---|---|---|"]
    for bench in benches:
        run = runs.get(bench)
        if run is None:
            lines.append(f"| {bench} | | failed (no stored run) | | | |")
            continue
        state = "ran" if run["status"] == 0 else "ran, a row missed" if run["ran"] else "failed"
        if "recovered" in run:
            state += f" ({run['recovered']})"
        lines.append(f"| {bench} | `{run['command']}` | {state} | {run['commit'][:12]} | {run['cpu_s'] / 60:.1f} | "
                     f"{run['wall_s'] / 60:.1f} |")
    return "\n".join(lines) + "\n", unnoted


def bandwidth(rows, run, loop):
    if run is None or not run["values"]:
        return ["The model bench's doubled run is missing or failed, so the loop bandwidth with the doubled-load "
                "oscillator gain is not known, and counts as failed."]
    low, high = run["values"].get("bandwidth_low"), run["values"].get("bandwidth_high")
    gains = [run["printed"].get(name) for name in ("kvco_ghz_per_ma_2g5", "kvco_ghz_per_ma_4g0")]
    if low is None or high is None or None in gains:
        return ["The model bench's doubled run printed no bandwidth or ring gain, so the loop bandwidth with the "
                "doubled-load oscillator gain counts as failed."]
    within = low >= rows["bandwidth_low"]["min"] and high <= rows["bandwidth_high"]["max"]
    lines = [
        "The model bench measures the ring's gain on the schematic oscillator of the same copy (its band map "
        "around 2.5 and 4 GHz, referred to itune), so the doubled run's loop rows use the doubled-load gain. No "
        "committed table enters it, because the sizing tables are read only when a device is sized.",
        "",
        "| ring gain at 2.5 GHz | ring gain at 4 GHz | lowest crossover | highest crossover | within 4 to 12 MHz |",
        "|---|---|---|---|---|",
        f"| {float(gains[0]):.4g} GHz/mA (band {run['printed'].get('band_2g5', '?')}) | {float(gains[1]):.4g} GHz/mA "
        f"(band {run['printed'].get('band_4g0', '?')}) | {low:.4g} MHz | {high:.4g} MHz | "
        f"{'yes' if within else '**no**'} |",
        "",
        "The crossovers span N = 10 to 16 and the bench's sampler sigma factors, from the loop model with the "
        f"pump, filter, transconductor, DAC and ring measured on the schematic (`{run['command']}`, in the copy).",
    ]
    found = loop["printed"] if loop and loop["ran"] else {}
    if all(name in found for name in ("kvco_ghz_per_ma", "band", "model_crossover_mhz", "model_phase_margin_deg")):
        lines += ["", f"The loop bench's own fit of the doubled-load ring gives {float(found['kvco_ghz_per_ma']):.4g} GHz/mA "
                  f"at band {found['band']} and 4 GHz, and its model crossover at N = 16 with that gain is "
                  f"{float(found['model_crossover_mhz']):.4g} MHz at {float(found['model_phase_margin_deg']):.3g}° "
                  f"(`{loop['command']}`, in the copy)."]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--bench", action="append", help="run only these benches and keep the others' stored runs")
    parser.add_argument("--page-only", action="store_true", help="write the page from the stored runs alone")
    parser.add_argument("--baseline", help="values.csv of the run that gives the 1x figures")
    parser.add_argument("--baseline-name", help="where the baseline comes from, in words")
    parser.add_argument("--output", default=str(study.ROOT / "doc" / "wire-loads.md"))
    arguments = parser.parse_args()
    if arguments.baseline and not arguments.baseline_name:
        parser.error("--baseline needs --baseline-name")

    rows, benches = configuration()
    unknown = sorted(set(arguments.bench or []) - set(benches))
    if unknown:
        parser.error(f"no such bench: {' '.join(unknown)}")

    head = commit()
    tree, scaled_files = doubled_tree(head)
    if not arguments.page_only:
        chosen = [bench for bench in benches if bench in (arguments.bench or benches)]
        run_benches(chosen, arguments.workers, head, tree)

    runs = {bench: run for bench in benches if (run := stored(bench)) is not None}
    base = values(arguments.baseline) if arguments.baseline else None
    notes = tomllib.loads((study.ROOT / NOTES).read_text()) if (study.ROOT / NOTES).exists() else {}
    text, unnoted = page(rows, benches, runs, base, arguments.baseline_name, scaled_files, notes)
    Path(arguments.output).write_text(text)

    failed = [bench for bench in benches if bench not in runs or not runs[bench]["ran"]]
    print(f"{len(runs)} stored runs of {len(benches)} benches, failed or missing: {' '.join(failed) or 'none'}")
    if unnoted:
        print(f"margins that moved or fail without a note in {NOTES}: {' '.join(unnoted)}")
    sys.exit(1 if failed or unnoted else 0)


if __name__ == "__main__":
    main()
