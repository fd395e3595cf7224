"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.md."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402

# CROSSINGS
# Corners of studies/crossings.toml: process, supply and temperature pulled against each other, and
# passives against transistors.
CONFIG = "studies/crossings.toml"
CROSSINGS = {
    "slow_cold": "ss, 0.665 V, -40 C, passives +20%",
    "fast_hot_low_supply": "ff, 0.665 V, 125 C, passives -20%",
    "slow_passives_low": "ss, 0.665 V, 125 C, passives -20%",
    "fast_passives_high": "ff, 0.735 V, -40 C, passives +20%",
}

# SHORTEST BENCH OF EACH BLOCK
BENCHES = {
    "bias": ["bias"],
    "pump": ["pfd", "charge_pump"],
    "sampler": ["bb_sampler"],
    "tuning": ["integral_dac", "transconductor"],
    "divider": ["prescaler", "program_counter", "swallow_counter"],
    "oscillator": ["ring", "band_driver", "band_bank", "phase_buffer"],
}

# OWN DECISIONS
# The sampler bench has no row, so its printed decisions are judged here, as at its own corners.
DECISIONS = {"sampler": {"early_lead": 1, "early_lag": 0}}

DESIGN = """# Crossings

The sign-off corners pull process, supply, temperature and passives the same way (ss at 0.665 V and 125 C with
passives +20%, ff at 0.735 V and -40 C with passives -20%). A block that works only while these move together can
still fail where the specification's ranges cross, so we ran each block's shortest bench once at four crossings,
outside CI and on the schematic:

| Crossing | Process | Supply | Temperature | Passives (rfactor, cfactor) |
|---|---|---|---|---|
| slow_cold | ss | 0.665 V | -40 C | +20% |
| fast_hot_low_supply | ff | 0.665 V | 125 C | -20% |
| slow_passives_low | ss | 0.665 V | 125 C | -20% |
| fast_passives_high | ff | 0.735 V | -40 C | +20% |

| Block | Bench | Cells |
|---|---|---|
{blocks}

The crossings are the corners of the study's own configuration, which includes the sign-off configuration, so every
bench runs with its sign-off rows and limits. Every run is
`signoff sim studies/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH.CROSSING`, started by
`HOPVINE_WORKERS=1 nice .venv/bin/python scripts/crossings.py --workers 2` (two ngspice runs at a time, one thread
each). The study's configuration triples every time-out, since a bench on one worker takes longer than in the
sign-off run. `make crossings` runs the same script. Each run's result is kept in build/crossings, and this page is built
from all kept results, so a later run of one bench (`--bench oscillator`) replaces only that bench's runs. The sampler
bench has no row, so its own decisions are judged from what it prints (early_lead = 1, early_lag = 0). The monitor
divider (div8) has no bench shorter than the phases bench and is not part of this study.
"""


def note(bench, crossing):
    """Title of the failure note on this run, if one is written."""
    path = study.ROOT / "doc" / "failures" / f"crossing-{bench}-{crossing}.md"
    if not path.exists():
        return ""
    return path.read_text().splitlines()[0].lstrip("# ").strip()


def verdicts(log):
    """signoff's own line on each row, such as "row bias_startup, met on the schematic: ..."."""
    return [line for line in log.read_text().splitlines() if line.startswith("row ")]


def printed(result):
    """Figures of the run's printed line, by name."""
    text = result["figures"].split(": ", 1)[-1]
    return dict(item.split("=", 1) for item in text.split(", ") if "=" in item)


def misses(result):
    found = [line for line in result["verdicts"] if not line.split(", ", 1)[1].startswith("met")]
    figures = printed(result)
    for name, wanted in DECISIONS.get(result["bench"], {}).items():
        value = figures.get(name)
        if value is None or float(value) != wanted:
            found.append(f"{name} = {value} (the bench's own decision, {wanted} when read right)")
    return found


def failed(result):
    """A run that measured nothing or not every row; signoff also exits 1 on a row that is only missed."""
    unmeasured = [line for line in result["verdicts"] if ", not measured" in line]
    return not result["figures"] or bool(unmeasured) or (result["status"] != 0 and not misses(result))


def outcome(result):
    if result is None:
        return "not run"
    if failed(result):
        return f"failed (exit {result['status']})"
    missed = misses(result)
    return f"{len(missed)} missed" if missed else "met"


def row_table(bench, results):
    """Each row's worst figure at every crossing, from signoff's own table."""
    names, limits, cells = [], {}, {}
    for crossing in CROSSINGS:
        result = results.get((bench, crossing))
        if result is None or failed(result):
            continue
        if len(result["verdicts"]) != len(result["rows"]):
            raise study.StudyError(f"{bench} {crossing}: {len(result['verdicts'])} verdicts for {len(result['rows'])} rows")
        for line, row in zip(result["verdicts"], result["rows"]):
            name = line.split(",", 1)[0].removeprefix("row ")
            if name not in names:
                names.append(name)
            limits[name] = (row[1], row[3])
            mark = "" if row[7].startswith("met") else f" ({row[7]})"
            cells[(name, crossing)] = f"{row[2]}{mark}"
    if not names:
        return []
    lines = ["| Row | Limit | Unit | " + " | ".join(CROSSINGS) + " |", "|---" * (3 + len(CROSSINGS)) + "|"]
    for name in names:
        values = [cells.get((name, crossing), "") for crossing in CROSSINGS]
        lines.append(f"| {name} | {limits[name][0]} | {limits[name][1]} | " + " | ".join(values) + " |")
    return lines


def page(results):
    blocks = "\n".join(f"| {bench} | {bench} | {', '.join(cells)} |" for bench, cells in BENCHES.items())
    lines = [DESIGN.replace("{blocks}", blocks).rstrip("\n")]

    # OUTCOME
    lines += ["", "## Outcome", "", "| Bench | " + " | ".join(CROSSINGS) + " |", "|---" * (1 + len(CROSSINGS)) + "|"]
    for bench in BENCHES:
        lines.append(f"| {bench} | " + " | ".join(outcome(results.get((bench, crossing))) for crossing in CROSSINGS) + " |")

    missing = [f"{bench} at {crossing}" for bench in BENCHES for crossing in CROSSINGS if (bench, crossing) not in results]
    if missing:
        lines += ["", f"Not run yet: {', '.join(missing)}. Each is made by the script with `--bench BENCH --crossing CROSSING`."]

    # ROWS
    lines += ["", "## Rows", "", "The worst figure of each row at each crossing, as signoff printed it."]
    for bench in BENCHES:
        table = row_table(bench, results)
        if table:
            lines += ["", f"### {bench}", "", *table]

    # FAILURES AND MISSES
    bad = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS
           if results.get((bench, crossing)) and outcome(results[(bench, crossing)]) != "met"]
    if bad:
        lines += ["", "## Failures and misses"]
    for bench, crossing in bad:
        result = results[(bench, crossing)]
        title = note(bench, crossing)
        lines += ["", f"### {bench} at {crossing}", "", f"`{result['command']}`", ""]
        if failed(result):
            lines += [f"The run failed with exit {result['status']}. Its last lines:", "", "```", *result["tail"], "```"]
        else:
            lines += ["Missed or not measured:", "", "```", *misses(result), "```"]
        lines += ["", f"The failure note \"{title}\" gives the cause and a mend." if title else "No failure note yet."]

    # MENDED
    # A note whose run now meets every row tells of a bench mended on the way.
    mended = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS
              if note(bench, crossing) and (bench, crossing) not in bad]
    if mended:
        lines += ["", "## Mended on the way", ""]
        lines += [f"- {bench} at {crossing}: the failure note \"{note(bench, crossing)}\" gives the cause and the mend."
                  + ("" if (bench, crossing) in results else " Not run again yet.")
                  for bench, crossing in mended]

    # PRINTED FIGURES
    lines += ["", "## Printed figures", "", "What each run printed, after its command (elapsed_s and cpu_s are wall and CPU seconds)."]
    for bench in BENCHES:
        for crossing in CROSSINGS:
            result = results.get((bench, crossing))
            if result:
                lines += ["", f"`{result['command']}`", "", "```", result["figures"] or "nothing", "```"]
    return "\n".join(lines) + "\n"


def stored(out):
    """Every run kept under build/crossings, by bench and crossing."""
    results = {}
    for path in out.glob("*.json"):
        result = json.loads(path.read_text())
        if "verdicts" not in result:
            result["verdicts"] = verdicts(path.parent / f"{path.stem}.log")
            path.write_text(json.dumps(result, indent=1) + "\n")
        results[(result["bench"], result["crossing"])] = result
    return results


def run(bench, crossing, out):
    # KEEP EACH RUN
    # Each run is stored as it ends, so that a later run of one bench replaces only its own results.
    result = study.run(bench, crossing, (), out / f"{bench}.{crossing}", study.ROOT, CONFIG)
    result["crossing"] = crossing
    result["verdicts"] = verdicts(out / f"{bench}.{crossing}.log")
    (out / f"{bench}.{crossing}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--page", action="store_true", help="only write the page from the stored runs")
    parser.add_argument("--output", default=str(study.ROOT / "doc" / "crossings.md"))
    arguments = parser.parse_args()

    out = study.ROOT / "build" / "crossings"
    out.mkdir(parents=True, exist_ok=True)
    results = []
    if not arguments.page:
        jobs = [(bench, crossing, out) for bench in arguments.bench or list(BENCHES)
                for crossing in arguments.crossing or list(CROSSINGS)]
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
    Path(arguments.output).write_text(page(stored(out)))
    failed = [f"{item['bench']} {item['crossing']}" for item in results if item["status"] != 0]
    print(f"{len(results)} runs, {len(failed)} failed: {', '.join(failed) or 'none'}")


if __name__ == "__main__":
    main()
