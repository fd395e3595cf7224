import argparse
import math
import sys
import warnings
from collections import namedtuple

import control
import numpy as np
from scipy.optimize import brentq

from model import logic

T_REF = 4e-9  # reference period, s
N_RANGE = range(10, 17)
KI_MANTISSAS = range(1, 16)
KI_EXPONENTS = range(2, 10)

# Plan values, every current referred to itune (the ring carries about 5 times as much).
# The plan gives no sampler sigma, so 2 ps is assumed until the noise estimate gives one.
PLAN = {
    "icp_a": 50e-6,
    "r_ohm": 7e3,
    "cripple_f": 0.76e-12,
    "gm_s": 0.54e-3,
    "kvco_hz_per_a": 4e12,  # 0.8 GHz/mA at the ring
    "ilsb_a": 0.117e-6,
    "ki_mantissa": logic.RESET_KI_MANTISSA,
    "ki_exponent": logic.RESET_KI_EXPONENT,
    "sigma_s": 2e-12,
}

Margins = namedtuple("Margins", "crossover_hz phase_margin_deg")


# PARAMETERS

def _positive(name, value, zero_allowed=False):
    if isinstance(value, bool):
        raise TypeError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        raise ValueError(f"{name} must be a finite positive number, got {value!r}")
    return value


def checked(params):
    """Validated copy of a parameter set. Missing, extra, negative or NaN entries raise."""
    missing = sorted(set(PLAN) - set(params))
    extra = sorted(set(params) - set(PLAN))
    if missing or extra:
        raise KeyError(f"loop parameters: missing {missing}, unknown {extra}")

    result = {name: _positive(name, params[name], zero_allowed=name == "cripple_f")
              for name in ("icp_a", "r_ohm", "cripple_f", "gm_s", "kvco_hz_per_a", "ilsb_a", "sigma_s")}

    mantissa, exponent = params["ki_mantissa"], params["ki_exponent"]
    if int(mantissa) != mantissa or not 0 <= mantissa <= 15:
        raise ValueError(f"ki_mantissa must be an integer 0..15, got {mantissa!r}")
    if int(exponent) != exponent or exponent not in KI_EXPONENTS:
        raise ValueError(f"ki_exponent must be an integer 2..9, got {exponent!r}")
    result["ki_mantissa"], result["ki_exponent"] = int(mantissa), int(exponent)
    return result


def _checked_n(n):
    if isinstance(n, bool) or int(n) != n or n not in N_RANGE:
        raise ValueError(f"N must be an integer 10..16, got {n!r}")
    return int(n)


def ki(params):
    return params["ki_mantissa"] * 2.0 ** -params["ki_exponent"]


def sampler_gain(sigma_s):
    """Linearised gain of the +-1 sampler for a Gaussian timing error of rms sigma_s, 1/s."""
    return math.sqrt(2 / math.pi) / _positive("sigma_s", sigma_s)


def zero_hz(params):
    p = checked(params)
    return sampler_gain(p["sigma_s"]) * ki(p) * p["ilsb_a"] / (2 * math.pi * p["icp_a"] * p["r_ohm"] * p["gm_s"])


def ripple_pole_hz(params):
    p = checked(params)
    if p["cripple_f"] == 0:
        return math.inf
    return 1 / (2 * math.pi * p["r_ohm"] * p["cripple_f"])


# LOOP GAIN

def _coefficients(params, n):
    """Proportional gain, ripple decay per cycle, integral gain (phase in seconds of the divided clock)."""
    p = checked(params)
    n = _checked_n(n)

    # The pump pulse lasts about |e| (tens of ps), so its charge Icp*e is taken as an impulse
    # at the reference edge. Gm and the ring's mirror are taken as instantaneous at 250 MHz.
    decay = 0.0 if p["cripple_f"] == 0 else math.exp(-T_REF / (p["r_ohm"] * p["cripple_f"]))

    # Excess ring cycles times the ring period T/N give the divided edge's advance in seconds
    proportional = p["kvco_hz_per_a"] * p["gm_s"] * p["r_ohm"] * p["icp_a"] * T_REF / n
    integral = sampler_gain(p["sigma_s"]) * ki(p) * p["ilsb_a"] * p["kvco_hz_per_a"] * T_REF ** 2 / n
    return proportional, decay, integral


def proportional_gain(params, n):
    """Divided phase at the following edges per unit phase error, through R || Cripple and Gm.

    v(t) = Icp*e/Cripple * exp(-t/(R Cripple)) after the edge, and the ring integrates
    KI*Gm*v(t) over each whole cycle, which gives Kp (1 - a) z / ((z - 1)(z - a))
    with a = exp(-T/(R Cripple)) and Kp = KI Gm R Icp T / N.
    """
    proportional, decay, _ = _coefficients(params, n)
    return control.tf([proportional * (1 - decay), 0], np.polymul([1, -1], [1, -decay]), T_REF)


def integral_gain(params, n):
    """Kbb Ki Ilsb KI T^2 / N / (z - 1)^2.

    The decision at edge k enters the accumulator at edge k+1, the DAC holds the new word
    over the following cycle and the ring integrates that current into phase.
    """
    _, _, integral = _coefficients(params, n)
    return control.tf([integral], [1, -2, 1], T_REF)


def loop_gain(params, n):
    """L(z) from phase error to divided phase, both in seconds, dt = 4 ns."""
    proportional, decay, integral = _coefficients(params, n)

    # Over the common denominator so the double pole at z = 1 is not duplicated
    numerator = np.polyadd(np.polymul([proportional * (1 - decay), 0], [1, -1]), [integral * 1, -integral * decay])
    denominator = np.polymul([1, -2, 1], [1, -decay])

    # Without Cripple both hold a root at z = 0
    while numerator[-1] == 0 and denominator[-1] == 0:
        numerator, denominator = numerator[:-1], denominator[:-1]
    return control.tf(numerator, denominator, T_REF)


# MARGINS

def _grid_margins(gain, points_per_decade=4000):
    f_high = 0.5 / T_REF * (1 - 1e-9)
    frequencies = np.logspace(math.log10(f_high) - 6, math.log10(f_high), 6 * points_per_decade + 1)
    z = np.exp(2j * math.pi * frequencies * T_REF)
    numerator, denominator = gain.num[0][0], gain.den[0][0]
    response = np.polyval(numerator, z) / np.polyval(denominator, z)

    # Both paths hold a pole at z = 1, so the phase starts between -90 and -180 degrees
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360 * math.ceil(phase[0] / 360)

    level = np.log(np.abs(response))
    log_f = np.log(frequencies)
    crossings = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(crossings) == 0 or np.any((level[:-1] <= 0) & (level[1:] > 0)):
        raise ValueError("loop gain does not cross unity exactly once going down between "
                         f"{frequencies[0]:.3g} Hz and Nyquist")

    i = crossings[0]
    fraction = level[i] / (level[i] - level[i + 1])
    crossover = math.exp(log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
    margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
    return Margins(float(crossover), float(margin)), len(crossings)


def margins(params, n):
    """Crossover (Hz) and phase margin (deg) from L(e^jwT) on a dense grid."""
    gain = loop_gain(params, n)
    result, count = _grid_margins(gain)

    # Cross-check with python-control, which solves for the crossing itself but can fail
    # on a nearly singular loop, in which case the grid stands alone
    try:
        with warnings.catch_warnings(), np.errstate(divide="ignore", invalid="ignore"):
            warnings.simplefilter("ignore")
            _, pm, _, _, wgc, _ = control.stability_margins(gain)
    except (ValueError, np.linalg.LinAlgError):
        pm = wgc = math.nan
    if count == 1 and math.isfinite(pm) and math.isfinite(wgc):
        if abs(pm - result.phase_margin_deg) > 0.05 or abs(wgc / (2 * math.pi) / result.crossover_hz - 1) > 1e-4:
            raise RuntimeError(f"grid margins {result} disagree with python-control "
                               f"({wgc / (2 * math.pi):.6g} Hz, {pm:.4f} deg)")
    return result


def margins_over_sigma(params, n):
    """Margins with the sampler sigma halved, as given and doubled."""
    p = checked(params)
    return {factor: margins(dict(p, sigma_s=p["sigma_s"] * factor), n) for factor in (0.5, 1.0, 2.0)}


# SIZING

def _ki_grid():
    values = {}
    for exponent in KI_EXPONENTS:
        for mantissa in KI_MANTISSAS:
            values.setdefault(mantissa * 2.0 ** -exponent, (mantissa, exponent))
    return sorted(values.items())


def size(kvco_hz_per_a, n=16, fc_target=7.5e6, sigma_s=PLAN["sigma_s"], ilsb_a=PLAN["ilsb_a"],
         zero_factor=6.0, pole_factor=4.0):
    """Icp, R, Cripple, Gm and Ki for a sampled crossover at fc_target.

    Icp, R and Gm share the change from the plan equally on a log scale, R Cripple puts the
    ripple pole at pole_factor*fc_target, and Ki is the grid value that puts the zero
    nearest fc_target/zero_factor.
    """
    kvco = _positive("kvco_hz_per_a", kvco_hz_per_a)
    n = _checked_n(n)
    fc_target = _positive("fc_target", fc_target)
    if fc_target >= 0.1 / T_REF:
        raise ValueError(f"fc_target {fc_target:.3g} Hz is too close to the reference rate")
    _positive("sigma_s", sigma_s)
    _positive("ilsb_a", ilsb_a)
    if _positive("zero_factor", zero_factor) <= 1 or _positive("pole_factor", pole_factor) <= 1:
        raise ValueError("zero_factor and pole_factor must be above 1")
    tau = 1 / (2 * math.pi * pole_factor * fc_target)

    def design(scale, mantissa, exponent):
        step = scale ** (1 / 3)
        r_ohm = PLAN["r_ohm"] * step
        return {"icp_a": PLAN["icp_a"] * step, "r_ohm": r_ohm, "cripple_f": tau / r_ohm, "gm_s": PLAN["gm_s"] * step,
                "kvco_hz_per_a": kvco, "ilsb_a": ilsb_a, "ki_mantissa": mantissa, "ki_exponent": exponent,
                "sigma_s": sigma_s}

    def ki_for(scale):
        product = PLAN["icp_a"] * PLAN["r_ohm"] * PLAN["gm_s"] * scale
        return 2 * math.pi * fc_target / zero_factor * product / (sampler_gain(sigma_s) * ilsb_a)

    def crossover_error(scale, code):
        return math.log(margins(design(scale, *code), n).crossover_hz / fc_target)

    first = 2 * math.pi * n * fc_target / (PLAN["icp_a"] * PLAN["r_ohm"] * PLAN["gm_s"] * kvco)

    def placed(code):
        scale = brentq(crossover_error, first / 3, first * 3, args=(code,), xtol=1e-12, rtol=1e-10)
        params = design(scale, *code)
        return abs(math.log(fc_target / zero_hz(params) / zero_factor)), params

    # Ki moves the sampled crossover a little, so the grid values on either side of the
    # continuous estimate are each solved for crossover and the best zero placement kept
    grid = _ki_grid()
    below = [code for value, code in grid if value <= ki_for(first)][-2:]
    above = [code for value, code in grid if value > ki_for(first)][:2]
    if not below or not above:
        raise ValueError(f"Ki {ki_for(first):.3g} for this ring gain is outside the register's range")
    return min((placed(code) for code in below + above), key=lambda item: item[0])[1]


# STEP RESPONSE

def step_response(params, n, cycles, step_s, sampler="linear"):
    """Phase error (s) at reference edges 0 .. cycles-1 after the reference is delayed by step_s at edge 0.

    The error is the divided edge minus the reference edge, so it drops by step_s at edge 0.

    sampler "linear" uses Kbb as in L(z). "sign" uses the +-1 decision and a word
    whose integer part drives the DAC, as in a noiseless transistor run.
    """
    p = checked(params)
    n = _checked_n(n)
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    step_s = float(step_s)
    if not math.isfinite(step_s):
        raise ValueError(f"step_s must be finite, got {step_s!r}")
    if sampler not in ("linear", "sign"):
        raise ValueError(f"sampler must be 'linear' or 'sign', got {sampler!r}")

    _, decay, _ = _coefficients(p, n)
    kbb = sampler_gain(p["sigma_s"])
    advance_per_amp = p["kvco_hz_per_a"] * T_REF / n  # edge advance (s) per A s of extra itune current

    error = np.empty(int(cycles))
    divided = 0.0
    charge = 0.0  # on Cripple, before the edge
    word = 0.5 if sampler == "sign" else 0.0  # start mid-LSB, so the first decision need not move the DAC
    for k in range(int(cycles)):
        error[k] = -step_s - divided

        # Proportional: pump charge at the edge, then R || Cripple over the cycle
        charge += p["icp_a"] * error[k]
        advance = advance_per_amp * p["gm_s"] * p["r_ohm"] * charge * (1 - decay)
        charge *= decay

        # Integral: the word set at this edge holds for the cycle
        if sampler == "sign":
            advance += advance_per_amp * p["ilsb_a"] * math.floor(word) * T_REF
            word += ki(p) * (1 if error[k] > 0 else -1)
        else:
            advance += advance_per_amp * p["ilsb_a"] * word * T_REF
            word += ki(p) * kbb * error[k]

        divided += advance
    return error


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.loop",
                                     description="Size the loop for a ring gain and print its sampled margins.")
    parser.add_argument("--kvco-hz-per-ua", type=float, required=True,
                        help="ring gain referred to itune at N = 16, Hz per uA")
    parser.add_argument("--kvco-n10-hz-per-ua", type=float,
                        help="ring gain referred to itune at N = 10 (default: the N = 16 value)")
    parser.add_argument("--sigma-ps", type=float, default=PLAN["sigma_s"] * 1e12,
                        help="rms timing error at the sampler inputs, ps (default 2, assumed)")
    args = parser.parse_args(argv)

    kvco = args.kvco_hz_per_ua * 1e6
    kvco_n10 = kvco if args.kvco_n10_hz_per_ua is None else args.kvco_n10_hz_per_ua * 1e6
    sigma = args.sigma_ps * 1e-12
    print(f"model: sampled loop at 250 MHz, KI {kvco:.4g} Hz/A at itune, sampler sigma {sigma * 1e12:g} ps",
          file=sys.stderr)
    if args.kvco_n10_hz_per_ua is None:
        print("model: N = 10 runs with the N = 16 ring gain, which bounds its crossover from above "
              "because KI falls with frequency at a fixed ring current", file=sys.stderr)

    params = size(kvco, n=16, sigma_s=sigma)
    for n, gain in ((16, kvco), (10, kvco_n10)):
        sweep = margins_over_sigma(dict(params, kvco_hz_per_a=gain), n)
        print(f"crossover_mhz_n{n} = {sweep[1.0].crossover_hz / 1e6:.4f}")
        print(f"phase_margin_deg_n{n} = {sweep[1.0].phase_margin_deg:.3f}")
        print(f"phase_margin_deg_n{n}_half_sigma = {sweep[0.5].phase_margin_deg:.3f}")
        print(f"phase_margin_deg_n{n}_double_sigma = {sweep[2.0].phase_margin_deg:.3f}")

    print(f"icp_ua = {params['icp_a'] * 1e6:.3f}")
    print(f"r_kohm = {params['r_ohm'] / 1e3:.4f}")
    print(f"cripple_pf = {params['cripple_f'] * 1e12:.4f}")
    print(f"gm_ms = {params['gm_s'] * 1e3:.4f}")
    print(f"ki_mantissa = {params['ki_mantissa']}")
    print(f"ki_exponent = {params['ki_exponent']}")
    design = margins(params, 16)
    print(f"zero_factor = {design.crossover_hz / zero_hz(params):.3f}")
    print(f"pole_factor = {ripple_pole_hz(params) / design.crossover_hz:.3f}")
    return 0



# LOCKED STEP RESPONSE

def locked_step_response(params, n, cycles, step_cycle, step_s, offset_s=0.0):
    """Phase error (s) at edges 0 .. cycles-1 of a loop held at a static error offset_s, with the
    reference delayed by step_s from edge step_cycle on.

    This is the case of a transistor run started in lock. The pump's proportional path is linear about
    the static error, the sampler gives +-1 on the whole error, and the word starts exactly on a DAC
    step, as after a preset, so the first early decision lowers the DAC by one LSB.
    """
    p = checked(params)
    n = _checked_n(n)
    _checked_cycles(cycles, step_cycle)
    step_s, offset_s = float(step_s), float(offset_s)
    if not (math.isfinite(step_s) and math.isfinite(offset_s)):
        raise ValueError(f"step_s and offset_s must be finite, got {step_s!r} and {offset_s!r}")

    return _sign_sampled_steps(p, n, int(cycles), step_cycle, step_s, offset_s, offset_s)


def started_step_response(params, n, cycles, step_cycle, step_s, static_s, start_s):
    """As locked_step_response, for a loop whose pump balances at static_s but whose first edge is at
    start_s. The proportional path then closes on static_s from the first cycle on, as a transistor run
    that starts a little off its planned static error does."""
    p = checked(params)
    n = _checked_n(n)
    _checked_cycles(cycles, step_cycle)
    if not all(isinstance(value, (int, float, np.floating)) for value in (step_s, static_s, start_s)):
        raise ValueError(f"step_s, static_s and start_s must be numbers, got {step_s!r}, {static_s!r}, {start_s!r}")
    step_s, static_s, start_s = float(step_s), float(static_s), float(start_s)
    if not all(math.isfinite(value) for value in (step_s, static_s, start_s)):
        raise ValueError(f"step_s, static_s and start_s must be finite, got {step_s!r}, {static_s!r}, {start_s!r}")

    return _sign_sampled_steps(p, n, int(cycles), step_cycle, step_s, static_s, start_s)


def _checked_cycles(cycles, step_cycle):
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    if isinstance(step_cycle, bool) or int(step_cycle) != step_cycle or not 0 <= step_cycle < cycles:
        raise ValueError(f"step_cycle must be an integer 0..{int(cycles) - 1}, got {step_cycle!r}")


def _sign_sampled_steps(p, n, cycles, step_cycle, step_s, static_s, start_s):
    """Phase error at each reference edge of the sign-sampled loop, whose pump balances at static_s,
    from a first edge at start_s, with a reference step of step_s from step_cycle on."""
    _, decay, _ = _coefficients(p, n)
    advance_per_amp = p["kvco_hz_per_a"] * T_REF / n

    error = np.empty(cycles)
    divided = static_s - start_s
    charge = 0.0
    word = 0.0
    for k in range(cycles):
        error[k] = static_s - (step_s if k >= step_cycle else 0.0) - divided

        charge += p["icp_a"] * (error[k] - static_s)
        advance = advance_per_amp * p["gm_s"] * p["r_ohm"] * charge * (1 - decay)
        charge *= decay

        advance += advance_per_amp * p["ilsb_a"] * math.floor(word) * T_REF
        word += ki(p) * (1 if error[k] > 0 else -1)
        divided += advance
    return error


if __name__ == "__main__":
    sys.exit(main())
