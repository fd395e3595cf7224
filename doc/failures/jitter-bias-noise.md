# Bias noise on itune sets the jitter estimate

The model bench's first jitter estimate at tt came out above the specification's 4 ps, and its largest share was the bias block. The `.noise` run of the tuning path at the 4 GHz lock point showed the bias devices (the β-multiplier core and its resistor) adding about 45 pA/√Hz to itune at 10 MHz, three times the transconductor's own devices and above the DAC's. The pedestal and DAC unit mirror gates are filtered at about 400 kHz, so their share falls well before the loop's crossover. The transconductor's bias mirror (`Nbias`, `Nsrca`, `Nsrcb`) has no such filter, and its standing current reaches itune through `Ncopy` and `Nout`, so the bias noise arrives there unfiltered across the 1 to 30 MHz band where the loop no longer suppresses it.

The fix belongs to the transconductor: filter the gate line of its bias mirror as the DAC's are (an RC well below 1 MHz), or take its standing current out of itune. Until then the jitter row stays open with the figures of the model bench.

The transconductor's bias mirror now has its own filter. `Rbias` (20 k) and `Cbias` (20 pF) sit between the diode `Nbias` and the gates of `Nsrca` and `Nsrcb`, a corner of 400 kHz, as on the DAC's lines. The standing current also takes the DAC's reference now (the failure note on the hot fast range). The jitter figure with the filter in place comes from the model bench and is not given here.

## The pedestal line at ff

With the transconductor's line filtered, the estimate at ff was still 4.63 ps (clean-clone CI run), with the bias share at 3.31 ps and the DAC's at 2.55 ps. We reran that run's own itune noise deck at ff with the cells changed one at a time and integrated each device's share through the bench's loop at the run's placement (Ki 7·2^−7, σ 4.63 ps). The unchanged deck gives the run's shares back (3.32 and 2.56 ps).

Both shares reach the ring through the pedestal. The bias block's noise current on ibias_ring (the summing diode `No`, the CTAT branch `N7`, `Nc`, `Rctat`, the core `N3`, `Rs` and the output `Nring`) enters the 6-fin diode `Nrefped`, and its gate voltage passes Rped and Cped to `Nped`, which copies it 51 times into itune. Rped's own thermal noise takes the same route and was the largest single device (2.13 ps). At ff the line's corner is about 500 kHz (16 k and 16 pF, plus the diode's 1/gm of 4.1 k at 12.7 µA), while the loop's crossover is near 6 MHz. Of the bias share, 2.76 ps came from 1 to 10 MHz and 1.64 ps from 100 kHz to 1 MHz, so most of it is white noise above the corner. Flicker gave 0.84 ps of it.

| change at ff (itune deck only) | bias share (ps) | DAC share (ps) |
|---|---|---|
| none | 3.32 | 2.56 |
| Cped 40 pF | 2.08 | 1.66 |
| Cped 80 pF | 1.38 | 1.28 |
| Rped 80 k | 1.50 | 1.80 |
| Cped 80 pF, Cunit 80 pF | 1.16 | 1.18 |
| Cped 80 pF, Cbias 80 pF | 1.16 | 1.28 |
| Cped 200 pF | 0.94 | 1.13 |

A larger Rped lowers the corner as well, but its own noise above the corner only falls as 1/√R (the Rped 80 k row). Cped went from 20 pF to 80 pF (100 kHz with Rped alone). No DC level moves, and the unit and transconductor lines and the DAC's switching stay as they were. What is left of the DAC's share is mostly the output devices themselves (`Nped` 0.89 ps, `Runit` 0.49 ps).

The price is start-up. In a transient of the bias block, the DAC at word 512 and the transconductor into a 256-fin diode at tt, with en rising at 10 ns, itune came within 1% of its final value at 3.2 µs with 20 pF and at 12.6 µs with 80 pF (within 0.1% at 4.4 and 17.4 µs). The final current was the same to 0.1 nA. Cped is charged by the pedestal's reference current alone (12.7 µA at ff), which takes microseconds for 80 pF, so a clamp across Rped would shorten only part of the settling. Note that the sequencer's bias wait of 250 reference cycles (1 µs) was already shorter than the settling of the 400 kHz lines, when itune had reached 43% of its final value.

The model bench on the 80 pF line (`HOPVINE_WORKERS=1 signoff sim signoff/hopvine.toml model --corner C`, tt and ff side by side, then ss) gave these estimates, from the schematic, with BSIM-CMG's default flicker noise.

| figure | tt | ss | ff |
|---|---|---|---|
| `jitter_ps` (estimate) | 2.53 | 2.59 | 2.90 |
| `jitter_bias_ps` | 0.91 | 0.64 | 1.36 |
| `jitter_dac_ps` | 1.14 | 1.12 | 1.27 |
| `jitter_ring_mirror_ps` | 1.40 | 1.51 | 1.70 |
| `jitter_gm_ps` | 1.29 | 1.38 | 1.20 |
| Ki | 1·2^−5 | 1·2^−5 | 9·2^−8 |
| `ramp_peak_error_ps` | 92 | 80 | 85 |
| DAC step and band switch first moments (ps) | 132, 24 | 171, 34 | 107, 17 |
| `cpu_s` | 1296 | 677 | 1727 |

The jitter row is met at every corner, and so is the 3 ps stretch goal. The smallest phase margin is 52.9° at ss. The ring's mirror and the transconductor's own devices are now the largest shares. The smaller σ places a smaller Ki, and the ramp's peak error moved from 80 to 92 ps at tt, from 69 to 80 ps at ss and from 102 to 85 ps at ff, above the specification's 40 ps either way. The step moments at tt and ss are those of the clean-clone CI run (132 and 24 ps, 171 and 34 ps). At ff they moved from 99 and 3 ps to 107 and 17 ps, which brings the two 6 ps closer.
