import math
from pathlib import Path

import numpy as np

MIN_OFFSET_PERIODS = 2
CARRIER_MIN_SHARE = 0.25  # carrier amplitude against half the swing


# INPUT CHECKS

def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} entries, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _waveform(time, voltage):
    time = _vector("time", time, minimum=2)
    voltage = _vector("voltage", voltage, minimum=2)
    if time.size != voltage.size:
        raise ValueError(f"time has {time.size} samples and voltage {voltage.size}")

    # Equal neighbours are kept because a zero step does no harm to the interpolation.
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if time[-1] <= time[0]:
        raise ValueError("time span is zero")
    return time, voltage


def _edges(name, edges):
    edges = _vector(name, edges)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


# EDGES

def crossings(time, voltage, level, direction):
    """Times where voltage crosses level (direction +1 rising, -1 falling), interpolated linearly."""
    time, voltage = _waveform(time, voltage)
    level = _number("level", level)
    if direction not in (1, -1) or isinstance(direction, bool):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")

    above = voltage >= level
    if direction == 1:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        kind = "rising" if direction == 1 else "falling"
        raise ValueError(f"no {kind} crossing of {level} in the record")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# FILES

def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file as {"time": ..., name: ...}, with or without wr_singlescale."""
    if path is None:
        raise ValueError("wrdata path is missing")
    if isinstance(names, str) or not names:
        raise ValueError("names must be a non-empty list of vector names")
    names = list(names)
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names must be unique and must not include time: {names}")

    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # Header from wr_vecnames
    first = lines[0][1]
    try:
        float(first[0])
    except ValueError:
        header = [word for word in first if word.lower() != "time"]
        if [word.lower() for word in header] != [name.lower() for name in names]:
            raise ValueError(f"{path}: header names {header}, expected {names}")
        lines = lines[1:]

    if not lines:
        raise ValueError(f"{path} has a header and no data")

    # Layout
    width = len(lines[0][1])
    if width == 2 * len(names):
        shared_scale = False
    elif width == len(names) + 1:
        shared_scale = True
    else:
        raise ValueError(f"{path}: {width} columns for {len(names)} vectors")

    rows = []
    for number, words in lines:
        if len(words) != width:
            raise ValueError(f"{path} line {number}: {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in {' '.join(words)!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, needs at least 2")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} contains NaN or infinity")

    if shared_scale:
        # Two vectors written with their own time columns also fit the shared layout of three.
        paired_look = width % 2 == 0 and all(np.array_equal(table[:, k], table[:, 0]) for k in range(2, width, 2))
        if len(names) > 1 and paired_look:
            raise ValueError(f"{path}: columns hold {width // 2} vectors with their own time, not {len(names)}")
        time = table[:, 0]
        columns = [table[:, 1 + k] for k in range(len(names))]
    else:
        time = table[:, 0]
        for k in range(1, len(names)):
            if not np.array_equal(table[:, 2 * k], time):
                raise ValueError(f"{path}: time column of {names[k]} differs from the first")
        columns = [table[:, 2 * k + 1] for k in range(len(names))]

    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return {"time": time, **dict(zip(names, columns))}


# LOOP FIGURES

def phase_errors(ref_edges, div_edges, period):
    """Divided edge minus its reference edge for every paired reference edge (positive when div lags)."""
    ref = _edges("reference edges", ref_edges)
    div = _edges("divided edges", div_edges)
    period = _number("period", period, positive=True)
    half = period / 2

    # A reference spacing far from period means a lost edge or a period in the wrong unit.
    spacing = np.diff(ref)
    if np.any((spacing < 0.5 * period) | (spacing > 1.5 * period)):
        worst = spacing[np.argmax(np.abs(spacing - period))]
        raise ValueError(f"reference spacing {worst:.4g} s does not match period {period:.4g} s")

    # Nearest divided edge
    right = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    left = np.clip(right - 1, 0, div.size - 1)
    nearest = np.where(np.abs(div[left] - ref) <= np.abs(div[right] - ref), left, right)
    error = div[nearest] - ref
    paired = np.abs(error) < half

    # Unpaired edges are allowed only where the other record has not started or has ended.
    inside = (ref >= div[0] - half) & (ref <= div[-1] + half)
    lost = ~paired & inside
    if np.any(lost):
        raise ValueError(f"reference edge at {ref[lost][0]:.6g} s has no divided edge within half a period")
    if not np.any(paired):
        raise ValueError("no reference edge has a divided edge within half a period")

    used = nearest[paired]
    if np.any(np.diff(used) <= 0):
        raise ValueError("a divided edge is nearest to two reference edges")
    spare = np.ones(div.size, dtype=bool)
    spare[used] = False
    spare &= (div >= ref[0] - half) & (div <= ref[-1] + half)
    if np.any(spare):
        raise ValueError(f"divided edge at {div[spare][0]:.6g} s has no reference edge within half a period")

    return error[paired]


def peak_error(errors, last):
    """Largest magnitude among the last entries of errors."""
    last = _count("last", last, 1)
    errors = _vector("errors", errors)
    if errors.size < last:
        raise ValueError(f"errors has {errors.size} entries, fewer than the {last} requested")
    return float(np.max(np.abs(errors[-last:])))


def count_error(ref_edges, div_edges, start, stop, recorded=None):
    """Divided edges minus reference edges in [start, stop). The window must lie inside the records,
    which run from the first reference edge to the last one, or to recorded when given (the time up to
    which both clocks were recorded)."""
    ref = _edges("reference edges", ref_edges)
    div = _edges("divided edges", div_edges)
    start = _number("start", start)
    stop = _number("stop", stop)
    end = ref[-1]
    if recorded is not None:
        end = _number("recorded", recorded)
        if end < max(ref[-1], div[-1]):
            raise ValueError(f"the records end at {end:.6g} s, before their own last edge")
    if stop <= start:
        raise ValueError(f"window [{start}, {stop}) is empty")
    if start < ref[0] or stop > end:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}) runs outside the reference record "
                         f"[{ref[0]:.6g}, {end:.6g}]")

    def inside(edges):
        return int(np.searchsorted(edges, stop, side="left") - np.searchsorted(edges, start, side="left"))

    return inside(div) - inside(ref)


# step_s shifts every reference edge from errors[step_cycle] on (positive = reference delayed), so
# the error (div minus ref) drops by step_s there. The result is 1 when the later half of the
# following cycles has moved back by the sign of step_s and shed at least a quarter of the jump,
# so a loop that does nothing reads 0.
def correction_sign(errors, step_cycle, step_s):
    errors = _vector("errors", errors)
    step_cycle = _count("step_cycle", step_cycle, 1)
    step_s = _number("step_s", step_s)
    if step_s == 0:
        raise ValueError("step_s is zero")
    following = errors[step_cycle + 1:]
    if following.size < 4:
        raise ValueError(f"{following.size} cycles after the step, needs at least 4")

    baseline = np.mean(errors[:step_cycle])
    before = np.max(np.abs(errors[:step_cycle] - baseline))
    if before >= abs(step_s) / 2:
        raise ValueError(f"error moves by {before:.4g} s before cycle {step_cycle}, so the step is not there")
    jump = errors[step_cycle] - baseline
    if jump * step_s >= 0 or abs(jump) < abs(step_s) / 2:
        raise ValueError(f"error at cycle {step_cycle} moved by {jump:.4g} s, "
                         f"which does not show a step of {step_s:.4g} s")

    late = np.mean(following[following.size // 2:]) - baseline
    moved_back = (late - jump) * math.copysign(1.0, step_s) > 0
    shrunk = abs(late) <= 0.75 * abs(jump)
    return int(moved_back and shrunk)


# SPECTRUM

def spur_dbc(time, voltage, carrier_hz, offset_hz):
    """Worse of the two sidebands at carrier_hz +/- offset_hz, in dB below the carrier."""
    time, voltage = _waveform(time, voltage)
    carrier_hz = _number("carrier_hz", carrier_hz, positive=True)
    offset_hz = _number("offset_hz", offset_hz, positive=True)
    if offset_hz >= carrier_hz:
        raise ValueError(f"offset {offset_hz:.4g} Hz is not below the carrier {carrier_hz:.4g} Hz")

    # Round-off must not lose a whole period
    periods = math.floor((time[-1] - time[0]) * offset_hz * (1 + 1e-12))
    if periods < MIN_OFFSET_PERIODS:
        raise ValueError(f"record holds {periods} offset periods, needs at least {MIN_OFFSET_PERIODS}")

    # Resample at 256 points a carrier cycle over the last whole offset periods. That is finer than
    # the simulator's step at the edges, and the clock harmonics that alias back onto the sidebands
    # lie far down the edge roll-off.
    span = periods / offset_hz
    points = periods * math.ceil(256 * carrier_hz / offset_hz)
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, voltage)
    samples -= samples.mean()

    # The windowed DFT is taken at the three exact frequencies rather than at FFT bins. The window
    # spans a whole number of offset periods, so the periodic Hann window puts its nulls on the
    # neighbouring tones even when the carrier falls between bins.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    weighted = samples * window
    phase = 2j * np.pi * (grid - grid[0])

    def amplitude(frequency):
        return 2 * abs(np.dot(weighted, np.exp(-phase * frequency))) / window.sum()

    carrier = amplitude(carrier_hz)
    swing = (voltage.max() - voltage.min()) / 2
    if carrier < CARRIER_MIN_SHARE * swing:
        raise ValueError(f"no carrier at {carrier_hz:.6g} Hz: amplitude {carrier:.3g} against half swing {swing:.3g}")

    lower = amplitude(carrier_hz - offset_hz)
    upper = amplitude(carrier_hz + offset_hz)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(max(lower, upper) / carrier))


# BUS AND CHARGE

def bus_values(time, bits, level, at):
    """Unsigned value of a bus at the times in at, bits[0] being the least significant line.

    A line within a quarter of the swing of level at a sampling time is between states and raises."""
    if bits is None or isinstance(bits, (str, bytes)) or len(bits) == 0:
        raise ValueError("bits must be a non-empty list of waveforms")
    time = _vector("time", time, minimum=2)
    level = _number("level", level, positive=True)
    at = _vector("sampling times", at)
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if at.min() < time[0] or at.max() > time[-1]:
        raise ValueError("a sampling time lies outside the record")
    values = np.zeros(at.size, dtype=np.int64)
    for index, line in enumerate(bits):
        line = _vector(f"bit {index}", line, minimum=2)
        if line.size != time.size:
            raise ValueError(f"bit {index} has {line.size} samples and time {time.size}")
        sampled = np.interp(at, time, line)
        if np.any(np.abs(sampled - level) < level / 2):
            raise ValueError(f"bit {index} is between states at a sampling time")
        values += (sampled > level).astype(np.int64) << index
    return values


def window_charges(time, current, starts, stops):
    """Integral of current over each window [starts[k], stops[k]], by the trapezoid rule."""
    time, current = _waveform(time, current)
    starts = _vector("window starts", starts)
    stops = _vector("window stops", stops)
    if starts.size != stops.size:
        raise ValueError(f"{starts.size} window starts for {stops.size} stops")
    if np.any(stops <= starts):
        raise ValueError("a window ends before it starts")
    if starts.min() < time[0] or stops.max() > time[-1]:
        raise ValueError("a window runs outside the record")
    charges = []
    for start, stop in zip(starts, stops):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        samples = np.interp(grid, time, current)
        charges.append(float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)))
    return np.array(charges)


# LOCK POINT AND SPREAD OVER SEEDS

def lock_point(skews, early, checks, resolution):
    """Skew at which a bang-bang sampler's decision flips, from cycles of known skew and decision.

    skews are divided minus reference edge (positive when div lags) and early is the decision of the
    same cycle. The first checks cycles lie far from the flip and must read early exactly when div
    leads, so a sampler that does not flip between them fails there. Every early cycle must lie below every late one, and the closest pair must be within
    resolution. Returns the midpoint of that pair."""
    skews = _vector("skews", skews, minimum=2)
    if early is None or isinstance(early, (str, bytes)):
        raise ValueError("early is missing")
    early = np.asarray(early)
    if early.dtype != bool or early.shape != skews.shape:
        raise ValueError(f"early must be {skews.size} booleans, got {early.dtype} of shape {early.shape}")
    checks = _count("checks", checks, 2)
    resolution = _number("resolution", resolution, positive=True)
    if skews.size <= checks:
        raise ValueError(f"{skews.size} cycles leave none after the {checks} checks")

    wrong = early[:checks] != (skews[:checks] < 0)
    if np.any(wrong):
        index = int(np.flatnonzero(wrong)[0])
        side = "early" if early[index] else "late"
        raise ValueError(f"check cycle {index} at {skews[index]:.4g} s reads {side}")

    latest_early = np.max(skews[early])
    earliest_late = np.min(skews[~early])
    if latest_early >= earliest_late:
        raise ValueError(f"an early decision at {latest_early:.4g} s lies past a late one at {earliest_late:.4g} s")
    if earliest_late - latest_early > resolution:
        raise ValueError(f"the flip lies between {latest_early:.4g} and {earliest_late:.4g} s, "
                         f"wider than {resolution:.4g} s")
    return float((latest_early + earliest_late) / 2)


def seed_spread(values):
    """|mean| + 3 sigma over seeds (sample sigma), with the mean, sigma and the seed farthest from zero."""
    values = _vector("values", values, minimum=2)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    worst = int(np.argmax(np.abs(values)))
    return {"error": abs(mean) + 3 * sigma, "mean": mean, "sigma": sigma, "worst": float(values[worst]),
            "worst_index": worst}


def level_shift(values, nominal):
    """seed_spread of each seed's level minus the level without offsets."""
    values = _vector("values", values, minimum=2)
    nominal = _number("nominal", nominal)
    return seed_spread(values - nominal)


def charge_at_lock(skews, charges, point):
    """Net charge a cycle at the lock point, from a straight line through cycles of known skew.

    skews are divided minus reference edge and charges the pump's net charge into its filter in the same
    cycles. The point must lie inside the span of skews. Returns the charge at the point and the slope
    of the line, which is the pump current and must be positive: a divided edge that lags widens up."""
    skews = _vector("skews", skews, minimum=3)
    charges = _vector("charges", charges, minimum=3)
    if charges.size != skews.size:
        raise ValueError(f"{charges.size} charges for {skews.size} skews")
    point = _number("point", point)
    if not skews.min() <= point <= skews.max():
        raise ValueError(f"point {point:.4g} s lies outside the skews, {skews.min():.4g} to {skews.max():.4g} s")
    if np.unique(skews).size < 2:
        raise ValueError("every cycle has the same skew, so no slope can be found")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise ValueError(f"the charge falls by {-slope:.4g} A as the divided edge lags")
    return {"charge": float(intercept + slope * point), "current": float(slope)}


# PHASE SPACING

def phase_spacing(phase_edges, cycles):
    """Spacing errors of neighbouring phases against an eighth of the cycle, over the last cycles.

    phase_edges holds the rising (or falling) edges of ph0 to ph7, each phase 45 degrees behind the one
    before. A cycle runs from one ph0 edge to the next, so its last pair is ph7 to the next ph0, and each
    spacing is judged against an eighth of that cycle's own period. Returns the errors (cycles by eight,
    pair k being phk to the next phase), their mean over the cycles for each pair, and the pair whose
    mean error is largest in magnitude.
    """
    if phase_edges is None or isinstance(phase_edges, (str, bytes)) or len(phase_edges) != 8:
        raise ValueError("phase_edges must hold the edges of exactly eight phases")
    cycles = _count("cycles", cycles, 1)
    edges = [_edges(f"ph{index} edges", values) for index, values in enumerate(phase_edges)]

    # Cycles are counted back from the last ph0 edge that has a ph7 edge before it.
    starts = edges[0]
    ends = np.flatnonzero(starts > edges[7][0])
    if ends.size == 0 or ends[-1] < cycles:
        raise ValueError(f"the record holds fewer than {cycles} whole cycles of ph0")
    last = ends[-1]

    errors = []
    for index in range(last - cycles, last):
        begin, end = starts[index], starts[index + 1]
        period = end - begin
        times = [begin]
        for phase in range(1, 8):
            inside = edges[phase][(edges[phase] > begin) & (edges[phase] < end)]
            if inside.size != 1:
                raise ValueError(f"ph{phase} has {inside.size} edges in the cycle from {begin:.6g} s")
            times.append(inside[0])
        times.append(end)
        spacing = np.diff(times)
        if np.any(spacing <= 0):
            raise ValueError(f"phases out of order in the cycle from {begin:.6g} s: spacings {spacing}")
        errors.append(spacing - period / 8)

    errors = np.array(errors)
    mean = errors.mean(axis=0)
    worst = int(np.argmax(np.abs(mean)))
    return {"errors": errors, "mean": mean, "worst_pair": worst, "worst": float(mean[worst])}
