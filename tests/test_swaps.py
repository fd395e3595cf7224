import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from swaps import decay_per_cycle, decision_threshold, pulse_widths  # noqa: E402

PS = 1e-12
VDD = 0.7


def pulses(starts, widths, stop, ramp=10 * PS, step=0.5 * PS):
    """Trapezoid pulses whose 50% points lie at each start and start + width."""
    time = np.arange(0.0, stop, step)
    voltage = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / ramp + 0.5, 0, 1)
        fall = np.clip((time - start - width) / ramp + 0.5, 0, 1)
        voltage += VDD * (rise - fall)
    return time, voltage


# PULSE WIDTHS

def test_widths_known_answer():
    edges = [1e-9, 5e-9, 9e-9]
    time, voltage = pulses([edge + 20 * PS for edge in edges], [70 * PS, 90 * PS, 140 * PS], 12e-9)
    widths = pulse_widths(time, voltage, edges, VDD / 2, 1e-9)
    assert widths == pytest.approx([70 * PS, 90 * PS, 140 * PS], abs=0.05 * PS)


def test_widths_follow_their_edges_in_both_orders():
    edges = [1e-9, 5e-9]
    for order in ([60 * PS, 120 * PS], [120 * PS, 60 * PS]):
        time, voltage = pulses(edges, order, 8e-9)
        assert pulse_widths(time, voltage, edges, VDD / 2, 1e-9) == pytest.approx(order, abs=0.05 * PS)


def test_missing_pulse_fails():
    time, voltage = pulses([1e-9], [70 * PS], 8e-9)
    with pytest.raises(ValueError, match="0 pulses"):
        pulse_widths(time, voltage, [1e-9, 5e-9], VDD / 2, 1e-9)


def test_two_pulses_at_one_edge_fail():
    time, voltage = pulses([1e-9, 1.3e-9], [70 * PS, 70 * PS], 4e-9)
    with pytest.raises(ValueError, match="2 pulses"):
        pulse_widths(time, voltage, [1e-9], VDD / 2, 1e-9)


def test_unfinished_pulse_fails():
    time, voltage = pulses([1e-9, 3.95e-9], [70 * PS, 500 * PS], 4e-9)
    with pytest.raises(ValueError, match="does not end"):
        pulse_widths(time, voltage, [1e-9, 4e-9], VDD / 2, 1e-9)


def test_garbled_input_fails():
    time, voltage = pulses([1e-9], [70 * PS], 4e-9)
    voltage[100] = np.nan
    with pytest.raises(ValueError):
        pulse_widths(time, voltage, [1e-9], VDD / 2, 1e-9)
    with pytest.raises(ValueError):
        pulse_widths(time, voltage[:-1], [1e-9], VDD / 2, 1e-9)
    with pytest.raises(ValueError):
        pulse_widths(*pulses([1e-9], [70 * PS], 4e-9), [], VDD / 2, 1e-9)


# SAMPLER THRESHOLD

OFFSETS = np.arange(-2, 3) * PS


def test_threshold_known_answer():
    assert decision_threshold(OFFSETS, np.array([True, True, True, False, False])) == pytest.approx(0.5 * PS)


def test_threshold_at_both_ends():
    assert decision_threshold(OFFSETS, np.array([True, False, False, False, False])) == pytest.approx(-1.5 * PS)
    assert decision_threshold(OFFSETS, np.array([True, True, True, True, False])) == pytest.approx(1.5 * PS)


def test_reversed_sign_fails():
    with pytest.raises(ValueError, match="step once"):
        decision_threshold(OFFSETS, np.array([False, False, True, True, True]))


def test_decisions_that_never_change_fail():
    for early in (np.ones(5, dtype=bool), np.zeros(5, dtype=bool)):
        with pytest.raises(ValueError, match="step once"):
            decision_threshold(OFFSETS, early)


def test_decisions_that_step_twice_fail():
    with pytest.raises(ValueError, match="step once"):
        decision_threshold(OFFSETS, np.array([True, False, True, False, False]))


def test_garbled_decisions_fail():
    with pytest.raises(ValueError):
        decision_threshold(OFFSETS, np.array([True, False]))
    with pytest.raises(ValueError):
        decision_threshold(OFFSETS[::-1], np.array([True, True, False, False, False]))
    with pytest.raises(ValueError):
        decision_threshold(OFFSETS, np.array([1.0, 1.0, 0.0, 0.0, 0.0]))


# DECAY

def test_decay_known_answer():
    errors = 160 * PS * 0.7 ** np.arange(10)
    assert decay_per_cycle(errors, 2, 8) == pytest.approx(0.7, rel=1e-9)
    assert decay_per_cycle(-errors, 2, 8) == pytest.approx(0.7, rel=1e-9)


def test_decay_reads_its_own_cycles():
    errors = np.concatenate([160 * PS * 0.5 ** np.arange(5), 10 * PS * 0.9 ** np.arange(1, 6)])
    assert decay_per_cycle(errors, 0, 4) == pytest.approx(0.5)
    assert decay_per_cycle(errors, 5, 9) == pytest.approx(0.9)


def test_decay_through_zero_fails():
    with pytest.raises(ValueError, match="sign"):
        decay_per_cycle(np.array([10, 5, 1, -1]) * PS, 0, 3)


def test_decay_garbled_input_fails():
    errors = 160 * PS * 0.7 ** np.arange(10)
    with pytest.raises(ValueError):
        decay_per_cycle(errors[:5], 2, 8)
    with pytest.raises(ValueError):
        decay_per_cycle(errors, 8, 2)
    errors[4] = np.nan
    with pytest.raises(ValueError):
        decay_per_cycle(errors, 2, 8)
