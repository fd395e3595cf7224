import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from hopvine import noise
from model import loop, quantisation

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

T = 4e-9
BANDS = list(range(12, 21))
WORDS = [0, 1023]
BAND_RATIO = 0.95
DAC_SPAN = 0.14
CODE = (1, 5)


def band_frequency(band, word):
    top = 4e9 / (1 - DAC_SPAN / 2 + DAC_SPAN * 512 / 1023)  # band 16 at word 512 holds 4 GHz
    return top * BAND_RATIO ** (band - 16) * (1 - DAC_SPAN / 2 + DAC_SPAN * word / 1023)


LSB_HZ = band_frequency(16, 1) - band_frequency(16, 0)


def synthetic(**changes):
    """A ring of 5% band steps with no drift, and a loop near tt's, with the DAC settling at once."""
    hz = np.array([[band_frequency(band, word) for word in WORDS] for band in BANDS])
    ilsb = 0.12e-6
    measured = {
        "corner": "tt", "temp_c": 25.0, "vdd": 0.7,
        "icp_up_a": 42e-6, "icp_down_a": 42e-6, "icp_boost_up_a": 126e-6, "icp_boost_down_a": 126e-6,
        "r_ohm": 7e3, "cripple_f": 0.76e-12, "gm_s": 0.55e-3,
        "ilsb_a": ilsb,
        "kvco_hz_per_a": {2.5e9: LSB_HZ / ilsb, 4.0e9: LSB_HZ / ilsb},
        "band_map": {"temps_c": [-40.0, 125.0], "bands": BANDS, "words": WORDS, "hz": np.array([hz, hz])},
        "dac_step": {"delay_s": 0.0, "tau_s": 0.0},
        "band_switch": {"delay_s": 0.0, "tau_s": 0.0},
    }
    measured.update(changes)
    return measured


def linear_rms(measured, sigma, low, high):
    """Rms of the sampled loop's error when every decision is a white +-1 and the sampler gain is Kbb(sigma)."""
    params = bench.placed(measured, sigma)
    frequency = np.logspace(3, math.log10(0.4999 / T), 4001)
    gain_tf, integral_tf = loop.loop_gain(params, 16), loop.integral_gain(params, 16)
    gain = noise.loop_response(gain_tf.num[0][0], gain_tf.den[0][0], frequency, T)
    integral = noise.loop_response(integral_tf.num[0][0], integral_tf.den[0][0], frequency, T)
    per_decision = integral / loop.sampler_gain(sigma)
    psd = np.abs(per_decision / (1 + gain)) ** 2 * noise.sampled_white(frequency, 1.0, T)
    return noise.rms(frequency, psd, low, high)


# KNOWN ANSWERS

def test_continuous_dac_matches_the_sampled_loop():
    # The error stays well below the dither, so each decision is a white +-1 and the sampler acts on the
    # error with Kbb. The sampled loop then gives the error's spectrum.
    measured, sigma = synthetic(), 2e-12
    at_sampler, at_output = quantisation.shares(measured, sigma, CODE, dac="continuous")
    assert at_output == pytest.approx(linear_rms(measured, sigma, 10e3, 100e6), rel=0.05)
    assert at_sampler == pytest.approx(linear_rms(measured, sigma, 10e3, 0.4999 / T), rel=0.05)


def test_integer_dac_adds_its_limit_cycle_halfway_between_words():
    measured, sigma = synthetic(), 2e-12
    continuous = quantisation.shares(measured, sigma, CODE, dac="continuous")[1]
    on_word = quantisation.shares(measured, sigma, CODE, fraction=0.0)[1]
    quarter = quantisation.shares(measured, sigma, CODE, fraction=0.25)[1]
    halfway = quantisation.shares(measured, sigma, CODE)[1]
    assert on_word == pytest.approx(continuous, rel=0.1)
    assert on_word < quarter < halfway
    assert halfway > 2 * continuous


def test_locked_loop_holds_its_mean_error_at_zero_with_a_balanced_pump():
    errors = quantisation.locked_errors(synthetic(), 2e-12, CODE, cycles=1 << 16)
    assert abs(np.mean(errors)) < 0.05e-12
    assert np.max(np.abs(errors)) < 10e-12


def test_seed_repeats_and_changes_the_dither():
    measured = synthetic()
    first = quantisation.locked_errors(measured, 2e-12, CODE, cycles=4096)
    again = quantisation.locked_errors(measured, 2e-12, CODE, cycles=4096)
    other = quantisation.locked_errors(measured, 2e-12, CODE, cycles=4096, seed=2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# GARBLED INPUT

@pytest.mark.parametrize("arguments", [
    {"dither_s": math.nan},
    {"dither_s": 0.0},
    {"dither_s": -1e-12},
    {"code": (0, 5)},
    {"dac": "ideal"},
    {"fraction": 1.0},
    {"fraction": -0.1},
    {"n": 17},
    {"cycles": 0},
    {"settle": -1},
])
def test_bad_arguments_fail(arguments):
    call = {"measured": synthetic(), "dither_s": 2e-12, "code": CODE, "cycles": 64, **arguments}
    with pytest.raises(ValueError):
        quantisation.locked_errors(**call)


def test_a_record_too_short_for_the_band_fails():
    with pytest.raises(ValueError):
        quantisation.shares(synthetic(), 2e-12, CODE, cycles=(1 << 16) - 1)


@pytest.mark.parametrize("changes", [
    {"gm_s": math.nan},
    {"band_map": {"temps_c": [-40.0, 125.0], "bands": BANDS, "words": WORDS, "hz": np.zeros((2, 3, 2))}},
    {"dac_step": {"delay_s": 5e-9, "tau_s": 0.0}},
])
def test_garbled_measured_set_fails(changes):
    with pytest.raises(ValueError):
        quantisation.locked_errors(synthetic(**changes), 2e-12, CODE, cycles=64)


def test_missing_key_fails():
    measured = synthetic()
    del measured["ilsb_a"]
    with pytest.raises(KeyError):
        quantisation.locked_errors(measured, 2e-12, CODE, cycles=64)


# SIGMA ITERATION

def sources(flat_s=2e-12):
    """A white ring-like source and the reference, as the bench's noise_sources() gives them."""
    frequency = np.logspace(3, math.log10(124e6), 200)
    white = flat_s ** 2 * 2 * T * (2e6 / frequency) ** 2
    return {"frequency": frequency,
            "psd": {"ring": ("oscillator", white),
                    "reference": ("edge", noise.sampled_white(frequency, bench.REFERENCE_JITTER_S, T))}}


def test_sigma_settles_on_the_sum_of_linear_and_cycle_loop_errors():
    calls = []

    def cycle_loop(measured, dither, code):
        calls.append(dither)
        return 1.0e-12, 0.9e-12

    sigma, params, shares, total, linear = bench.estimate(synthetic(), sources(), cycle_loop=cycle_loop)
    assert 1 < len(calls) <= bench.SIGMA_PASSES
    assert calls[-1] == linear
    assert sigma == pytest.approx(math.hypot(linear, 1.0e-12))
    assert params["sigma_s"] == pytest.approx(sigma, rel=bench.SIGMA_TOLERANCE)
    assert shares["quantisation"] == 0.9e-12
    assert shares["reference"] > 0
    assert total == pytest.approx(math.sqrt(sum(share ** 2 for share in shares.values())))


def test_sigma_that_never_settles_fails():
    growth = [1e-12]

    def cycle_loop(measured, dither, code):
        growth[0] *= 3
        return growth[0], growth[0]

    with pytest.raises(ValueError, match="does not settle"):
        bench.estimate(synthetic(), sources(), cycle_loop=cycle_loop)


def test_sigma_with_the_cycle_loop_is_its_own_fixed_point():
    measured = synthetic()
    sigma, params, shares, total, linear = bench.estimate(measured, sources())
    at_sampler, at_output = quantisation.shares(measured, linear, (params["ki_mantissa"], params["ki_exponent"]))
    assert sigma == pytest.approx(math.hypot(linear, at_sampler), rel=1e-12)
    assert shares["quantisation"] == pytest.approx(at_output, rel=1e-12)
    assert shares["quantisation"] > 0.2e-12


def test_reference_reaches_the_output_inside_the_loop_and_the_sampler_outside_it():
    params = bench.placed(synthetic(), 2e-12)
    frequency = np.array([10e3, 100e6])
    flat = np.ones(2)
    output, error = bench.jitter(params, {"frequency": frequency, "psd": {"reference": ("edge", flat)}})
    assert output["reference"][0] == pytest.approx(1, rel=1e-3)
    assert error["reference"][0] < 1e-3
    assert output["reference"][1] < 0.1
    assert error["reference"][1] == pytest.approx(1, rel=0.1)
