# Loop measurements

We measure the loop on the waveforms that ngspice writes with `wrdata`, and every figure starts from edge times. An edge is the time where a node crosses a level in one direction, interpolated linearly between the two samples on either side. The simulator's uneven time steps therefore need no resampling for edges. A sample that sits exactly on the level counts as the crossing.

The file reader accepts both layouts that ngspice 45 writes. By default each vector follows its own time column. With `wr_singlescale` set, one time column comes first and the vectors follow it. When `wr_vecnames` is set, the header line must name the requested vectors in the same order, spelled as in the `wrdata` command (for example `v(ref)`). The layouts were taken from one ngspice 45 run with each of these settings, and the tests write files in the same format.

## Results and conventions

| function | result | unit | convention |
|---|---|---|---|
| `crossings(time, voltage, level, direction)` | edge times | s | direction +1 is rising, −1 is falling |
| `read_wrdata(path, names)` | `time` and each named vector | s, V | names in the order of the `wrdata` command |
| `phase_errors(ref_edges, div_edges, period)` | one error for each paired reference edge | s | divided edge minus reference edge, positive when div lags |
| `peak_error(errors, last)` | largest magnitude among the last `last` errors | s | never negative |
| `count_error(ref_edges, div_edges, start, stop)` | divided edges minus reference edges in [start, stop) | edges | positive when the divided clock runs fast |
| `correction_sign(errors, step_cycle, step_s)` | 1 for a correction of the right sign, else 0 | | positive `step_s` delays the reference from `errors[step_cycle]` on |
| `spur_dbc(time, voltage, carrier_hz, offset_hz)` | sideband level relative to the carrier | dBc | the larger of the lower and upper sideband |
| `bus_values(time, bits, level, at)` | the value of a bus at each time in `at` | | `bits[0]` is the least significant line |
| `window_charges(time, current, starts, stops)` | the integral of a current over each window | C | trapezoid rule, window ends interpolated |

## Pairing and counting

Each reference edge is paired with the nearest divided edge when the two are less than half a period apart, and no divided edge serves two reference edges. Edges without a partner are dropped at the two ends of the record, where the other clock has not started yet or has already stopped. An unpaired edge anywhere else is a cycle slip and raises an error. So does a reference spacing outside 0.5 to 1.5 periods, which catches a lost reference edge or a period given in the wrong unit. Note that the first error belongs to the first paired reference edge, not to the first reference edge of the record.

The count window must lie inside the reference record. An edge at `start` is counted and an edge at `stop` is not. When both boundaries are placed on reference edges, each cycle is counted once whichever clock leads, as long as the phase error stays below half a period.

## Correction after a phase step

The bench shifts the reference by `step_s` from cycle `step_cycle` on. Because the error is div minus ref, a delayed reference (positive `step_s`) makes the error drop by `step_s` at that cycle, and a loop of the right sign then moves it back up. We take the mean of the cycles before the step as the baseline and the mean of the later half of the cycles after the step as the settled value. The result is 1 when the settled value has moved back in the direction of `step_s` and lies within three quarters of the jump from the baseline. A dead loop, a runaway and an overshoot larger than the jump all read 0.

The record must show the step where the bench says it is. The cycles before the step must stay within half the step of their mean, and the error at `step_cycle` must move against the sign of `step_s` by at least half the step. At least four cycles must follow it.

## Spur

The last whole number of offset periods in the record is resampled uniformly at 256 points a carrier cycle and weighted with a periodic Hann window. At least two offset periods are required. The windowed DFT is evaluated at the carrier and at both sidebands exactly, rather than at FFT bins. Because the window spans whole offset periods, the Hann nulls fall on the neighbouring tones, so the carrier does not leak into the sidebands even when it lies between bins. The level is 20 log10 of the sideband amplitude over the carrier amplitude.

A carrier amplitude below a quarter of the waveform's half swing raises an error, because it means the carrier frequency given does not match the waveform.

## Bus and charge

The loop bench reads the integrator's word from the bridge outputs half a reference period after each edge, well away from their 10 ps ramps. A line that lies within a quarter of the swing of the threshold at a sampling time is between states and raises an error, as does a sampling time outside the record.

The pump's charge per cycle is the trapezoid integral of the current through the source that holds vp at vref. The ends of each window are interpolated, so the result does not depend on where the simulator's steps fall.

## Failure behaviour

No function returns a quiet zero or NaN. Each raises `ValueError` for:
- a missing, empty or non-numeric input, or one that contains NaN or infinity
- time that decreases, spans zero or has fewer than two samples
- a requested edge, carrier or step that is not in the record
- a garbled `wrdata` line, a wrong column count, time columns that disagree, or a missing file
- a record too short for the request (fewer entries than `last`, a count window outside the reference record, fewer than two offset periods)

A bench lets the error end its run with a non-zero exit, so a broken record never reads as a pass.

## Tests

The unit tests use synthetic waveforms on uneven time steps between 0.4 and 1.6 ps. They cover a trapezoid clock and a sine delayed by 12.5 ps (held to 0.1 ps, with rising and falling edges checked apart), both signs of phase error, slips and extra edges, peak and sideband picks in both orders, a −40 dBc sideband from phase and from amplitude modulation (held to 0.1 dB), a carrier between bins and off its nominal frequency, a bus read in both bit orders, pump pulses of known charge, and garbled files and inputs.
