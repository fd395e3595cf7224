import numpy as np
import pytest

from hopvine.bands import (band_overlaps, matching_word, phase_frequency, range_misses, reaching_bands,
                           smallest_overlap, window_frequency, window_mean)

VDD = 0.7


def cycles(frequencies, lengths, step=1e-12):
    """Time on an even grid and the phase in cycles of a piecewise constant frequency."""
    time = np.arange(0.0, sum(lengths) + step / 2, step)
    rate = np.full_like(time, frequencies[-1])
    edge = 0.0
    for frequency, length in zip(frequencies, lengths):
        rate[(time >= edge) & (time < edge + length)] = frequency
        edge += length
    return time, np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])


def ring(frequencies, lengths, step=1e-12):
    """Sine of piecewise constant frequency, continuous in phase, on an even grid."""
    time, phase = cycles(frequencies, lengths, step)
    return time, VDD / 2 * (1 - np.cos(2 * np.pi * phase))


# WINDOW FREQUENCY

def test_window_frequency_reads_each_window():
    time, wave = ring([4e9, 2.5e9], [3e-9, 4e-9])
    assert window_frequency(time, wave, VDD / 2, 0.2e-9, 3e-9, 4) == pytest.approx(4e9, rel=1e-4)
    assert window_frequency(time, wave, VDD / 2, 3.3e-9, 7e-9, 4) == pytest.approx(2.5e9, rel=1e-4)


def test_window_frequency_needs_its_cycles():
    time, wave = ring([2e9], [3e-9])
    with pytest.raises(ValueError, match="cycles in the window"):
        window_frequency(time, wave, VDD / 2, 0.0, 1.2e-9, 4)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (-1e-9, 2e-9), (0.0, 4e-9)])
def test_window_frequency_rejects_bad_windows(start, stop):
    time, wave = ring([2e9], [3e-9])
    with pytest.raises(ValueError):
        window_frequency(time, wave, VDD / 2, start, stop, 1)


def test_window_frequency_rejects_garbled_record():
    time, wave = ring([2e9], [3e-9])
    wave[10] = np.nan
    with pytest.raises(ValueError):
        window_frequency(time, wave, VDD / 2, 0.0, 3e-9, 2)
    with pytest.raises(ValueError):
        window_frequency(time[:-1], wave, VDD / 2, 0.0, 2e-9, 2)


def phases(frequencies, lengths, step=1e-12):
    """Eight such sines, 45 degrees apart."""
    time, phase = cycles(frequencies, lengths, step)
    return time, [VDD / 2 * (1 - np.cos(2 * np.pi * (phase - index / 8))) for index in range(8)]


# PHASE FREQUENCY

def test_phase_frequency_reads_a_short_window():
    time, waves = phases([4e9, 2.5e9], [3e-9, 4e-9])
    assert phase_frequency(time, waves, VDD / 2, 1.0e-9, 1.0e-9 + 1.25 / 4e9, 3) == pytest.approx(4e9, rel=1e-4)
    assert phase_frequency(time, waves, VDD / 2, 3.2e-9, 3.2e-9 + 1.25 / 2.5e9, 3) == pytest.approx(2.5e9, rel=1e-4)


def test_phase_frequency_needs_its_cycles():
    time, waves = phases([2e9], [3e-9])
    with pytest.raises(ValueError, match="cycles in the window"):
        phase_frequency(time, waves, VDD / 2, 1e-9, 1.2e-9, 2)


def test_phase_frequency_rejects_garbled_input():
    time, waves = phases([2e9], [3e-9])
    with pytest.raises(ValueError):
        phase_frequency(time, [], VDD / 2, 0.0, 2e-9, 2)
    with pytest.raises(ValueError):
        phase_frequency(time, waves, VDD / 2, 2e-9, 1e-9, 2)
    with pytest.raises(ValueError):
        phase_frequency(time, waves, VDD / 2, 0.0, 4e-9, 2)
    waves[3] = waves[3].copy()
    waves[3][100] = np.nan
    with pytest.raises(ValueError):
        phase_frequency(time, waves, VDD / 2, 0.0, 2e-9, 2)
    with pytest.raises(ValueError):
        phase_frequency(time[:-1], waves, VDD / 2, 0.0, 2e-9, 2)


# BANDS THAT REACH THE SPAN

def test_reaching_bands_known_answer():
    codes = [4, 5, 6, 7, 8]
    lows = [4.6e9, 4.1e9, 3.6e9, 2.1e9, 1.7e9]
    highs = [5.4e9, 4.8e9, 4.2e9, 2.39e9, 2.0e9]
    assert reaching_bands(codes, lows, highs, (2.4e9, 4.2e9)) == range(5, 7)
    highs[3] = 2.45e9
    assert reaching_bands(codes, lows, highs, (2.4e9, 4.2e9)) == range(5, 8)


@pytest.mark.parametrize("codes, lows, highs, span", [
    ([0, 1], [3.0e9, 3.2e9], [3.5e9, 3.6e9], (2.4e9, 4.2e9)),     # frequency rises with band code
    ([0, 2], [3.2e9, 3.0e9], [3.6e9, 3.5e9], (2.4e9, 4.2e9)),     # a code skipped
    ([0, 1], [3.2e9, 3.0e9], [3.6e9], (2.4e9, 4.2e9)),
    ([0, 1], [5.2e9, 5.0e9], [5.6e9, 5.5e9], (2.4e9, 4.2e9)),     # no band reaches
    ([0, 1], [3.2e9, 3.0e9], [3.6e9, 3.5e9], (4.2e9, 2.4e9)),
    ([0, 1], [3.2e9, float("nan")], [3.6e9, 3.5e9], (2.4e9, 4.2e9)),
])
def test_reaching_bands_rejects_bad_input(codes, lows, highs, span):
    with pytest.raises(ValueError):
        reaching_bands(codes, lows, highs, span)


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 101)
    current = 1e-3 + 1e5 * time
    assert window_mean(time, current, 2e-9, 6e-9) == pytest.approx(1e-3 + 1e5 * 4e-9, rel=1e-9)
    with pytest.raises(ValueError):
        window_mean(time, current, 6e-9, 2e-9)
    with pytest.raises(ValueError):
        window_mean(time, current, 2e-9, 11e-9)


# STEP MATCHING

def test_matching_word_interpolates():
    words = [0, 256, 512, 768, 1023]
    frequencies = [3.0e9 + 1e6 * word for word in words]
    assert matching_word(words, frequencies, 3.6e9) == pytest.approx(600.0)
    assert matching_word(words, frequencies, 3.0e9) == pytest.approx(0.0)


@pytest.mark.parametrize("words, frequencies, target", [
    ([0, 512, 1023], [3.5e9, 3.2e9, 3.0e9], 3.3e9),      # frequency falls with word
    ([512, 0, 1023], [3.2e9, 3.0e9, 3.5e9], 3.3e9),      # words out of order
    ([0, 512, 1023], [3.0e9, 3.2e9, 3.5e9], 3.6e9),      # target beyond the band
    ([0, 512, 1023], [3.0e9, 3.2e9], 3.1e9),             # a frequency missing
    ([0, 512, 1023], [3.0e9, float("nan"), 3.5e9], 3.1e9),
    ([0, 512, 1023], [3.0e9, 3.2e9, 3.5e9], None),
])
def test_matching_word_rejects_bad_input(words, frequencies, target):
    with pytest.raises(ValueError):
        matching_word(words, frequencies, target)


# OVERLAP

def test_band_overlaps_known_answer():
    lows = [5.0e9, 4.6e9, 4.3e9]
    highs = [6.0e9, 5.2e9, 4.7e9]
    shares = band_overlaps(lows, highs)
    assert shares[0] == pytest.approx(0.2 / 1.0)
    assert shares[1] == pytest.approx(0.1 / 0.6)


def test_band_overlaps_gap_is_negative():
    assert band_overlaps([5.0e9, 4.0e9], [6.0e9, 4.5e9])[0] == pytest.approx(-0.5)


@pytest.mark.parametrize("lows, highs, worst", [
    ([5.0e9, 4.6e9, 4.3e9], [6.0e9, 5.2e9, 4.7e9], 1),
    ([5.0e9, 4.4e9, 4.0e9], [6.0e9, 5.1e9, 4.6e9], 0),
])
def test_smallest_overlap_in_both_orders(lows, highs, worst):
    share, index = smallest_overlap(lows, highs)
    assert index == worst
    assert share == pytest.approx(min(band_overlaps(lows, highs)))


@pytest.mark.parametrize("lows, highs", [
    ([5.0e9, 4.6e9], [4.0e9, 5.2e9]),     # a band that falls with word
    ([5.0e9, 4.6e9], [6.0e9]),
    ([5.0e9], [6.0e9]),
    (None, [6.0e9, 5.2e9]),
])
def test_band_overlaps_rejects_bad_input(lows, highs):
    with pytest.raises(ValueError):
        band_overlaps(lows, highs)


# RANGE OF THE SEEDS

def test_range_misses_known_answer():
    fastest = [4.6e9, 4.19e9, 5.0e9, 4.4e9]
    slowest = [1.2e9, 1.1e9, 2.41e9, 1.3e9]
    found = range_misses(fastest, slowest, 4.2e9, 2.4e9)
    assert found == {"misses": [1, 2], "slowest_top": 1, "fastest_bottom": 2}
    assert range_misses([4.2e9, 4.3e9], [2.4e9, 1e9], 4.2e9, 2.4e9)["misses"] == []


@pytest.mark.parametrize("fastest, slowest, worst_top, worst_bottom", [
    ([4.3e9, 4.5e9], [1.0e9, 1.2e9], 0, 1),
    ([4.5e9, 4.3e9], [1.2e9, 1.0e9], 1, 0),
])
def test_range_misses_in_both_orders(fastest, slowest, worst_top, worst_bottom):
    found = range_misses(fastest, slowest, 4.2e9, 2.4e9)
    assert found["misses"] == []
    assert found["slowest_top"] == worst_top
    assert found["fastest_bottom"] == worst_bottom


@pytest.mark.parametrize("fastest, slowest, top, bottom", [
    ([4.5e9], [1.0e9, 1.1e9], 4.2e9, 2.4e9),
    ([1.0e9, 4.5e9], [4.5e9, 1.0e9], 4.2e9, 2.4e9),
    ([4.5e9, np.nan], [1.0e9, 1.1e9], 4.2e9, 2.4e9),
    ([4.5e9], [-1.0e9], 4.2e9, 2.4e9),
    ([4.5e9], [1.0e9], 2.4e9, 4.2e9),
    ([], [], 4.2e9, 2.4e9),
    (None, [1.0e9], 4.2e9, 2.4e9),
    (["fast"], [1.0e9], 4.2e9, 2.4e9),
])
def test_range_misses_rejects_garbled_input(fastest, slowest, top, bottom):
    with pytest.raises(ValueError):
        range_misses(fastest, slowest, top, bottom)
