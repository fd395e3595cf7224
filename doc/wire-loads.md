# Wire loads doubled

On ASAP7 nothing analog is drawn, so every schematic carries an estimated wire load of 0.15 fF on each local net, written either through the `wire` parameter that every block carries or as a bench's own capacitor. We double every one of them and run each bench of the sign-off configuration at tt on that copy of the tree. A row that fails with doubled loads must be mended in the circuit so that it holds with both.

The copy is the committed tree with `wire` set to 2 in 22 places (block defaults, bench parameters and instance lines), which scales the 559 capacitors written as `{0.15f*wire}`, and 37 places that write a capacitor as a bare 0.15f (benches' own nets and their clock drivers) set to 0.3f, over 25 files. The 20 fF clock spine on each phase is the specification's load, not an estimate, and stays.

The 1× figures are not measured yet. The 2× figures come from the runs listed under Runs, each in the copy. A margin is the distance to the row's bound (negative fails), and a margin that moved by more than a quarter of its 1× value has a note below. The page is written by `make wires` (scripts/wires.py), and remade from the stored runs by `.venv/bin/python scripts/wires.py --page-only --baseline FILE --baseline-name TEXT`.

## Rows

| row | from | bound | 1× | 2× | margin 1× | margin 2× | moved | met at 2× |
|---|---|---|---|---|---|---|---|---|
| range_low | schematic | ≤ 2.4 GHz | not measured | 1.285 | not measured | 1.115 |  | yes |
| range_high | schematic | ≥ 4.2 GHz | not measured | 5.007 | not measured | 0.807 |  | yes |
| band_overlap | schematic | ≥ 0.25 | not measured | 0.4962 | not measured | 0.2462 |  | yes |
| bandwidth_low | model on schematic measurements | ≥ 4 MHz | not measured | 7.478 | not measured | 3.478 |  | yes |
| bandwidth_high | model on schematic measurements | ≤ 12 MHz | not measured | 8.053 | not measured | 3.947 |  | yes |
| phase_margin | model on schematic measurements | ≥ 50 deg | not measured | 60.43 | not measured | 10.43 |  | yes |
| jitter | model on schematic measurements | ≤ 4 ps rms | not measured | 3.033 | not measured | 0.9669 |  | yes |
| jitter_stretch | model on schematic measurements | ≤ 3 ps rms | not measured | 3.033 | not measured | -0.03314 |  | no (stretch row) |
| spur_stretch | schematic | ≤ -35 dBc | not measured | -57.44 | not measured | 22.44 |  | yes |
| static_phase_error | schematic | ≤ 12 ps | not measured | 3.22 | not measured | 8.78 |  | yes |
| phase_spacing | schematic | ≤ 6 ps | not measured | 52.18 | not measured | -46.18 |  | no (open at 1×) |
| ramp_phase_error | model on schematic measurements | ≤ 40 ps | not measured | 39.2 | not measured | 0.799 |  | yes |
| ramp_lock_held | model on schematic measurements | ≤ 0 | not measured | 0 | not measured | 0 |  | yes |
| monitor_detect | model on schematic measurements | ≤ 2 windows | not measured | 2 | not measured | 0 |  | yes |
| monitor_quiet | model on schematic measurements | ≤ 0 | not measured | 0 | not measured | 0 |  | yes |
| power | schematic | ≤ 20 mW | not measured | 5.728 | not measured | 14.27 |  | yes |
| lock_typical | schematic | ≤ 20 ps | not measured | 13.62 | not measured | 6.385 |  | yes |
| lock_corners | schematic | ≤ 20 ps | not measured | 13.62 | not measured | 6.385 |  | yes |
| lock_count | schematic | ≤ 0 | not measured | 0 | not measured | 0 |  | yes |
| lock_correction | schematic | ≥ 1 | not measured | 1 | not measured | 0 |  | yes |
| model_agreement | schematic | ≤ 20 % | not measured | 2.53 | not measured | 17.47 |  | yes |
| logic_bench | RTL and plant model | ≤ 0 | not measured | 0 | not measured | 0 |  | yes |
| logic_reset | RTL and plant model | ≤ 0 | not measured | 0 | not measured | 0 |  | yes |
| hold_vp | schematic | ≤ 1 mV | not measured | 0.0044 | not measured | 0.9956 |  | yes |
| hold_itune | schematic | ≤ 1 LSB | not measured | 0.015 | not measured | 0.985 |  | yes |
| hold_slips | schematic | ≤ 0 | not measured | 0 | not measured | 0 |  | yes |
| hold_relock | schematic | ≤ 20 ps | not measured | 2.38 | not measured | 17.62 |  | yes |
| integral_pull | schematic | ≥ 1 LSB | not measured | 1 | not measured | 0 |  | yes |
| range_low_other | schematic | ≤ 2.4 GHz | not measured | 1.325 | not measured | 1.075 |  | yes |
| range_high_other | schematic | ≥ 4.2 GHz | not measured | 4.927 | not measured | 0.7268 |  | yes |
| band_overlap_other | schematic | ≥ 0.25 | not measured | 0.4819 | not measured | 0.2319 |  | yes |
| step_drift | schematic | ≤ 2 % | not measured | 3.457 | not measured | -1.457 |  | no (open at 1×) |
| fresh_kick | model on schematic measurements | ≤ 10 ps | not measured | 4.394 | not measured | 5.606 |  | yes |
| handover_kick | schematic | ≤ 5 ps | not measured | 1.847 | not measured | 3.153 |  | yes |
| bias_startup | schematic | ≤ 1000 ns | not measured | 6.801 | not measured | 993.2 |  | yes |
| pump_mismatch | schematic | ≤ 5 % | not measured | 2.809 | not measured | 2.191 |  | yes |
| pump_hold_leak | schematic | ≤ 119 nA | not measured | 0.1907 | not measured | 118.8 |  | yes |
| gm_linearity | schematic | ≤ 2 % | not measured | failed | not measured | failed |  | failed |
| dac_carry_dnl | schematic | ≤ 0.5 LSB | not measured | failed | not measured | failed |  | failed |
| dac_carry_monotonic | schematic | ≤ 0 | not measured | failed | not measured | failed |  | failed |
| divider_count | schematic | ≤ 0 | not measured | 0 | not measured | 0 |  | yes |
| divider_duty_low | schematic | ≥ 40 % | not measured | 49.51 | not measured | 9.514 |  | yes |
| divider_duty_high | schematic | ≤ 60 % | not measured | 54.89 | not measured | 5.111 |  | yes |

## Loop bandwidth with the doubled-load oscillator gain

The model bench measures the ring's gain on the schematic oscillator of the same copy (its band map around 2.5 and 4 GHz, referred to itune), so the doubled run's loop rows use the doubled-load gain. No committed table enters it, because the sizing tables are read only when a device is sized.

| ring gain at 2.5 GHz | ring gain at 4 GHz | lowest crossover | highest crossover | within 4 to 12 MHz |
|---|---|---|---|---|
| 3.031 GHz/mA (band 11) | 4.67 GHz/mA (band 2) | 7.478 MHz | 8.053 MHz | yes |

The crossovers span N = 10 to 16 and the bench's sampler sigma factors, from the loop model with the pump, filter, transconductor, DAC and ring measured on the schematic (`signoff sim signoff/hopvine.toml model --corner tt`, in the copy).

The loop bench's own fit of the doubled-load ring gives 4.734 GHz/mA at band 2 and 4 GHz, and its model crossover at N = 16 with that gain is 7.669 MHz at 63.8° (`signoff sim signoff/hopvine.toml loop --corner tt`, in the copy).

## Moved and failing margins

- gm_linearity: Not measured with doubled loads. The tuning bench stops at its check that each staircase code has settled: at the carry from code 159 to 160, where binary bits 0 to 4 leave itune and one thermometer unit joins it, the current still moves 0.297 LSB in the code's last 130 ps (the check allows 0.25 LSB; the pieces agree within 8.6 nA). The low bits' source nodes carry only 0.12 to 2 uA, so a doubled wire load on them and on the steering gates lengthens their recovery. The proposed mend is in the failure note on the tuning staircase with doubled wire loads, and it has not been run.
- dac_carry_dnl: Not measured with doubled loads, for the staircase check described under gm_linearity. The row is open with the committed loads.
- dac_carry_monotonic: Not measured with doubled loads, for the staircase check described under gm_linearity. The row is open with the committed loads.

## Runs

| bench | command in the copy | state | commit | CPU-min | wall-min |
|---|---|---|---|---|---|
| loop | `signoff sim signoff/hopvine.toml loop --corner tt` | ran | 80cdef775d15 | 76.8 | 39.7 |
| oscillator | `signoff sim signoff/hopvine.toml oscillator --corner tt` | ran, a row missed | 80cdef775d15 | 16.0 | 25.6 |
| phases | `signoff sim signoff/hopvine.toml phases --corner tt` | ran, a row missed (record rebuilt from the run's log, CPU from the bench's own cpu_s) | 80cdef775d15 | 23.6 | 16.4 |
| model | `signoff sim signoff/hopvine.toml model --corner tt` | ran (record rebuilt from the run's log, CPU from the bench's own cpu_s) | 80cdef775d15 | 27.2 | 38.2 |
| handover | `signoff sim signoff/hopvine.toml handover --corner tt` | ran | 80cdef775d15 | 5.1 | 5.1 |
| tuning | `signoff sim signoff/hopvine.toml tuning --corner tt` | failed | 89c452843383 | 27.6 | 15.5 |
| divider | `signoff sim signoff/hopvine.toml divider --corner tt` | ran | 89c452843383 | 5.8 | 7.9 |
| detector | `signoff sim signoff/hopvine.toml detector --corner tt` | ran | 89c452843383 | 15.7 | 18.9 |
| power | `signoff sim signoff/hopvine.toml power --corner tt` | ran | 89c452843383 | 3.7 | 3.8 |
| logic | `signoff sim signoff/hopvine.toml logic --corner tt` | ran | 89c452843383 | 3.8 | 3.8 |
| bias | `signoff sim signoff/hopvine.toml bias --corner tt` | ran | 89c452843383 | 0.7 | 0.7 |
| pump | `signoff sim signoff/hopvine.toml pump --corner tt` | ran | 89c452843383 | 3.9 | 5.1 |
| sampler | `signoff sim signoff/hopvine.toml sampler --corner tt` | ran | 89c452843383 | 2.0 | 3.7 |
