"""Every bench at tt with every estimated wire load doubled, written to doc/wire-loads.md."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402

SCALE = 2
MOVED = 0.25  # share of a margin worth a note


def limits():
    """Each row's bound, from the configuration and the limits file it includes."""
    rows = {}
    config = tomllib.loads((study.ROOT / study.CONFIG).read_text())
    included = tomllib.loads((study.ROOT / config["include"]).read_text())
    for spec in included.get("spec", []) + config.get("spec", []):
        rows[spec["name"]] = spec
    return rows, [bench["name"] for bench in config["bench"]]


def doubled_tree(folder):
    """A copy of the committed tree whose wire loads are scaled."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=study.ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    (folder / ".venv").symlink_to(study.ROOT / ".venv")
    changed = 0
    for path in list((folder / "circuits").glob("*.sp")) + list((folder / "benches").glob("*")):
        if path.suffix not in (".sp", ".py"):
            continue
        text = path.read_text()
        # subcircuit defaults and global parameters
        new = re.sub(r"\bwire=1\b", f"wire={SCALE}", text)
        # a bench's own wire capacitors, written as plain 0.15f
        new = re.sub(r"(?m)^(\s*c\w*\s+\S+\s+\S+\s+)0\.15f\b", rf"\g<1>{0.15 * SCALE:g}f", new, flags=re.I)
        new = re.sub(r"(\\nc\w*\s+\S+\s+\S+\s+)0\.15f\b", rf"\g<1>{0.15 * SCALE:g}f", new, flags=re.I)
        if new != text:
            path.write_text(new)
            changed += 1
    if changed == 0:
        raise study.StudyError("no wire load found to scale")
    subprocess.run(["make", "-s", "rtl"], cwd=folder, check=True)
    return changed


def values(path):
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["where"].split("_")[0] == "tt":
                table[row["row"]] = float(row["value"]) if row["value"] else None
    return table


def margin(spec, value):
    if value is None:
        return None
    if "max" in spec:
        return spec["max"] - value
    return value - spec["min"]


def page(results, base, doubled, rows, baseline_name, changed):
    lines = [
        "# Wire loads doubled",
        "",
        f"Every bench was run at tt on the schematic with every estimated wire load doubled ({changed} files of a copy "
        f"of the committed tree: the `wire` parameter of each block and the benches' own 0.15 fF wire capacitors, "
        f"scaled by {SCALE}). The 1× figures come from {baseline_name}. The command that made this page is "
        f"`make wires` (scripts/wires.py); each run's own command is given below. A margin is the distance to the "
        f"row's bound, and a move of more than a quarter of the 1× margin is marked.",
        "",
        "| row | bound | 1× | 2× | margin 1× | margin 2× | moved |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, spec in rows.items():
        if name not in base and name not in doubled:
            continue
        bound = f"≤ {spec['max']:g}" if "max" in spec else f"≥ {spec['min']:g}"
        one, two = base.get(name), doubled.get(name)
        first, second = margin(spec, one), margin(spec, two)
        moved = ""
        if first is not None and second is not None and first != 0 and abs(second - first) > MOVED * abs(first):
            moved = f"{(second - first) / abs(first):+.0%}"
        cells = [name, f"{bound} {spec.get('unit', '')}".strip()]
        cells += [f"{value:.4g}" if value is not None else "not measured" for value in (one, two, first, second)]
        lines.append("| " + " | ".join(cells + [moved]) + " |")
    lines += ["", "## Runs", ""]
    for result in results:
        state = "ran" if result["status"] == 0 else f"failed (exit {result['status']})"
        lines.append(f"- `{result['command']}` (in the copy): {state}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--baseline", help="values.csv of the run that gives the 1x figures")
    parser.add_argument("--baseline-name", default="the same script's runs of the committed tree at tt")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--output", default=str(study.ROOT / "doc" / "wire-loads.md"))
    arguments = parser.parse_args()

    rows, benches = limits()
    benches = arguments.bench or benches
    out = study.ROOT / "build" / "wires"
    tree = out / "tree"
    changed = doubled_tree(tree)

    jobs = [(bench, "tt", (), out / f"{bench}.doubled", tree) for bench in benches]
    if not arguments.baseline:
        jobs += [(bench, "tt", (), out / f"{bench}.single", study.ROOT) for bench in benches]
    results = study.run_all(jobs, arguments.workers)
    doubled, base = {}, {}
    for result, job in zip(results, jobs):
        table = Path(job[3]) / "spec" / "values.csv"
        if result["status"] == 0 and table.exists():
            (doubled if job[3].name.endswith("doubled") else base).update(values(table))
    if arguments.baseline:
        base = values(arguments.baseline)
    Path(arguments.output).write_text(page(results[:len(benches)], base, doubled, rows, arguments.baseline_name, changed))
    failed = [item["command"] for item in results if item["status"] != 0]
    print(f"{len(results)} runs, {len(failed)} failed")


if __name__ == "__main__":
    main()
