import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench_maps", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOW, HIGH = bench.MAP_WORDS
SPAN = HIGH - LOW


def band_map(lsbs, gains, base_hz=4.2e9, ratio=0.9):
    """Two-word map of bands whose itune steps by lsbs[k] a code and whose frequency moves by gains[k] Hz/A."""
    amps, hz = [], []
    for band, (lsb, gain) in enumerate(zip(lsbs, gains)):
        start = 500e-6 + 10e-6 * band
        amps.append([start + lsb * LOW, start + lsb * HIGH])
        top = base_hz * ratio ** band
        hz.append([top - gain * lsb * SPAN, top])
    return np.array(hz), np.array(amps)


# DAC LSB

def test_lsb_is_the_mean_step_a_code():
    _, amps = band_map([0.10e-6, 0.12e-6, 0.14e-6], [5e12] * 3)
    assert bench.dac_lsb(amps) == pytest.approx(0.12e-6, rel=1e-9)


def test_lsb_does_not_depend_on_band_order():
    _, amps = band_map([0.10e-6, 0.16e-6], [5e12] * 2)
    assert bench.dac_lsb(amps) == pytest.approx(bench.dac_lsb(amps[::-1]), rel=1e-12)


@pytest.mark.parametrize("amps", [
    np.zeros((0, 2)),
    np.array([[1e-4, np.nan]]),
    np.array([[1e-4, 2e-4, 3e-4]]),
    np.array([[2e-4, 1e-4]]),
])
def test_lsb_rejects_a_garbled_map(amps):
    with pytest.raises(bench.spice.SimulationError):
        bench.dac_lsb(amps)


# RING GAIN

def test_ring_gain_at_each_target_from_the_band_that_holds_it():
    hz, amps = band_map([0.12e-6] * 12, [4e12 + 0.1e12 * band for band in range(12)], ratio=0.92)
    bands = list(range(12))
    kvco, lock = bench.ring_gains(bands, hz, amps)
    for target in bench.TARGETS_HZ:
        band, word = lock[target]
        assert hz[band, 0] <= target <= hz[band, 1]
        assert LOW <= word <= HIGH
        assert kvco[target] == pytest.approx(4e12 + 0.1e12 * band, rel=1e-9)
    assert lock[bench.TARGETS_HZ[0]][0] > lock[bench.TARGETS_HZ[1]][0]


def test_ring_gain_rejects_a_band_that_does_not_speed_up():
    hz, amps = band_map([0.12e-6] * 12, [5e12] * 12, ratio=0.92)
    amps[:, 1] = amps[:, 0]
    with pytest.raises(bench.spice.SimulationError):
        bench.ring_gains(list(range(12)), hz, amps)


def test_ring_gain_fails_where_no_band_holds_the_target():
    hz, amps = band_map([0.12e-6] * 2, [5e12] * 2, base_hz=9e9)
    with pytest.raises(bench.spice.SimulationError):
        bench.ring_gains([0, 1], hz, amps)


# TEMPERATURE TAGS

@pytest.mark.parametrize("temp, tag", [(-40, "m40"), (25, "25"), (125, "125")])
def test_temperature_tags_name_the_figures(temp, tag):
    assert bench.tag(temp) == tag
