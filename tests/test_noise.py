import math

import numpy as np
import pytest

from hopvine import noise

PERIOD = 4e-9


# INTEGRATION

def test_flat_spectrum_integrates_to_height_times_width():
    freq = np.logspace(3, 8, 11)
    assert noise.integrate(freq, np.full(11, 2e-30), 1e4, 1e7) == pytest.approx(2e-30 * (1e7 - 1e4), rel=1e-6)


def test_power_law_is_integrated_exactly_between_points():
    freq = np.logspace(3, 8, 6)
    psd = 1e-20 / freq ** 2
    assert noise.integrate(freq, psd, 1e4, 1e8) == pytest.approx(1e-20 * (1e-4 - 1e-8), rel=1e-3)
    assert noise.rms(freq, psd, 1e4, 1e8) == pytest.approx(math.sqrt(1e-20 * (1e-4 - 1e-8)), rel=1e-3)


@pytest.mark.parametrize("low, high", [(1e2, 1e6), (1e4, 1e9), (1e6, 1e4), (0, 1e6)])
def test_limits_outside_the_spectrum_or_reversed_fail(low, high):
    freq = np.logspace(3, 8, 6)
    with pytest.raises(ValueError):
        noise.integrate(freq, np.ones(6), low, high)


@pytest.mark.parametrize("freq, psd", [
    ([1e3, 1e4], [1.0]),
    ([1e3, 1e4], [1.0, math.nan]),
    ([1e3, 1e4], [1.0, -1.0]),
    ([1e4, 1e3], [1.0, 1.0]),
    ([0.0, 1e3], [1.0, 1.0]),
    ([1e3], [1.0]),
])
def test_garbled_spectrum_fails(freq, psd):
    with pytest.raises(ValueError):
        noise.integrate(freq, psd, 1e3, 1e4)


# SOURCES

def test_free_running_ring_turns_current_into_edge_time():
    freq = np.array([1e5, 1e6])
    psd = noise.free_running(freq, np.full(2, 1e-22), 5e15, 4e9)
    assert psd == pytest.approx((5e15 / 4e9) ** 2 * 1e-22 / (2 * math.pi * freq) ** 2)
    assert psd[0] / psd[1] == pytest.approx(100)


def test_ring_white_noise_uses_rms_and_flicker_uses_mean():
    freq = np.array([1e5, 1e6])
    white = noise.ring_device(freq, np.full(2, 1e-22), np.zeros(2), 2e11, 0.0, 8)
    assert white == pytest.approx(8 * 1e-22 * 4e22 / (2 * math.pi * freq) ** 2)
    flicker = noise.ring_device(freq, np.zeros(2), np.full(2, 1e-22), 2e11, 1e11, 8)
    assert flicker == pytest.approx(8 * 1e-22 * 1e22 / (2 * math.pi * freq) ** 2)
    with pytest.raises(ValueError):
        noise.ring_device(freq, np.zeros(2), np.zeros(2), 1e11, 2e11, 8)


def test_sampled_white_holds_the_variance_below_nyquist():
    freq = np.linspace(1e3, 125e6, 1001)
    psd = noise.sampled_white(freq, 1e-12, PERIOD)
    assert np.trapezoid(psd, freq) == pytest.approx(1e-24, rel=1e-4)
    with pytest.raises(ValueError):
        noise.sampled_white(np.array([200e6]), 1e-12, PERIOD)
    with pytest.raises(ValueError):
        noise.sampled_white(freq, -1e-12, PERIOD)


def test_pump_noise_is_referred_through_its_on_time_and_current():
    freq = np.array([1e5, 1e6])
    psd = noise.pump_input(freq, np.full(2, 4e-24), 100e-12, 50e-6, PERIOD)
    variance = 4e-24 * 100e-12 / 2 / 50e-6 ** 2
    assert psd == pytest.approx(np.full(2, 2 * PERIOD * variance))
    with pytest.raises(ValueError):
        noise.pump_input(freq, np.full(2, 4e-24), 5e-9, 50e-6, PERIOD)
    with pytest.raises(ValueError):
        noise.pump_input(freq, np.full(2, 4e-24), 100e-12, 0.0, PERIOD)


def test_gate_jitter_is_noise_over_slew():
    assert noise.gate_jitter(1e-3, 5e10) == pytest.approx(2e-14)
    with pytest.raises(ValueError):
        noise.gate_jitter(-1e-3, 5e10)
    with pytest.raises(ValueError):
        noise.gate_jitter(1e-3, 0.0)


# LOOP SHAPING

def test_integrating_loop_reads_as_k_over_jwt_at_low_frequency():
    gain = noise.loop_response([0.01], [1, -1], np.array([1e4]), PERIOD)
    assert gain[0] == pytest.approx(0.01 / (2j * math.pi * 1e4 * PERIOD), rel=1e-3)
    with pytest.raises(ValueError):
        noise.loop_response([0.01], [1, -1], np.array([200e6]), PERIOD)


def test_input_noise_passes_and_oscillator_noise_is_suppressed_inside_the_loop():
    gain = np.array([100.0 + 0j, 0.01 + 0j])
    inside, outside = noise.shaped(gain, input_psd=np.ones(2)), noise.shaped(gain, oscillator_psd=np.ones(2))
    assert inside == pytest.approx([(100 / 101) ** 2, (0.01 / 1.01) ** 2])
    assert outside == pytest.approx([(1 / 101) ** 2, (1 / 1.01) ** 2])


# TIME-DOMAIN MEASUREMENTS

def train(period, count, shifts):
    """Edges of a clock with a shift added from the given edge index on."""
    edges = period * np.arange(count) + 1e-9
    for index, shift in shifts:
        edges[index:] += shift
    return edges


def test_kick_shifts_recover_size_and_sign_in_both_orders():
    period = 250e-12
    edges = train(period, 40, [(10, 0.3e-12), (20, -0.7e-12)])
    kicks = [edges[10] - 0.5 * period, edges[20] - 0.5 * period]
    shifts, found = noise.kick_shifts(edges, kicks)
    assert found == pytest.approx(period)
    assert shifts == pytest.approx([0.3e-12, -0.7e-12], abs=1e-15)

    edges = train(period, 40, [(10, -0.7e-12), (20, 0.3e-12)])
    shifts, _ = noise.kick_shifts(edges, kicks)
    assert shifts == pytest.approx([-0.7e-12, 0.3e-12], abs=1e-15)


def test_kick_without_edges_around_it_fails():
    edges = train(250e-12, 10, [])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, [edges[0]])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, [])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges[::-1], [edges[5]])


def stepped(f_before, f_after, switch, delay, tau, count=30):
    """Edges of a clock whose frequency moves exponentially from f_before to f_after."""
    time = np.linspace(0, count / min(f_before, f_after), 400001)
    elapsed = np.clip(time - switch - delay, 0, None)
    frequency = f_before + (f_after - f_before) * (1 - np.exp(-elapsed / tau)) * (time > switch + delay)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


@pytest.mark.parametrize("f_before, f_after", [(3.8e9, 4.0e9), (4.0e9, 3.8e9)])
def test_step_moment_finds_delay_plus_time_constant(f_before, f_after):
    switch = 3.3e-9
    edges = stepped(f_before, f_after, switch, 20e-12, 40e-12)
    delay, tau, low, high = noise.step_moment(edges, switch)
    assert delay + tau == pytest.approx(60e-12, abs=1.5e-12)
    assert tau == pytest.approx(40e-12, abs=15e-12)
    assert (low, high) == pytest.approx((f_before, f_after), rel=1e-4)


def test_step_moment_without_a_step_fails():
    edges = train(250e-12, 30, [])
    with pytest.raises(ValueError):
        noise.step_moment(edges, 3e-9)


# SAMPLED RECORDS

RATE = 250e6


def test_sine_reads_its_rms_inside_the_band_and_nothing_outside():
    time = np.arange(1 << 18) / RATE
    amplitude = 3e-12
    record = 5e-12 + amplitude * np.sin(2 * math.pi * 1.37e6 * time + 0.4)
    assert noise.sampled_rms(record, RATE, 10e3, 100e6) == pytest.approx(amplitude / math.sqrt(2), rel=0.01)
    assert noise.sampled_rms(record, RATE, 10e3, 1e6) < 0.01 * amplitude
    assert noise.sampled_rms(record, RATE, 2e6, 100e6) < 0.01 * amplitude


def test_two_sines_in_either_band_are_kept_apart():
    time = np.arange(1 << 17) / RATE
    record = 1e-12 * np.sin(2 * math.pi * 50e3 * time) + 4e-12 * np.sin(2 * math.pi * 20e6 * time)
    assert noise.sampled_rms(record, RATE, 10e3, 1e6) == pytest.approx(1e-12 / math.sqrt(2), rel=0.02)
    assert noise.sampled_rms(record, RATE, 1e6, 100e6) == pytest.approx(4e-12 / math.sqrt(2), rel=0.01)


def test_white_record_spreads_its_variance_evenly_up_to_half_the_rate():
    record = np.random.default_rng(5).standard_normal(1 << 18) * 2e-12
    assert noise.sampled_rms(record, RATE, 10e3, RATE / 2) == pytest.approx(2e-12, rel=0.02)
    assert noise.sampled_rms(record, RATE, 10e3, RATE / 8) == pytest.approx(2e-12 / 2, rel=0.02)


@pytest.mark.parametrize("record, low, high", [
    ([], 10e3, 100e6),
    (np.full(1 << 16, math.nan), 10e3, 100e6),
    (np.append(np.zeros((1 << 16) - 1), math.inf), 10e3, 100e6),
    (np.zeros((2, 1 << 16)), 10e3, 100e6),
    (np.zeros(1 << 15), 10e3, 100e6),
    (np.zeros(1 << 16), 100e6, 10e3),
    (np.zeros(1 << 16), 10e3, 200e6),
    (np.zeros(1 << 16), 5e3, 100e6),
    (np.zeros(1 << 16), 0.0, 100e6),
    (np.zeros(1 << 16), math.nan, 100e6),
])
def test_garbled_record_or_band_fails(record, low, high):
    with pytest.raises(ValueError):
        noise.sampled_rms(record, RATE, low, high)


def test_bad_rate_or_segment_fails():
    record = np.zeros(1 << 16)
    for rate in (0.0, -RATE, math.nan):
        with pytest.raises(ValueError):
            noise.sampled_rms(record, rate, 10e3, 100e6)
    for segment in (8, 1.5, True):
        with pytest.raises(ValueError):
            noise.sampled_rms(record, RATE, 10e3, 100e6, segment=segment)


# RAW FILES

RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise_n.x1.n1\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-11
\t3.0e-07

 1\t1.0e+04
\t4.0e-11
\t5.0e-07
"""


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    table = noise.read_raw(path)
    assert table["frequency"] == pytest.approx([1e3, 1e4])
    assert table["onoise_n.x1.n1"] == pytest.approx([3e-7, 5e-7])


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("5.0e-07", "five"),
    lambda text: text.replace("Values:", "Data:"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: "",
])
def test_garbled_raw_file_fails(tmp_path, garble):
    path = tmp_path / "noise.raw"
    path.write_text(garble(RAW))
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "absent.raw")
