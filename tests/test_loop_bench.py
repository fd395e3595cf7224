import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

P = 4e-9


# CYCLE SLIPS

def test_lock_with_an_error_that_changes_sign_is_no_slip():
    ref = np.arange(12) * P
    error = np.linspace(3e-12, -3e-12, ref.size)
    assert bench.cycle_slips(ref, ref + error, 0.5 * P) == 0


def test_large_error_pulled_in_by_the_pfd_is_no_slip():
    ref = np.arange(12) * P

    # The divided clock leads its paired reference edge by 0.75 of a period and is pulled back
    div = ref - np.linspace(0.75, 0.0, ref.size) * P
    assert bench.cycle_slips(ref, div, 0.5 * P) == 0


def test_a_third_edge_while_saturated_is_one_slip():
    ref = np.array([0.0, 1.0, 2.0, 3.0]) * P
    div = np.array([0.5, 0.6, 0.7, 1.5, 2.5]) * P
    assert bench.cycle_slips(ref, div, 0.55 * P) == 1

    # The same with the roles of the clocks swapped
    assert bench.cycle_slips(div, ref, 0.55 * P) == 1


def test_a_steady_frequency_error_slips_in_either_direction():
    ref = np.arange(20) * P
    fast = 0.1 * P + np.arange(26) * 0.75 * P
    slow = 0.1 * P + np.arange(15) * 1.3 * P
    assert bench.cycle_slips(ref, fast, 0.5 * P) >= 4
    assert bench.cycle_slips(ref, slow, 0.5 * P) >= 3


def test_slips_before_the_start_are_not_counted():
    ref = np.array([0.0, 1.0, 2.0, 3.0]) * P
    div = np.array([0.5, 0.6, 0.7, 1.5, 2.5]) * P
    assert bench.cycle_slips(ref, div, 0.75 * P) == 0


@pytest.mark.parametrize("ref, div, after", [
    ([0.0], [0.5 * P, 1.5 * P], 0.7 * P),
    ([0.0, P, 2 * P], [], P),
    ([0.0, 2 * P, P], [0.5 * P, 1.5 * P], 0.7 * P),
    ([0.0, P, 2 * P], [1.5 * P, 0.5 * P], 0.7 * P),
    ([0.0, P, float("nan")], [0.5 * P, 1.5 * P], 0.7 * P),
    ([0.0, P, 2 * P], [0.5 * P, 1.5 * P], 3 * P),
    ([0.0, P, 2 * P], [0.5 * P, 1.5 * P], float("nan")),
])
def test_cycle_slips_rejects_garbled_records(ref, div, after):
    with pytest.raises(ValueError):
        bench.cycle_slips(ref, div, after)
