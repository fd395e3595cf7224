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

def test_one_edge_a_cycle_is_no_slip():
    ref = np.arange(10) * P
    assert bench.cycle_slips(ref, ref + 0.3 * P) == 0


def test_large_but_steady_phase_error_is_no_slip():
    ref = np.arange(12) * P

    # The divided clock leads by 0.72 of a period and is pulled back over the record
    div = ref + P - np.linspace(0.72, 0.0, ref.size) * P
    assert bench.cycle_slips(ref, div) == 0


def test_extra_and_missing_edges_count():
    ref = np.arange(8) * P
    div = ref[:-1] + 0.5 * P
    extra = np.sort(np.append(div, 2.9 * P))
    missing = np.delete(div, 4)
    assert bench.cycle_slips(ref, extra) == 1
    assert bench.cycle_slips(ref, missing) == 1
    assert bench.cycle_slips(ref, np.sort(np.append(missing, 1.2 * P))) == 2


def test_edge_on_a_reference_edge_belongs_to_the_cycle_it_ends():
    ref = np.arange(4) * P
    assert bench.cycle_slips(ref, [P, 2 * P, 3 * P]) == 0
    assert bench.cycle_slips(ref, [0.0, 2 * P, 3 * P]) == 1


@pytest.mark.parametrize("ref, div", [
    ([0.0], [0.5 * P]),
    ([0.0, P, 2 * P], []),
    ([0.0, 2 * P, P], [0.5 * P, 1.5 * P]),
    ([0.0, P, 2 * P], [1.5 * P, 0.5 * P]),
    ([0.0, P, float("nan")], [0.5 * P, 1.5 * P]),
    ([0.0, P, 2 * P, 3 * P], [0.5 * P, 1.5 * P]),
    ([0.0, P, 2 * P, 3 * P], [2.5 * P]),
])
def test_cycle_slips_rejects_garbled_records(ref, div):
    with pytest.raises(ValueError):
        bench.cycle_slips(ref, div)
