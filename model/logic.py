FRACTION_BITS = 9
WORD_MAX = 1023
FULL_SCALE = ((WORD_MAX + 1) << FRACTION_BITS) - 1
WORD_LOW = 64                 # below this the band moves slower
WORD_HIGH = 960               # at or above this the band moves faster
BAND_SLOWEST = 31
HOLDOFF_CYCLES = 64
# After a hand-over the accumulator moves by these steps (fraction LSB a decision) while the
# hold-off count stays at or above each bound, then by Ki again. A stale step entry leaves the
# ring a few MHz off, and Ki alone would take hundreds of cycles to take it up.
GEAR = ((HOLDOFF_CYCLES - 32, 1 << FRACTION_BITS), (HOLDOFF_CYCLES - 48, 1 << (FRACTION_BITS - 1)),
        (1, 1 << (FRACTION_BITS - 2)))
REFINE_CYCLES = 1024          # from a hand-over to the refinement of its entry

RESET_KI_MANTISSA = 1        # Ki of the control register after reset, 2^-5
RESET_KI_EXPONENT = 5

MONITOR_WINDOW = 1024
MONITOR_TOLERANCE = 3


def integrator_step(ki_mantissa, ki_exponent):
    """Accumulator step in fraction LSB, with the exponent clamped to 2..9 as the RTL does."""
    if not 0 <= ki_mantissa <= 15 or not 0 <= ki_exponent <= 15:
        raise ValueError(f"Ki fields out of their 4-bit range: m = {ki_mantissa}, e = {ki_exponent}")
    exponent = min(max(ki_exponent, 2), 9)
    return ki_mantissa << (FRACTION_BITS - exponent)


# DIVIDER PROGRAM

def divider_program(n):
    """P and S of the divider's program pins for a divide ratio N = 2P + S."""
    if isinstance(n, bool) or int(n) != n or not 10 <= n <= 16:
        raise ValueError(f"N must be an integer 10..16, got {n!r}")
    return int(n) >> 1, int(n) & 1


# TRACKING

class Tracker:
    def __init__(self, band, word, step_up, step_down, ki_mantissa, ki_exponent):
        if not 0 <= band <= BAND_SLOWEST:
            raise ValueError(f"band {band} outside 0..{BAND_SLOWEST}")
        if not 0 <= word <= WORD_MAX:
            raise ValueError(f"word {word} outside 0..{WORD_MAX}")
        missing = [b for b in range(1, BAND_SLOWEST + 1) if b not in step_up]
        missing += [b for b in range(BAND_SLOWEST) if b not in step_down]
        if missing:
            raise KeyError(f"step table lacks bands {sorted(set(missing))}")

        self.band = band
        self.accumulator = word << FRACTION_BITS
        self.step = integrator_step(ki_mantissa, ki_exponent)
        self.step_up = {b: int(step_up[b]) for b in range(1, BAND_SLOWEST + 1)}
        self.step_down = {b: int(step_down[b]) for b in range(BAND_SLOWEST)}
        self.holdoff = 0
        self.refine_table = None          # step_up or step_down while a refinement is pending
        self.refine_band = 0
        self.refine_count = 0

    @property
    def word(self):
        return self.accumulator >> FRACTION_BITS

    @property
    def boost(self):
        """The pump's boost leg over the pulses of this cycle, from the edge after a hand-over to the
        end of its hold-off."""
        return 0 < self.holdoff < HOLDOFF_CYCLES - 1

    def clock(self, early):
        word = self.word
        ready = self.holdoff == 0
        up = ready and word >= WORD_HIGH and self.band > 0
        down = ready and word < WORD_LOW and self.band < BAND_SLOWEST

        # Entry refinement
        # The word written is the one driving the DAC before this edge, and a
        # hand-over on the same edge reads the table before the write.
        refine_now = self.refine_table is not None and self.refine_count == 0
        refine_write = (self.refine_table, self.refine_band, word) if refine_now else None

        # Accumulator or hand-over
        if up:
            self.accumulator = self.step_up[self.band] << FRACTION_BITS
            source, self.band = self.band, self.band - 1
        elif down:
            self.accumulator = self.step_down[self.band] << FRACTION_BITS
            source, self.band = self.band, self.band + 1
        else:
            step = next((gear for bound, gear in GEAR if self.holdoff >= bound), self.step)
            if early:
                self.accumulator = max(self.accumulator - step, 0)
            else:
                self.accumulator = min(self.accumulator + step, FULL_SCALE)

        if refine_write is not None:
            table, band, value = refine_write
            table[band] = value

        # Hold-off and pending refinement
        if up or down:
            self.holdoff = HOLDOFF_CYCLES - 1
            self.refine_table = self.step_up if up else self.step_down
            self.refine_band = source
            self.refine_count = REFINE_CYCLES - 1
        else:
            self.holdoff = max(self.holdoff - 1, 0)
            if refine_now:
                self.refine_table = None
            elif self.refine_table is not None:
                self.refine_count -= 1

        return self.word, self.band


# MONITOR WINDOW

def monitor_window(div8_edges, early_decisions, n):
    """Count error against 128 N, early minus late, and whether the window raises the flag."""
    if not 10 <= n <= 16:
        raise ValueError(f"N must be 10..16, got {n}")
    if not 0 <= early_decisions <= MONITOR_WINDOW:
        raise ValueError(f"{early_decisions} early decisions in a window of {MONITOR_WINDOW}")
    error = div8_edges - 128 * n
    imbalance = 2 * early_decisions - MONITOR_WINDOW
    return error, imbalance, abs(error) > MONITOR_TOLERANCE


class Monitor:
    """Window results in the order the RTL presents them; the flag stays up until cleared."""

    def __init__(self, n):
        self.n = n
        self.flag = False
        self.windows = 0

    def window(self, div8_edges, early_decisions):
        error, imbalance, off = monitor_window(div8_edges, early_decisions, self.n)
        self.flag = self.flag or off
        self.windows += 1
        return error, imbalance, self.flag

    def clear(self, n=None):
        if n is not None:
            self.n = n
        self.flag = False
        self.windows = 0
