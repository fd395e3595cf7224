"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.md."""

import argparse
import sys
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


def page(results, workers):
    lines = [HEADER.rstrip("\n")]
    for name, text in CROSSINGS.items():
        lines.append(f"| {name} | {text} |")
    lines.append("")
    lines.append(f"The runs went {workers} at a time.")
    for bench, blocks in BENCHES.items():
        lines += ["", f"## {bench} ({', '.join(blocks)})"]
        for result in (item for item in results if item["bench"] == bench):
            crossing = result["crossing"]
            lines += ["", f"### {crossing}", "", f"`{result['command']}`", ""]
            if result["status"] != 0:
                lines.append(f"The run failed (exit {result['status']}):")
                lines += ["", "```", *result["tail"], "```"]
                continue
            lines.append(f"Printed: `{result['figures'] or 'nothing'}`")
            if result["rows"]:
                lines += ["", "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                          "|---|---|---|---|---|---|---|---|"]
                lines += ["| " + " | ".join(cells) + " |" for cells in result["rows"]]
            else:
                lines += ["", "The bench has no rows of its own."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--output", default=str(study.ROOT / "doc" / "crossings.md"))
    arguments = parser.parse_args()

    out = study.ROOT / "build" / "crossings"
    out.mkdir(parents=True, exist_ok=True)
    benches = arguments.bench or list(BENCHES)
    jobs, names = [], []
    for bench in benches:
        for crossing in CROSSINGS:
            jobs.append((bench, crossing, (), out / f"{bench}.{crossing}", study.ROOT, CONFIG))
            names.append(crossing)
    results = study.run_all(jobs, arguments.workers)
    for result, crossing in zip(results, names):
        result["crossing"] = crossing
    Path(arguments.output).write_text(page(results, arguments.workers))
    failed = [f"{item['bench']} {item['crossing']}" for item in results if item["status"] != 0]
    print(f"{len(results)} runs, {len(failed)} failed: {', '.join(failed) or 'none'}")


if __name__ == "__main__":
    main()
