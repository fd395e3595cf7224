import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import monitor, ramp  # noqa: E402
from model.logic import monitor_window  # noqa: E402
from test_ramp import synthetic  # noqa: E402

WINDOW = 1024


def steady(n, fraction, windows, early=WINDOW // 2):
    """Windows of a ring running at (1 + fraction) n times the reference."""
    return np.full(windows, WINDOW * n * (1 + fraction)), np.full(windows, early)


# KNOWN ANSWERS

@pytest.mark.parametrize("n", [10, 16])
def test_locked_windows_count_128_n(n):
    ring, early = steady(n, 0.0, 4)
    early[1], early[2] = 700, 300
    windows = monitor.simulate(n, ring, early)
    assert np.all(np.abs(windows["count"] - 128 * n) <= 1)
    assert windows["imbalance"].tolist()[1:3] == [376, -424]
    assert not np.any(windows["miss"]) and not np.any(windows["flag"])


def test_threshold_depends_on_n():
    # 0.2% is 4.1 counts at N = 16, over the tolerance of 3, and 2.6 counts at N = 10, under it
    for n, flagged in ((16, True), (10, False)):
        ring, early = steady(n, 0.002, 3)
        windows = monitor.simulate(n, ring, early)
        assert np.all(windows["miss"] == flagged), f"N = {n}: {windows['count']}"
        assert np.all(np.abs(windows["count"] - 128 * n * 1.002) <= 1)


@pytest.mark.parametrize("n", [10, 16])
def test_half_percent_is_flagged_within_two_windows(n):
    cases = monitor.detect_cases(synthetic(sigma_s=2e-12), n)
    assert cases[(1, 0)] == 1 and cases[(-1, 0)] == 1
    assert cases[(1, 1016)] == 2 and cases[(-1, 1016)] == 2
    assert monitor.detect_windows(synthetic(sigma_s=2e-12), n) == 2


def test_detection_takes_the_worse_of_n_10_and_16(monkeypatch):
    seen = []

    def cases(measured, n, error):
        seen.append(n)
        return {(1, 0): 1, (-1, 0): {10: 3, 16: 2}[n]}

    monkeypatch.setattr(monitor, "detect_cases", cases)
    assert monitor.detect_windows(synthetic()) == 3
    assert sorted(seen) == [10, 16]
    assert monitor.detect_windows(synthetic(), 16) == 2


def test_small_error_is_never_flagged():
    assert monitor.detect_windows(synthetic(sigma_s=2e-12), 10, error=0.001) == monitor.DETECT_LIMIT + 1


def test_locked_ramp_raises_no_flag():
    record = ramp.run(synthetic(drift_lsb=1200.0, sigma_s=2e-12, ki=(1, 6)), rate_c_per_ms=200.0)
    assert record["heating"]["handovers"] >= 2
    assert monitor.false_flag_windows(record) == {"heating": 0, "cooling": 0}
    assert monitor.false_flags(record) == 0


@pytest.mark.parametrize("direction", ["heating", "cooling"])
def test_one_wrong_window_is_one_flag(direction):
    record = ramp.run(synthetic(sigma_s=2e-12), rate_c_per_ms=2000.0)
    changed = record[direction]
    changed["window_ring_cycles"] = changed["window_ring_cycles"].copy()
    changed["div8_counts"] = changed["div8_counts"].copy()
    changed["window_ring_cycles"][5] *= 1.005
    changed["div8_counts"][5] = changed["window_ring_cycles"][5] / 8
    flagged = monitor.false_flag_windows(record)
    assert flagged[direction] == 1
    assert sum(flagged.values()) == monitor.false_flags(record) == 1


def test_rtl_agrees_with_the_logic_copy():
    n = 12
    fractions = np.array([0.0, 0.001, -0.001, 0.003, -0.004, 0.0])
    ring = WINDOW * n * (1 + fractions)
    early = np.array([512, 0, 1024, 100, 900, 512])
    windows = monitor.simulate(n, ring, early)
    for index in range(len(fractions)):
        error, imbalance, off = monitor_window(int(windows["count"][index]), int(early[index]), n)
        assert imbalance == windows["imbalance"][index]
        assert off == bool(windows["miss"][index]), f"window {index}: count error {error}"
    assert windows["flag"].tolist() == [0, 0, 0, 1, 1, 1]


# GARBLED INPUT

def test_missing_measured_key_fails():
    measured = synthetic()
    del measured["band_map"]
    with pytest.raises(KeyError):
        monitor.detect_windows(measured)


def test_bad_error_fails():
    with pytest.raises(ValueError):
        monitor.detect_windows(synthetic(), error=math.nan)
    with pytest.raises(ValueError):
        monitor.detect_windows(synthetic(), error=-0.005)


@pytest.mark.parametrize("garble", ["missing_direction", "missing_windows", "nan", "negative", "early_range",
                                    "short_early", "not_a_dict"])
def test_garbled_ramp_record_fails(garble):
    ring = np.full(4, WINDOW * 16.0)
    record = {"n": 16, "heating": {"window_ring_cycles": ring, "window_early": np.full(4, 512), "div8_counts": ring / 8}}
    record["cooling"] = dict(record["heating"])
    if garble == "missing_direction":
        del record["cooling"]
    elif garble == "missing_windows":
        del record["heating"]["window_ring_cycles"]
    elif garble == "nan":
        record["heating"]["window_ring_cycles"] = np.array([WINDOW * 16.0, math.nan, WINDOW * 16.0, WINDOW * 16.0])
    elif garble == "negative":
        record["heating"]["window_ring_cycles"] = -ring
    elif garble == "early_range":
        record["heating"]["window_early"] = np.array([512, 2000, 512, 512])
    elif garble == "short_early":
        record["heating"]["window_early"] = np.full(3, 512)
    elif garble == "not_a_dict":
        record = [ring]
    with pytest.raises((KeyError, ValueError, TypeError)):
        monitor.false_flags(record)


def test_count_disagreeing_with_the_model_fails():
    ring = np.full(4, WINDOW * 16.0)
    record = {"n": 16, "heating": {"window_ring_cycles": ring, "window_early": np.full(4, 512),
                                   "div8_counts": ring / 8 + np.array([0, 0, 4, 0])}}
    record["cooling"] = dict(record["heating"], div8_counts=ring / 8)
    with pytest.raises(RuntimeError, match="monitor count"):
        monitor.false_flags(record)


def test_missing_rtl_fails(monkeypatch, tmp_path):
    broken = tmp_path / "monitor.sv"
    broken.write_text("module monitor (input logic clk);\nendmodule\n")
    monkeypatch.setattr(monitor, "SOURCES", (broken, monitor.SOURCES[1]))
    ring, early = steady(16, 0.0, 2)
    with pytest.raises(RuntimeError, match="monitor simulation failed"):
        monitor.simulate(16, ring, early)
    monkeypatch.setattr(monitor, "SOURCES", (tmp_path / "absent.sv", monitor.SOURCES[1]))
    with pytest.raises(RuntimeError, match="monitor simulation failed"):
        monitor.simulate(16, ring, early)
