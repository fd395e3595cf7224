import math
import multiprocessing
from array import array
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from model import loop

T_REF = loop.T_REF
REFERENCE_HZ = 1 / T_REF
RANGE_C = (-40.0, 125.0)
WORDS = 1024
HIGH_WORD = 960
LOW_WORD = 64
BANDS = 32
WINDOW = 1024  # reference cycles a monitor or lock-detector window
SETTLE_WINDOWS = 8  # at the start temperature, before the ramp
KICK_CYCLES = 256  # either side of a hand-over
LOCK_COUNT_LIMIT = 3  # the lock detector drops lock at |count - 1024| >= 3
NOISE_BLOCK = 1 << 16
BLOCK_WINDOWS = NOISE_BLOCK // WINDOW

SCALARS = ("temp_c", "vdd", "icp_up_a", "icp_down_a", "icp_boost_up_a", "icp_boost_down_a", "r_ohm", "cripple_f",
           "gm_s", "ilsb_a", "sigma_s")
POSITIVE = ("vdd", "icp_up_a", "icp_down_a", "icp_boost_up_a", "icp_boost_down_a", "r_ohm", "gm_s", "ilsb_a", "sigma_s")
KVCO_KEYS = (2.5e9, 4.0e9)


# MEASURED PARAMETERS

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TypeError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _integers(name, values, low, high):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of integers")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ValueError(f"{name} must hold integers, got {values.tolist()}")
    elif values.dtype.kind not in "iu":
        raise ValueError(f"{name} must hold integers, got {values.tolist()}")
    values = values.astype(int)
    if np.any(values < low) or np.any(values > high) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly within {low}..{high}, got {values.tolist()}")
    return values


def _response(name, step):
    if not isinstance(step, dict) or set(step) != {"delay_s", "tau_s"}:
        raise KeyError(f"{name} must hold exactly delay_s and tau_s, got {step!r}")
    delay, tau = _number(f"{name}.delay_s", step["delay_s"]), _number(f"{name}.tau_s", step["tau_s"])
    if delay < 0 or tau < 0 or delay >= T_REF:
        raise ValueError(f"{name} needs 0 <= delay_s < {T_REF:g} s and tau_s >= 0, got {step!r}")
    return {"delay_s": delay, "tau_s": tau}


def checked(measured):
    """Validated copy of a measured dict. A missing key, a NaN or a band map of the wrong shape raises."""
    if not isinstance(measured, dict):
        raise TypeError(f"measured parameters must be a dict, got {type(measured).__name__}")
    required = set(SCALARS) | {"corner", "kvco_hz_per_a", "band_map", "dac_step", "band_switch"}
    missing = sorted(required - set(measured))
    if missing:
        raise KeyError(f"measured parameters: missing {missing}")

    result = {"corner": str(measured["corner"])}
    for name in SCALARS:
        result[name] = _number(name, measured[name])
    for name in POSITIVE:
        if result[name] <= 0:
            raise ValueError(f"{name} must be positive, got {result[name]!r}")
    if result["cripple_f"] < 0:
        raise ValueError(f"cripple_f must not be negative, got {result['cripple_f']!r}")

    gains = measured["kvco_hz_per_a"]
    if not isinstance(gains, dict) or sorted(float(key) for key in gains) != list(KVCO_KEYS):
        raise KeyError(f"kvco_hz_per_a must be keyed by {KVCO_KEYS}, got {gains!r}")
    result["kvco_hz_per_a"] = {float(key): _number(f"kvco_hz_per_a[{key}]", value) for key, value in gains.items()}
    if min(result["kvco_hz_per_a"].values()) <= 0:
        raise ValueError(f"kvco_hz_per_a must be positive, got {gains!r}")

    result["dac_step"] = _response("dac_step", measured["dac_step"])
    result["band_switch"] = _response("band_switch", measured["band_switch"])
    result["band_map"] = _checked_band_map(measured["band_map"])

    # The register code is optional. Without it Ki is placed from the measured loop.
    if ("ki_mantissa" in measured) != ("ki_exponent" in measured):
        raise KeyError("ki_mantissa and ki_exponent must be given together")
    if "ki_mantissa" in measured:
        code = loop.checked(dict(loop.PLAN, ki_mantissa=measured["ki_mantissa"], ki_exponent=measured["ki_exponent"]))
        if code["ki_mantissa"] == 0:
            raise ValueError("ki_mantissa must be 1..15 for a ramp")
        result["ki_mantissa"], result["ki_exponent"] = code["ki_mantissa"], code["ki_exponent"]
    return result


def _checked_band_map(band_map):
    if not isinstance(band_map, dict):
        raise TypeError("band_map must be a dict")
    missing = sorted({"temps_c", "bands", "words", "hz"} - set(band_map))
    if missing:
        raise KeyError(f"band_map: missing {missing}")

    temps = np.asarray(band_map["temps_c"], dtype=float)
    if temps.ndim != 1 or temps.size < 2 or not np.all(np.isfinite(temps)) or np.any(np.diff(temps) <= 0):
        raise ValueError(f"band_map temps_c must rise from the cold end to the hot end, got {band_map['temps_c']!r}")
    bands = _integers("band_map bands", band_map["bands"], 0, BANDS - 1)
    words = _integers("band_map words", band_map["words"], 0, WORDS - 1)
    if words.size < 2:
        raise ValueError("band_map words must hold at least two words")

    hz = np.asarray(band_map["hz"], dtype=float)
    if hz.shape != (temps.size, bands.size, words.size):
        raise ValueError(f"band_map hz must have shape ({temps.size}, {bands.size}, {words.size}), got {hz.shape}")
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise ValueError("band_map hz must be finite and positive")
    if np.any(np.diff(hz, axis=2) <= 0):
        raise ValueError("band_map hz must rise with the word in every band")
    neighbours = np.diff(bands) == 1
    if np.any(np.diff(hz, axis=1)[:, neighbours, :] >= 0):
        raise ValueError("band_map hz must fall as the band code rises")
    return {"temps_c": temps, "bands": bands, "words": words, "hz": hz}


# BAND MAP

def word_tables(band_map):
    """Frequency of each mapped band at every word 0..1023, at each mapped temperature (Hz).

    Words between measured points are interpolated linearly and words beyond them extrapolated
    from the end segments.
    """
    words, hz = band_map["words"], band_map["hz"]
    every = np.arange(WORDS)
    segment = np.clip(np.searchsorted(words, every, side="right") - 1, 0, words.size - 2)
    fraction = (every - words[segment]) / (words[segment + 1] - words[segment])
    return hz[:, :, segment] + fraction * (hz[:, :, segment + 1] - hz[:, :, segment])


def segment(band_map, temp_c):
    """Temperature segment of the band map that holds temp_c, and the fraction of the way along it.

    Beyond the mapped ends the end segments are extrapolated."""
    temps = band_map["temps_c"]
    index = int(np.clip(np.searchsorted(temps, temp_c, side="right") - 1, 0, temps.size - 2))
    return index, (temp_c - temps[index]) / (temps[index + 1] - temps[index])


def at_temperature(band_map, tables, temp_c):
    """Word tables of every band at temp_c, linear in temperature between mapped temperatures."""
    index, x = segment(band_map, temp_c)
    return tables[index] + x * (tables[index + 1] - tables[index])


def _inverse(frequencies, target):
    """Word (continuous, clipped to the DAC) at which a band's word table reaches target."""
    return float(np.interp(target, frequencies, np.arange(WORDS)))


def step_tables(measured, temp_c, counted=True):
    """Step-table entries of every mapped band pair, as the logic's count at temp_c leaves them.

    step_up[b] is the word of band b-1 at the frequency of word 960 in band b, and step_down[b]
    the word of band b+1 at the frequency of word 64 in band b. With counted unset the entries are
    the band map's own words, rounded, with none of the count's quantisation.
    """
    band_map = measured["band_map"]
    frequency = at_temperature(band_map, word_tables(band_map), temp_c)
    index = {int(band): row for row, band in enumerate(band_map["bands"])}
    if counted:
        return counted_table({band: frequency[row] for band, row in index.items()})

    step_up, step_down = {}, {}
    for band, row in index.items():
        if band - 1 in index:
            step_up[band] = int(round(_inverse(frequency[index[band - 1]], frequency[row][HIGH_WORD])))
        if band + 1 in index:
            step_down[band] = int(round(_inverse(frequency[index[band + 1]], frequency[row][LOW_WORD])))
    return step_up, step_down


# COUNTED STEP TABLE

TABLE_LENGTH_LOG2 = 13  # count window of 2^13 reference cycles, TABLE_LOG2 of pll_logic
DIV8_MIN = 1 << (TABLE_LENGTH_LOG2 - 3)  # a ring at 250 MHz, which no running ring reaches
DIVIDEND_BITS = 26
COUNT_SPAN = HIGH_WORD - LOW_WORD


class CountFailure(ValueError):
    """The step table's count ends failed, as the logic's calibration would."""


def div8_count(hz):
    """div8 edges in one count window of a ring at hz, with the window's first edge just after a div8 edge."""
    return int(math.floor(hz * (1 << TABLE_LENGTH_LOG2) * T_REF / 8))


def _interpolated(base, target, start, slope_low, slope_high):
    """Word that moves base's count from start to target along the slope of the counts at words 64 and 960.

    The magnitude is rounded by adding half the divisor before a floor division, as the RTL's
    restoring divider does, and the word is clipped to the DAC."""
    difference = target - start
    divisor = slope_high - slope_low
    dividend = (abs(difference) * COUNT_SPAN + (divisor >> 1)) & ((1 << DIVIDEND_BITS) - 1)
    quotient = dividend // divisor
    moved = base - quotient if difference < 0 else base + quotient
    return min(max(moved, 0), WORDS - 1)


def counted_table(frequencies):
    """Step entries as the logic's step_table counts them, from each band's frequency at every word (Hz).

    frequencies maps a band code to its 1024 frequencies. Each pair of neighbouring bands present
    gives an up entry for the slower band and a down entry for the faster one. Every band is counted
    at words 64 and 960, an entry is interpolated between the counts of the band it lands in, then
    counted at that word and corrected along the same slope, all in integers. A count below the
    minimum or a band that does not rise from word 64 to 960 raises CountFailure.
    """
    counts = {}
    for band, hz in sorted(frequencies.items()):
        low, high = div8_count(hz[LOW_WORD]), div8_count(hz[HIGH_WORD])
        if min(low, high) < DIV8_MIN or high <= low:
            raise CountFailure(f"band {band} counts {low} at word {LOW_WORD} and {high} at word {HIGH_WORD} "
                               f"(at least {DIV8_MIN}, rising)")
        counts[band] = (low, high)

    step_up, step_down = {}, {}
    for band in sorted(counts):
        if band + 1 not in counts:
            continue
        (low_a, high_a), (low_b, high_b) = counts[band], counts[band + 1]

        # Up entry of the slower band, in the faster one
        guess = _interpolated(LOW_WORD, high_b, low_a, low_a, high_a)
        trial = div8_count(frequencies[band][guess])
        step_up[band + 1] = _interpolated(guess, high_b, trial, low_a, high_a)

        # Down entry of the faster band, in the slower one
        guess = _interpolated(LOW_WORD, low_a, low_b, low_b, high_b)
        trial = div8_count(frequencies[band + 1][guess])
        step_down[band] = _interpolated(guess, low_a, trial, low_b, high_b)
    return step_up, step_down


def lock_point(measured, n, temp_c):
    """Band and word that hold n times the reference at temp_c, nearest mid-scale as band search leaves it."""
    band_map = measured["band_map"]
    tables = at_temperature(band_map, word_tables(band_map), temp_c)
    target = n * REFERENCE_HZ
    candidates = []
    for row, band in enumerate(band_map["bands"]):
        frequency = tables[row]
        if frequency[LOW_WORD] <= target < frequency[HIGH_WORD]:
            word = _inverse(frequency, target)
            candidates.append((abs(word - WORDS / 2), int(band), int(round(word))))
    if not candidates:
        raise ValueError(f"no mapped band holds {target / 1e9:g} GHz between words {LOW_WORD} and {HIGH_WORD} "
                         f"at {temp_c:g} C")
    _, band, word = min(candidates)
    return band, word


# HAND-OVER CASES

HANDOVER_N = (10, 16)
LATEST_SHARE = 0.95  # of the ramp, by which a case's hand-over must come
PAST_END_LSB = 2.0  # beyond the end by LATEST_SHARE, so that the tracking lag cannot hold the word short of it
SHARE_STEPS = 200  # path samples along the ramp
SCALE_REACH = 0.15  # largest band map scale tried, as a natural log
SCALE_STEPS = 1501
STEP_BACK_SHARE = 0.02  # earlier by this after a cycle run whose hand-over came late
STEP_BACKS = 3
LEAD_LSB = 3.0  # how far the word may run ahead of its path at the hand-over


def _words(frequency, targets):
    """Words (continuous, extrapolated past the ends) at which one band's word table reaches each target."""
    words = np.interp(targets, frequency, np.arange(WORDS, dtype=float))
    low, high = targets < frequency[0], targets > frequency[-1]
    words[low] = (targets[low] - frequency[0]) / (frequency[1] - frequency[0])
    words[high] = WORDS - 1 + (targets[high] - frequency[-1]) / (frequency[-1] - frequency[-2])
    return words


class NoHandover(ValueError):
    """No start of the ramp in the mapped bands makes a hand-over."""


def handover_start(measured, n, start_c, stop_c, latest=LATEST_SHARE):
    """Start of a ramp whose first hand-over comes as late as it can, but by latest of the ramp.

    The bracket search can leave the word in either band that holds n times the reference, so a case
    starts in the mid-scale choice or a band next to it, with the whole band map scaled as a ring a
    little faster or slower than the one measured (a process spread). The word need not move one way
    all through the ramp, so its path is read from the band maps at SHARE_STEPS points, at every scale
    of a grid and at the scales that put the path exactly PAST_END_LSB beyond an end at latest. A
    start qualifies when its word lies inside its range, the band it hands over to is mapped, and its
    path is PAST_END_LSB beyond the end by latest. Of those, the one whose path first reaches the end
    latest is taken, then the scale nearest 1. Returns a dict of band, word, scale, the predicted
    share of the ramp at the hand-over, the end word and its side, and the path.
    """
    band_map = measured["band_map"]
    tables = word_tables(band_map)
    rows = {int(band): row for row, band in enumerate(band_map["bands"])}
    target = n * REFERENCE_HZ
    mid, _ = lock_point(measured, n, start_c)
    shares = np.union1d(np.linspace(0.0, 1.0, SHARE_STEPS + 1), [latest])
    limit = int(np.searchsorted(shares, latest))
    along = [at_temperature(band_map, tables, start_c + share * (stop_c - start_c)) for share in shares]
    grid = np.exp(np.linspace(-SCALE_REACH, SCALE_REACH, SCALE_STEPS))

    best = None
    for band in (mid - 1, mid, mid + 1):
        if band not in rows:
            continue
        row = rows[band]
        for sign, end, next_band in ((1, HIGH_WORD, band - 1), (-1, LOW_WORD, band + 1)):
            if next_band not in rows:
                continue
            # Scales that put the path exactly PAST_END_LSB beyond the end at latest
            exact = target / np.interp(end + sign * PAST_END_LSB, np.arange(WORDS), along[limit][row])
            scales = np.append(grid, exact)
            scales = scales[np.abs(np.log(scales)) <= SCALE_REACH]
            paths = np.array([_words(frequency[row], target / scales) for frequency in along])
            past = sign * (paths - end)
            usable = ((paths[0] >= LOW_WORD) & (paths[0] < HIGH_WORD)
                      & (past[:limit + 1].max(axis=0) >= PAST_END_LSB - 1e-6))
            for column in np.flatnonzero(usable):
                index = int(np.argmax(past[:, column] >= 0))
                if index == 0:
                    share = 0.0
                else:
                    before, after = past[index - 1, column], past[index, column]
                    share = shares[index - 1] + (shares[index] - shares[index - 1]) * before / (before - after)
                key = (share, -abs(math.log(scales[column])))
                if best is None or key > best[0]:
                    best = (key, {"band": band, "word": int(round(paths[0, column])), "scale": float(scales[column]),
                                  "predicted_share": float(share), "latest_share": float(latest), "end": end,
                                  "sign": sign, "shares": shares, "path": paths[:, column]})
    if best is None:
        raise NoHandover(f"no mapped band next to band {mid} hands over at {target / 1e9:g} GHz from {start_c:g} C "
                         f"to {stop_c:g} C by {latest:.0%} of the ramp within a band map scale of "
                         f"{math.exp(-SCALE_REACH):.2f} to {math.exp(SCALE_REACH):.2f}")
    return best[1]


def scaled(measured, scale):
    """The measured set with every band's frequency multiplied by scale."""
    band_map = dict(measured["band_map"], hz=measured["band_map"]["hz"] * scale)
    return dict(measured, band_map=band_map)


# INTEGRAL GAIN

def _ki_codes():
    codes = {}
    for exponent in loop.KI_EXPONENTS:
        for mantissa in loop.KI_MANTISSAS:
            codes.setdefault(mantissa * 2.0 ** -exponent, (mantissa, exponent))
    return list(codes.values())


def loop_parameters(measured, n, code=(1, 5)):
    """The measured loop as a model.loop parameter set, with the ring gain of the band holding n times 250 MHz."""
    gains = measured["kvco_hz_per_a"]
    kvco = float(np.interp(n * REFERENCE_HZ, KVCO_KEYS, [gains[key] for key in KVCO_KEYS]))
    return {"icp_a": 0.5 * (measured["icp_up_a"] + measured["icp_down_a"]), "r_ohm": measured["r_ohm"],
            "cripple_f": measured["cripple_f"], "gm_s": measured["gm_s"], "kvco_hz_per_a": kvco,
            "ilsb_a": measured["ilsb_a"], "ki_mantissa": code[0], "ki_exponent": code[1],
            "sigma_s": measured["sigma_s"]}


def integral_code(measured, n=16):
    """Ki register code (mantissa, exponent): the given one, or the one whose zero lies nearest fc/6."""
    measured = checked(measured)
    if "ki_mantissa" in measured:
        return measured["ki_mantissa"], measured["ki_exponent"]

    # Ki moves the sampled crossover a little, so the choice is made twice
    code = (1, 5)
    for _ in range(2):
        crossover = loop.margins(loop_parameters(measured, n, code), n).crossover_hz
        code = min(_ki_codes(), key=lambda candidate: abs(math.log(
            loop.zero_hz(loop_parameters(measured, n, candidate)) * 6 / crossover)))
    return code


# CYCLE LOOP

def _step_split(response):
    """First-cycle share and later share (in seconds of a unit frequency step) of a delayed first-order step."""
    delay, tau = response["delay_s"], response["tau_s"]
    if tau == 0:
        return delay, 0.0, 0.0
    tail = tau * math.exp(-(T_REF - delay) / tau)
    return delay + tau - tail, tail, math.exp(-T_REF / tau)


def _direction(measured, n, start_c, stop_c, ramp_cycles, seed, code, start=None, table_c=None):
    from model.logic import Tracker

    band_map = measured["band_map"]
    tables = word_tables(band_map)
    slopes = np.gradient(tables, axis=2)  # Hz per LSB
    temps = band_map["temps_c"]
    rows = {int(band): row for row, band in enumerate(band_map["bands"])}

    band, word = lock_point(measured, n, start_c) if start is None else start
    step_up, step_down = step_tables(measured, start_c if table_c is None else table_c)

    # Pairs outside the band map get mid-scale, and the ramp stops on the first edge in such a band
    step_up = {key: step_up.get(key, WORDS // 2) for key in range(1, BANDS)}
    step_down = {key: step_down.get(key, WORDS // 2) for key in range(BANDS - 1)}
    tracker = Tracker(band, word, step_up, step_down, *code)
    clock = tracker.clock

    ramp_windows = -(-ramp_cycles // WINDOW)
    settle_cycles = SETTLE_WINDOWS * WINDOW
    step_c = (stop_c - start_c) / ramp_cycles

    # Loop constants
    icp_up, icp_down = measured["icp_up_a"], measured["icp_down_a"]
    boost_up, boost_down = measured["icp_boost_up_a"], measured["icp_boost_down_a"]
    tau = measured["r_ohm"] * measured["cripple_f"]
    decay = math.exp(-T_REF / tau) if tau > 0 else 0.0
    proportional = measured["gm_s"] * measured["r_ohm"] * (1 - decay) / measured["ilsb_a"]  # LSB s per C
    dac_first, dac_tail, dac_decay = _step_split(measured["dac_step"])
    band_first, band_tail, band_decay = _step_split(measured["band_switch"])
    seconds_per_cycle = T_REF / n
    half = T_REF / 2
    sigma = measured["sigma_s"]
    rng = np.random.default_rng(seed)

    # State at lock
    row = rows[band]
    current, x = segment(band_map, start_c)
    cold, hot = tables[current].tolist(), tables[current + 1].tolist()
    slope_cold, slope_hot = slopes[current].tolist(), slopes[current + 1].tolist()
    f_cold, f_span = cold[row][word], hot[row][word] - cold[row][word]
    gain = slope_cold[row][word] + x * (slope_hot[row][word] - slope_cold[row][word])
    pulse = gain * proportional  # ring cycles per C of pump charge
    last = (word, band)
    error = 0.0
    charge = 0.0
    pending_dac = pending_band = 0.0
    decision = False  # retimed sampler output
    errors = array("d")
    record = errors.append
    period = T_REF
    wraps = []
    noise_blocks = []
    handovers = []
    temp_window = start_c

    # Ring cycles and early decisions per window are rebuilt from the errors afterwards, which
    # keeps them out of the loop.
    try:
        for window in range(SETTLE_WINDOWS + ramp_windows):
            # Frequencies are linear in temperature within a segment of the band map, so a window
            # that crosses a mapped temperature keeps the segment in which it began.
            index, x_window = segment(band_map, temp_window)
            if index != current:
                current = index
                cold, hot = tables[current].tolist(), tables[current + 1].tolist()
                slope_cold, slope_hot = slopes[current].tolist(), slopes[current + 1].tolist()
                f_cold, f_span = cold[row][word], hot[row][word] - cold[row][word]
                gain = slope_cold[row][word] + x_window * (slope_hot[row][word] - slope_cold[row][word])
                pulse = gain * proportional
            step_window = 0.0 if window < SETTLE_WINDOWS else step_c
            step = step_window / (temps[current + 1] - temps[current])
            if window % BLOCK_WINDOWS == 0:
                noise_blocks.append(rng.standard_normal(NOISE_BLOCK) * sigma)
                noise = noise_blocks[-1].tolist()
            offset = (window % BLOCK_WINDOWS) * WINDOW
            base = (f_cold + x_window * f_span) * period  # ring cycles this cycle
            drift = f_span * period * step
            for k in range(offset, offset + WINDOW):
                # The decision of the edge before enters the accumulator here, as the retiming flop delays it
                state = clock(decision)
                decision = error + noise[k] < 0

                # Transients still settling from earlier edges
                lost = 0.0
                if pending_dac or pending_band:
                    lost = pending_dac * (1 - dac_decay) + pending_band * (1 - band_decay)
                    pending_dac *= dac_decay
                    pending_band *= band_decay
                    if abs(pending_dac) < 1e-12 and abs(pending_band) < 1e-12:
                        pending_dac = pending_band = 0.0

                # Word or band change on this edge
                if state != last:
                    (word, band), (last_word, last_band) = state, last
                    x = x_window + (k - offset) * step
                    before = f_cold + x * f_span
                    row = rows[band]
                    f_cold, f_span = cold[row][word], hot[row][word] - cold[row][word]
                    gain = slope_cold[row][word] + x * (slope_hot[row][word] - slope_cold[row][word])
                    after = f_cold + x * f_span
                    if band != last_band:
                        between = cold[row][last_word] + x * (hot[row][last_word] - cold[row][last_word])
                        lost += (between - before) * band_first + (after - between) * dac_first
                        pending_band += (between - before) * band_tail
                        pending_dac += (after - between) * dac_tail
                        exact = _inverse([c + x * (h - c) for c, h in zip(cold[row], hot[row])], before)
                        handovers.append((len(errors), last_band, band, last_word, word, word - exact))
                    else:
                        lost += (after - before) * dac_first
                        pending_dac += (after - before) * dac_tail
                    base, drift, pulse = after * period, f_span * period * step, gain * proportional
                    last = state

                record(error)

                # Pump charge into R || Cripple, then the ring over this cycle
                if tracker.boost:
                    charge += (boost_up if error > 0 else boost_down) * error
                else:
                    charge += (icp_up if error > 0 else icp_down) * error
                cycles = base + pulse * charge - lost
                charge *= decay
                error += (n - cycles) * seconds_per_cycle
                if error > half or error < -half:
                    wraps.append((len(errors) - 1, round(error / period)))
                    error -= period * wraps[-1][1]
                base += drift
            temp_window += WINDOW * step_window
        record(error)
    except KeyError as missing:
        raise RuntimeError(f"the ramp needs band {band} or its step entry, which the band map does not hold "
                           f"(from band {last_band} at {temp_window:.1f} C)") from missing

    errors = np.frombuffer(errors, dtype=float)
    noise = np.concatenate(noise_blocks)[:errors.size - 1]
    return _summary(errors, noise, wraps, handovers, n, start_c, stop_c, ramp_cycles, settle_cycles, tracker)


def _summary(errors, noise, wraps, handovers, n, start_c, stop_c, ramp_cycles, settle_cycles, tracker):
    cycles = errors.size - 1
    ramp = errors[settle_cycles:settle_cycles + ramp_cycles]

    # Ring cycles from the phase error: each cycle runs n less the error's change in ring periods
    taken = np.zeros(cycles)
    for index, count in wraps:
        taken[index] = count
    boundaries = np.arange(0, cycles + 1, WINDOW)
    periods_taken = np.concatenate([[0.0], np.cumsum(taken)])[boundaries]
    ring_at_window = n * boundaries - (errors[boundaries] - errors[0] + periods_taken * T_REF) * n / T_REF
    ring_per_window = np.diff(ring_at_window)
    early = np.sum((errors[:-1] + noise < 0).reshape(-1, WINDOW), axis=1)

    # Counts as the lock detector and the monitor read them, windows aligned to the ramp's start
    divided = np.floor(ring_at_window / n)
    divided_counts = np.diff(divided)[SETTLE_WINDOWS:]
    div8 = np.floor(ring_at_window / 8)
    div8_counts = np.diff(div8)[SETTLE_WINDOWS:]

    # Kick: the largest move from the mean of the cycles before, with its sign
    handovers = [item for item in handovers if item[0] >= settle_cycles]
    kicks, preload = [], []
    for index, _, _, _, _, residual in handovers:
        baseline = errors[max(index - KICK_CYCLES, 0):index].mean()
        moves = errors[index:index + KICK_CYCLES] - baseline
        kicks.append(float(moves[np.argmax(np.abs(moves))]) * 1e12)
        preload.append(float(residual))

    return {
        "start_c": start_c,
        "stop_c": stop_c,
        "cycles": ramp_cycles,
        "peak_error_ps": float(np.max(np.abs(ramp))) * 1e12,
        "mean_error_ps": float(np.mean(ramp)) * 1e12,
        "rms_error_ps": float(np.sqrt(np.mean(ramp ** 2))) * 1e12,
        "cycle_slips": len(wraps),
        "count_slips": int(np.sum(np.abs(divided_counts - WINDOW) >= LOCK_COUNT_LIMIT)),
        "handovers": len(handovers),
        "handover_cycles": [index - settle_cycles for index, *_ in handovers],
        "bands": [(old, new) for _, old, new, *_ in handovers],
        "kicks_ps": kicks,
        "preload_error_lsb": preload,
        "window_ring_cycles": ring_per_window[SETTLE_WINDOWS:],
        "settle_ring_cycles": ring_per_window[:SETTLE_WINDOWS],
        "window_early": early[SETTLE_WINDOWS:],
        "div8_counts": div8_counts,
        "step_up": dict(tracker.step_up),
        "step_down": dict(tracker.step_down),
    }


def _runs(arguments, workers):
    """_direction on each argument tuple, in up to two spawned processes (the caller may hold threads)."""
    if workers > 1 and len(arguments) > 1:
        with ProcessPoolExecutor(max_workers=2, mp_context=multiprocessing.get_context("spawn")) as pool:
            return list(pool.map(_direction, *zip(*arguments)))
    return [_direction(*item) for item in arguments]


def _start(measured, n, begin, end, latest):
    """handover_start() as a record, or the mid-scale choice with the reason where no start hands over."""
    try:
        start = handover_start(measured, n, begin, end, latest)
    except NoHandover as reason:
        band, word = lock_point(measured, n, begin)
        return {"band": band, "word": word, "scale": 1.0, "reason": str(reason), "step_backs": 0}
    return dict(start, reason="", step_backs=0)


def _lead(start, share):
    """LSB by which the word ran ahead of its path when it handed over at share of the ramp."""
    return start["sign"] * (start["end"] - float(np.interp(share, start["shares"], start["path"])))


def _handover_runs(measured, n, cycles, seed, code, workers, fresh):
    ends = (RANGE_C, RANGE_C[::-1])
    starts = [_start(measured, n, begin, end, LATEST_SHARE) for begin, end in ends]
    records = [None, None]

    def arguments(index, table_c=None):
        start, (begin, end) = starts[index], ends[index]
        return (scaled(measured, start["scale"]), n, begin, end, cycles, [int(seed), index], code,
                (start["band"], start["word"]), table_c)

    # Stale cases, with a start moved earlier where the tracking lag took the hand-over past latest
    pending = [0, 1]
    while pending:
        for index, record in zip(pending, _runs([arguments(index) for index in pending], workers)):
            records[index] = record
        late = []
        for index in pending:
            start, record = starts[index], records[index]
            if start["reason"]:
                continue
            share = record["handover_cycles"][0] / cycles if record["handovers"] else None
            if share is None or share > LATEST_SHARE:
                if start["step_backs"] == STEP_BACKS:
                    raise ValueError(f"the ramp at N = {n} from {ends[index][0]:g} C made no hand-over by "
                                     f"{start['latest_share']:.0%} after {STEP_BACKS} steps back")
                steps = start["step_backs"] + 1
                starts[index] = dict(_start(measured, n, *ends[index], LATEST_SHARE - steps * STEP_BACK_SHARE),
                                     step_backs=steps)
                if starts[index]["reason"]:
                    raise ValueError(f"the ramp at N = {n} from {ends[index][0]:g} C: {starts[index]['reason']}")
                late.append(index)
                continue
            lead = _lead(start, share)
            if lead > LEAD_LSB:
                raise ValueError(f"the ramp at N = {n} from {ends[index][0]:g} C handed over at {share:.1%} of the "
                                 f"ramp, {lead:.1f} LSB before its path reached the end (predicted "
                                 f"{start['predicted_share']:.1%})")
            start["handover_share"], start["lead_lsb"] = share, lead
        pending = late

    # Fresh entries: the same starts with the table counted at the hand-over's own temperature
    if fresh:
        judged = [index for index in (0, 1) if not starts[index]["reason"]]
        tables = {index: ends[index][0] + (ends[index][1] - ends[index][0]) * starts[index]["handover_share"]
                  for index in judged}
        for index, record in zip(judged, _runs([arguments(index, tables[index]) for index in judged], workers)):
            records[index]["fresh"] = {"table_c": tables[index], "kicks_ps": record["kicks_ps"],
                                       "preload_error_lsb": record["preload_error_lsb"],
                                       "handover_cycles": record["handover_cycles"],
                                       "peak_error_ps": record["peak_error_ps"], "cycle_slips": record["cycle_slips"]}

    for record, start in zip(records, starts):
        record["start"] = {key: value for key, value in start.items() if key not in ("shares", "path")}
    return records


def run(measured: dict, n: int = 16, rate_c_per_ms: float = 5.0, seed: int = 1, workers: int = 1,
        handover: bool = False, fresh: bool = False) -> dict:
    """Full-range temperature ramp, heating from -40 C to 125 C and cooling back, each from lock.

    The figures at the top are the worse of the two directions. Each direction keeps its own
    record (per-window ring cycles for the monitor, hand-overs and their kicks). With two workers
    the directions run in two processes and give the same records.

    By default each direction starts at the mid-scale lock point. With handover set, each starts
    where handover_start() puts it, so that its first hand-over comes as late as it can by
    LATEST_SHARE of the ramp. The cycle run must hand over by then, or the start is moved earlier by
    STEP_BACK_SHARE, at most STEP_BACKS times, and a hand-over more than LEAD_LSB ahead of the
    predicted path stops the run. A direction in which no start can hand over (NoHandover) runs from
    the mid-scale lock point instead, and its record's start gives the reason. With fresh also set,
    each direction that hands over runs again from the same start with the table counted at the
    temperature of its first hand-over, kept under "fresh" in its record.
    """
    measured = checked(measured)
    n = loop._checked_n(n)
    rate = _number("rate_c_per_ms", rate_c_per_ms)
    if rate <= 0:
        raise ValueError(f"rate_c_per_ms must be positive, got {rate!r}")
    if isinstance(seed, bool) or int(seed) != seed or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")
    code = integral_code(measured, n)

    cold, hot = RANGE_C
    cycles = int(round((hot - cold) / rate * 1e-3 / T_REF))
    if handover:
        heating, cooling = _handover_runs(measured, n, cycles, seed, code, workers, fresh)
    else:
        heating, cooling = _runs([(measured, n, begin, end, cycles, [int(seed), index], code)
                                  for index, (begin, end) in enumerate(((cold, hot), (hot, cold)))], workers)
    both = (heating, cooling)
    return {
        "corner": measured["corner"],
        "n": n,
        "rate_c_per_ms": rate,
        "seed": int(seed),
        "ki_mantissa": code[0],
        "ki_exponent": code[1],
        "extrapolated": bool(measured["band_map"]["temps_c"][0] > cold or measured["band_map"]["temps_c"][-1] < hot),
        "peak_error_ps": max(item["peak_error_ps"] for item in both),
        "cycle_slips": max(item["cycle_slips"] for item in both),
        "count_slips": max(item["count_slips"] for item in both),
        "handovers": max(item["handovers"] for item in both),
        "handover": bool(handover),
        "heating": heating,
        "cooling": cooling,
    }


def hold(measured: dict, n: int = 16, temp_c: float | None = None, windows: int = 4, seed: int = 1) -> dict:
    """The locked loop at one temperature (the corner's by default), recorded as one direction of run()."""
    measured = checked(measured)
    n = loop._checked_n(n)
    temp_c = measured["temp_c"] if temp_c is None else _number("temp_c", temp_c)
    if isinstance(windows, bool) or int(windows) != windows or windows < 1:
        raise ValueError(f"windows must be a positive integer, got {windows!r}")
    return _direction(measured, n, temp_c, temp_c, int(windows) * WINDOW, [int(seed), 2], integral_code(measured, n))
