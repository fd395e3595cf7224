import json
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]

# The runner hands this path to the simulator's Python, and the cases import the model from the root.
sys.path.insert(0, str(ROOT))
BUILD = ROOT / "build" / "logic" / "bench"
RTL = ["integrator", "gray_counter", "frequency_counter", "band_search", "step_table", "fll", "drift_tracker",
       "lock_detector", "monitor", "sequencer", "registers", "pll_logic"]

# BUILDS
# The production build runs every length of the design. The other shortens the
# step table's counts from 8192 to 512 reference cycles, where one div8 count
# is about 8 LSB, and serves only the cases that judge no hand-over.
BUILDS = {
    "production": dict(parameters={}, tests=["reset_outputs", "production_sequence", "slow_part_n10", "slow_part_n16"]),
    "short_table": dict(parameters=dict(TABLE_LOG2=9), tests=[
        "lock_n10_and_loss_of_lock", "relock_after_two_retries", "lock_n13_hold_and_registers",
        "start_plus_5_percent", "start_minus_5_percent", "band_bracket_sweep", "dead_ring", "divider_failing",
        "dead_div8", "target_above_fastest_band", "target_below_slowest_band"]),
}

CASES = [
    "reset", "calibration_n16_production", "handovers_against_tracker", "ramp_up_settles", "ramp_down_settles",
    "pair_crossed_twice", "n_write_16_to_15", "n_write_15_to_16", "n_write_16_to_10", "n_write_as_band_search_ends",
    "slow_part_n10", "slow_part_n16", "calibration_n10", "loss_of_lock_recalibrates", "relock_after_two_retries",
    "calibration_n13", "hold_through_calibration", "refused_writes", "start_plus_5_percent", "start_minus_5_percent",
    "band_bracket_sweep", "dead_ring", "divider_failing", "dead_div8", "target_above_fastest_band",
    "target_below_slowest_band",
]


def run_build(name, build, results):
    runner = get_runner("icarus")
    directory = BUILD / name
    runner.build(
        sources=[ROOT / "rtl" / f"{module}.sv" for module in RTL] + [ROOT / "benches" / "logic_top.sv"],
        hdl_toplevel="logic_top",
        build_dir=directory,
        parameters=build["parameters"],
        always=True,
        log_file=directory / "build.log",
    )
    xml = directory / "results.xml"
    xml.unlink(missing_ok=True)
    try:
        runner.test(
            test_module="logic_cases",
            hdl_toplevel="logic_top",
            testcase=build["tests"],
            build_dir=directory,
            test_dir=ROOT / "benches",
            results_xml=str(xml),
            extra_env=dict(LOGIC_RESULTS=str(results), COCOTB_REWRITE_ASSERTION_FILES="logic_cases.py"),
            log_file=directory / "sim.log",
        )
    except SystemExit:
        pass

    # Every test must have run to an outcome, passed or failed
    if not xml.exists():
        return [f"{name}: no results from the simulator"]
    ran = {case.get("name") for case in ElementTree.parse(xml).iter("testcase")}
    return [f"{name}: {test} did not run" for test in build["tests"] if test not in ran]


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    results = BUILD / "results.jsonl"
    results.unlink(missing_ok=True)
    problems = []
    for name, build in BUILDS.items():
        problems += run_build(name, build, results)

    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry

    failures = 0
    for case in CASES:
        entry = records.get(case)
        if entry is None:
            failures += 1
            print(f"{case}: FAIL, no result", file=sys.stderr)
            continue
        failures += not entry["passed"]
        print(f"{case}: {'pass' if entry['passed'] else 'FAIL'}, {entry['detail']}", file=sys.stderr)
    for problem in problems:
        print(problem, file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime

    print(f"failures = {failures}")
    if "reset" in records:
        print(f"reset_unknown_outputs = {records['reset']['unknown_outputs']}")
    if "calibration_n16_production" in records and records["calibration_n16_production"]["cycles"] is not None:
        print(f"calibration_ms = {records['calibration_n16_production']['calibration_ms']:.3f}")
        print(f"table_residual_lsb = {records['calibration_n16_production']['table_residual_lsb']:.2f}")
    print(f"cpu_seconds = {cpu:.0f}")
    return 1 if problems or "reset" not in records else 0


if __name__ == "__main__":
    sys.exit(main())
