# Logic

The logic of hopvine-strobe is one synthesisable SystemVerilog top, `pll_logic`, clocked by refclk at 250 MHz. It calibrates the ring after reset, runs the integral path of the loop, steps the band when the word nears either end of its range, and watches the clock through the monitor. The divided clocks divclk and div8 are foreign domains. Their edges are counted in their own domain by Gray counters, which the reference domain reads through a two-flop synchroniser and samples at window boundaries.

Word and band leave through one final flop bank. That bank is the accumulator and band register of `integrator`, so calibration drives word and band through the integrator's preset and a hand-over changes both on the same reference edge.

## Modules

| module | function |
|---|---|
| `sequencer` | states, timeouts, failure reason, `hold` and the restart on an N write |
| `band_search` | binary search of the band code at mid-scale, the two-band bracket and the reach check |
| `step_table` | the 60 entries (up and down for each of the 30 band pairs), their storage and their refinement |
| `fll` | binary word search by count, then the frequency loop on the count error |
| `integrator` | accumulator, saturation, Ki and the final flop bank (unchanged, shared with the loop bench's d_cosim run) |
| `drift_tracker` | hand-over at words 960 and 64, preload, hold-off and entry refinement |
| `lock_detector` | lock and loss of lock from divclk counts and the early/late balance |
| `monitor` | div8 count against 128·N and early minus late over 1024 cycles, with a sticky flag |
| `registers` | host port with CTRL, STATUS, read-back of band, word, table and monitor |
| `gray_counter`, `frequency_counter` | counts of a divided clock, and windows of them after a settling gap |

## Calibration sequence

After reset the logic waits for enable. Every state below has its own limit, counted in reference cycles, and a calibration that cannot finish ends in CAL_FAIL with its reason in STATUS. `hold` is asserted from band search to the end of the FLL, so the pump keeps vp at vref while the logic counts, and it is released for phase lock.

| state | what happens | limit (production lengths) | on failure |
|---|---|---|---|
| BIAS_WAIT | bias start-up | 5,000 cycles (20 µs), for the pedestal's 80 pF gate line | none, the state simply ends |
| BAND_SEARCH | five trials at word 512 with divclk counted over 256 cycles, then the bracketing pair counted again and the nearer kept if it reaches the target between words 64 and 960 (else the other) | 3,264 cycles | no oscillation, divider failing, out of range, timeout |
| STEP_TABLE | every band counted at words 64 and 960 with div8 over 8,192 cycles, and each entry interpolated inside the band it lands in, counted once there and corrected along the same slope | 1,006,240 cycles (4.0 ms) | timeout |
| WORD_SEARCH | ten trials, divclk counted over 256 cycles | 2,992 cycles | out of range after two repeated band searches, timeout |
| FLL | word moved by 32 LSB a count of error over 64-cycle windows, until two windows in a row are within one count | 16,512 cycles (256 windows) | no lock |
| PHASE_LOCK | the sampler drives the accumulator until two 1024-cycle windows in a row hold the divclk count within 1 of 1024 and early minus late within 128 | 16,384 cycles | no lock |
| TRACKING | drift tracking and the monitor run | none | loss of lock returns to band search |

The step table is measured once after enable. A later N write returns to band search and goes on to the word search with the table it has. A word search that ends outside words 64 to 959 means the ring has moved since band search, so band search is repeated up to twice before the calibration fails as out of range.

Failures are named by these codes in STATUS:

| code | reason | condition |
|---|---|---|
| 1 | no oscillation | both bracket counts of divclk and div8 are zero |
| 2 | divider failing | divclk counts below half of what div8 implies for N, with div8 running |
| 3 | out of range | neither bracketing band reaches the target between words 64 and 960 |
| 4 | no lock | the FLL or phase lock ran out of windows |
| 5 | timeout | a counting state overran its limit (STATUS names the state) |

## Drift tracking

In TRACKING the accumulator is driven by the sampler. When the word is at 960 or above in band b (b > 0), the next reference edge presets the word to step_up[b] and the band to b − 1. When it is below 64 in band b (b < 30), the word goes to step_down[b] and the band to b + 1. At most one hand-over is taken in 64 cycles. 4096 cycles after a hand-over the word then driving the DAC is written into the entry that hand-over used, unless another hand-over came first. `model/logic.py` holds `Tracker`, a cycle-by-cycle copy of this path, which the bench compares with the RTL.

## Register map

The port is synchronous to refclk. Read data follow the address by one cycle. A write to any address but CTRL is refused, and so is a CTRL write with N outside 10 to 16 or an override band above 30. A refused write leaves CTRL as it was and sets STATUS.refused. The next accepted write clears it.

| address | register | field | bits | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | rw | 0 |
| | | N | 5:1 | rw | 16 |
| | | Ki mantissa | 9:6 | rw | 1 |
| | | Ki exponent | 13:10 | rw | 5 |
| | | band override | 14 | rw | 0 |
| | | override band | 19:15 | rw | 0 |
| 0x01 | STATUS | state (0 IDLE, 1 to 7 as in the sequence above, 8 CAL_FAIL) | 3:0 | ro | 0 |
| | | failure reason | 6:4 | ro | 0 |
| | | refused (1 N out of range, 2 band beyond 30, 3 read-only address) | 8:7 | ro | 0 |
| | | locked | 10 | ro | 0 |
| | | table valid | 11 | ro | 0 |
| | | failing state | 15:12 | ro | 0 |
| 0x02 | BAND | band code, 0 fastest | 4:0 | ro | 16 |
| 0x03 | WORD | DAC word | 9:0 | ro | 512 |
| 0x04 | MON_COUNT | div8 edges in the last window | 13:0 | ro | 0 |
| 0x05 | MON_IMBALANCE | early minus late in the last window, sign-extended | 31:0 | ro | 0 |
| 0x06 | MON_FLAGS | sticky flag, last window off, monitor running | 2:0 | ro | 0 |
| 0x40 + b | STEP_UP | step_up[b], b = 1 to 30 | 9:0 | ro | 0 |
| 0x60 + b | STEP_DOWN | step_down[b], b = 0 to 29 | 9:0 | ro | 0 |

A write of CTRL that changes N restarts the calibration at band search and clears the monitor, which runs only in TRACKING. A write that changes Ki alone loads the accumulator's gain with no restart. With the band override set, band search skips its binary search and checks the given band for reach.

## Monitor

Every 1024 reference cycles the monitor compares the div8 edges with 128·N and raises its sticky flag when they differ by more than 3. It also counts early minus late decisions. Its ports are listed at the top of `rtl/monitor.sv`, which stands alone so that the model bench can run it under cocotb.

## Testbench

`benches/logic.py` is the command bench `logic`. It runs `pll_logic` under cocotb on Icarus inside a behavioural wrapper (`benches/logic_top.sv`) that generates refclk and toggles divclk and div8 from real-valued half periods. The plant (`benches/logic_plant.py`) takes its pump, filter, transconductor and DAC values from the plan values of the loop model. Its ring runs at a gain over `itune` divided by one plus 0.101 per band unit, which gives 1.46 to 6.62 GHz over the bands and the word. With `hold` released, the plant steps once a reference cycle with the pump's charge, R ∥ Cripple, the transconductor's ±60 mV range, PFD cycle slips and a sampler with 2 ps rms of seeded timing noise. With `hold` asserted, the divided clocks are set only when word or band change. Every seed is fixed. The bench's temperature ramp scales every band alike, so it leaves the entries in LSB where they were. The drift of the fixed current against the LSB, which does move them, belongs to the model's ramp.

The bench runs two builds:

- production, with every length of the design, which holds the reset test, one calibration at N = 16 and everything that follows it on the same part;
- short table, with the step table's counts shortened from 8,192 to 512 cycles (one div8 count is then about 8 LSB), for the cases that judge no hand-over.

It prints `failures` (cases that failed or gave no result), `reset_unknown_outputs`, the production calibration time and the table's worst residual against the plant's band map, and its CPU seconds. One line a case goes to stderr.

| case | check |
|---|---|
| reset | no X or Z on any output, or on any register read, in reset and for 300 cycles after it |
| calibration_n16_production | tracking reached at production lengths, all 60 entries within 2 LSB of the band map, four quiet monitor windows, `hold` right in every state |
| handovers_against_tracker | three hand-overs each way on a temperature ramp of 1/48 LSB a cycle at Ki = 2^−4, word and band equal to `Tracker` on every cycle, table equal after its refinements, word and band moving on the same edge |
| ramp_up_settles, ramp_down_settles | after each hand-over the mean word over cycles 1024 to 3072, less the ramp's own drift, within 2 LSB of the entry preloaded |
| n_write_16_to_15, n_write_15_to_16, n_write_16_to_10 | back in tracking, monitor quiet, the word never at 0 or 1023 |
| calibration_n10, calibration_n13 | calibration and lock from reset, monitor quiet |
| loss_of_lock_recalibrates | after lock at N = 10 the ring steps 10% fast, and the logic returns to band search and to tracking |
| hold_through_calibration | states in order from IDLE to TRACKING with `hold` asserted exactly in the four calibration states |
| refused_writes | N of 9, 17 and 0, override band 31 and a STATUS write refused with their reasons while tracking, CTRL and state unchanged |
| start_plus_5_percent, start_minus_5_percent | the plant moved by ±5% as band search ends, then lock |
| band_bracket_sweep | eight plant scales over one band step, each of which must end band search in a band that reaches 4 GHz between words 64 and 960 |
| dead_ring, divider_failing | CAL_FAIL with reason 1 and 2 within the band search limit |
| target_above_fastest_band, target_below_slowest_band | CAL_FAIL with reason 3 (band 0 at word 960 below 4 GHz, band 30 at word 64 above 2.5 GHz) |

### Results

These results come from `signoff sim signoff/hopvine.toml logic --corner tt`, run on RTL with the plant model, which took 136 CPU-s on one core. Every case passed, so `failures = 0` and `reset_unknown_outputs = 0`.

| case | result |
|---|---|
| reset | no unknown output |
| calibration_n16_production | tracking after 1,017,408 cycles (4.07 ms), worst table entry 1.19 LSB from the band map |
| handovers_against_tracker | 3 up and 3 down over 139,008 cycles, no cycle different from `Tracker`, tables equal |
| ramp_up_settles | −0.62, 0.08 and −0.40 LSB |
| ramp_down_settles | 0.06, −0.32 and −0.54 LSB |
| n_write_16_to_15, n_write_15_to_16, n_write_16_to_10 | tracking after 7,250, 8,274 and 8,274 cycles, word never at an end |
| calibration_n10, calibration_n13 | tracking after 80,448 cycles each |
| loss_of_lock_recalibrates | band search, word search, FLL, phase lock, tracking |
| hold_through_calibration | states in order, no `hold` error |
| refused_writes | every write refused with its reason |
| start_plus_5_percent, start_minus_5_percent | tracking after 80,448 and 85,524 cycles (the second repeats band search once) |
| band_bracket_sweep | bands 5, 5, 5, 5, 6, 6, 6, 6, each reaching 4 GHz |
| dead_ring, divider_failing | reasons 1 and 2 after 6,872 cycles (limit 8,272 with the bias wait) |
| target_above_fastest_band, target_below_slowest_band | reason 3 after 7,940 and 7,674 cycles |

The module tests in `tests/logic/` cover band search, the step table, the sequencer, the registers, the monitor and the integrator. One more test runs the tracking path (integrator, drift tracker and table storage) against `Tracker` with random entries and decisions, where hand-overs follow each other 64 cycles apart and entries are refined. It fails when the model's hold-off or refinement delay is one cycle off. The model's own tests are in `tests/test_logic_model.py`. All run under pytest.
