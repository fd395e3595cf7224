"""Phase error of a clock across a frequency hand-over, against the clock extrapolated from before it."""

import math

import numpy as np

MINIMUM_EDGES = 3


def _edges(edges):
    if edges is None:
        raise ValueError("edges are missing")
    values = np.asarray(edges, dtype=float)
    if values.ndim != 1 or values.size < 2 * MINIMUM_EDGES:
        raise ValueError(f"edges must be a list of at least {2 * MINIMUM_EDGES} times")
    if not np.all(np.isfinite(values)):
        raise ValueError("edges hold a value that is not a number")
    if np.any(np.diff(values) <= 0):
        raise ValueError("edges must rise strictly")
    return values


def _time(name, value, positive=False):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} time, got {value!r}")
    return value


def _line(index, edges, label):
    if edges.size < MINIMUM_EDGES:
        raise ValueError(f"{edges.size} edges {label}, {MINIMUM_EDGES} needed")
    period, start = np.polyfit(index, edges, 1)
    if period <= 0:
        raise ValueError(f"the clock {label} runs backwards")
    return period, start


def extrapolated_errors(edges, switch_s, before_s, settle_s, after_s):
    """Errors of the edges after switch_s against an ideal hand-over, with the clocks either side.

    The ideal clock follows the straight-line fit of the edges within before_s ahead of the switch up to
    the switch itself, and from there runs at the period fitted to the edges from switch_s + settle_s to
    switch_s + settle_s + after_s. The residual frequency error of the new setting is so taken out, and
    what remains is the phase that the transient of the switch leaves. Returns the times of the edges
    from the switch to the end of the late window, their errors (positive late), the two periods and the
    settled error (the offset between the late fit and the ideal clock)."""
    edges = _edges(edges)
    switch = _time("switch_s", switch_s)
    before, settle, after = (_time(name, value, positive=True) for name, value in
                             (("before_s", before_s), ("settle_s", settle_s), ("after_s", after_s)))
    index = np.arange(edges.size, dtype=float)

    early = (edges >= switch - before) & (edges < switch)
    late = (edges >= switch + settle) & (edges <= switch + settle + after)
    if edges[-1] < switch + settle + after:
        raise ValueError("the record ends before the late window does")
    period_before, start_before = _line(index[early], edges[early], "before the switch")
    period_after, start_after = _line(index[late], edges[late], "after the settling time")

    # Edge count of the switch instant on the clock before it
    at_switch = (switch - start_before) / period_before
    after_switch = (edges >= switch) & (edges <= switch + settle + after)
    ideal = switch + (index[after_switch] - at_switch) * period_after
    settled = start_after - switch + at_switch * period_after
    return edges[after_switch], edges[after_switch] - ideal, period_before, period_after, settled


def peak(errors):
    """The error of largest magnitude, with its sign."""
    if errors is None:
        raise ValueError("errors are missing")
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("errors must be a non-empty list")
    if not np.all(np.isfinite(values)):
        raise ValueError("errors hold a value that is not a number")
    return float(values[np.argmax(np.abs(values))])


def worst(kicks):
    """The kick of largest magnitude among kicks, keyed by direction, as (direction, kick)."""
    if not kicks:
        raise ValueError("no kicks to compare")
    for name, value in kicks.items():
        if value is None or not math.isfinite(float(value)):
            raise ValueError(f"kick {name} is not a number")
    name = max(kicks, key=lambda key: abs(float(kicks[key])))
    return name, float(kicks[name])


def moment_difference(settled, frequency_hz, band_step_hz):
    """First moment of the band switch less that of the DAC step, from the settled errors of a fresh
    hand-over in each direction, as (direction, difference) for the difference of largest magnitude.

    settled holds the settled error (positive late) by direction: "down" switches to the faster band,
    whose frequency at the same word is band_step_hz higher, and "up" switches back. The band switch
    acting later than the DAC step leaves the ring late after a down hand-over and early after an up one.
    """
    if settled is None or set(settled) != {"down", "up"}:
        raise ValueError(f"settled errors of exactly down and up are needed, got {settled!r}")
    frequency = _time("frequency_hz", frequency_hz, positive=True)
    band_step = _time("band_step_hz", band_step_hz, positive=True)
    values = {name: _time(f"settled[{name}]", value) for name, value in settled.items()}
    scale = frequency / band_step
    return worst({"down": values["down"] * scale, "up": -values["up"] * scale})
