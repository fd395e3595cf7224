import math
import warnings

import control
import numpy as np
import pytest

from model import loop

T = 4e-9
PLAN = loop.PLAN


def plan(**changes):
    return dict(PLAN, **changes)


def proportional_only(fc_hz, n=16):
    """Ki = 0, no ripple capacitor, Icp chosen for fc_hz by the continuous formula."""
    icp = 2 * math.pi * n * fc_hz / (PLAN["r_ohm"] * PLAN["gm_s"] * PLAN["kvco_hz_per_a"])
    return plan(ki_mantissa=0, cripple_f=0.0, icp_a=icp)


def response(gain, frequency_hz):
    with np.errstate(divide="ignore", invalid="ignore"):
        return gain(np.exp(2j * math.pi * frequency_hz * T))


def open_loop_pulse(gain, cycles):
    pulse = np.zeros(cycles)
    pulse[0] = 1.0
    return control.forced_response(gain, T=np.arange(cycles) * T, U=pulse).outputs


# KNOWN ANSWERS

@pytest.mark.parametrize("fc_hz", [50e3, 200e3])
def test_small_gain_crossover_matches_continuous_formula(fc_hz):
    params = proportional_only(fc_hz)
    expected = params["icp_a"] * params["r_ohm"] * params["gm_s"] * params["kvco_hz_per_a"] / (2 * math.pi * 16)
    result = loop.margins(params, 16)
    assert result.crossover_hz == pytest.approx(expected, rel=0.02)
    assert result.phase_margin_deg == pytest.approx(90, abs=0.5)


def test_doubling_icp_doubles_gain():
    single = plan(ki_mantissa=0)
    double = plan(ki_mantissa=0, icp_a=2 * PLAN["icp_a"])
    for frequency in (1e5, 7.5e6, 40e6):
        ratio = response(loop.loop_gain(double, 16), frequency) / response(loop.loop_gain(single, 16), frequency)
        assert ratio == pytest.approx(2, rel=1e-9)

    params = proportional_only(100e3)
    small = loop.margins(params, 16).crossover_hz
    large = loop.margins(dict(params, icp_a=2 * params["icp_a"]), 16).crossover_hz
    assert large / small == pytest.approx(2, rel=0.01)


def test_gain_scales_with_one_over_n():
    at_10 = response(loop.loop_gain(plan(), 10), 3e6)
    at_16 = response(loop.loop_gain(plan(), 16), 3e6)
    assert at_10 / at_16 == pytest.approx(1.6, rel=1e-9)


def test_proportional_path_against_integrated_ring_phase():
    # Brute force: R || Cripple discharge after an impulse of charge, frequency integrated on a fine grid
    params = plan(ki_mantissa=0)
    n, error_s, cycles = 16, 1e-12, 12
    tau = params["r_ohm"] * params["cripple_f"]
    time = np.linspace(0, cycles * T, cycles * 4000 + 1)
    voltage = params["icp_a"] * error_s / params["cripple_f"] * np.exp(-time / tau)
    frequency = params["kvco_hz_per_a"] * params["gm_s"] * voltage
    steps = np.diff(time) * 0.5 * (frequency[1:] + frequency[:-1])
    advance = np.concatenate([[0.0], np.cumsum(steps)]) * T / n
    expected = advance[::4000]

    model = open_loop_pulse(loop.proportional_gain(params, n), cycles + 1) * error_s
    assert model[0] == 0
    np.testing.assert_allclose(model, expected, rtol=1e-6, atol=1e-9 * error_s)
    assert model[-1] == pytest.approx(
        params["kvco_hz_per_a"] * params["gm_s"] * params["r_ohm"] * params["icp_a"] * error_s * T / n, rel=0.01)


def test_integral_path_timing_and_size():
    params = plan()
    n = 16
    kbb = math.sqrt(2 / math.pi) / PLAN["sigma_s"]
    per_cycle = kbb * 2 ** -5 * PLAN["ilsb_a"] * PLAN["kvco_hz_per_a"] * T * T / n
    assert kbb == pytest.approx(3.989e11, rel=1e-3)

    # Decision at edge 0, word at edge 1, current over cycle 1, phase seen at edge 2
    pulse = open_loop_pulse(loop.integral_gain(params, n), 6)
    np.testing.assert_allclose(pulse, [0, 0, per_cycle, 2 * per_cycle, 3 * per_cycle, 4 * per_cycle], rtol=1e-12)


def test_loop_gain_is_sum_of_paths():
    for frequency in (2e5, 7.5e6, 100e6):
        total = response(loop.loop_gain(plan(), 12), frequency)
        parts = response(loop.proportional_gain(plan(), 12), frequency) + response(loop.integral_gain(plan(), 12),
                                                                                      frequency)
        assert total == pytest.approx(parts, rel=1e-9)
    assert loop.loop_gain(plan(), 16).dt == T


def test_sampler_gain():
    assert loop.sampler_gain(2e-12) == pytest.approx(0.7978845608 / 2e-12)
    assert loop.sampler_gain(1e-12) == pytest.approx(2 * loop.sampler_gain(2e-12))


# MARGINS

@pytest.mark.parametrize("n", [10, 13, 16])
@pytest.mark.parametrize("sigma_s", [1e-12, 2e-12, 4e-12])
def test_margins_agree_with_python_control(n, sigma_s):
    params = plan(sigma_s=sigma_s)
    with warnings.catch_warnings(), np.errstate(divide="ignore", invalid="ignore"):
        warnings.simplefilter("ignore", RuntimeWarning)
        _, pm, _, _, wgc, _ = control.stability_margins(loop.loop_gain(params, n))
    assert math.isfinite(pm) and math.isfinite(wgc)
    result = loop.margins(params, n)
    assert result.crossover_hz == pytest.approx(wgc / (2 * math.pi), rel=1e-4)
    assert result.phase_margin_deg == pytest.approx(pm, abs=0.05)


def test_margin_falls_as_zero_nears_crossover():
    sweep = loop.margins_over_sigma(plan(), 16)
    assert sweep[0.5].phase_margin_deg < sweep[1.0].phase_margin_deg < sweep[2.0].phase_margin_deg


def test_extra_pole_lowers_margin():
    without = loop.margins(plan(cripple_f=0.0), 16).phase_margin_deg
    with_pole = loop.margins(plan(), 16).phase_margin_deg
    assert with_pole < without - 5


# SIZING

@pytest.mark.parametrize("kvco", [1.5e12, 4e12, 7e12])
def test_size_places_crossover_zero_and_pole(kvco):
    params = loop.size(kvco)
    crossover = loop.margins(params, 16).crossover_hz
    assert crossover == pytest.approx(7.5e6, rel=1e-6)
    assert loop.ripple_pole_hz(params) / crossover == pytest.approx(4, rel=1e-9)

    # Ki is quantised, and from 2^-6 up a half grid step is at most 6.1%
    assert crossover / loop.zero_hz(params) == pytest.approx(6, rel=0.062)
    assert 1 <= params["ki_mantissa"] <= 15 and 2 <= params["ki_exponent"] <= 9
    assert params["kvco_hz_per_a"] == kvco


def test_size_at_plan_gain_stays_near_plan():
    params = loop.size(PLAN["kvco_hz_per_a"])
    assert params["icp_a"] == pytest.approx(50e-6, rel=0.01)
    assert params["r_ohm"] == pytest.approx(7e3, rel=0.01)
    assert params["gm_s"] == pytest.approx(0.54e-3, rel=0.01)
    assert params["cripple_f"] == pytest.approx(0.76e-12, rel=0.01)
    assert params["ki_mantissa"] * 2.0 ** -params["ki_exponent"] == 2 ** -5


def test_size_follows_ring_gain():
    slow = loop.size(2e12)
    fast = loop.size(8e12)
    product = lambda p: p["icp_a"] * p["r_ohm"] * p["gm_s"]
    assert product(slow) / product(fast) == pytest.approx(4, rel=0.02)


def test_size_other_targets():
    params = loop.size(4e12, n=10, fc_target=6e6, zero_factor=8, pole_factor=5)
    crossover = loop.margins(params, 10).crossover_hz
    assert crossover == pytest.approx(6e6, rel=1e-6)
    assert loop.ripple_pole_hz(params) / crossover == pytest.approx(5, rel=1e-9)
    assert crossover / loop.zero_hz(params) == pytest.approx(8, rel=0.062)


# STEP RESPONSE

@pytest.mark.parametrize("n", [10, 16])
def test_linear_step_matches_closed_loop_transfer(n):
    params = loop.size(3e12)
    cycles, step = 300, 10e-12
    error = loop.step_response(params, n, cycles, step)

    sensitivity = control.feedback(1, loop.loop_gain(params, n))
    expected = control.forced_response(sensitivity, T=np.arange(cycles) * T, U=np.full(cycles, -step)).outputs
    np.testing.assert_allclose(error, expected, rtol=1e-6, atol=1e-9 * step)


@pytest.mark.parametrize("step", [10e-12, -25e-12])
def test_step_is_corrected_in_the_right_direction(step):
    error = loop.step_response(loop.size(4e12), 16, 400, step)
    assert error[0] == -step
    assert abs(error[1]) < abs(step)
    assert abs(error[-1]) < 1e-3 * abs(step)


def test_sign_sampler_settles_into_small_limit_cycle():
    params = loop.size(4e12)
    error = loop.step_response(params, 16, 2000, 20e-12, sampler="sign")
    assert error[0] == -20e-12
    assert np.max(np.abs(error[-500:])) < 2e-12


# BAD INPUT

@pytest.mark.parametrize("kvco", [-4e12, 0.0, float("nan"), float("inf"), "fast", None])
def test_size_rejects_bad_ring_gain(kvco):
    with pytest.raises((ValueError, TypeError)):
        loop.size(kvco)


@pytest.mark.parametrize("kvco", [1e10, 1e15])
def test_size_rejects_ring_gain_beyond_ki_register(kvco):
    with pytest.raises(ValueError):
        loop.size(kvco)


@pytest.mark.parametrize("changes", [
    {"kvco_hz_per_a": -1.0}, {"kvco_hz_per_a": float("nan")}, {"icp_a": 0.0}, {"r_ohm": float("inf")},
    {"cripple_f": -1e-12}, {"sigma_s": 0.0}, {"ki_mantissa": 16}, {"ki_mantissa": 2.5}, {"ki_exponent": 1},
    {"ki_exponent": 10}, {"gm_s": "0.54m"}, {"ilsb_a": True},
])
def test_loop_rejects_garbled_parameters(changes):
    with pytest.raises((ValueError, TypeError)):
        loop.loop_gain(plan(**changes), 16)


def test_loop_rejects_missing_and_unknown_parameters():
    missing = plan()
    del missing["gm_s"]
    with pytest.raises(KeyError):
        loop.margins(missing, 16)
    with pytest.raises(KeyError):
        loop.margins(plan(kvco_hz_per_ua=4e6), 16)


@pytest.mark.parametrize("n", [9, 17, 12.5, float("nan"), "16", True])
def test_loop_rejects_bad_n(n):
    with pytest.raises(ValueError):
        loop.loop_gain(plan(), n)


@pytest.mark.parametrize("arguments", [(0, 1e-12), (10, float("nan")), (2.5, 1e-12)])
def test_step_response_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        loop.step_response(plan(), 16, *arguments)
    with pytest.raises(ValueError):
        loop.step_response(plan(), 16, 10, 1e-12, sampler="ideal")


def test_margins_fail_without_crossover():
    with pytest.raises(ValueError):
        loop.margins(proportional_only(1.0), 16)


# COMMAND LINE

def test_command_prints_only_figures(capsys):
    assert loop.main(["--kvco-hz-per-ua", "4e6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert all(len(line.split(" = ")) == 2 for line in lines)
    for value in figures.values():
        float(value)
    for name in ("crossover_mhz_n16", "phase_margin_deg_n16", "crossover_mhz_n10", "phase_margin_deg_n10",
                 "phase_margin_deg_n16_half_sigma", "phase_margin_deg_n16_double_sigma", "icp_ua", "r_kohm",
                 "cripple_pf", "gm_ms", "ki_mantissa", "ki_exponent"):
        assert name in figures
    assert float(figures["crossover_mhz_n16"]) == pytest.approx(7.5, rel=1e-4)
    assert float(figures["crossover_mhz_n10"]) > 1.5 * float(figures["crossover_mhz_n16"])


@pytest.mark.parametrize("arguments", [[], ["--kvco-hz-per-ua", "-4e6"], ["--kvco-hz-per-ua", "nan"],
                                       ["--kvco-hz-per-ua", "four"]])
def test_command_fails_on_bad_ring_gain(arguments, capsys):
    with pytest.raises((SystemExit, ValueError)) as failure:
        loop.main(arguments)
    if failure.type is SystemExit:
        assert failure.value.code != 0
    assert capsys.readouterr().out == ""


# LOCKED STEP RESPONSE

def test_locked_step_without_integral_path_matches_step_response():
    params = dict(loop.size(4e12), ki_mantissa=0)
    expected = loop.step_response(params, 16, 10, 20e-12)
    locked = loop.locked_step_response(params, 16, 12, 2, 20e-12, offset_s=-7e-12)
    np.testing.assert_allclose(locked[:2], -7e-12, rtol=1e-12)
    np.testing.assert_allclose(locked[2:] + 7e-12, expected, rtol=1e-9, atol=1e-9 * 20e-12)


def test_locked_step_first_early_decision_costs_one_lsb():
    params = loop.size(4e12)
    flat = loop.locked_step_response(dict(params, ki_mantissa=0), 16, 4, 3, 20e-12, offset_s=-5e-12)
    late = loop.locked_step_response(params, 16, 4, 3, 20e-12, offset_s=5e-12)
    early = loop.locked_step_response(params, 16, 4, 3, 20e-12, offset_s=-5e-12)
    lsb_s = params["kvco_hz_per_a"] * params["ilsb_a"] * T * T / 16
    np.testing.assert_allclose(late - 10e-12, flat, atol=1e-18)
    np.testing.assert_allclose((early - flat)[:3], [0, 0, lsb_s], rtol=1e-9, atol=1e-18)

    # The pump starts to take back the second LSB of lag at once
    assert lsb_s < (early - flat)[3] < 2 * lsb_s


@pytest.mark.parametrize("arguments", [(0, 0, 1e-12), (10, 10, 1e-12), (10, -1, 1e-12), (10, 2, float("nan")),
                                       (10, 2.5, 1e-12), (True, 0, 1e-12)])
def test_locked_step_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        loop.locked_step_response(plan(), 16, *arguments)
    with pytest.raises(ValueError):
        loop.locked_step_response(plan(), 16, 10, 2, 1e-12, offset_s=float("inf"))


# STARTED STEP RESPONSE

def test_started_at_its_static_error_is_the_locked_response():
    params = loop.size(4e12)
    locked = loop.locked_step_response(params, 16, 12, 2, 20e-12, offset_s=-3e-12)
    started = loop.started_step_response(params, 16, 12, 2, 20e-12, -3e-12, -3e-12)
    np.testing.assert_allclose(started, locked, rtol=0, atol=1e-24)


def test_started_off_static_closes_by_the_proportional_gain():
    params = plan(ki_mantissa=0, cripple_f=0.0)
    gain = params["kvco_hz_per_a"] * params["gm_s"] * params["r_ohm"] * params["icp_a"] * T / 16
    error = loop.started_step_response(params, 16, 4, 3, 20e-12, 1e-12, -4e-12)
    assert error[0] == pytest.approx(-4e-12, abs=1e-24)
    assert error[1] - error[0] == pytest.approx(gain * 5e-12, rel=1e-9)
    assert error[2] - error[1] == pytest.approx(gain * (1 - gain) * 5e-12, rel=1e-9)


def test_started_above_and_below_static_close_towards_it():
    params = plan(ki_mantissa=0)
    above = loop.started_step_response(params, 16, 6, 5, 20e-12, 1e-12, 6e-12)
    below = loop.started_step_response(params, 16, 6, 5, 20e-12, 1e-12, -4e-12)
    assert np.all(np.diff(above[:5]) < 0) and np.all(np.diff(below[:5]) > 0)
    np.testing.assert_allclose(above[:5] - 1e-12, -(below[:5] - 1e-12), atol=1e-24)


@pytest.mark.parametrize("arguments", [(0, 0, 1e-12, 0.0, 0.0), (10, 10, 1e-12, 0.0, 0.0),
                                       (10, 2, 1e-12, float("nan"), 0.0), (10, 2, 1e-12, 0.0, float("inf")),
                                       (10, 2.5, 1e-12, 0.0, 0.0), (10, 2, 1e-12, None, 0.0)])
def test_started_step_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        loop.started_step_response(plan(), 16, *arguments)

