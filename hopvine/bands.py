import numpy as np

from hopvine.measure import _count, _number, _vector, _waveform, crossings


def window_frequency(time, voltage, level, start, stop, periods):
    """Frequency from the rising crossings of level within [start, stop], which must hold at least periods cycles."""
    time, voltage = _waveform(time, voltage)
    start, stop = _number("start", start), _number("stop", stop)
    periods = _count("periods", periods, 1)
    if stop <= start:
        raise ValueError("the window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window runs outside the record")
    edges = crossings(time, voltage, level, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < periods + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} cycles in the window, {periods} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_frequency(time, phases, level, start, stop, periods):
    """Frequency from the rising and the falling crossings of level by every phase within [start, stop].

    Each phase and direction with two or more crossings there adds its cycles, and together they must
    hold at least periods cycles. Pooling them averages the interpolation error of the edges.
    """
    if phases is None or len(phases) == 0:
        raise ValueError("no phases")
    start, stop = _number("start", start), _number("stop", stop)
    periods = _count("periods", periods, 1)
    if stop <= start:
        raise ValueError("the window ends before it starts")
    cycles, span = 0, 0.0
    for voltage in phases:
        record, voltage = _waveform(time, voltage)
        if start < record[0] or stop > record[-1]:
            raise ValueError("the window runs outside the record")
        for direction in (1, -1):
            edges = crossings(record, voltage, level, direction)
            edges = edges[(edges >= start) & (edges <= stop)]
            if edges.size >= 2:
                cycles += edges.size - 1
                span += edges[-1] - edges[0]
    if cycles < periods:
        raise ValueError(f"{cycles} cycles in the window over every phase, {periods} needed")
    return cycles / span


def reaching_bands(codes, lows, highs, span):
    """Band codes whose range meets span, as a range. codes must be consecutive and rising.

    lows and highs are each band's frequency at the lowest and highest word.
    """
    codes = _vector("codes", codes, minimum=1)
    lows = _vector("lows", lows, minimum=1)
    highs = _vector("highs", highs, minimum=1)
    if not lows.size == highs.size == codes.size:
        raise ValueError(f"{codes.size} codes, {lows.size} low ends and {highs.size} high ends")
    if np.any(np.diff(codes) != 1) or np.any(codes != np.round(codes)):
        raise ValueError("codes are not consecutive")
    if np.any(highs <= lows):
        raise ValueError("a band does not rise with word")
    if np.any(np.diff(lows) >= 0) or np.any(np.diff(highs) >= 0):
        raise ValueError("frequency does not fall with band code")
    if span is None or len(span) != 2:
        raise ValueError("span must be (lowest, highest)")
    bottom, top = (_number("span", value, positive=True) for value in span)
    if top <= bottom:
        raise ValueError("the span ends before it starts")
    inside = np.flatnonzero((highs >= bottom) & (lows <= top))
    if inside.size == 0:
        raise ValueError(f"no band reaches {bottom:.6g} to {top:.6g}")
    return range(int(codes[inside[0]]), int(codes[inside[-1]]) + 1)


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], by the trapezoid rule."""
    time, values = _waveform(time, values)
    start, stop = _number("start", start), _number("stop", stop)
    if stop <= start:
        raise ValueError("the window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window runs outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def matching_word(words, frequencies, target):
    """Word at which a band reaches target, by linear interpolation between measured words.

    Frequency must rise with word, and target must lie within the measured span.
    """
    words = _vector("words", words, minimum=2)
    frequencies = _vector("frequencies", frequencies, minimum=2)
    target = _number("target", target, positive=True)
    if words.size != frequencies.size:
        raise ValueError(f"{words.size} words for {frequencies.size} frequencies")
    if np.any(np.diff(words) <= 0):
        raise ValueError("words are not strictly increasing")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency does not rise with word")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"target {target:.6g} lies outside {frequencies[0]:.6g} to {frequencies[-1]:.6g}")
    return float(np.interp(target, frequencies, words))


def band_overlaps(lows, highs):
    """Overlap of each neighbouring band pair as a fraction of the wider band of the pair.

    lows and highs are each band's frequency at the lowest and highest word, band 0 fastest.
    """
    lows = _vector("lows", lows, minimum=2)
    highs = _vector("highs", highs, minimum=2)
    if lows.size != highs.size:
        raise ValueError(f"{lows.size} low ends for {highs.size} high ends")
    if np.any(highs <= lows):
        raise ValueError("a band does not rise with word")
    widths = highs - lows
    wider = np.maximum(widths[:-1], widths[1:])
    return (np.minimum(highs[:-1], highs[1:]) - np.maximum(lows[:-1], lows[1:])) / wider


def smallest_overlap(lows, highs):
    """Smallest overlap of neighbouring bands and the index of the faster band of that pair."""
    shares = band_overlaps(lows, highs)
    worst = int(np.argmin(shares))
    return float(shares[worst]), worst


def range_misses(fastest, slowest, top, bottom):
    """Parts whose fastest setting runs under top or whose slowest runs over bottom.

    fastest and slowest hold each part's frequency at its fastest and slowest setting. Returns the
    indices of the parts that miss, the part whose fastest setting is slowest and the part whose slowest
    setting is fastest."""
    fastest = _vector("fastest", fastest)
    slowest = _vector("slowest", slowest)
    if fastest.size != slowest.size:
        raise ValueError(f"{fastest.size} fastest settings for {slowest.size} slowest")
    top, bottom = _number("top", top, positive=True), _number("bottom", bottom, positive=True)
    if bottom >= top:
        raise ValueError("the span ends before it starts")
    if np.any(slowest <= 0) or np.any(fastest <= slowest):
        raise ValueError("a part's slowest setting does not run below its fastest")
    misses = np.flatnonzero((fastest < top) | (slowest > bottom))
    return {"misses": [int(index) for index in misses], "slowest_top": int(np.argmin(fastest)),
            "fastest_bottom": int(np.argmax(slowest))}
