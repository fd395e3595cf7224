import math

import numpy as np
import pytest

from hopvine.measure import (bus_values, charge_at_lock, correction_sign, count_error, crossings, level_shift,
                             lock_point, peak_error, phase_errors, phase_spacing, read_wrdata, seed_spread, spur_dbc,
                             window_charges)

PS = 1e-12
VDD = 0.7
REF_PERIOD = 4e-9
RING_PERIOD = 250 * PS
DELAY = 12.5 * PS


# SYNTHETIC WAVEFORMS

def simulator_times(stop, rng, extra=()):
    steps = rng.uniform(0.4 * PS, 1.6 * PS, size=int(stop / (0.4 * PS)) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.concatenate([time[time < stop], [stop], np.asarray(extra, dtype=float)])
    time = np.unique(time[(time >= 0) & (time <= stop)])
    return time


def trapezoid(rises, falls, stop, rng, rise_time=15 * PS):
    """Clock with 50% points at the given rise and fall times, sampled on an uneven grid."""
    rises, falls = np.asarray(rises), np.asarray(falls)
    half = rise_time / 2
    corners = np.concatenate([rises - half, rises + half, falls - half, falls + half])
    levels = np.concatenate([np.zeros_like(rises), np.full_like(rises, VDD),
                             np.full_like(falls, VDD), np.zeros_like(falls)])
    order = np.argsort(corners)
    time = simulator_times(stop, rng, extra=corners)
    return time, np.interp(time, corners[order], levels[order])


def clock(period, high, delay, stop, rng, shift=lambda t: 0.0 * t):
    starts = np.arange(-2, stop / period + 2) * period + delay
    rises = starts + shift(starts)
    falls = starts + high + shift(starts + high)
    time, voltage = trapezoid(rises, falls, stop, rng)
    return time, voltage, rises, falls


def within(edges, stop, margin=10 * PS):
    return edges[(edges > margin) & (edges < stop - margin)]


@pytest.fixture
def rng():
    return np.random.default_rng(7)


# CROSSINGS

def test_crossings_rising_and_falling_of_delayed_clock(rng):
    stop = 10.1e-9
    time, voltage, rises, falls = clock(RING_PERIOD, 0.4 * RING_PERIOD, DELAY, stop, rng)

    rising = crossings(time, voltage, VDD / 2, +1)
    falling = crossings(time, voltage, VDD / 2, -1)

    assert rising.size == within(rises, stop).size
    assert np.max(np.abs(rising - within(rises, stop))) < 0.1 * PS
    assert rising[0] == pytest.approx(DELAY, abs=0.1 * PS)
    assert falling.size == within(falls, stop).size
    assert np.max(np.abs(falling - within(falls, stop))) < 0.1 * PS
    assert falling[0] == pytest.approx(DELAY + 100 * PS, abs=0.1 * PS)


def test_crossings_of_sine_on_uneven_steps(rng):
    frequency = 4e9
    time = simulator_times(5e-9, rng)
    voltage = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency * (time - DELAY))

    rising = crossings(time, voltage, VDD / 2, 1)
    falling = crossings(time, voltage, VDD / 2, -1)

    expected = DELAY + np.arange(rising.size) / frequency
    assert np.max(np.abs(rising - expected)) < 0.1 * PS
    assert falling[0] == pytest.approx(DELAY + 0.5 / frequency, abs=0.1 * PS)


def test_crossings_at_a_sample_on_the_level():
    time = np.array([0, 1, 2, 3, 4]) * PS
    voltage = np.array([0.0, VDD / 2, VDD, VDD / 2, 0.0])
    assert crossings(time, voltage, VDD / 2, 1) == pytest.approx([1 * PS])
    assert crossings(time, voltage, VDD / 2, -1) == pytest.approx([3 * PS])


@pytest.mark.parametrize("time, voltage, level, direction", [
    (None, [0, 1], 0.5, 1),
    ([], [], 0.5, 1),
    ([0.0], [0.0], 0.5, 1),
    ([0, 1, 2], [0, 1], 0.5, 1),
    ([0, 2, 1], [0, 1, 0], 0.5, 1),
    ([0, 1, 2], [0, float("nan"), 1], 0.5, 1),
    ([0, 1, 2], ["0", "x", "1"], 0.5, 1),
    ([0, 1, 2], [0, 1, 0], 2.0, 1),
    ([0, 1, 2], [0, 1, 1], 0.5, -1),
    ([0, 1, 2], [0, 1, 0], 0.5, 0),
    ([0, 1, 2], [0, 1, 0], float("nan"), 1),
    ([1, 1, 1], [0, 1, 0], 0.5, 1),
])
def test_crossings_rejects_bad_input(time, voltage, level, direction):
    with pytest.raises(ValueError):
        crossings(time, voltage, level, direction)


# WRDATA FILES

def wrdata_text(time, columns, single_scale, names=None):
    """Text as ngspice 45 writes it with wrdata, one field of '% .8e ' a value."""
    lines = []
    if names is not None:
        heads = ["time"] + list(names) if single_scale else [word for name in names for word in ("time", name)]
        lines.append(" " + "".join(f"{head:<16s}" for head in heads))
    for row in range(len(time)):
        values = [time[row]] + [column[row] for column in columns] if single_scale else \
            [value for column in columns for value in (time[row], column[row])]
        lines.append("".join(f"{value: .8e} " for value in values))
    return "\n".join(lines) + "\n"


TIME = np.array([0.0, 5e-14, 1e-13, 2e-13, 4.325e-10])
VA = np.array([0.0, 0.0, 0.0175, 0.35, 0.7])
VB = np.array([0.0, 0.0, -1.25e-3, 0.1, 0.62425316])


@pytest.mark.parametrize("single_scale", [False, True])
@pytest.mark.parametrize("with_names", [False, True])
def test_read_wrdata_layouts(tmp_path, single_scale, with_names):
    path = tmp_path / "out.txt"
    path.write_text(wrdata_text(TIME, [VA, VB], single_scale, ["v(a)", "v(b)"] if with_names else None))

    data = read_wrdata(path, ["v(a)", "v(b)"])

    assert list(data) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(data["time"], TIME)
    assert np.array_equal(data["v(a)"], VA)
    assert np.array_equal(data["v(b)"], VB)


def test_read_wrdata_keeps_vector_order(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(wrdata_text(TIME, [VB, VA], False))
    data = read_wrdata(path, ["v(b)", "v(a)"])
    assert np.array_equal(data["v(b)"], VB)
    assert np.array_equal(data["v(a)"], VA)


def garble(text, row, replacement):
    lines = text.split("\n")
    lines[row] = replacement(lines[row])
    return "\n".join(lines)


GOOD = wrdata_text(TIME, [VA, VB], False)


@pytest.mark.parametrize("text, names", [
    ("", ["v(a)", "v(b)"]),
    ("\n\n", ["v(a)", "v(b)"]),
    (garble(GOOD, 2, lambda line: line.replace("e-13", "e-1x", 1)), ["v(a)", "v(b)"]),
    (garble(GOOD, 2, lambda line: line.rsplit(None, 1)[0]), ["v(a)", "v(b)"]),
    (garble(GOOD, 3, lambda line: line + " 1.0"), ["v(a)", "v(b)"]),
    (garble(GOOD, 1, lambda line: line.replace("0.00000000e+00", "nan", 2)), ["v(a)", "v(b)"]),
    (garble(GOOD, 3, lambda line: " 9.0e-14 " + line.split(None, 1)[1]), ["v(a)", "v(b)"]),
    (garble(GOOD, 3, lambda line: " ".join(line.split()[:2] + ["3.0e-13"] + line.split()[3:])), ["v(a)", "v(b)"]),
    (GOOD.split("\n", 1)[0] + "\n", ["v(a)", "v(b)"]),
    (GOOD, ["v(a)", "v(b)", "v(c)"]),
    (GOOD, ["v(a)"]),
    (GOOD, []),
    (GOOD, "v(a)"),
    (GOOD, ["v(a)", "v(a)"]),
    (wrdata_text(TIME, [VA, VB], True, ["v(a)", "v(b)"]), ["v(b)", "v(a)"]),
    (wrdata_text(TIME, [VA, VB], True, ["v(a)", "v(b)"]).split("\n", 1)[0] + "\n", ["v(a)", "v(b)"]),
])
def test_read_wrdata_rejects_garbled_file(tmp_path, text, names):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, names)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(ValueError):
        read_wrdata(None, ["v(a)"])


# PHASE ERRORS

def reference_and_divided(rng, stop=80e-9, delay=DELAY):
    ref_time, ref_voltage, _, _ = clock(REF_PERIOD, 0.5 * REF_PERIOD, 1e-9, stop, rng)
    div_time, div_voltage, _, _ = clock(REF_PERIOD, 0.45 * REF_PERIOD, 1e-9 + delay, stop, rng)
    return crossings(ref_time, ref_voltage, VDD / 2, 1), crossings(div_time, div_voltage, VDD / 2, 1)


def test_phase_error_of_lagging_divider(rng):
    ref, div = reference_and_divided(rng)

    errors = phase_errors(ref, div, REF_PERIOD)

    assert errors.size == ref.size == 20
    assert np.max(np.abs(errors - DELAY)) < 0.1 * PS


def test_phase_error_sign_follows_the_leading_clock(rng):
    ref, div = reference_and_divided(rng)
    errors = phase_errors(div, ref, REF_PERIOD)
    assert np.max(np.abs(errors + DELAY)) < 0.1 * PS

    ref, div = reference_and_divided(rng, delay=-DELAY)
    errors = phase_errors(ref, div, REF_PERIOD)
    assert np.max(np.abs(errors + DELAY)) < 0.1 * PS


def test_phase_error_follows_each_edge():
    ref = np.arange(10) * REF_PERIOD
    offsets = np.array([3, -7, 0, 12.5, -12.5, 40, 1, 2, 3, 4]) * PS
    errors = phase_errors(ref, ref + offsets, REF_PERIOD)
    assert errors == pytest.approx(offsets, abs=1e-3 * PS)


def test_phase_error_drops_unpaired_edges_at_the_ends():
    ref = np.arange(12) * REF_PERIOD
    div = ref[2:9] + DELAY
    errors = phase_errors(ref, div, REF_PERIOD)
    assert errors.size == 7
    assert errors == pytest.approx(np.full(7, DELAY), abs=1e-3 * PS)

    errors = phase_errors(ref[3:6], ref + DELAY, REF_PERIOD)
    assert errors.size == 3


@pytest.mark.parametrize("ref, div, period", [
    (np.arange(10) * REF_PERIOD, np.delete(np.arange(10) * REF_PERIOD + DELAY, 4), REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.sort(np.append(np.arange(10) * REF_PERIOD + DELAY, 4.5 * REF_PERIOD)), REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(20) * REF_PERIOD / 2 + DELAY, REF_PERIOD),
    (np.delete(np.arange(10) * REF_PERIOD, 5), np.arange(10) * REF_PERIOD, REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, REF_PERIOD / 2),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, REF_PERIOD * 1e9),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, 0.0),
    (np.arange(10) * REF_PERIOD, [], REF_PERIOD),
    (None, np.arange(10) * REF_PERIOD, REF_PERIOD),
    (np.arange(10)[::-1] * REF_PERIOD, np.arange(10) * REF_PERIOD, REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.where(np.arange(10) == 3, np.nan, np.arange(10) * REF_PERIOD), REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD + 100 * REF_PERIOD, REF_PERIOD),
])
def test_phase_error_rejects_bad_records(ref, div, period):
    with pytest.raises(ValueError):
        phase_errors(ref, div, period)


# PEAK ERROR

def test_peak_error_picks_largest_magnitude_in_both_orders():
    assert peak_error([3 * PS, -7 * PS], 2) == pytest.approx(7 * PS)
    assert peak_error([-7 * PS, 3 * PS], 2) == pytest.approx(7 * PS)
    assert peak_error([5 * PS, 9 * PS], 2) == pytest.approx(9 * PS)
    assert peak_error([9 * PS, 5 * PS], 2) == pytest.approx(9 * PS)


def test_peak_error_looks_only_at_the_last_entries():
    errors = [-40 * PS, 2 * PS, -3 * PS, 1 * PS]
    assert peak_error(errors, 3) == pytest.approx(3 * PS)
    assert peak_error(errors, 1) == pytest.approx(1 * PS)
    assert peak_error(errors, 4) == pytest.approx(40 * PS)


@pytest.mark.parametrize("errors, last", [
    ([1.0, 2.0], 3),
    ([1.0, 2.0], 0),
    ([1.0, 2.0], 1.5),
    ([1.0, 2.0], True),
    ([], 1),
    (None, 1),
    ([1.0, float("nan")], 2),
    ([1.0, "x"], 1),
])
def test_peak_error_rejects_bad_input(errors, last):
    with pytest.raises(ValueError):
        peak_error(errors, last)


# CYCLE COUNT

def test_count_error_is_zero_for_a_locked_divider(rng):
    ref, div = reference_and_divided(rng)
    assert count_error(ref, div, ref[2], ref[12]) == 0
    ref, div = reference_and_divided(rng, delay=-DELAY)
    assert count_error(ref, div, ref[2], ref[12]) == 0


def test_count_error_sign_and_size():
    ref = np.arange(30) * REF_PERIOD
    fast = np.arange(32) * REF_PERIOD * 20 / 21
    assert count_error(ref, fast, 0.0, 20 * REF_PERIOD) == 1
    assert count_error(fast, ref, 0.0, 20 * 20 / 21 * REF_PERIOD + PS) == -1

    div = ref + DELAY
    assert count_error(ref, np.delete(div, [7, 8]), ref[5], ref[15]) == -2
    assert count_error(ref, np.sort(np.append(div, 9.5 * REF_PERIOD)), ref[5], ref[15]) == 1
    assert count_error(ref, np.delete(div, 20), ref[5], ref[15]) == 0


def test_count_error_closes_after_the_last_reference_edge_where_the_record_runs_on():
    ref = np.arange(10) * REF_PERIOD
    div = ref + DELAY
    start, stop, recorded = -REF_PERIOD / 2, ref[-1] + REF_PERIOD / 2, ref[-1] + 0.55 * REF_PERIOD
    assert count_error(ref, div, start + REF_PERIOD, stop, recorded=recorded) == 0
    assert count_error(ref, np.append(div, ref[-1] + 0.4 * REF_PERIOD), REF_PERIOD / 2, stop, recorded=recorded) == 1
    assert count_error(ref, div[:-1], REF_PERIOD / 2, stop, recorded=recorded) == -1

    # Without the record's end the window runs past the last reference edge
    with pytest.raises(ValueError):
        count_error(ref, div, REF_PERIOD / 2, stop)


@pytest.mark.parametrize("recorded", [9.2 * REF_PERIOD, 9.0 * REF_PERIOD - PS, float("nan"), "late"])
def test_count_error_rejects_a_record_that_ends_too_soon(recorded):
    ref = np.arange(10) * REF_PERIOD
    div = ref + 2 * DELAY
    with pytest.raises(ValueError):
        count_error(ref, div, REF_PERIOD / 2, 9.5 * REF_PERIOD, recorded=recorded)


@pytest.mark.parametrize("ref, div, start, stop", [
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, 5 * REF_PERIOD, 5 * REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, 6 * REF_PERIOD, 2 * REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, -REF_PERIOD, 5 * REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, 0.0, 12 * REF_PERIOD),
    (np.arange(10) * REF_PERIOD, [], 0.0, 5 * REF_PERIOD),
    (None, np.arange(10) * REF_PERIOD, 0.0, 5 * REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, float("nan"), 5 * REF_PERIOD),
    (np.arange(10) * REF_PERIOD, np.arange(10)[::-1] * REF_PERIOD, 0.0, 5 * REF_PERIOD),
])
def test_count_error_rejects_bad_input(ref, div, start, stop):
    with pytest.raises(ValueError):
        count_error(ref, div, start, stop)


# CORRECTION SIGN

def step_record(step, response, baseline=2 * PS, cycles=25, step_cycle=5):
    after = np.arange(cycles - step_cycle)
    return np.concatenate([np.full(step_cycle, baseline), baseline - step * response(after)])


def settling(k):
    return np.exp(-k / 4.0)


def ringing(k):
    return np.exp(-k / 5.0) * np.cos(0.5 * k)


def diverging(k):
    return np.exp(k / 8.0)


def dead(k):
    return np.ones_like(k, dtype=float)


@pytest.mark.parametrize("step", [30 * PS, -30 * PS])
@pytest.mark.parametrize("response, expected", [(settling, 1), (ringing, 1), (diverging, 0), (dead, 0)])
def test_correction_sign(step, response, expected):
    assert correction_sign(step_record(step, response), 5, step) == expected


def test_correction_sign_rejects_overcorrection_far_past_baseline():
    errors = step_record(30 * PS, lambda k: np.where(k == 0, 1.0, -3.0))
    assert correction_sign(errors, 5, 30 * PS) == 0


@pytest.mark.parametrize("errors, step_cycle, step", [
    (step_record(30 * PS, settling), 5, -30 * PS),
    (step_record(30 * PS, settling), 4, 30 * PS),
    (step_record(30 * PS, settling), 6, 30 * PS),
    (step_record(30 * PS, settling), 0, 30 * PS),
    (step_record(30 * PS, settling), 5, 0.0),
    (step_record(30 * PS, settling, cycles=9), 5, 30 * PS),
    (step_record(30 * PS, settling), 5.0, 30 * PS),
    (None, 5, 30 * PS),
    (np.where(np.arange(25) == 10, np.nan, step_record(30 * PS, settling)), 5, 30 * PS),
])
def test_correction_sign_rejects_bad_input(errors, step_cycle, step):
    with pytest.raises(ValueError):
        correction_sign(errors, step_cycle, step)


# SPUR

def tones(rng, carrier, offset, lower_dbc, upper_dbc, stop=100e-9):
    time = simulator_times(stop, rng)
    lower, upper = 10 ** (lower_dbc / 20), 10 ** (upper_dbc / 20)
    voltage = VDD / 2 + 0.3 * (np.cos(2 * np.pi * carrier * time)
                               + lower * np.cos(2 * np.pi * (carrier - offset) * time + 1.0)
                               + upper * np.cos(2 * np.pi * (carrier + offset) * time + 2.0))
    return time, voltage


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-40, -52), (-52, -40)])
def test_spur_reports_the_stronger_sideband(rng, lower_dbc, upper_dbc):
    time, voltage = tones(rng, 4e9, 250e6, lower_dbc, upper_dbc)
    assert spur_dbc(time, voltage, 4e9, 250e6) == pytest.approx(-40.0, abs=0.1)


def test_spur_with_carrier_between_bins(rng):
    time, voltage = tones(rng, 3.93e9, 250e6, -45, -38, stop=37.3e-9)
    assert spur_dbc(time, voltage, 3.93e9, 250e6) == pytest.approx(-38.0, abs=0.1)


def test_spur_of_phase_modulated_clock(rng):
    carrier, offset = 4e9, 250e6
    beta = 0.02
    shift = beta / (2 * np.pi * carrier)
    time, voltage, _, _ = clock(1 / carrier, 0.5 / carrier, 0.0, 100e-9, rng,
                                shift=lambda t: shift * np.sin(2 * np.pi * offset * t))

    # J1(beta) / J0(beta) from the leading series terms
    expected = 20 * math.log10((beta / 2 - beta ** 3 / 16) / (1 - beta ** 2 / 4))
    assert expected == pytest.approx(-40.0, abs=0.01)
    assert spur_dbc(time, voltage, carrier, offset) == pytest.approx(expected, abs=0.1)


def test_spur_of_amplitude_modulated_carrier(rng):
    carrier, offset = 4e9, 250e6
    time = simulator_times(50e-9, rng)
    voltage = 0.3 * (1 + 0.02 * np.cos(2 * np.pi * offset * time)) * np.sin(2 * np.pi * carrier * time)
    assert spur_dbc(time, voltage, carrier, offset) == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("stop, carrier, offset", [
    (7.9e-9, 4e9, 250e6),
    (100e-9, 4.3e9, 250e6),
    (100e-9, 4e9, 0.0),
    (100e-9, 4e9, 5e9),
    (100e-9, float("nan"), 250e6),
])
def test_spur_rejects_bad_request(rng, stop, carrier, offset):
    time, voltage = tones(rng, 4e9, 250e6, -40, -50, stop=stop)
    with pytest.raises(ValueError):
        spur_dbc(time, voltage, carrier, offset)


def test_spur_rejects_garbled_waveform(rng):
    time, voltage = tones(rng, 4e9, 250e6, -40, -50, stop=20e-9)
    broken = voltage.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        spur_dbc(time, broken, 4e9, 250e6)
    with pytest.raises(ValueError):
        spur_dbc(time[::-1], voltage, 4e9, 250e6)
    with pytest.raises(ValueError):
        spur_dbc(time, voltage[:-1], 4e9, 250e6)
    with pytest.raises(ValueError):
        spur_dbc(None, voltage, 4e9, 250e6)


def test_spur_with_carrier_off_its_nominal_frequency(rng):
    # The tones sit 0.3 of a bin above the nominal carrier, where an unwindowed record leaks about -40 dBc.
    time, voltage = tones(rng, 4.003e9, 250e6, -50, -56)
    assert spur_dbc(time, voltage, 4e9, 250e6) == pytest.approx(-50.0, abs=0.5)


# BUS AND CHARGE

def bus_record(words, rng):
    """Bridge outputs holding each word for one reference period, with 10 ps ramps."""
    stop = len(words) * REF_PERIOD
    time = simulator_times(stop, rng)
    lines = []
    corners = np.concatenate([[0.0], np.repeat(np.arange(1, len(words)) * REF_PERIOD, 2)
                              + np.tile([0, 10 * PS], len(words) - 1)])
    for index in range(10):
        levels = np.array([VDD * ((word >> index) & 1) for word in words], dtype=float)
        steps = np.column_stack([levels[:-1], levels[1:]]).ravel()
        lines.append(np.interp(time, corners, np.concatenate([[levels[0]], steps])))
    return time, lines


def test_bus_values_known_words(rng):
    words = [384, 383, 1, 1023, 512]
    time, lines = bus_record(words, rng)
    at = (np.arange(len(words)) + 0.5) * REF_PERIOD
    assert list(bus_values(time, lines, VDD / 2, at)) == words
    assert list(bus_values(time, lines[::-1], VDD / 2, at[:2])) == [6, 1018]


def test_bus_values_rejects_bad_input(rng):
    time, lines = bus_record([384, 383], rng)
    with pytest.raises(ValueError):
        bus_values(time, lines, VDD / 2, [REF_PERIOD + 5 * PS])      # on a ramp
    with pytest.raises(ValueError):
        bus_values(time, lines, VDD / 2, [3 * REF_PERIOD])           # after the record
    with pytest.raises(ValueError):
        bus_values(time, [], VDD / 2, [REF_PERIOD / 2])
    with pytest.raises(ValueError):
        bus_values(time, [lines[0][:-1]], VDD / 2, [REF_PERIOD / 2])
    with pytest.raises(ValueError):
        bus_values(time, [np.full(time.size, np.nan)], VDD / 2, [REF_PERIOD / 2])


def test_window_charges_of_pulses(rng):
    # 50 uA for 30 ps after the first edge, -50 uA for 10 ps after the second
    corners = np.array([1e-9, 1e-9 + PS, 1e-9 + 31 * PS, 1e-9 + 32 * PS, 5e-9, 5e-9 + PS, 5e-9 + 11 * PS, 5e-9 + 12 * PS])
    amplitude = np.array([0, 50e-6, 50e-6, 0, 0, -50e-6, -50e-6, 0])
    time = simulator_times(2 * REF_PERIOD, rng, extra=corners)
    current = np.interp(time, corners, amplitude)
    charges = window_charges(time, current, [0.0, REF_PERIOD], [REF_PERIOD, 2 * REF_PERIOD])
    np.testing.assert_allclose(charges, [1.55e-15, -0.55e-15], rtol=1e-9)


def test_window_charges_rejects_bad_windows(rng):
    time = simulator_times(REF_PERIOD, rng)
    current = np.zeros(time.size)
    for starts, stops in [([0.0], [2 * REF_PERIOD]), ([1e-9], [0.5e-9]), ([0.0, 1e-9], [2e-9]), ([np.nan], [1e-9])]:
        with pytest.raises(ValueError):
            window_charges(time, current, starts, stops)
    with pytest.raises(ValueError):
        window_charges(time, current[:-1], [0.0], [1e-9])


# LOCK POINT

def bisection(flip, low=-32 * PS, high=32 * PS, rounds=10):
    """Check cycles at both ends, then the rounds of a bisection on a sampler that flips at flip."""
    skews = [low, high]
    for _ in range(rounds):
        middle = (low + high) / 2
        skews.append(middle)
        if middle < flip:
            low = middle
        else:
            high = middle
    skews = np.array(skews)
    return skews, skews < flip


@pytest.mark.parametrize("flip", [-7.3 * PS, -0.04 * PS, 2.6 * PS, 19.9 * PS])
def test_lock_point_of_a_bisection(flip):
    skews, early = bisection(flip)
    assert lock_point(skews, early, 2, 0.1 * PS) == pytest.approx(flip, abs=0.05 * PS)


def test_lock_point_keeps_its_sign():
    skews, early = bisection(3 * PS)
    assert lock_point(skews, early, 2, 0.1 * PS) > 2.9 * PS
    skews, early = bisection(-3 * PS)
    assert lock_point(skews, early, 2, 0.1 * PS) < -2.9 * PS


def test_lock_point_does_not_depend_on_order():
    skews, early = bisection(1.3 * PS)
    order = np.r_[0, 1, np.arange(skews.size - 1, 1, -1)]
    assert lock_point(skews[order], early[order], 2, 0.1 * PS) == lock_point(skews, early, 2, 0.1 * PS)


def test_lock_point_rejects_swapped_decisions():
    skews, early = bisection(1.3 * PS)
    with pytest.raises(ValueError, match="check cycle 0"):
        lock_point(skews, ~early, 2, 0.1 * PS)


def test_lock_point_rejects_a_wrong_check():
    skews, early = bisection(1.3 * PS)
    early[1] = True
    with pytest.raises(ValueError, match="check cycle 1"):
        lock_point(skews, early, 2, 0.1 * PS)


def test_lock_point_rejects_a_sampler_that_never_flips():
    skews, _ = bisection(40 * PS)
    with pytest.raises(ValueError, match="check cycle 1"):
        lock_point(skews, np.ones(skews.size, dtype=bool), 2, 0.1 * PS)
    with pytest.raises(ValueError, match="check cycle 0"):
        lock_point(skews, np.zeros(skews.size, dtype=bool), 2, 0.1 * PS)


def test_lock_point_rejects_overlapping_decisions():
    skews = np.array([-30, 30, 0.0, 0.01, 0.02]) * PS
    early = np.array([True, False, True, False, True])
    with pytest.raises(ValueError, match="lies past"):
        lock_point(skews, early, 2, 0.1 * PS)


def test_lock_point_rejects_a_coarse_search():
    skews, early = bisection(1.3 * PS, rounds=6)
    with pytest.raises(ValueError, match="wider than"):
        lock_point(skews, early, 2, 0.1 * PS)


@pytest.mark.parametrize("skews, early, checks, resolution", [
    (None, [True, False, True], 2, 0.1 * PS),
    ([-30 * PS, 30 * PS, 0.0], None, 2, 0.1 * PS),
    ([-30 * PS, 30 * PS, 0.0], [1, 0, 1], 2, 0.1 * PS),
    ([-30 * PS, 30 * PS, 0.0], [True, False], 2, 0.1 * PS),
    ([-30 * PS, 30 * PS, float("nan")], [True, False, True], 2, 0.1 * PS),
    ([-30 * PS, 30 * PS], [True, False], 2, 0.1 * PS),
    ([-30 * PS, 30 * PS, 0.0], [True, False, True], 1, 0.1 * PS),
    ([-30 * PS, 30 * PS, 0.0], [True, False, True], 2, 0.0),
    ([-30 * PS, 30 * PS, 0.0], "yes", 2, 0.1 * PS),
])
def test_lock_point_rejects_bad_input(skews, early, checks, resolution):
    with pytest.raises(ValueError):
        lock_point(skews, early, checks, resolution)


# SPREAD OVER SEEDS

def test_seed_spread_known_answer():
    values = np.array([1.0, 2.0, 3.0, 4.0, 10.0]) * PS
    summary = seed_spread(values)
    assert summary["mean"] == pytest.approx(4 * PS)
    assert summary["sigma"] == pytest.approx(np.sqrt(50 / 4) * PS)
    assert summary["error"] == pytest.approx((4 + 3 * np.sqrt(12.5)) * PS)
    assert summary["worst"] == pytest.approx(10 * PS)
    assert summary["worst_index"] == 4


def test_seed_spread_takes_the_magnitude_of_a_negative_mean():
    summary = seed_spread(np.array([-1.0, -2.0, -3.0]) * PS)
    assert summary["error"] == pytest.approx((2 + 3 * 1.0) * PS)


def test_seed_spread_worst_in_both_orders():
    values = np.array([0.5, -6.0, 2.0, 5.5]) * PS
    assert seed_spread(values)["worst"] == pytest.approx(-6 * PS)
    assert seed_spread(values[::-1])["worst"] == pytest.approx(-6 * PS)
    assert seed_spread(values[::-1])["worst_index"] == 2
    assert seed_spread(-values)["worst"] == pytest.approx(6 * PS)


@pytest.mark.parametrize("values", [None, [], [1e-12], [1e-12, float("nan")], ["a", "b"], [[1e-12, 2e-12]]])
def test_seed_spread_rejects_bad_input(values):
    with pytest.raises(ValueError):
        seed_spread(values)


# LEVEL SHIFT

MV = 1e-3


def test_level_shift_known_answer():
    values = np.array([350.0, 360.0, 330.0, 340.0]) * MV
    summary = level_shift(values, 340 * MV)
    sigma = np.std([10.0, 20.0, -10.0, 0.0], ddof=1)
    assert summary["mean"] == pytest.approx(5 * MV)
    assert summary["error"] == pytest.approx((5 + 3 * sigma) * MV)
    assert summary["worst"] == pytest.approx(20 * MV)


def test_level_shift_worst_in_both_orders():
    values = np.array([300.0, 410.0, 395.0]) * MV
    assert level_shift(values, 350 * MV)["worst"] == pytest.approx(60 * MV)
    assert level_shift(values[::-1], 350 * MV)["worst"] == pytest.approx(60 * MV)
    assert level_shift(values[::-1], 350 * MV)["worst_index"] == 1
    assert level_shift(values, 390 * MV)["worst"] == pytest.approx(-90 * MV)


@pytest.mark.parametrize("values, nominal", [
    (None, 0.35), ([], 0.35), ([0.35], 0.35), ([0.35, float("nan")], 0.35), (["a", "b"], 0.35),
    ([0.3, 0.4], None), ([0.3, 0.4], "vref"), ([0.3, 0.4], float("inf")),
])
def test_level_shift_rejects_bad_input(values, nominal):
    with pytest.raises(ValueError):
        level_shift(values, nominal)


# CHARGE AT LOCK

FC = 1e-15
ICP = 43e-6


def test_charge_at_lock_known_answer():
    skews, _ = bisection(1.5 * PS)
    charges = 0.2 * FC + ICP * skews
    result = charge_at_lock(skews[2:], charges[2:], 1.5 * PS)
    assert result["charge"] == pytest.approx(0.2 * FC + ICP * 1.5 * PS, rel=1e-6)
    assert result["current"] == pytest.approx(ICP, rel=1e-6)


def test_charge_at_lock_in_both_orders():
    skews, _ = bisection(-4.0 * PS)
    charges = -0.3 * FC + ICP * skews
    forward = charge_at_lock(skews[2:], charges[2:], -4.0 * PS)
    backward = charge_at_lock(skews[:1:-1], charges[:1:-1], -4.0 * PS)
    assert forward["charge"] == pytest.approx(backward["charge"], rel=1e-9)
    assert forward["charge"] == pytest.approx(-0.3 * FC - ICP * 4.0 * PS, rel=1e-6)


def test_charge_at_lock_rejects_a_swapped_pump():
    skews, _ = bisection(1.5 * PS)
    with pytest.raises(ValueError, match="falls"):
        charge_at_lock(skews[2:], 0.2 * FC - ICP * skews[2:], 1.5 * PS)


@pytest.mark.parametrize("skews, charges, point", [
    (None, [0.0, 1 * FC, 2 * FC], 0.0),
    ([-PS, 0.0, PS], None, 0.0),
    ([-PS, 0.0, PS], [0.0, 1 * FC], 0.0),
    ([-PS, 0.0, PS], [0.0, float("nan"), 2 * FC], 0.0),
    ([-PS, 0.0, PS], ["a", "b", "c"], 0.0),
    ([-PS, PS], [0.0, 2 * FC], 0.0),
    ([PS, PS, PS], [0.0, 1 * FC, 2 * FC], PS),
    ([-PS, 0.0, PS], [0.0, 1 * FC, 2 * FC], 3 * PS),
    ([-PS, 0.0, PS], [0.0, 1 * FC, 2 * FC], None),
])
def test_charge_at_lock_rejects_bad_input(skews, charges, point):
    with pytest.raises(ValueError):
        charge_at_lock(skews, charges, point)


# PHASE SPACING

SPACING_PERIOD = 250 * PS


def phase_edges(offsets=(0.0,) * 8, cycles=6, start=40 * PS, period=SPACING_PERIOD):
    """Rising edges of ph0 to ph7, phase k at k/8 of the period plus offsets[k]."""
    base = start + np.arange(cycles) * period
    return [base + index * period / 8 + offsets[index] for index in range(8)]


def test_phase_spacing_of_even_phases_is_zero():
    found = phase_spacing(phase_edges(), 3)
    assert found["errors"].shape == (3, 8)
    assert np.max(np.abs(found["errors"])) < 1e-3 * PS


def test_phase_spacing_known_answer():
    # ph3 late by 2 ps: ph2 to ph3 opens by 2 ps and ph3 to ph4 closes by 2 ps
    offsets = [0, 0, 0, 2 * PS, 0, 0, 0, 0]
    found = phase_spacing(phase_edges(offsets), 3)
    expected = np.array([0, 0, 2, -2, 0, 0, 0, 0]) * PS
    assert np.max(np.abs(found["mean"] - expected)) < 1e-3 * PS
    assert found["worst_pair"] in (2, 3)
    assert abs(found["worst"]) == pytest.approx(2 * PS, abs=1e-3 * PS)


def test_phase_spacing_pair_across_the_cycle():
    # ph0 late by 3 ps: ph7 to the next ph0 opens, ph0 to ph1 closes, against the cycle's own period
    offsets = [3 * PS, 0, 0, 0, 0, 0, 0, 0]
    found = phase_spacing(phase_edges(offsets), 2)
    assert found["mean"][7] == pytest.approx(3 * PS, abs=1e-3 * PS)
    assert found["mean"][0] == pytest.approx(-3 * PS, abs=1e-3 * PS)
    assert np.max(np.abs(found["mean"][1:7])) < 1e-3 * PS


PAIR_ERRORS = np.array([0.5, -1.0, 3.5, -0.5, 0.0, -2.0, -0.5, 0.0]) * PS


def with_pair_errors(errors, cycles=6):
    offsets = np.concatenate([[0.0], np.cumsum(errors[:-1])])
    return phase_edges(offsets, cycles)


@pytest.mark.parametrize("errors, pair, worst", [
    (PAIR_ERRORS, 2, 3.5 * PS),
    (PAIR_ERRORS[::-1], 5, 3.5 * PS),
    (-PAIR_ERRORS, 2, -3.5 * PS),
    (-PAIR_ERRORS[::-1], 5, -3.5 * PS),
])
def test_phase_spacing_finds_the_worst_in_both_orders(errors, pair, worst):
    found = phase_spacing(with_pair_errors(errors), 3)
    assert np.max(np.abs(found["mean"] - errors)) < 1e-3 * PS
    assert found["worst_pair"] == pair
    assert found["worst"] == pytest.approx(worst, abs=1e-3 * PS)


def test_phase_spacing_measures_an_error_beyond_an_eighth():
    # ph2 to ph3 opens to 71.25 ps, more than a quarter of the period, with the order kept
    offsets = np.array([0, 0, -10, 30, 25, 0, 0, 0]) * PS
    found = phase_spacing(phase_edges(offsets), 3)
    assert np.max(np.abs(found["mean"] - np.array([0, -10, 40, -5, -25, 0, 0, 0]) * PS)) < 1e-3 * PS
    assert found["worst_pair"] == 2


def test_phase_spacing_uses_the_last_cycles():
    edges = phase_edges(cycles=8)
    edges[2] = edges[2] + np.where(np.arange(8) < 4, 5 * PS, 0.0)  # settles after the fourth cycle
    assert np.max(np.abs(phase_spacing(edges, 3)["errors"])) < 1e-3 * PS
    assert np.max(np.abs(phase_spacing(edges, 7)["errors"])) == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_phase_spacing_follows_a_changing_period():
    period = SPACING_PERIOD * (1 + 0.02 * np.arange(6))
    starts = 40 * PS + np.concatenate([[0], np.cumsum(period[:-1])])
    edges = [starts + index * period / 8 for index in range(8)]
    assert np.max(np.abs(phase_spacing(edges, 4)["errors"])) < 1e-3 * PS


def swapped():
    edges = phase_edges()
    edges[3], edges[4] = edges[4], edges[3]
    return edges


def missing_in_a_cycle():
    edges = phase_edges()
    edges[5] = np.delete(edges[5], 3)
    return edges


def doubled_in_a_cycle():
    edges = phase_edges()
    edges[6] = np.sort(np.append(edges[6], edges[6][2] + 10 * PS))
    return edges


@pytest.mark.parametrize("edges, cycles", [
    (None, 2),
    ("ph0", 2),
    (phase_edges()[:7], 2),
    (phase_edges() + [phase_edges()[0]], 2),
    (phase_edges()[:3] + [None] + phase_edges()[4:], 2),
    (phase_edges()[:3] + [[]] + phase_edges()[4:], 2),
    (phase_edges()[:3] + [np.array([1e-10, float("nan")])] + phase_edges()[4:], 2),
    (phase_edges()[:3] + [phase_edges()[3][::-1]] + phase_edges()[4:], 2),
    (phase_edges(), 6),
    (phase_edges(cycles=1), 1),
    (phase_edges(), 0),
    (phase_edges(), 2.0),
    (swapped(), 2),
    (missing_in_a_cycle(), 5),
    (doubled_in_a_cycle(), 5),
    (phase_edges(period=SPACING_PERIOD / 2)[:4] + phase_edges()[4:], 2),
])
def test_phase_spacing_rejects_bad_input(edges, cycles):
    with pytest.raises(ValueError):
        phase_spacing(edges, cycles)
