# hopvine-strobe datasheet

Every figure here comes from the schematic (ASAP7 BSIM-CMG models in ngspice 45, junction areas and perimeters on every transistor by the rule in circuits/README.md at BSIM-CMG's default junction capacitance, estimated wire loads of 0.15 fF a local net, ideal resistors and capacitors scaled by the corner). Nothing analog is drawn on this kit, so no figure comes from an extracted layout. Each table names the run that made it. Figures of the loop bench and of the oscillator rows are the ones that `signoff run signoff/hopvine.toml` prints; the block figures come from `signoff sim signoff/hopvine.toml BENCH --corner X` runs of the block benches, which CI does not run yet.

## Corners

| corner | process | supply | temperature | rfactor, cfactor |
|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | 1.0 |
| ss | ss | 0.665 V | 125 °C | 1.2 |
| ff | ff | 0.735 V | −40 °C | 0.8 |

## Ports of the core (`circuits/pll_core.sp`)

| port | direction | meaning |
|---|---|---|
| en | in | bias enable |
| ref | in | 250 MHz reference, CMOS |
| hold | in | blocks both pump outputs so that vp returns to vref (calibration) |
| boost | in | switches the pump's boost leg into vp beside the main switches, three times the pump current (after a hand-over) |
| p0..p3, s | in | program and swallow counts, N = 2P + S, P = 5..8, S = 0 or 1 |
| w0..w9 | in | integral word from the integrator, w0 the LSB |
| t0..t30 | in | thermometer band lines, code b drives t0..t(b−1) high |
| div | out | divided clock at the PFD and the sampler |
| early | out | bang-bang decision, 1 when div led ref |
| vp, vref, itune | out | loop filter and tuning node, for observation |
| ph0..ph7 | out | eight phases 45° apart, each into 20 fF of spine |

## Blocks

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| bias | start-up after en | 6.54 ns | | | `signoff sim … bias` |
| bias | DAC and pedestal reference | 10.29 µA | | | `signoff sim … bias` |
| bias | DAC reference at −40 and 125 °C against 25 °C, tt | +8.0% / −11.9% | | | DC temperature sweep of the bias block into diode loads, before the junction areas (failure note on step drift) |
| pump | Icp up, down at vp = vref, boost leg off | 42.68, 42.42 µA | | | `signoff sim … pump` |
| pump | worst up/down mismatch over vp = vref ± 60 mV, dead zone, leakage on hold | 2.86%, 0 ps, 0.016 nA | | | `signoff sim … pump` |
| sampler | decisions on a lead and a lag, offset | right, −0.44 ps | | | `signoff sim … sampler` |
| divider | ratio at N = 16, 13, 10 | 16, 13, 10 | 16, 13, 10 | 16, 13, 10 | `signoff sim … divider` |
| divider | worst duty of divclk, N = 13 at 7.2 GHz included | 53.62% | 53.53% | 53.67% | `signoff sim … divider` |
| divider | divides by 13 at 7.2 GHz | yes | yes | yes | `signoff sim … divider` |
| divider | latency at N = 16 | 63.7 ps | 85.4 ps | 48.7 ps | `signoff sim … divider` |
| tuning path | itune at words 0 and 1023, vp at vref | 0.599, 0.724 mA | 0.456, 0.552 mA | 0.810, 0.979 mA | CI |
| oscillator | lowest frequency (band 31, word 0) | 1.286 GHz | 0.954 GHz | 1.877 GHz | CI |
| oscillator | highest frequency (band 0, word 1023) | 5.141 GHz | 4.403 GHz | 6.168 GHz | CI |
| oscillator | smallest overlap of neighbouring bands | 0.479 | 0.396 | 0.590 | CI |
| oscillator | lowest and highest at the other temperature end | 1.325, 5.053 GHz (125 °C) | 0.923, 4.627 GHz (−40 °C) | 1.898, 5.852 GHz (125 °C) | CI |
| oscillator | smallest overlap at the other temperature end | 0.465 (bands 0 to 15) | 0.417 (bands 0 to 10) | 0.643 (bands 4 to 27) | CI |
| oscillator | up step of the 4 GHz pair, at the corner and the other end | 452.3, 469.0 LSB (pair 3/4), 3.69% | 622.4, 603.0 LSB (pair 0/1), 3.12% | 299.0, 323.7 LSB (pair 7/8), 8.26% | CI |
| oscillator | ring gain at the band nearest 4 GHz, per mA of itune | 4.60 GHz (band 3) | 5.28 GHz (band 0) | 3.62 GHz (band 7) | CI |
| oscillator | lag of ph2 behind ph0, worst phase-order error (no mismatch) | 89.98°, 0.45° | 90.86°, 1.30° | 90.19°, 0.47° | CI |
| oscillator | power of the oscillator and its tuning path | 5.55 mW | 4.18 mW | 7.74 mW | CI |
| DAC | LSB, full scale | 0.121, 124 µA | | | `signoff sim … tuning`, before the junction areas |
| DAC | worst DNL, INL, no mismatch | 0.018, 0.42 LSB | | | `signoff sim … tuning`, before the junction areas |
| transconductor | Gm at itune, linearity over ±60 mV | 0.551 mS, 1.1% | | | `signoff sim … tuning`, before the junction areas |

The oscillator bench drives itune from the transistor bias, DAC, transconductor and charge pump (on hold), with the word and band lines switched by sources through 1 kΩ and an inverter. It measures bands 0 to 31, every band that the logic can select, at words 0 and 1023. Each transient holds several band settings at one word, and each setting's frequency pools the rising and falling edges of the eight ring nodes over about one cycle after the band switch settles. At the other end of the temperature range the bench sweeps only the bands that reach 2.4 to 4.2 GHz, with one more on either side, and takes the lowest and highest frequency from runs of the slowest and the fastest setting. The up step is the word of the faster band that matches word 960 of the slower one, bracketed by two words 48 LSB either side of the word interpolated from that band's ends.

Junction charge slowed every band by about 15% at its top: the highest frequency at ss fell from 5.39 to 4.40 GHz and at tt from 6.19 to 5.14 GHz, and the 4 GHz band moved from 5 to 3 at tt. Every range and overlap row still holds at both temperature ends of every corner, so no block was resized. The CI column is the sign-off report of the clean-clone `.ci/run` of this tree, in which the bench took 15.3, 15.2 and 17.4 CPU-minutes at tt, ss and ff (failure note on the oscillator bench's cost).

## Model

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth over N = 10 to 16 and σ/2 to 2σ, lowest and highest | 7.36, 7.94 MHz | 8.45, 9.92 MHz | 6.02, 6.70 MHz | 4 to 12 MHz |
| smallest phase margin over the same | 57.5° | 54.1° | 56.9° | ≥ 50° |
| crossover and phase margin at N = 16 | 7.47 MHz, 66.0° | 8.55 MHz, 61.4° | 6.32 MHz, 68.4° | |
| zero factor fc/fz and pole factor fp/fc at N = 16 | 6.24, 4.00 | 10.49, 2.43 | 4.36, 7.38 | |
| integrated jitter at 4 GHz, 10 kHz to 100 MHz (estimate) | 2.46 ps | 2.65 ps | 2.66 ps | ≤ 4 ps |
| largest jitter shares (estimate) | Gm 1.19, ring mirror 1.07, DAC 1.05, quantisation 0.99 ps | ring mirror 1.56, Gm 1.26, DAC 0.98, quantisation 0.86 ps | bias 1.38, DAC 1.22, quantisation 1.13, Gm 1.11 ps | |
| DAC quantisation and limit-cycle share, continuous DAC beside it, reference share (estimate) | 0.99, 0.37, 0.034 ps | 0.86, 0.33, 0.037 ps | 1.13, 0.43, 0.032 ps | |
| peak phase error of the full-range ramp at 5 °C/ms, worst hand-over case | 34.8 ps | 23.2 ps | 44.1 ps (open) | ≤ 40 ps |
| cycle slips in the ramp, fewest hand-overs of a direction, directions that cannot hand over | 0, 1, 0 | 0, 1, 1 | 0, 1, 1 | 0 slips |
| windows to flag ±0.5%, flags during the ramp | 2, 0 | 2, 0 | 2, 0 | ≤ 2, 0 |
| Icp up, down | 42.48, 42.66 µA | 46.55, 46.91 µA | 42.92, 43.22 µA | |
| R, Cripple | 7.00 kΩ, 0.762 pF | 8.40 kΩ, 0.914 pF | 5.60 kΩ, 0.610 pF | |
| Gm, DAC LSB | 0.552 mS, 0.122 µA | 0.439 mS, 0.094 µA | 0.706 mS, 0.164 µA | |
| Ki (control register after reset, as the logic applies it) | 1·2^−5 | 1·2^−5 | 1·2^−5 | |
| ring gain at 2.5 and 4.0 GHz, per mA of itune | 2.93 GHz (band 12), 4.58 GHz (band 3) | 3.79 GHz (band 7), 5.24 GHz (band 0) | 2.22 GHz (band 22), 3.67 GHz (band 7) | |
| first moments of the DAC step and the band switch | 165.5, 140.4 ps | 192.8, 186.9 ps | 115.6, 100.7 ps | within 40 ps of each other |

Each column is the model bench of the clean-clone CI run of this tree, with the Ki that the logic applies after reset, on the junction-loaded circuits with the pump's 69-fin mirrors (43 µA at tt), which put the crossover back at 7.5 MHz at N = 16 and tt after the junction charge had taken the ring gain at 4 GHz from 4.94 to 4.58 GHz/mA (failure note on the crossover below its placement). The figures come from the model on block parameters measured on the schematic at the corner. Jitter is an estimate from `.noise` and the ring's impulse sensitivity, with BSIM-CMG's default flicker parameters because the kit's cards set none. The ramp runs the hand-over cases at N = 10 and 16, started in the band next to the mid-scale choice with the step table measured at the start temperature and, where needed, a band map scaled by up to 2.8%, and its figure is the worst case (doc/model.md). Each direction that can hand over does so once, and at ss and ff the cooling ramp at N = 10 cannot hand over from any start. The ramp row misses at ff, where a hand-over on an entry 12.8 LSB stale peaked at 44.1 ps, and stands open. The band map now holds band 0 at ss, where it holds 4 GHz nearer mid-scale than band 1.

## Loop

| figure | tt | ss | ff |
|---|---|---|---|
| band, lock word for 4.0 GHz | 3, 647.6 | 0, 229.7 | 7, 396.0 |
| ring gain at 4 GHz, per mA of itune | 4.54 GHz | 5.43 GHz | 3.65 GHz |
| Gm at itune, DAC LSB | 0.543 mS, 0.122 µA | 0.430 mS, 0.094 µA | 0.697 mS, 0.165 µA |
| Icp up, down | 43.3, 42.5 µA | 46.8, 46.7 µA | 43.4, 41.7 µA |
| pump net charge a cycle, centred | −0.129 fC | −0.223 fC | −0.073 fC |
| divider latency at N = 16 | 89.7 ps | 119.2 ps | 69.4 ps |
| Ki (control register after reset) | 1·2^−5 | 1·2^−5 | 1·2^−5 |
| model crossover, phase margin at N = 16 | 7.41 MHz, 64.0° | 8.73 MHz, 59.2° | 6.26 MHz, 63.9° |
| phase error at the first locked edge | 103 ps | 104 ps | 103 ps |
| peak phase error, last 40 of 48 cycles | 14.24 ps | 13.97 ps | 15.95 ps |
| word moved towards the lock word | 1 LSB | 1 LSB | 1 LSB |
| drift before the step | 0.63 ps a cycle | 0.36 ps a cycle | 1.17 ps a cycle |
| count error, correction sign | 0, 1 | 0, 1 | 0, 1 |
| step response against the model (e₊ − e₋ against m₊ − m₋) | 3.35% | 3.42% | 0.90% |
| reference spur | −58.2 dBc | −64.3 dBc | −57.0 dBc |
| hold case: vp from vref, itune change, slips, relock error | 0.0047 mV, 0.032 LSB, 0, 0.85 ps | | |

Each column comes from the loop bench of the clean-clone CI run of this tree, on the junction-loaded circuits with the pump's 69-fin mirrors, every deck at a 3 ps step limit with KLU and the default tolerances. The figures come from the schematic. The transistor runs are ten reference cycles each, with the ±20 ps step at cycle 2, and the step response is scored on the difference of the two runs against the model's. The hold case runs at tt only.
