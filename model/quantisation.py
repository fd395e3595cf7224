import math

import numpy as np

from hopvine import noise
from model import logic, loop, ramp

T_REF = loop.T_REF
REFERENCE_HZ = 1 / T_REF
SETTLE_CYCLES = 1 << 13
RECORD_CYCLES = 1 << 18
SEGMENT = 1 << 16             # Welch segment, 3.8 kHz bins
SEED = 1
JITTER_BAND_HZ = (10e3, 100e6)
SAMPLER_BAND_HZ = (10e3, REFERENCE_HZ / 2)
DACS = ("integer", "continuous")

# Where N times the reference falls between two DAC words is set by the part and its temperature, not by
# the design, so the lock is placed halfway, where the integer DAC's limit cycle is largest.
FRACTION = 0.5


def _count(name, value, least):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def locked_errors(measured, dither_s, code, n=16, cycles=RECORD_CYCLES, settle=SETTLE_CYCLES, seed=SEED,
                  dac="integer", fraction=FRACTION):
    """Phase error (s) at each of `cycles` reference edges of the loop locked at n, after `settle` edges.

    The band and word come from the band map at the corner's temperature, and n times the reference lies
    `fraction` of an LSB above that word. The sampler decides on the error plus a Gaussian timing error of
    rms dither_s, and the accumulator steps by Ki on every decision as the RTL does. With dac "integer"
    the DAC takes the word's integer part, and with "continuous" the whole accumulator."""
    measured = ramp.checked(dict(measured, sigma_s=dither_s))
    n = loop._checked_n(n)
    cycles = _count("cycles", cycles, 1)
    settle = _count("settle", settle, 0)
    seed = _count("seed", seed, 0)
    if dac not in DACS:
        raise ValueError(f"dac must be one of {DACS}, got {dac!r}")
    mantissa, exponent = code
    if not 1 <= mantissa <= 15:
        raise ValueError(f"Ki mantissa must be 1..15, got {mantissa!r}")

    # Lock point at the corner's temperature
    temp = measured["temp_c"]
    band, word = ramp.lock_point(measured, n, temp)
    band_map = measured["band_map"]
    table = ramp.at_temperature(band_map, ramp.word_tables(band_map), temp)[list(band_map["bands"]).index(band)]
    slope = float(np.gradient(table)[word])  # Hz per LSB
    fraction = float(fraction)
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction must lie in 0..1, got {fraction!r}")
    f_lock = n * REFERENCE_HZ - fraction * slope  # the ring's frequency at the word

    # Loop constants
    icp_up, icp_down = measured["icp_up_a"], measured["icp_down_a"]
    tau = measured["r_ohm"] * measured["cripple_f"]
    decay = math.exp(-T_REF / tau) if tau > 0 else 0.0
    pulse = slope * measured["gm_s"] * measured["r_ohm"] * (1 - decay) / measured["ilsb_a"]  # ring cycles per C
    first, tail, settling = ramp._step_split(measured["dac_step"])
    step = logic.integrator_step(mantissa, exponent)
    scale = 1 << logic.FRACTION_BITS
    integer = dac == "integer"
    seconds_per_cycle = T_REF / n
    half = T_REF / 2

    rng = np.random.default_rng(seed)
    dither = (rng.standard_normal(settle + cycles) * measured["sigma_s"]).tolist()

    accumulator = word * scale
    level = float(word)
    error = charge = pending = 0.0
    early = False
    errors = np.empty(settle + cycles)
    for k in range(settle + cycles):
        # Decision of the edge before, through the retiming flop
        if early:
            accumulator = max(accumulator - step, 0)
        else:
            accumulator = min(accumulator + step, logic.FULL_SCALE)
        early = error + dither[k] < 0

        # DAC, with the part of earlier steps still settling
        lost = pending * (1 - settling)
        pending *= settling
        new_level = float(accumulator // scale) if integer else accumulator / scale
        if new_level != level:
            lost += (new_level - level) * slope * first
            pending += (new_level - level) * slope * tail
            level = new_level

        errors[k] = error

        # Pump into R || Cripple, then the ring over the cycle
        charge += (icp_up if error > 0 else icp_down) * error
        ring_cycles = (f_lock + (level - word) * slope) * T_REF + pulse * charge - lost
        charge *= decay
        error += (n - ring_cycles) * seconds_per_cycle
        if not -half < error < half:
            raise RuntimeError(f"the locked loop slipped a cycle at edge {k}")
    return errors[settle:]


def shares(measured, dither_s, code, n=16, dac="integer", cycles=RECORD_CYCLES, seed=SEED, fraction=FRACTION):
    """Rms of the locked loop's phase error at the sampler and at the output, over their bands (s).

    The record must hold at least one spectrum segment, which sets the 3.8 kHz resolution that 10 kHz needs."""
    if _count("cycles", cycles, 1) < SEGMENT:
        raise ValueError(f"{cycles} cycles cannot resolve {JITTER_BAND_HZ[0]:g} Hz; at least {SEGMENT} are needed")
    errors = locked_errors(measured, dither_s, code, n, cycles=cycles, seed=seed, dac=dac, fraction=fraction)
    return (noise.sampled_rms(errors, REFERENCE_HZ, *SAMPLER_BAND_HZ, segment=SEGMENT),
            noise.sampled_rms(errors, REFERENCE_HZ, *JITTER_BAND_HZ, segment=SEGMENT))
