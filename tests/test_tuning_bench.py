import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tuning.py"
spec = importlib.util.spec_from_file_location("tuning_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LSB = 0.12e-6
PEDESTAL = 10e-6
CODES = np.array(bench.CARRY_CODES)


def ideal():
    return PEDESTAL + CODES * LSB


def with_carry(unit, extra_lsb):
    """Ideal currents with thermometer unit (1 to 31) off by extra_lsb from its own code on."""
    current = ideal()
    current[CODES >= unit * bench.SEGMENT] += extra_lsb * LSB
    return current


# CARRY STEPS

def test_ideal_dac_has_no_dnl():
    assert np.allclose(bench.carry_steps(ideal()), 0, atol=1e-9)
    assert len(bench.carry_steps(ideal())) == 31


def test_one_large_unit_shows_at_its_own_carry_only():
    dnl = bench.carry_steps(with_carry(5, 0.5))

    # The LSB from the end points takes up the extra half LSB over 1023 steps.
    assert dnl[4] == pytest.approx(1.5 / (1 + 0.5 / 1023) - 1, abs=1e-9)
    assert abs(dnl[3]) < 0.02 and abs(dnl[5]) < 0.02


def test_a_falling_carry_has_negative_dnl_below_minus_one():
    dnl = bench.carry_steps(with_carry(16, -1.5))
    assert dnl[15] < -1


@pytest.mark.parametrize("current", [None, np.zeros(10), np.full(64, np.nan)])
def test_missing_or_garbled_currents_fail(current):
    with pytest.raises((ValueError, TypeError)):
        bench.carry_steps(current)


def test_falling_full_scale_fails():
    with pytest.raises(ValueError):
        bench.carry_steps(ideal()[::-1])


# FIGURES OVER SEEDS

def test_spread_and_worst_seed():
    seeds = [with_carry(3, 0.2), with_carry(7, -0.4), with_carry(20, 0.1)]
    figures = bench.carry_figures(seeds)
    worst = np.array([bench.carry_steps(seed)[index] for seed, index in zip(seeds, (2, 6, 19))])
    assert figures["dac_carry_dnl_lsb"] == pytest.approx(abs(worst.mean()) + 3 * worst.std(ddof=1))
    assert figures["dac_carry_dnl_worst_lsb"] == pytest.approx(abs(worst[1]))
    assert figures["dac_carry_nonmonotonic"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_is_found_in_either_order(order):
    seeds = [with_carry(9, 0.3), with_carry(9, -0.45)][::order]
    assert bench.carry_figures(seeds)["dac_carry_dnl_worst_lsb"] == pytest.approx(
        abs(bench.carry_steps(with_carry(9, -0.45))[8]))


def test_falling_carries_are_counted_over_seeds():
    seeds = [with_carry(4, -1.2), with_carry(4, -1.2), ideal()]
    assert bench.carry_figures(seeds)["dac_carry_nonmonotonic"] == 2


def test_pedestal_spread():
    seeds = [ideal(), ideal() + 1e-6]
    figures = bench.carry_figures(seeds)
    assert figures["pedestal_mean_ua"] == pytest.approx(10.5)
    assert figures["pedestal_sigma_ua"] == pytest.approx(np.std([10, 11], ddof=1))


def test_one_seed_is_not_enough():
    with pytest.raises(ValueError):
        bench.carry_figures([ideal()])


def test_lsb_spread_over_seeds():
    seeds = [ideal(), PEDESTAL + CODES * 2 * LSB]
    figures = bench.carry_figures(seeds)
    assert figures["dac_lsb_mean_ua"] == pytest.approx(0.18)
    assert figures["dac_lsb_sigma_ua"] == pytest.approx(np.std([0.12, 0.24], ddof=1))
    assert figures["dac_lsb_sigma_pct"] == pytest.approx(100 * np.std([0.12, 0.24], ddof=1) / 0.18)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_is_named_in_either_order(order):
    seeds = [with_carry(9, 0.3), with_carry(9, -0.45)][::order]
    names = [7, 12][::order]
    assert bench.carry_figures(seeds, names)["dac_carry_worst_seed"] == 12


def test_seed_names_must_match_seeds():
    with pytest.raises(ValueError):
        bench.carry_figures([ideal(), ideal()], [1])


# SETTLING OF THE STAIRCASE

def test_movement_in_lsb():
    sample = np.array([1.0, 2.0, 3.0]) * LSB
    check = sample - np.array([0.0, 0.6, 0.1]) * LSB
    assert bench.movement(sample, check, LSB) == pytest.approx(0.6)
    assert bench.movement(check, sample, LSB) == pytest.approx(0.6)
    assert bench.movement(sample, check, 2 * LSB) == pytest.approx(0.3)


@pytest.mark.parametrize("check", [np.zeros(2), np.full(3, np.nan), np.array([])])
def test_garbled_samples_fail(check):
    with pytest.raises(ValueError):
        bench.movement(np.zeros(3), check, LSB)


def test_zero_lsb_fails():
    with pytest.raises(ValueError):
        bench.movement(np.zeros(3), np.zeros(3), 0.0)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_seed_is_judged_on_the_smaller_lsb(scale):
    seed = PEDESTAL + CODES * scale * LSB
    assert bench.seed_lsb(seed, LSB) == pytest.approx(min(scale, 1.0) * LSB)


def test_falling_seed_has_no_lsb():
    with pytest.raises(ValueError):
        bench.seed_lsb(ideal()[::-1], LSB)
