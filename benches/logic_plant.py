import math
import random

from model.loop import PLAN, T_REF

# RING, BANK AND DAC
# itune is the pedestal and standing currents (FIXED_LSB of them) plus the
# word, all in DAC LSB, plus the transconductor's share. The ring's frequency
# follows itune, and each bank unit adds BAND_UNIT of the node's capacitance.
ILSB_A = PLAN["ilsb_a"]
FIXED_LSB = 7900
BAND_UNIT = 0.101
RING_HZ_PER_A = 6.34e12          # band 0; 1.42 to 6.62 GHz over the bands and the word
GM_LIMIT_V = 0.06                # linear range of the transconductor
SIGMA_S = 2e-12                  # rms timing error at the sampler inputs
BOOST = 3.0                      # pump current with the boost leg on, of the main leg's
SLIP_FRACTION = 0.9              # largest error the PFD turns into pump charge, of a reference period

WORD_LOW, WORD_HIGH = 64, 960


def band_frequency(band, word, scale=1.0, itune_extra_a=0.0, band_unit=BAND_UNIT):
    itune = (FIXED_LSB + word) * ILSB_A + itune_extra_a
    return scale * RING_HZ_PER_A * itune / (1 + band_unit * band)


def word_for(band, frequency_hz, scale=1.0, band_unit=BAND_UNIT):
    """Word (not rounded) at which the band runs at frequency_hz."""
    itune = frequency_hz * (1 + band_unit * band) / (scale * RING_HZ_PER_A)
    return itune / ILSB_A - FIXED_LSB


def step_up(band):
    """Word of band - 1 at the frequency of word 960 in band."""
    return word_for(band - 1, band_frequency(band, WORD_HIGH))


def step_down(band):
    """Word of band + 1 at the frequency of word 64 in band."""
    return word_for(band + 1, band_frequency(band, WORD_LOW))


def reaches(band, target_hz, scale=1.0):
    return band_frequency(band, WORD_LOW, scale) <= target_hz <= band_frequency(band, WORD_HIGH, scale)


class Plant:
    """Pump, R || Cripple, transconductor, ring and divider, one reference cycle at a time."""

    def __init__(self, n, seed, sigma_s=SIGMA_S):
        self.n = n
        self.scale = 1.0                 # temperature and process on every band alike
        self.ramp = 0.0                  # relative change of scale each reference cycle
        self.band_unit = BAND_UNIT
        self.slips = 0
        self.sigma_s = sigma_s
        self.noise = random.Random(seed)
        self.phase_s = 0.0               # divided edge minus reference edge, + when divided lags
        self.ripple_v = 0.0              # vp - vref just after the edge
        self.tau_s = PLAN["r_ohm"] * PLAN["cripple_f"]
        self.decay = math.exp(-T_REF / self.tau_s)

    @property
    def target_hz(self):
        return self.n / T_REF

    def frequency(self, band, word, vp_v=0.0):
        vp_v = min(max(vp_v, -GM_LIMIT_V), GM_LIMIT_V)
        return band_frequency(band, word, self.scale, PLAN["gm_s"] * vp_v, self.band_unit)

    def ideal_word(self, band):
        return word_for(band, self.target_hz, self.scale, self.band_unit)

    def move_bands(self, band_unit, band):
        """New band unit, with the scale moved so that band keeps its frequency.

        This stands for the drift of the band ratio against the ring's gain with temperature, which moves
        every step in LSB and so leaves the step table stale.
        """
        self.scale *= (1 + band_unit * band) / (1 + self.band_unit * band)
        self.band_unit = band_unit

    def release(self):
        """Pump leaves hold with vp at vref and an arbitrary phase."""
        self.phase_s = self.noise.uniform(-0.5, 0.5) * T_REF
        self.ripple_v = 0.0

    def cycle(self, band, word, boost=False):
        """One reference cycle from edge k. Returns the ring frequency and the sampler's decision at edge k.
        boost is the pump's boost leg over this edge's pulse."""
        wrapped = (self.phase_s + T_REF / 2) % T_REF - T_REF / 2
        early = wrapped + self.noise.gauss(0.0, self.sigma_s) < 0

        # Pump charge at the edge, then the ring integrates the average of vp
        error = min(max(self.phase_s, -SLIP_FRACTION * T_REF), SLIP_FRACTION * T_REF)
        self.ripple_v += PLAN["icp_a"] * (BOOST if boost else 1.0) * error / PLAN["cripple_f"]
        vp_average = self.ripple_v * self.tau_s * (1 - self.decay) / T_REF
        self.ripple_v *= self.decay
        frequency = self.frequency(band, word, vp_average)

        self.phase_s += self.n / frequency - T_REF
        if self.phase_s > T_REF:
            self.phase_s -= T_REF
            self.slips += 1
        elif self.phase_s < -T_REF:
            self.phase_s += T_REF
            self.slips += 1
        self.scale *= 1 + self.ramp
        return frequency, early
