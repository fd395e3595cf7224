import math

import numpy as np
import pytest
from scipy.special import erfinv

from model import logic, ramp

T = 4e-9
BANDS = list(range(12, 31))
WORDS = [0, 1023]
BAND_RATIO = 0.95  # each band code 5% slower
DAC_SPAN = 0.14  # of the band's frequency over the full word


def band_frequency(band, word):
    top = 4e9 / (1 - DAC_SPAN / 2 + DAC_SPAN * 512 / 1023)  # band 16 at word 512 holds 4 GHz
    return top * BAND_RATIO ** (band - 16) * (1 - DAC_SPAN / 2 + DAC_SPAN * word / 1023)


LSB_HZ = band_frequency(16, 1) - band_frequency(16, 0)


def synthetic(drift_lsb=300.0, sigma_s=10e-12, ki=(1, 7), hot_shift_lsb=None, **changes):
    """A ring whose every band speeds up by the same ratio from cold to hot, drift_lsb at band 16."""
    cold = np.array([[band_frequency(band, word) for word in WORDS] for band in BANDS])
    hot = cold * (1 + drift_lsb * LSB_HZ / 4e9)
    if hot_shift_lsb:
        for band, shift in hot_shift_lsb.items():
            hot[BANDS.index(band)] += shift * LSB_HZ
    measured = {
        "corner": "tt", "temp_c": 25.0, "vdd": 0.7,
        "icp_up_a": 50e-6, "icp_down_a": 50e-6, "icp_boost_up_a": 150e-6, "icp_boost_down_a": 150e-6,
        "r_ohm": 7e3, "cripple_f": 0.76e-12, "gm_s": 0.55e-3,
        "ilsb_a": 0.12e-6,
        "kvco_hz_per_a": {2.5e9: 4.5e12, 4.0e9: 4.6e12},
        "band_map": {"temps_c": [-40.0, 125.0], "bands": BANDS, "words": WORDS, "hz": np.array([cold, hot])},
        "dac_step": {"delay_s": 30e-12, "tau_s": 50e-12},
        "band_switch": {"delay_s": 30e-12, "tau_s": 50e-12},
        "sigma_s": sigma_s,
        "noise": {},
        "ki_mantissa": ki[0], "ki_exponent": ki[1],
    }
    measured.update(changes)
    return measured


def proportional_gain(measured, n=16):
    kvco = LSB_HZ / measured["ilsb_a"]
    return kvco * measured["gm_s"] * measured["r_ohm"] * measured["icp_up_a"] * T / n


# KNOWN ANSWERS

def test_tracking_error_follows_the_sampler_statistics():
    # Without a hand-over the word must move r LSB a cycle, so the sampler's mean decision is r/Ki,
    # which puts the mean error at sigma sqrt(2) erfinv(r/Ki), negative while the ring speeds up.
    measured = synthetic()
    result = ramp.run(measured, rate_c_per_ms=500.0, seed=3)
    assert result["handovers"] == 0 and result["cycle_slips"] == 0 and result["count_slips"] == 0

    rate = 300.0 / result["heating"]["cycles"] / 2 ** -7
    expected = 10e-12 * math.sqrt(2) * erfinv(rate) * 1e12
    assert expected == pytest.approx(6.2, abs=0.1)
    assert result["heating"]["mean_error_ps"] == pytest.approx(-expected, rel=0.1)
    assert result["cooling"]["mean_error_ps"] == pytest.approx(expected, rel=0.1)
    assert result["peak_error_ps"] == max(result["heating"]["peak_error_ps"], result["cooling"]["peak_error_ps"])


def test_tracking_error_doubles_with_sigma():
    small = ramp.run(synthetic(sigma_s=5e-12), rate_c_per_ms=500.0)
    large = ramp.run(synthetic(sigma_s=10e-12), rate_c_per_ms=500.0)
    ratio = large["heating"]["mean_error_ps"] / small["heating"]["mean_error_ps"]
    assert ratio == pytest.approx(2, rel=0.15)


def test_dac_lag_kicks_the_phase_at_each_handover(monkeypatch):
    # The gear after a hand-over is taken out, so that the kick is the DAC's lag alone.
    # The band switches at once and the DAC's current follows 300 ps later, so for that time the
    # ring is a band step (5%) off: +15 ps when the band slows, -15.8 ps when it speeds up.
    monkeypatch.setattr(logic, "GEAR", ())
    measured = synthetic(drift_lsb=1200.0, sigma_s=1e-12, ki=(1, 6),
                         dac_step={"delay_s": 100e-12, "tau_s": 200e-12},
                         band_switch={"delay_s": 0.0, "tau_s": 0.0})
    result = ramp.run(measured, rate_c_per_ms=200.0)
    heating, cooling = result["heating"], result["cooling"]
    assert heating["handovers"] >= 2 and cooling["handovers"] >= 2
    assert all(new == old + 1 for old, new in heating["bands"])
    assert all(new == old - 1 for old, new in cooling["bands"])
    assert np.all(np.abs(heating["preload_error_lsb"]) <= 1.2)
    assert np.all(np.abs(cooling["preload_error_lsb"]) <= 1.2)
    assert np.median(heating["kicks_ps"]) == pytest.approx(300e-12 * 0.05 * 1e12, abs=2.5)
    assert np.median(cooling["kicks_ps"]) == pytest.approx(-300e-12 * (1 / 0.95 - 1) * 1e12, abs=2.5)


def stale_case():
    # Band 17 alone runs faster at the hot end, so the entry calibrated cold lies above the word
    # that band 17 needs when the hand-over comes.
    measured = synthetic(drift_lsb=500.0, sigma_s=1e-12, ki=(1, 9), cripple_f=0.0, hot_shift_lsb={17: 30.0})
    return measured, ramp.run(measured, rate_c_per_ms=100.0)["heating"]


def test_stale_step_entry_gives_a_known_kick(monkeypatch):
    # Without the gear the divided clock leads, and the proportional path holds the frequency
    # error at error/Kp until Ki moves the word.
    monkeypatch.setattr(logic, "GEAR", ())
    measured, heating = stale_case()
    assert heating["bands"][0] == (16, 17)

    fraction = heating["handover_cycles"][0] / heating["cycles"]
    stale = 30.0 * fraction
    assert heating["preload_error_lsb"][0] == pytest.approx(stale, abs=1.5)

    per_cycle = heating["preload_error_lsb"][0] * LSB_HZ / 4e9 * T
    expected = -per_cycle / proportional_gain(measured) * 1e12
    assert expected < -20
    assert heating["kicks_ps"][0] == pytest.approx(expected, rel=0.12)


def test_gear_takes_up_a_stale_entry():
    # The same stale entry with the gear after the hand-over: the word moves 8 LSB a decision at
    # first, so the kick stays well under the error/Kp that the proportional path alone would hold.
    measured, heating = stale_case()
    per_cycle = heating["preload_error_lsb"][0] * LSB_HZ / 4e9 * T
    alone = per_cycle / proportional_gain(measured) * 1e12
    assert heating["preload_error_lsb"][0] > 20
    assert abs(heating["kicks_ps"][0]) < 0.5 * alone
    assert heating["cycle_slips"] == 0


def test_pump_mismatch_moves_the_lock_point():
    balanced = ramp.run(synthetic(sigma_s=1e-12), rate_c_per_ms=500.0)
    strong_up = ramp.run(synthetic(sigma_s=1e-12, icp_up_a=60e-6, icp_down_a=40e-6), rate_c_per_ms=500.0)
    assert balanced["heating"]["handovers"] == strong_up["heating"]["handovers"] == 0
    assert strong_up["heating"]["rms_error_ps"] > 0


def test_runaway_ramp_slips():
    # With Ki at its floor the word stays put, and 20% of drift needs 3.6 ns of error from the
    # proportional path alone, beyond half a period
    result = ramp.run(synthetic(drift_lsb=1500.0, sigma_s=2e-12, ki=(1, 9)), rate_c_per_ms=500.0)
    for direction, sign in (("heating", 1), ("cooling", -1)):
        record = result[direction]
        assert record["cycle_slips"] > 10 and record["count_slips"] > 0
        assert record["peak_error_ps"] <= 2000

        # Each slip is one reference period, 16 ring cycles, gained while the ring runs fast
        extra = record["window_ring_cycles"].sum() - 16 * 1024 * record["window_ring_cycles"].size
        assert extra / 16 == pytest.approx(sign * record["cycle_slips"], abs=1)
    assert result["cycle_slips"] == max(result["heating"]["cycle_slips"], result["cooling"]["cycle_slips"])


def test_seed_repeats_and_changes_the_noise():
    measured = synthetic()
    first = ramp.run(measured, rate_c_per_ms=2000.0, seed=5)
    again = ramp.run(measured, rate_c_per_ms=2000.0, seed=5)
    other = ramp.run(measured, rate_c_per_ms=2000.0, seed=6)
    assert first["peak_error_ps"] == again["peak_error_ps"]
    assert first["peak_error_ps"] != other["peak_error_ps"]


def test_two_workers_give_the_same_ramp():
    measured = synthetic(drift_lsb=1200.0, sigma_s=1e-12, ki=(1, 6))
    one = ramp.run(measured, rate_c_per_ms=500.0)
    two = ramp.run(measured, rate_c_per_ms=500.0, workers=2)
    for direction in ("heating", "cooling"):
        assert two[direction]["peak_error_ps"] == one[direction]["peak_error_ps"]
        assert two[direction]["handover_cycles"] == one[direction]["handover_cycles"]
        assert np.array_equal(two[direction]["window_ring_cycles"], one[direction]["window_ring_cycles"])


# STEP TABLE AND LOCK POINT

def test_step_entries_match_the_band_map():
    measured = ramp.checked(synthetic())
    step_up, step_down = ramp.step_tables(measured, -40.0, counted=False)
    assert set(step_up) == set(BANDS[1:]) and set(step_down) == set(BANDS[:-1])

    # Word of the faster band at the frequency of word 960, and of the slower band at word 64
    up = (BAND_RATIO * (1 - DAC_SPAN / 2 + DAC_SPAN * 960 / 1023) - (1 - DAC_SPAN / 2)) / DAC_SPAN * 1023
    down = ((1 - DAC_SPAN / 2 + DAC_SPAN * 64 / 1023) / BAND_RATIO - (1 - DAC_SPAN / 2)) / DAC_SPAN * 1023
    assert step_up[16] == round(up)
    assert step_down[16] == round(down)
    assert ramp.lock_point(measured, 16, -40.0) == (16, 512)

    # The count leaves every entry within 2 LSB of the band map's own word
    counted_up, counted_down = ramp.step_tables(measured, -40.0)
    assert set(counted_up) == set(step_up) and set(counted_down) == set(step_down)
    assert max(abs(counted_up[band] - step_up[band]) for band in step_up) <= 2
    assert max(abs(counted_down[band] - step_down[band]) for band in step_down) <= 2


def counts_to_hz(counts):
    """Frequencies at words 64, 512 and 960 that count exactly as given, half a count above the edge."""
    return [(count + 0.5) / ((1 << ramp.TABLE_LENGTH_LOG2) * T / 8) for count in counts]


def counted_pair(fast, slow):
    band_map = {"temps_c": np.array([25.0, 125.0]), "bands": np.array([5, 6]), "words": np.array([64, 512, 960]),
                "hz": np.array([[counts_to_hz(fast), counts_to_hz(slow)]] * 2)}
    tables = ramp.word_tables(band_map)[0]
    return ramp.counted_table({5: tables[0], 6: tables[1]})


def test_counted_entries_follow_the_logic():
    # Band 5 counts 16000, 17000 and 17792 at words 64, 512 and 960, band 6 counts 15000, 15900
    # and 16700. Up entry of band 6: (16700 - 16000)*896 + 896 over 1792 gives 350, so the guess
    # is word 414. Band 5 counts 16781 there (16000 + 350*1000/448), and the correction
    # (81*896 + 896)/1792 = 41 takes 41 off: 373. The band map's own word is 377.6, because the
    # correction runs along the chord of words 64 and 960 and band 5 is steeper below 512.
    step_up, step_down = counted_pair((16000, 17000, 17792), (15000, 15900, 16700))
    assert step_up == {6: 373}

    # Down entry of band 5: (16000 - 15000)*896 + 850 over 1700 gives 527, guess 591. Band 6 counts
    # 15900 + 79*800/448 = 16041 there, and (41*896 + 850)/1700 = 22 takes 22 off: 569.
    assert step_down == {5: 569}


def test_counts_the_logic_refuses_fail():
    # A band that does not rise from word 64 to 960, and a ring under 250 MHz, end the table as the logic does
    with pytest.raises(ramp.CountFailure, match="band 6"):
        counted_pair((16000, 17000, 17792), (15000, 15900, 15000))
    with pytest.raises(ramp.CountFailure, match="band 5"):
        counted_pair((1000, 1010, 1020), (900, 950, 1000))

    # A slow part's bands under 1 GHz count on
    counted_pair((4000, 4050, 4095), (3700, 3750, 3800))
    with pytest.raises(ValueError):
        counted_pair((16000, 16000, 16000), (15000, 15900, 16700))


def with_middle(measured, shift_lsb=0.0):
    """The band map with a third temperature, 25 C, on the line between the ends plus shift_lsb at every point."""
    band_map = measured["band_map"]
    cold, hot = band_map["hz"]
    middle = cold + (25.0 + 40.0) / 165.0 * (hot - cold) + shift_lsb * LSB_HZ
    band_map["temps_c"] = [-40.0, 25.0, 125.0]
    band_map["hz"] = np.array([cold, middle, hot])
    return measured


def test_band_map_is_linear_between_mapped_temperatures():
    measured = ramp.checked(with_middle(synthetic(), shift_lsb=40.0))
    band_map = measured["band_map"]
    tables = ramp.word_tables(band_map)
    cold, middle, hot = tables
    assert np.allclose(ramp.at_temperature(band_map, tables, 25.0), middle)
    assert np.allclose(ramp.at_temperature(band_map, tables, 75.0), (middle + hot) / 2)
    assert np.allclose(ramp.at_temperature(band_map, tables, -7.5), (cold + middle) / 2)
    assert np.allclose(ramp.at_temperature(band_map, tables, -105.0), 2 * cold - middle)
    assert not np.allclose(ramp.at_temperature(band_map, tables, 75.0), (cold + 3 * hot) / 4)


def test_a_middle_temperature_on_the_line_changes_nothing():
    plain = ramp.run(synthetic(drift_lsb=1200.0, sigma_s=1e-12, ki=(1, 6)), rate_c_per_ms=200.0)
    middle = ramp.run(with_middle(synthetic(drift_lsb=1200.0, sigma_s=1e-12, ki=(1, 6))), rate_c_per_ms=200.0)
    assert plain["heating"]["handovers"] >= 2
    for direction in ("heating", "cooling"):
        assert middle[direction]["handover_cycles"] == plain[direction]["handover_cycles"]
        assert middle[direction]["peak_error_ps"] == pytest.approx(plain[direction]["peak_error_ps"], rel=1e-6)


def test_step_entries_follow_the_middle_temperature():
    # 40 LSB faster at 25 C moves the lock word 40 LSB down there, and not at either end
    measured = ramp.checked(with_middle(synthetic(), shift_lsb=40.0))
    line = ramp.checked(with_middle(synthetic()))
    assert ramp.lock_point(measured, 16, 25.0)[1] == pytest.approx(ramp.lock_point(line, 16, 25.0)[1] - 40, abs=1)
    assert ramp.lock_point(measured, 16, -40.0) == ramp.lock_point(line, 16, -40.0)
    assert ramp.lock_point(measured, 16, 125.0) == ramp.lock_point(line, 16, 125.0)


def test_integral_code_is_placed_without_a_given_code():
    measured = synthetic()
    del measured["ki_mantissa"], measured["ki_exponent"]
    mantissa, exponent = ramp.integral_code(measured)
    params = ramp.loop_parameters(ramp.checked(measured), 16, (mantissa, exponent))
    crossover = ramp.loop.margins(params, 16).crossover_hz
    assert crossover / ramp.loop.zero_hz(params) == pytest.approx(6, rel=0.1)


# GARBLED INPUT

@pytest.mark.parametrize("key", ["icp_up_a", "band_map", "sigma_s", "dac_step", "kvco_hz_per_a", "corner"])
def test_missing_key_fails(key):
    measured = synthetic()
    del measured[key]
    with pytest.raises(KeyError):
        ramp.run(measured)


@pytest.mark.parametrize("key", ["gm_s", "r_ohm", "sigma_s", "temp_c"])
def test_nan_fails(key):
    with pytest.raises(ValueError):
        ramp.run(synthetic(**{key: math.nan}))


def test_nan_in_band_map_fails():
    measured = synthetic()
    measured["band_map"]["hz"][1, 3, 0] = math.nan
    with pytest.raises(ValueError):
        ramp.run(measured)


@pytest.mark.parametrize("garble", ["one_end", "transposed", "short_bands", "words_reversed", "temps_reversed",
                                    "band_order", "flat_word", "middle_out_of_order", "middle_missing"])
def test_garbled_band_map_fails(garble):
    measured = synthetic()
    band_map = measured["band_map"]
    if garble == "one_end":
        band_map["hz"] = band_map["hz"][:1]
    elif garble == "transposed":
        band_map["hz"] = np.transpose(band_map["hz"], (0, 2, 1))
    elif garble == "short_bands":
        band_map["bands"] = BANDS[:-1]
    elif garble == "words_reversed":
        band_map["words"] = WORDS[::-1]
    elif garble == "temps_reversed":
        band_map["temps_c"] = [125.0, -40.0]
    elif garble == "band_order":
        band_map["hz"] = band_map["hz"][:, ::-1, :]
    elif garble == "flat_word":
        band_map["hz"][:, :, 1] = band_map["hz"][:, :, 0]
    elif garble == "middle_out_of_order":
        with_middle(measured)
        band_map["temps_c"] = [-40.0, 130.0, 125.0]
    elif garble == "middle_missing":
        with_middle(measured)
        band_map["hz"] = band_map["hz"][[0, 2]]
    with pytest.raises(ValueError):
        ramp.run(measured)


@pytest.mark.parametrize("change", [{"dac_step": {"delay_s": 5e-9, "tau_s": 0.0}},
                                    {"band_switch": {"delay_s": 10e-12}},
                                    {"kvco_hz_per_a": {4.0e9: 4.6e12}},
                                    {"icp_down_a": -50e-6},
                                    {"sigma_s": 0.0}])
def test_bad_value_fails(change):
    with pytest.raises((KeyError, ValueError)):
        ramp.run(synthetic(**change))


def test_bad_arguments_fail():
    measured = synthetic()
    with pytest.raises(ValueError):
        ramp.run(measured, n=17)
    with pytest.raises(ValueError):
        ramp.run(measured, rate_c_per_ms=0.0)
    with pytest.raises(ValueError):
        ramp.run(measured, rate_c_per_ms=math.nan)


def test_ramp_beyond_the_mapped_bands_fails():
    # Five bands hold far less than the drift of 1500 LSB
    measured = synthetic(drift_lsb=1500.0, ki=(15, 8))
    band_map = measured["band_map"]
    band_map["bands"] = BANDS[2:7]
    band_map["hz"] = band_map["hz"][:, 2:7, :]
    with pytest.raises(RuntimeError, match="band map"):
        ramp.run(measured, rate_c_per_ms=500.0)


# HAND-OVER CASES

def test_handover_start_puts_the_hand_over_at_the_latest_share():
    # The ring speeds up with heat, so heating lowers the word and the case ends at word 64; the
    # path must be 2 LSB past the end at 95% of the ramp and reach the end just before
    measured = ramp.checked(synthetic(drift_lsb=700.0))
    start = ramp.handover_start(measured, 16, -40.0, 125.0)
    assert (start["end"], start["sign"]) == (ramp.LOW_WORD, -1)
    assert start["predicted_share"] == pytest.approx(ramp.LATEST_SHARE - 2.0 / 700.0, abs=0.002)
    at_latest = np.interp(ramp.LATEST_SHARE, start["shares"], start["path"])
    assert at_latest == pytest.approx(ramp.LOW_WORD - ramp.PAST_END_LSB, abs=0.01)
    assert start["band"] in (15, 16, 17) and abs(math.log(start["scale"])) <= ramp.SCALE_REACH

    # Cooling raises the word to 960, and an earlier limit gives an earlier hand-over
    start = ramp.handover_start(measured, 16, 125.0, -40.0, latest=0.8)
    assert (start["end"], start["sign"]) == (ramp.HIGH_WORD, 1)
    assert start["predicted_share"] == pytest.approx(0.8 - 2.0 / 700.0, abs=0.002)


def test_handover_case_hands_over_late_and_towards_the_path():
    result = ramp.run(synthetic(drift_lsb=700.0, sigma_s=1e-12, ki=(1, 5)), rate_c_per_ms=500.0, handover=True)
    heating, cooling = result["heating"], result["cooling"]
    assert heating["bands"][0] == (heating["start"]["band"], heating["start"]["band"] + 1)
    assert cooling["bands"][0] == (cooling["start"]["band"], cooling["start"]["band"] - 1)
    for item in (heating, cooling):
        share = item["handover_cycles"][0] / item["cycles"]
        assert item["start"]["handover_share"] == share
        assert item["start"]["predicted_share"] - 0.01 <= share <= ramp.LATEST_SHARE
        assert item["start"]["step_backs"] == 0
    assert result["cycle_slips"] == 0 and result["handover"]


def test_late_hand_over_steps_back(monkeypatch):
    # A search that aims 4% later than asked hands over after 95% at first, so the start is moved
    # back twice before the cycle run hands over in time
    original = ramp.handover_start
    monkeypatch.setattr(ramp, "handover_start",
                        lambda measured, n, start_c, stop_c, latest: original(measured, n, start_c, stop_c,
                                                                              latest + 0.04))
    result = ramp.run(synthetic(drift_lsb=700.0, sigma_s=1e-12, ki=(1, 5)), rate_c_per_ms=500.0, handover=True)
    for direction in ("heating", "cooling"):
        start = result[direction]["start"]
        assert start["step_backs"] == 2 and start["latest_share"] == pytest.approx(0.95)
        assert start["handover_share"] <= ramp.LATEST_SHARE


def test_fresh_entry_takes_the_stale_error_away():
    # Band 17 alone runs 30 LSB faster at the hot end, so an entry into or out of it counted at the
    # start is about 28 LSB stale at a hand-over late in the ramp, and one counted at the hand-over
    # is off by the count's quantisation only. The gear still kicks on the fresh entry.
    measured = synthetic(drift_lsb=500.0, sigma_s=1e-12, ki=(1, 9), cripple_f=0.0, hot_shift_lsb={17: 30.0})
    result = ramp.run(measured, rate_c_per_ms=100.0, handover=True, fresh=True)
    for direction, begin, end in (("heating", -40.0, 125.0), ("cooling", 125.0, -40.0)):
        item = result[direction]
        assert 17 in item["bands"][0] and abs(item["preload_error_lsb"][0]) > 20
        fresh = item["fresh"]
        assert fresh["table_c"] == pytest.approx(begin + (end - begin) * item["start"]["handover_share"])
        assert fresh["handover_cycles"][0] == pytest.approx(item["handover_cycles"][0], abs=1000)
        assert abs(fresh["preload_error_lsb"][0]) <= 2.5
        assert abs(fresh["kicks_ps"][0]) < 0.6 * abs(item["kicks_ps"][0])


def test_a_case_that_cannot_hand_over_says_so():
    measured = synthetic(drift_lsb=1.0, sigma_s=1e-12)
    with pytest.raises(ramp.NoHandover, match="hands over"):
        ramp.handover_start(ramp.checked(measured), 16, -40.0, 125.0)

    # The ramp then runs from the mid-scale choice and gives the reason
    result = ramp.run(measured, rate_c_per_ms=500.0, handover=True)
    for direction in ("heating", "cooling"):
        assert result[direction]["handovers"] == 0
        assert "hands over" in result[direction]["start"]["reason"]
