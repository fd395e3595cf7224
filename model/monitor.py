import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import loop, ramp

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "monitor.sv", ROOT / "model" / "monitor_bench.sv")
WINDOW = ramp.WINDOW
LOCKED_WINDOWS = 3  # before the error begins
DETECT_LIMIT = 12  # windows simulated from the one where the error begins
ONSETS = (0, 341, 682, 1016)  # reference cycle of its window at which the error begins
DETECT_N = (10, 16)  # the ends of the divide range

# In lock the div8 edges fall on reference edges, so each count may take or miss one edge at
# either end of its window, in the RTL through its synchroniser and in the model through the
# floor of its ring phase. The two counts can then differ by 2 with neither of them wrong.
COUNT_TOLERANCE = 2


# SIMULATION

def simulate(n, ring_cycles, early):
    """Monitor RTL on Icarus over windows of given ring cycles and early decisions.

    Returns count, imbalance, miss and flag for every window as numpy arrays.
    """
    n = loop._checked_n(n)
    ring_cycles = np.asarray(ring_cycles, dtype=float)
    early = np.asarray(early)
    if ring_cycles.ndim != 1 or ring_cycles.size == 0 or early.shape != ring_cycles.shape:
        raise ValueError("ring_cycles and early must be equal, non-empty lists, one value a window")
    if not np.all(np.isfinite(ring_cycles)) or np.any(ring_cycles <= 0):
        raise ValueError("ring cycles in every window must be finite and positive")
    if early.dtype.kind not in "iub" or np.any(early < 0) or np.any(early > WINDOW):
        raise ValueError(f"early decisions must be integers 0..{WINDOW} in every window")
    periods = 8 * WINDOW * ramp.T_REF / ring_cycles * 1e9

    from cocotb_tools.runner import get_results, get_runner

    build_root = ROOT / "build" / "monitor"
    build_root.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=build_root) as folder:
        folder = Path(folder)
        table, result = folder / "windows.txt", folder / "result.txt"
        table.write_text("".join(f"{period:.9f} {count}\n" for period, count in zip(periods, early.astype(int))))

        # The simulator takes its Python path from this process, so the project root must be on it
        added = str(ROOT) not in sys.path
        if added:
            sys.path.insert(0, str(ROOT))
        try:
            runner = get_runner("icarus")
            runner.build(sources=list(SOURCES), hdl_toplevel="monitor_bench", build_dir=folder / "build",
                         build_args=["-Wall"], parameters={"WINDOWS": ring_cycles.size}, always=True,
                         log_file=folder / "build.log")
            runner.test(hdl_toplevel="monitor_bench", test_module="model.monitor_cocotb", test_dir=folder,
                        build_dir=folder / "build", results_xml=str(folder / "results.xml"),
                        extra_env={"MONITOR_N": str(n), "MONITOR_WINDOWS": str(ring_cycles.size)},
                        plusargs=[f"+windows={table}", f"+results={result}"], log_file=folder / "sim.log")
        except (SystemExit, RuntimeError) as stop:
            logs = "".join(path.read_text(errors="replace")[-2000:] for path in (folder / "build.log", folder / "sim.log")
                           if path.exists())
            raise RuntimeError(f"monitor simulation failed ({stop})\n{logs}") from None
        finally:
            if added:
                sys.path.remove(str(ROOT))

        log = (folder / "sim.log").read_text(errors="replace") if (folder / "sim.log").exists() else ""
        try:
            tests, failed = get_results(folder / "results.xml")
        except RuntimeError:
            tests, failed = 0, 0
        if tests != 1 or failed or not result.exists():
            raise RuntimeError("monitor simulation failed or left no results\n" + log[-2000:])
        lines = result.read_text().splitlines()

    # count, imbalance, miss, flag, one line a window, written by the wrapper
    if len(lines) < ring_cycles.size:
        raise RuntimeError(f"monitor simulation returned {len(lines)} windows of {ring_cycles.size}")
    try:
        table = np.array([[int(field) for field in line.split()] for line in lines[:ring_cycles.size]])
    except ValueError as garbled:
        raise RuntimeError(f"unreadable monitor result: {garbled}") from None
    if table.shape != (ring_cycles.size, 4):
        raise RuntimeError(f"monitor results of shape {table.shape}, expected ({ring_cycles.size}, 4)")
    windows = dict(zip(("count", "imbalance", "miss", "flag"), table.T))

    # The early decisions are fed exactly, so the imbalance shows any slip of the wrapper's windows
    if np.any(windows["imbalance"] != 2 * early - WINDOW):
        first = int(np.argmax(windows["imbalance"] != 2 * early - WINDOW))
        raise RuntimeError(f"monitor imbalance {windows['imbalance'][first]} in window {first}, "
                           f"fed {2 * early[first] - WINDOW}")
    return windows


def _checked_counts(windows, expected, label):
    difference = np.abs(windows["count"] - np.asarray(expected))
    if np.any(difference > COUNT_TOLERANCE):
        first = int(np.argmax(difference > COUNT_TOLERANCE))
        raise RuntimeError(f"{label}: monitor count {windows['count'][first]} in window {first} against "
                           f"{expected[first]:.2f} from the model")


# DETECTION

def detect_cases(measured, n=16, error=0.005):
    """Windows until the flag, keyed by (sign of the error, cycle of its window at which it begins).

    The loop runs locked for a few windows at the corner's temperature, then the ring runs open
    at (1 + error) times the target. The window in which the error begins counts as the first.
    A case not flagged within DETECT_LIMIT windows shows as DETECT_LIMIT + 1.
    """
    measured = ramp.checked(measured)
    n = loop._checked_n(n)
    error = ramp._number("error", error)
    if not 0 < error < 0.1:
        raise ValueError(f"error must be a fraction between 0 and 0.1, got {error!r}")

    locked = ramp.hold(measured, n, windows=LOCKED_WINDOWS)
    locked_rate = float(np.mean(locked["window_ring_cycles"])) / WINDOW  # ring cycles a reference cycle

    # A slipping phase gives as many early decisions as late ones
    cases = {}
    for sign in (1, -1):
        wrong_rate = n * (1 + sign * error)
        for onset in ONSETS:
            ring = list(locked["window_ring_cycles"])
            early = list(locked["window_early"])
            ring.append(onset * locked_rate + (WINDOW - onset) * wrong_rate)
            ring += [WINDOW * wrong_rate] * (DETECT_LIMIT - 1)
            early += [WINDOW // 2] * DETECT_LIMIT

            windows = simulate(n, ring, np.asarray(early))
            expected = np.asarray(ring) / 8
            _checked_counts(windows, expected, f"error {sign * error:+g}, onset {onset}")
            if np.any(windows["miss"][:LOCKED_WINDOWS]) or np.any(windows["flag"][:LOCKED_WINDOWS]):
                raise RuntimeError(f"the monitor flagged the locked loop before the error (onset {onset})")

            missed = np.nonzero(windows["miss"][LOCKED_WINDOWS:])[0]
            cases[(sign, onset)] = int(missed[0]) + 1 if missed.size else DETECT_LIMIT + 1
    return cases


def detect_windows(measured: dict, n: int | None = None, error: float = 0.005) -> int:
    """Windows until a frequency error of +error and of -error is flagged, the worse of both.

    With no n, the worse of N = 10 and N = 16. N = 10 is the tighter of the two, because the same
    error gives 128 N times error counts against a tolerance that does not scale with N.
    """
    ratios = DETECT_N if n is None else (n,)
    return max(max(detect_cases(measured, ratio, error).values()) for ratio in ratios)


# LOCKED RAMP

def false_flag_windows(ramp_record):
    """Windows flagged by the monitor in each direction of a ramp record from model.ramp.run()."""
    if not isinstance(ramp_record, dict):
        raise TypeError("ramp_record must be the dict that model.ramp.run() returns")
    missing = sorted({"n", "heating", "cooling"} - set(ramp_record))
    if missing:
        raise KeyError(f"ramp record: missing {missing}")

    for direction in ("heating", "cooling"):
        missing = sorted({"window_ring_cycles", "window_early", "div8_counts"} - set(ramp_record[direction]))
        if missing:
            raise KeyError(f"ramp record {direction}: missing {missing}")

    # Each direction runs on its own Icarus process
    def windows_of(direction):
        record = ramp_record[direction]
        return simulate(ramp_record["n"], record["window_ring_cycles"], record["window_early"])

    # The root goes on the path before the threads start, so that neither takes it off under the other
    added = str(ROOT) not in sys.path
    if added:
        sys.path.insert(0, str(ROOT))
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(zip(("heating", "cooling"), pool.map(windows_of, ("heating", "cooling"))))
    finally:
        if added:
            sys.path.remove(str(ROOT))

    flagged = {}
    for direction, windows in results.items():
        _checked_counts(windows, ramp_record[direction]["div8_counts"], direction)
        flagged[direction] = int(np.sum(windows["miss"]))

        # The sticky flag must agree with the windows
        first = np.nonzero(windows["miss"])[0]
        expected_flag = np.zeros(windows["miss"].size, dtype=int)
        if first.size:
            expected_flag[first[0]:] = 1
        if np.any(windows["flag"] != expected_flag):
            raise RuntimeError(f"{direction}: the monitor's flag does not follow its window results")
    return flagged


def false_flags(ramp_record: dict) -> int:
    """Flags raised by the monitor during the locked ramp, both directions together."""
    return sum(false_flag_windows(ramp_record).values())
