# Logic

The logic of hopvine-strobe is one synthesisable SystemVerilog top, `pll_logic`, clocked by refclk at 250 MHz. It calibrates the ring after reset, runs the integral path of the loop, steps the band when the word nears either end of its range, and watches the clock through the monitor. The divided clocks divclk and div8 are foreign domains. Their edges are counted in their own domain by Gray counters, which the reference domain reads through a two-flop synchroniser and samples at window boundaries.

Word and band leave through one final flop bank. That bank is the accumulator and band register of `integrator`, so calibration drives word and band through the integrator's preset and a hand-over changes both on the same reference edge.

The logic also programs the divider. P and S are registered outputs that load from N only while `hold` is asserted, so a written N reaches the divider as band search begins and never while the loop is closed.

| output | to | meaning |
|---|---|---|
| `word[9:0]` | integral DAC | DAC word |
| `band_therm[30:0]` | band line drivers | band b switches in units 0 to b − 1, so band 31 switches in all 31 |
| `hold` | charge pump | pump held with vp at vref while the logic counts |
| `boost` | charge pump | boost leg on (pump current three times its own) from a hand-over's edge through its hold-off |
| `divider_p[3:0]`, `divider_s` | p0 to p3 and s of pll_core | N = 2P + S, P in binary (5 to 8), reset value 16 (P = 8, S = 0) |
| `cal_fail`, `locked`, `monitor_flag` | host | state summaries, also in STATUS |

## Modules

| module | function |
|---|---|
| `sequencer` | states, timeouts, failure reason, `hold` and the restart on an N write |
| `band_search` | binary search of the band code at mid-scale, the two-band bracket and the reach check |
| `step_table` | the 62 entries (up and down for each of the 31 band pairs), the check of their counts, their storage and their refinement |
| `fll` | binary word search by count, then the frequency loop on the count error |
| `integrator` | accumulator, saturation, Ki and the final flop bank (unchanged, shared with the loop bench's d_cosim run) |
| `drift_tracker` | hand-over at words 960 and 64, preload, hold-off, gear, boost and entry refinement |
| `lock_detector` | lock and loss of lock from divclk counts and the early/late balance |
| `monitor` | div8 count against 128·N and early minus late over 1024 cycles, with a sticky flag |
| `registers` | host port with CTRL, STATUS, read-back of band, word, table and monitor |
| `gray_counter`, `frequency_counter` | counts of a divided clock, and windows of them after a settling gap |

## Calibration sequence

After reset the logic waits for enable. Every state below has its own limit, counted in reference cycles, and a calibration that cannot finish ends in CAL_FAIL with its reason in STATUS. `hold` is asserted from band search to the end of the FLL, so the pump keeps vp at vref while the logic counts, and it is released for phase lock. The bands run from 0 (fastest) to 31 (slowest, every unit switched in).

| state | what happens | limit (production lengths) | on failure |
|---|---|---|---|
| BIAS_WAIT | bias start-up | 5,000 cycles (20 µs), for the pedestal's 80 pF gate line | none, the state simply ends |
| BAND_SEARCH | five trials at word 512 with divclk counted over 256 cycles, then the bracketing pair counted again and the nearer kept if it reaches the target between words 64 and 960 (else the other) | 3,264 cycles | no oscillation, divider failing, out of range, timeout |
| STEP_TABLE | every band counted at words 64 and 960 with div8 over 8,192 cycles, and each entry interpolated inside the band it lands in, counted once there and corrected along the same slope | 1,039,200 cycles (4.2 ms) | count below its minimum or flat band, timeout |
| WORD_SEARCH | ten trials, divclk counted over 256 cycles | 2,992 cycles | out of range after two repeated band searches, timeout |
| FLL | word moved by 32 LSB a count of error over 64-cycle windows, until two windows in a row are within one count | 16,512 cycles (256 windows) | no lock |
| PHASE_LOCK | the sampler drives the accumulator until two 1024-cycle windows in a row hold the divclk count within 1 of 1024 and early minus late within 128 | 16,384 cycles | no lock |
| TRACKING | drift tracking and the monitor run | none | loss of lock returns to band search |

The step table is measured once after enable. A later N write returns to band search and goes on to the word search with the table it has. A word search that ends outside words 64 to 959 means the ring has moved since band search, so band search is repeated up to twice before the calibration fails as out of range. The count of repeats is cleared on reaching TRACKING and by a restart, so a relock after loss of lock has two repeats of its own, and a restart out of WORD_SEARCH is not counted as one.

Every sub-block clears its done and fail at the end of the cycle in which its state is entered, so in that cycle they still hold the last run's outcome. The sequencer ignores them there. Without this, an N written in the cycle in which band search finishes would restart band search for one cycle and then take the old search's done as the new one's.

A div8 count of the step table below its minimum, or a band whose count does not rise with the word, ends the table at once with reason 6. A dead div8 with a running divclk passes band search, which judges reach by divclk, so this is where it is caught. The minimum is an eighth of the window, a ring at 250 MHz. It must lie well below the slowest band of a slow part, which runs at about 0.92 GHz at word 64, or the table would fail every calibration there.

Failures are named by these codes in STATUS:

| code | reason | condition |
|---|---|---|
| 1 | no oscillation | both bracket counts of divclk and div8 are zero |
| 2 | divider failing | divclk counts below half of what div8 implies for N, with div8 running |
| 3 | out of range | neither bracketing band reaches the target between words 64 and 960 |
| 4 | no lock | the FLL or phase lock ran out of windows |
| 5 | timeout | a counting state overran its limit (STATUS names the state) |
| 6 | bad band count | a div8 count of the step table below 1,024 (an eighth of the 8,192-cycle window, a ring below 250 MHz), or a band whose count at word 960 is not above its count at word 64 |

## Drift tracking

In TRACKING the accumulator is driven by the sampler. When the word is at 960 or above in band b (b > 0), the next reference edge presets the word to step_up[b] and the band to b − 1. When it is below 64 in band b (b < 31), the word goes to step_down[b] and the band to b + 1. At most one hand-over is taken in 64 cycles. Through that hold-off the pump's boost leg is on (`boost`, launched from a flop beside the word and band on the hand-over's edge), so the proportional path holds a stale entry's frequency error at a third of the phase error. The accumulator moves 1 LSB a decision for 32 cycles, 1/2 LSB for 16 and 1/4 LSB for the last 15 (the `gear` output of `drift_tracker`), then by Ki again, so the word sits within a fraction of an LSB when the boost ends. A stale entry is therefore taken up in a few tens of cycles rather than hundreds. The choice of boost and gear is argued in the model notes (gear and boost after a hand-over). 1024 cycles after a hand-over the word then driving the DAC is written into the entry that hand-over used, unless another hand-over came first. `model/logic.py` holds `Tracker`, a cycle-by-cycle copy of this path, which the bench compares with the RTL.

The refinement wait is set by the integral path's slew, not by the loop's small-signal settling, which takes a few hundred nanoseconds. An entry that temperature has left stale preloads the word off the lock word, and the proportional path holds lock while the accumulator moves towards it. The step drift of the oscillator bench (step_drift row, 3.1 to 8.3% between the temperature ends) makes an entry up to 25 LSB stale. The gear alone can move the word 43 LSB, and at the reset Ki of 2^−5 the rest of the 1024 cycles slew another 31 LSB, so the word has arrived before it is taken. Any ramp drift over the wait enters the entry, and at the model's ramp of 5 °C/ms that is well under 1 LSB in 4.1 µs.

## Register map

The port is synchronous to refclk. Read data follow the address by one cycle. A refused write leaves CTRL as it was and sets STATUS.refused, and the next accepted write clears it. These writes are refused:

| write | STATUS.refused |
|---|---|
| CTRL with enable set and N outside 10 to 16 | 1 |
| CTRL with enable set, N in range and a Ki mantissa of 0, which would leave the loop with no integral path | 2 |
| any address but CTRL | 3 |

N and Ki are not checked in a write that clears enable, so CTRL = 0 is accepted and always disables the logic. Both are checked again by the write that enables it. Every 5-bit override band is a band.

| address | register | field | bits | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | rw | 0 |
| | | N, checked against 10 to 16 only when enable is set | 5:1 | rw | 16 |
| | | Ki mantissa, not 0 when enable is set | 9:6 | rw | 1 |
| | | Ki exponent | 13:10 | rw | 5 |
| | | band override | 14 | rw | 0 |
| | | override band, 0 to 31 | 19:15 | rw | 0 |
| 0x01 | STATUS | state (0 IDLE, 1 to 7 as in the sequence above, 8 CAL_FAIL) | 3:0 | ro | 0 |
| | | failure reason (1 to 6, table above) | 6:4 | ro | 0 |
| | | refused (table above) | 8:7 | ro | 0 |
| | | locked | 10 | ro | 0 |
| | | table valid | 11 | ro | 0 |
| | | failing state | 15:12 | ro | 0 |
| 0x02 | BAND | band code, 0 fastest | 4:0 | ro | 16 |
| 0x03 | WORD | DAC word | 9:0 | ro | 512 |
| 0x04 | MON_COUNT | div8 edges in the last window | 13:0 | ro | 0 |
| 0x05 | MON_IMBALANCE | early minus late in the last window, sign-extended | 31:0 | ro | 0 |
| 0x06 | MON_FLAGS | sticky flag, last window off, monitor running | 2:0 | ro | 0 |
| 0x40 + b | STEP_UP | step_up[b], b = 1 to 31 (0x40 reads 0) | 9:0 | ro | 0 |
| 0x60 + b | STEP_DOWN | step_down[b], b = 0 to 30 (0x7F reads 0) | 9:0 | ro | 0 |

A write of CTRL that changes N restarts the calibration at band search and clears the monitor, which runs only in TRACKING. A write that changes Ki alone loads the accumulator's gain with no restart. With the band override set, band search skips its binary search and checks the given band for reach.

## Monitor

Every 1024 reference cycles the monitor compares the div8 edges with 128·N and raises its sticky flag when they differ by more than 3. It also counts early minus late decisions. Its ports are listed at the top of `rtl/monitor.sv`, which stands alone so that the model bench can run it under cocotb. The tolerance does not scale with N, so N = 10 is the tighter case (0.5% is 6.4 counts there against 10.24 at N = 16). The model's `monitor.detect_windows()` therefore runs the detection at N = 10 and N = 16 and returns the worse.

## Testbench

`benches/logic.py` is the command bench `logic`. It runs `pll_logic` under cocotb on Icarus inside a behavioural wrapper (`benches/logic_top.sv`) that generates refclk and toggles divclk and div8 from a real-valued ring period. divclk divides that period by the N of the logic's own program outputs (2P + S), so a written N reaches the plant only through the divider program, as on the chip. The wrapper also counts every change of P and S on an edge before which `hold` was low, which must stay at zero.

The plant (`benches/logic_plant.py`) takes its pump, filter, transconductor and DAC values from the plan values of the loop model. Its ring runs at a gain over `itune` divided by one plus 0.101 per band unit, which gives 1.42 to 6.62 GHz over the bands and the word. With `hold` released, the plant steps once a reference cycle with the pump's charge, R ∥ Cripple, the transconductor's ±60 mV range, PFD cycle slips and a sampler with 2 ps rms of seeded timing noise. With `hold` asserted, the ring period is set only when word or band change. Every seed is fixed.

The bench's temperature ramp scales every band alike, so on its own it would leave the entries in LSB where they were. After the production calibration the band unit is therefore moved from 0.101 to 0.1086, with the scale moved so that the locked band keeps its frequency. This stands for the drift of the band ratio against the ring's gain with temperature. Every step of bands 3 to 6 grows by 4.5 to 5.4%, so each entry measured at calibration preloads 26 to 35 LSB short, about the step drift that the oscillator bench finds between the temperature ends.

The ramp moves the lock word by 1/48 LSB a cycle, a third of the integral path's slew at Ki = 2^−4. From 16 LSB before a hand-over until its entry is refined it slows to 1/768 LSB a cycle. The refined entry then carries 1.3 LSB of ramp drift, as a temperature ramp would leave it, and not the 21 LSB of the fast rate, which no real ramp reaches.

The bench runs two builds:

- production, with every length of the design, which holds the reset test, one calibration at N = 16 and everything that follows it on the same part, and the slow part's calibrations at N = 10 and 16;
- short table, with the step table's counts shortened from 8,192 to 512 cycles (one div8 count is then about 8 LSB), for the cases that judge no hand-over.

It prints `failures` (cases that failed or gave no result), `reset_unknown_outputs`, the production calibration time and the table's worst residual against the plant's band map, and its CPU seconds. One line a case goes to stderr.

| case | check |
|---|---|
| reset | no X or Z on any output, or on any register read, in reset and for 300 cycles after it |
| calibration_n16_production | tracking reached at production lengths, all 62 entries within 2 LSB of the band map, four quiet monitor windows, `hold` right in every state, the divider at N = 16 |
| handovers_against_tracker | four hand-overs each way on the ramp at Ki = 2^−4 with stale entries, word and band equal to `Tracker` on every cycle, table equal after its refinements, word and band moving on the same edge, lock held (no cycle slip, no state change) |
| ramp_up_settles, ramp_down_settles | for each of the first three hand-overs in a direction: the preload off the plant's step by 3 to 8% of the step, then the mean word over cycles 1024 to 3072, less the plant's lock word, within 2 LSB, and the refined entry within 2 LSB of the lock word at the moment it is written |
| pair_crossed_twice | the fourth hand-over each way crosses a pair already crossed in that direction, and its preload (the entry refined at the first crossing) lies within 3 LSB of the plant's step: 2 LSB and the slow ramp's 1.3 LSB over the wait |
| n_write_16_to_15, n_write_15_to_16, n_write_16_to_10 | back in tracking with the divider's P and S at the new N and never moved outside `hold`, monitor quiet at 128 times the new N, the word never at 0 or 1023 |
| n_write_as_band_search_ends | from a write of N = 13, N = 16 is written so that the restart meets band search's done in one cycle, and band search runs again: no word search out of reach, tracking at N = 16, monitor quiet |
| slow_part_n10, slow_part_n16 | the plant's band map scaled by 0.643, so that band 31 runs at 0.92 GHz at word 64 as at the slow corner (4.0 GHz lies in band 0): calibration from reset at production lengths, then tracking, lock and a quiet monitor |
| calibration_n10, calibration_n13 | calibration and lock from reset, monitor quiet |
| loss_of_lock_recalibrates | after lock at N = 10 the ring steps 10% fast, and the logic returns to band search and to tracking |
| relock_after_two_retries | at N = 13 the ring moves 12% (more than words 64 to 960 span) as the first two word searches begin, so the calibration repeats band search twice. After lock the ring steps 10% fast, and the relock's first word search is moved again. The relock must repeat band search once and reach tracking |
| hold_through_calibration | states in order from IDLE to TRACKING with `hold` asserted exactly in the four calibration states |
| refused_writes | N of 9, 17 and 0 with enable set, a Ki mantissa of 0 with enable set (exponents 5 and 2) and a STATUS write refused with their reasons while tracking, CTRL and state unchanged; override band 31 accepted; CTRL = 0 accepted, with the logic back in IDLE |
| start_plus_5_percent, start_minus_5_percent | the plant moved by ±5% as band search ends, then lock |
| band_bracket_sweep | eight plant scales over one band step, each of which must end band search in a band that reaches 4 GHz between words 64 and 960 |
| dead_ring, divider_failing | CAL_FAIL with reason 1 and 2 within the band search limit |
| dead_div8 | div8 stopped with divclk running: CAL_FAIL in STEP_TABLE with reason 6 within one table count of the band search limit, table not valid |
| target_above_fastest_band, target_below_slowest_band | CAL_FAIL with reason 3 (band 0 at word 960 below 4 GHz, band 31 at word 64 above 2.5 GHz) |

### Results

These results come from the logic bench of the clean-clone CI run, on RTL with the plant model, which took 138 CPU-s on one core. The plant's phase peaked at 24.4 to 34.6 ps after the stale hand-overs of `ramp_up_settles` and `ramp_down_settles`, with the boost and the gear, and `handovers_against_tracker` compared the RTL's boost line with `Tracker` on every cycle as well as word and band. Every case passed, so `failures = 0` and `reset_unknown_outputs = 0`.

| case | result |
|---|---|
| reset | no unknown output |
| calibration_n16_production | tracking after 1,049,308 cycles (4.20 ms), worst table entry 1.38 LSB from the band map |
| handovers_against_tracker | 4 up and 4 down over 264,384 cycles, no cycle different from `Tracker`, tables equal, no slip |
| ramp_up_settles | preloads 26.3, 29.3 and 34.5 LSB off (4.5 to 5.2%), settled −0.32, −0.31 and 0.28 LSB, refined 0.00, −0.04 and −0.28 LSB, phase peaks 24.4, 29.1 and 34.5 ps |
| ramp_down_settles | preloads −35.1, −29.8 and −26.2 LSB off (4.7 to 5.4%), settled 0.30, 0.31 and −0.31 LSB, refined −0.70, 0.55 and −0.57 LSB, phase peaks 34.6, 29.4 and 25.9 ps |
| pair_crossed_twice | pair 6/5 up 26.3 LSB off at the first crossing, 1.5 LSB at the second; pair 5/6 down −26.2 and 0.6 LSB |
| n_write_16_to_15, n_write_15_to_16, n_write_16_to_10 | tracking after 8,274 cycles each, P and S (7, 1), (8, 0) and (5, 0), no program change outside `hold`, word never at an end |
| n_write_as_band_search_ends | done and the restart in one cycle, then word search, FLL, phase lock and tracking after 8,278 cycles |
| calibration_n10, calibration_n13 | tracking after 81,628 and 82,652 cycles |
| loss_of_lock_recalibrates | band search, word search, FLL, phase lock, tracking |
| relock_after_two_retries | calibration with two repeats in 92,806 cycles; relock through band search, word search, band search, word search, FLL and phase lock to tracking |
| hold_through_calibration | states in order, no `hold` error |
| refused_writes | every write refused with its reason, band 31 and CTRL = 0 accepted |
| start_plus_5_percent, start_minus_5_percent | tracking after 82,652 and 87,728 cycles (the second repeats band search once) |
| band_bracket_sweep | bands 5, 5, 5, 5, 6, 6, 6, 6, each reaching 4 GHz |
| dead_ring, divider_failing | reasons 1 and 2 after 6,872 cycles (limit 8,272 with the bias wait) |
| dead_div8 | reason 6 in STEP_TABLE after 7,932 cycles (limit 8,800) |
| target_above_fastest_band, target_below_slowest_band | reason 3 after 7,940 cycles each |

The plant's phase figures belong to its plan values, not to the transistor loop.

The same run holds the slow-part cases and the refusal of a Ki mantissa of 0:

| case | result |
|---|---|
| slow_part_n10 | tracking in band 6 after 1,050,332 cycles, worst table entry 3.24 LSB from the band map (step_up of band 29) |
| slow_part_n16 | tracking in band 0 after 1,050,332 cycles, the same table |
| refused_writes | every write refused with its reason, the Ki mantissa of 0 with reason 2, band 31 and CTRL = 0 accepted |

A div8 count is worth about 2 LSB at band 31 of the slow part, against 1.4 LSB on the typical part, so its table lies further from the band map than the production calibration's. On the step table as it stood before, with a minimum of 4,096 counts, both slow-part cases ended in CAL_FAIL with reason 6 in STEP_TABLE after 920,966 cycles, at the first count of band 28 (failure note on the step table on a slow part).

Two cases were also run on the sequencer as it stood before the retry count and the entry cycle were repaired. relock_after_two_retries ended in CAL_FAIL with reason 3 at the relock's first word search, and n_write_as_band_search_ends went on to a word search with the band found for N = 13, which ended out of reach (failure note on the sequencer's retry count and entry cycle).

The module tests in `tests/logic/` cover band search, the step table, the sequencer, the registers, the monitor and the integrator. One more test runs the tracking path (integrator, drift tracker and table storage) against `Tracker` with random entries and decisions, where hand-overs follow each other 64 cycles apart and entries are refined. It fails when the model's hold-off or refinement delay is one cycle off. The model's own tests are in `tests/test_logic_model.py`. All run under pytest.

`scripts/build_rtl.sh` builds the Icarus images and reads every file of `rtl/` with yosys's `read_verilog -sv`, the front end of the stock OpenROAD flow, and the build fails on a file that it refuses. The files also read with yosys's built-in `read_slang`.
