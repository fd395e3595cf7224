"""Noise spectra, their shaping by the loop and their integration into jitter."""

import math
from pathlib import Path

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23


# INPUT CHECKS

def spectrum(freq, psd, name="spectrum"):
    """Frequency and PSD as float arrays. Unequal lengths, fewer than two points, a frequency that is not
    positive and rising, or a PSD that is negative or not finite raise ValueError."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or psd.shape != freq.shape or len(freq) < 2:
        raise ValueError(f"{name}: frequency and PSD must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ValueError(f"{name}: NaN or infinite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{name}: frequency must be positive and rising")
    if np.any(psd < 0):
        raise ValueError(f"{name}: negative PSD")
    return freq, psd


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, got {value!r}")
    return value


# INTEGRATION

def integrate(freq, psd, low, high, points_per_decade=200):
    """Integral of a one-sided PSD from low to high (Hz), log-log interpolated between the given points.

    Both limits must lie inside the spectrum's own range, so nothing is extrapolated."""
    freq, psd = spectrum(freq, psd)
    low, high = _positive("low", low), _positive("high", high)
    if not low < high:
        raise ValueError(f"integration limits {low:g} to {high:g} Hz are not rising")
    if low < freq[0] * (1 - 1e-12) or high > freq[-1] * (1 + 1e-12):
        raise ValueError(f"integration from {low:g} to {high:g} Hz leaves the spectrum ({freq[0]:g} to {freq[-1]:g} Hz)")

    count = max(2, int(math.ceil(points_per_decade * math.log10(high / low))) + 1)
    grid = np.logspace(math.log10(low), math.log10(high), count)
    grid = np.unique(np.concatenate([grid, freq[(freq > low) & (freq < high)]]))

    # Zero stretches stay zero in log-log interpolation through a tiny floor
    floor = np.max(psd) * 1e-300 if np.max(psd) > 0 else 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, floor))))
    values[values <= floor * 1.000001] = 0.0
    return float(np.trapezoid(values, grid))


def rms(freq, psd, low, high):
    """Square root of the integrated PSD, e.g. rms jitter in seconds from a PSD in s^2/Hz."""
    return math.sqrt(integrate(freq, psd, low, high))


# SOURCE SPECTRA (one-sided, in s^2/Hz of edge time)

def free_running(freq, current_psd, kvco_hz_per_a, carrier_hz):
    """Edge-time PSD of a free-running ring driven by a noise current on itune (A^2/Hz).

    The ring runs KI*i faster, so its edges move by -KI*i/f0 seconds a second."""
    freq, current_psd = spectrum(freq, current_psd, "itune noise")
    kvco = _positive("kvco_hz_per_a", kvco_hz_per_a)
    carrier = _positive("carrier_hz", carrier_hz)
    return (kvco / carrier) ** 2 * current_psd / (2 * math.pi * freq) ** 2


def ring_device(freq, white_psd, flicker_psd, sensitivity_rms, sensitivity_mean, nodes):
    """Edge-time PSD of a ring from the noise current of its nodes and their impulse sensitivity.

    white_psd and flicker_psd are one node's noise current (A^2/Hz); the sensitivity is the edge shift per
    injected charge (s/C). White noise reaches the edges through the rms of the sensitivity, and low-frequency
    noise through its mean."""
    freq, white_psd = spectrum(freq, white_psd, "ring white noise")
    _, flicker_psd = spectrum(freq, flicker_psd, "ring flicker noise")
    if not math.isfinite(sensitivity_mean) or not math.isfinite(sensitivity_rms) or sensitivity_rms < abs(sensitivity_mean):
        raise ValueError("the sensitivity's rms must be finite and at least its mean")
    if int(nodes) != nodes or nodes < 1:
        raise ValueError(f"nodes must be a positive integer, got {nodes!r}")
    rate = nodes * (white_psd * sensitivity_rms ** 2 + flicker_psd * sensitivity_mean ** 2)
    return rate / (2 * math.pi * freq) ** 2


def sampled_white(freq, sigma_s, period_s):
    """One-sided PSD of an independent timing error of rms sigma_s at each edge of a clock of period_s."""
    freq = np.asarray(freq, dtype=float)
    sigma = float(sigma_s)
    if not math.isfinite(sigma) or sigma < 0:
        raise ValueError(f"sigma_s must be finite and not negative, got {sigma_s!r}")
    period = _positive("period_s", period_s)
    if np.any(freq > 0.5 / period * (1 + 1e-9)):
        raise ValueError("a sampled error has no spectrum above half its rate")
    return np.full(freq.shape, 2 * period * sigma ** 2)


def pump_input(freq, current_psd, on_time_s, icp_a, period_s):
    """Input-referred timing PSD of pump noise that flows only while the pump is on for on_time_s a cycle.

    The charge of one cycle has variance S*t_on/2 for a one-sided current PSD S, and the pump turns a timing
    error e into the charge Icp*e."""
    freq, current_psd = spectrum(freq, current_psd, "pump noise")
    on_time = _positive("on_time_s", on_time_s)
    period = _positive("period_s", period_s)
    if on_time > period:
        raise ValueError("the pump cannot be on longer than a cycle")
    icp = _positive("icp_a", icp_a)
    variance = current_psd * on_time / 2 / icp ** 2
    return sampled_white(freq, 1.0, period) * variance


def gate_jitter(voltage_noise_rms, slew_v_per_s):
    """Timing jitter of an edge from the rms noise voltage at its switching point and its slew rate."""
    noise = float(voltage_noise_rms)
    if not math.isfinite(noise) or noise < 0:
        raise ValueError(f"noise voltage must be finite and not negative, got {voltage_noise_rms!r}")
    return noise / _positive("slew_v_per_s", slew_v_per_s)


# LOOP SHAPING

def loop_response(numerator, denominator, freq, period_s):
    """L(e^jwT) of a sampled loop gain given by its polynomial coefficients in z."""
    freq = np.asarray(freq, dtype=float)
    period = _positive("period_s", period_s)
    if np.any(freq <= 0) or np.any(freq >= 0.5 / period):
        raise ValueError("the loop response is read between 0 and half the reference rate")
    z = np.exp(2j * math.pi * freq * period)
    return np.polyval(numerator, z) / np.polyval(denominator, z)


def shaped(gain, input_psd=None, oscillator_psd=None):
    """Output edge-time PSD: input sources pass as L/(1+L), oscillator sources as 1/(1+L)."""
    gain = np.asarray(gain, dtype=complex)
    total = np.zeros(gain.shape)
    if input_psd is not None:
        total += np.abs(gain / (1 + gain)) ** 2 * np.asarray(input_psd, dtype=float)
    if oscillator_psd is not None:
        total += np.abs(1 / (1 + gain)) ** 2 * np.asarray(oscillator_psd, dtype=float)
    return total


# TIME-DOMAIN MEASUREMENTS

def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be at least four finite rising times")
    return edges


def kick_shifts(edges, kick_times, before=2, skip=1, after=2):
    """Shift of the edge train (s, positive = later) caused by each kick.

    The period is the median of the edge spacings, so kicks must be sparse. For each kick the mean residual
    of `after` edges, starting `skip` edges past the kick, is compared with that of the `before` edges
    preceding it."""
    edges = _edges(edges)
    kicks = np.asarray(kick_times, dtype=float)
    if kicks.ndim != 1 or len(kicks) == 0 or not np.all(np.isfinite(kicks)):
        raise ValueError("kick times must be a non-empty list of finite times")
    period = float(np.median(np.diff(edges)))
    residual = edges - period * np.arange(len(edges))
    shifts = []
    for kick in kicks:
        first = int(np.searchsorted(edges, kick))
        if first - before < 0 or first + skip + after > len(edges):
            raise ValueError(f"kick at {kick:.4g} s has too few edges around it")
        shifts.append(np.mean(residual[first + skip:first + skip + after]) - np.mean(residual[first - before:first]))
    return np.array(shifts), period


def step_moment(edges, switch_s, settle=3, window=4):
    """Delay and time constant of a frequency step that starts at switch_s, from the edges around it.

    The edges well before and after the switch give the two frequencies; the first moment (delay plus time
    constant) is the delay of the equivalent instant step, and the split between delay and time constant is
    the one that best fits the edges in between. Returns (delay_s, tau_s, f_before_hz, f_after_hz)."""
    edges = _edges(edges)
    switch = float(switch_s)
    index = int(np.searchsorted(edges, switch))
    if index < window or index + settle + window > len(edges):
        raise ValueError("too few edges around the switch")
    n = np.arange(len(edges), dtype=float)
    early = slice(index - window, index)
    late = slice(index + settle, index + settle + window)
    slope_before, start_before = np.polyfit(n[early], edges[early], 1)
    slope_after, start_after = np.polyfit(n[late], edges[late], 1)
    f_before, f_after = 1 / slope_before, 1 / slope_after
    if abs(f_after / f_before - 1) < 1e-4:
        raise ValueError("the frequency does not step")

    # Phase of the pre-switch train equals that of the post-switch train at switch + moment
    moment = (start_before * f_before - start_after * f_after) / (f_before - f_after) - switch
    if moment < -0.25 * slope_before:
        raise ValueError(f"the frequency steps {-moment * 1e12:.1f} ps before its switch")
    moment = max(moment, 0.0)

    def phase(t, tau):
        delay = moment - tau
        cycles = f_before * (t - switch)
        later = t > switch + delay
        if tau > 0:
            elapsed = np.where(later, t - switch - delay, 0.0)
            cycles += (f_after - f_before) * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
        else:
            cycles += (f_after - f_before) * np.where(later, t - switch - delay, 0.0)
        return cycles

    middle = slice(index, index + settle + window)
    offset = (switch - start_before) * f_before  # phase of the switch in cycles of the pre-switch train
    best = None
    for tau in np.linspace(0, moment, 81):
        predicted = offset + phase(edges[middle], tau)
        error = float(np.sum((predicted - n[middle]) ** 2))
        if best is None or error < best[0]:
            best = (error, tau)
    tau = float(best[1])
    return moment - tau, tau, f_before, f_after


def sampled_rms(samples, rate_hz, low, high, segment=1 << 16):
    """Rms of a uniformly sampled record between low and high (Hz), from its Welch spectrum.

    Hann window, segments of `segment` samples overlapping by half, each with its own mean removed. A bin
    counts for the part of its width that lies inside the band. The band must start at least two bins above
    zero, where the window's main lobe no longer holds the removed mean, and end at half the rate or below."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("samples must be a non-empty 1-D record")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples: NaN or infinite value")
    rate = _positive("rate_hz", rate_hz)
    if isinstance(segment, bool) or int(segment) != segment or segment < 16:
        raise ValueError(f"segment must be an integer of at least 16, got {segment!r}")
    segment = int(segment)
    if samples.size < segment:
        raise ValueError(f"{samples.size} samples are fewer than one segment of {segment}")
    low, high = _positive("low", low), _positive("high", high)
    width = rate / segment
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is not rising")
    if high > rate / 2 * (1 + 1e-12):
        raise ValueError(f"band ends at {high:g} Hz, above half the rate ({rate / 2:g} Hz)")
    if low < 2 * width:
        raise ValueError(f"band starts at {low:g} Hz, within two bins ({2 * width:g} Hz) of zero")

    freq, psd = signal.welch(samples, fs=rate, window="hann", nperseg=segment, noverlap=segment // 2,
                             detrend="constant", scaling="density")
    inside = np.clip(np.minimum(freq + width / 2, high) - np.maximum(freq - width / 2, low), 0.0, None)
    return math.sqrt(float(np.sum(psd * inside)))


# NGSPICE RAW FILES

def read_raw(path):
    """Real vectors of the first plot of an ASCII raw file, as {name: array}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    if "complex" in header.get("flags", "") or index + count + 1 >= len(lines):
        raise ValueError(f"{path}: complex or truncated raw file")
    names = [lines[index + 1 + k].split()[1] for k in range(count)]
    if lines[index + 1 + count].strip() != "Values:":
        raise ValueError(f"{path}: no Values section after {count} variables")

    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(table[:, 0] != np.arange(points)):
        raise ValueError(f"{path}: points out of order")
    return {name: table[:, 1 + k] for k, name in enumerate(names)}
