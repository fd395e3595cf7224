import numpy as np
import pytest

from hopvine.kick import extrapolated_errors, moment_difference, peak, worst

PS = 1e-12
PERIOD = 250 * PS
SWITCH = 2000.3 * PS


# SYNTHETIC HAND-OVERS

def train(shift, period_after=PERIOD, count=40):
    """Edges of a clock that runs at PERIOD until SWITCH and at period_after from there, moved by shift(t)."""
    edges = []
    time = 10 * PS
    while len(edges) < count:
        edges.append(time + shift(time))
        time += PERIOD if time < SWITCH else period_after
    return np.array(edges)


def settling(size, delay=100 * PS, tau=60 * PS):
    """A phase step of size reached through a delay and a time constant."""
    def shift(time):
        late = time - SWITCH - delay
        return 0.0 if late <= 0 else size * (1 - np.exp(-late / tau))
    return shift


def errors_of(edges):
    return extrapolated_errors(edges, SWITCH, 1.5e-9, 1.2e-9, 1.6e-9)


# KNOWN ANSWERS

def test_clean_switch_has_no_error():
    _, errors, before, after, settled = errors_of(train(lambda time: 0.0))
    assert np.max(np.abs(errors)) < 1e-3 * PS
    assert before == pytest.approx(PERIOD, rel=1e-9)
    assert after == pytest.approx(PERIOD, rel=1e-9)
    assert settled == pytest.approx(0.0, abs=1e-3 * PS)


def test_settled_step_is_the_kick():
    _, errors, _, _, settled = errors_of(train(settling(3 * PS)))
    assert peak(errors) == pytest.approx(3 * PS, abs=0.02 * PS)
    assert settled == pytest.approx(3 * PS, abs=0.02 * PS)


def test_sign_follows_the_phase():
    _, errors, _, _, _ = errors_of(train(settling(-2 * PS)))
    assert peak(errors) == pytest.approx(-2 * PS, abs=0.02 * PS)


def test_residual_frequency_is_taken_out():
    # A new period 1 ppt short adds 0.25 ps a cycle, which must not reach the errors.
    edges = train(settling(1.5 * PS), period_after=PERIOD * (1 - 1e-3))
    _, errors, _, after, settled = errors_of(edges)
    assert after == pytest.approx(PERIOD * (1 - 1e-3), rel=1e-7)
    assert peak(errors) == pytest.approx(1.5 * PS, abs=0.02 * PS)
    assert settled == pytest.approx(1.5 * PS, abs=0.02 * PS)


def test_overshoot_is_the_peak():
    def shift(time):
        late = time - SWITCH
        return 0.0 if late <= 0 else 4 * PS * np.exp(-late / (300 * PS)) * np.sin(late / (200 * PS))
    _, errors, _, _, settled = errors_of(train(shift))
    assert abs(peak(errors)) > 1 * PS
    assert abs(settled) < 0.05 * PS


# WORST OF BOTH DIRECTIONS

def test_worst_in_both_orders():
    assert worst({"down": 3 * PS, "up": -4 * PS}) == ("up", -4 * PS)
    assert worst({"up": -4 * PS, "down": 3 * PS}) == ("up", -4 * PS)
    assert worst({"down": -1 * PS, "up": 0.5 * PS}) == ("down", -1 * PS)


def test_peak_in_both_orders():
    assert peak([1.0, -3.0, 2.0]) == -3.0
    assert peak([2.0, -3.0, 1.0][::-1]) == -3.0
    assert peak([-1.0, 3.0]) == 3.0


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("edges", [None, [], [1e-9, 2e-9], [3e-9, 2e-9, 1e-9, 4e-9, 5e-9, 6e-9],
                                   [1e-9, 2e-9, np.nan, 4e-9, 5e-9, 6e-9, 7e-9]])
def test_bad_edges_fail(edges):
    with pytest.raises(ValueError):
        extrapolated_errors(edges, SWITCH, 1.5e-9, 1.2e-9, 1.6e-9)


def test_short_record_fails():
    with pytest.raises(ValueError):
        extrapolated_errors(train(lambda time: 0.0, count=16), SWITCH, 1.5e-9, 1.2e-9, 1.6e-9)


def test_switch_without_edges_before_fails():
    with pytest.raises(ValueError):
        extrapolated_errors(train(lambda time: 0.0), 0.0, 1.5e-9, 1.2e-9, 1.6e-9)


@pytest.mark.parametrize("switch", [None, float("nan"), True])
def test_bad_switch_fails(switch):
    with pytest.raises(ValueError):
        extrapolated_errors(train(lambda time: 0.0), switch, 1.5e-9, 1.2e-9, 1.6e-9)


def test_bad_window_fails():
    with pytest.raises(ValueError):
        extrapolated_errors(train(lambda time: 0.0), SWITCH, 0.0, 1.2e-9, 1.6e-9)


@pytest.mark.parametrize("kicks", [{}, None, {"down": float("nan"), "up": 1.0}, {"down": None}])
def test_bad_kicks_fail(kicks):
    with pytest.raises(ValueError):
        worst(kicks)


@pytest.mark.parametrize("errors", [None, [], [1.0, float("inf")]])
def test_bad_errors_fail(errors):
    with pytest.raises(ValueError):
        peak(errors)


# MOMENT DIFFERENCE

def test_moment_difference_known_answer():
    # 250 MHz of band step at 4 GHz: a band switch 16 ps late leaves 1 ps after a down hand-over.
    assert moment_difference({"down": 1 * PS, "up": -1 * PS}, 4e9, 250e6)[1] == pytest.approx(16 * PS)
    assert moment_difference({"down": -0.5 * PS, "up": 0.25 * PS}, 4e9, 250e6) == pytest.approx(("down", -8 * PS))


def test_moment_difference_in_both_orders():
    assert moment_difference({"down": -0.25 * PS, "up": 0.75 * PS}, 4e9, 250e6) == pytest.approx(("up", -12 * PS))
    assert moment_difference({"up": 0.75 * PS, "down": -0.25 * PS}, 4e9, 250e6) == pytest.approx(("up", -12 * PS))


@pytest.mark.parametrize("settled, frequency, band_step", [
    (None, 4e9, 250e6), ({"down": 1e-12}, 4e9, 250e6), ({"down": 1e-12, "up": float("nan")}, 4e9, 250e6),
    ({"down": 1e-12, "up": 1e-12}, 0.0, 250e6), ({"down": 1e-12, "up": 1e-12}, 4e9, -1.0),
    ({"down": 1e-12, "up": 1e-12, "left": 0.0}, 4e9, 250e6)])
def test_moment_difference_bad_input_fails(settled, frequency, band_step):
    with pytest.raises(ValueError):
        moment_difference(settled, frequency, band_step)
