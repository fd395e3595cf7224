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
    "divider": ["prescaler", "program_counter", "swallow_counter", "div8"],
    "oscillator": ["ring", "band_driver", "band_bank", "phase_buffer"],
}

HEADER = """# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, on the schematic:
slow and cold, fast and hot at low supply, and passives against transistors. The tables are signoff's own, as it printed
them for each run. The command that made this page is `make crossings` (scripts/crossings.py); each run's own command
is given with it.

| crossing | process, supply, temperature and passives |
|---|---|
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


def missed(result):
    return [line for line in result["verdicts"] if not line.split(", ", 1)[1].startswith("met")]


def page(results):
    lines = [HEADER.rstrip("\n")]
    for name, text in CROSSINGS.items():
        lines.append(f"| {name} | {text} |")
    for bench, blocks in BENCHES.items():
        lines += ["", f"## {bench} ({', '.join(blocks)})"]
        for crossing in CROSSINGS:
            result = results.get((bench, crossing))
            lines += ["", f"### {crossing}", ""]
            if result is None:
                lines.append("Not run yet.")
                continue
            lines += [f"`{result['command']}`", ""]
            title = note(bench, crossing)
            pointer = f" The failure note \"{title}\" gives the cause and a mend." if title else ""
            if result["status"] != 0:
                lines.append(f"The run failed (exit {result['status']}).{pointer}")
                lines += ["", "```", *result["tail"], "```"]
                continue
            misses = missed(result)
            if misses:
                lines.append(f"Rows missed or not measured.{pointer}")
                lines += ["", "```", *misses, "```", ""]
            lines.append(f"Printed: `{result['figures'] or 'nothing'}`")
            if result["rows"]:
                lines += ["", "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                          "|---|---|---|---|---|---|---|---|"]
                lines += ["| " + " | ".join(cells) + " |" for cells in result["rows"]]
            else:
                lines += ["", "The bench has no rows of its own."]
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
