# hopvine-strobe datasheet

Every figure here comes from the schematic (ASAP7 BSIM-CMG models in ngspice 45, junction areas and perimeters on every transistor by the rule in circuits/README.md at BSIM-CMG's default junction capacitance, estimated wire loads of 0.15 fF a local net, ideal resistors and capacitors scaled by the corner). Nothing analog is drawn on this kit, so no figure comes from an extracted layout. Each table names the run that made it. Figures of the loop bench and of the oscillator rows are the ones that `signoff run signoff/hopvine.toml` prints; the block figures come from `signoff sim signoff/hopvine.toml BENCH --corner X` runs of the block benches where the run column says so. A row marked CI comes from the clean-clone `.ci/run` of commit 22466c4.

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
| div8 | out | ph0 divided by 8, to pll_logic's div8 (band search, step table and monitor) |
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
| pump | vref over 30 seeds at 15 mV (\|mean\| + 3σ shift from its level without offsets); net charge a cycle at lock | 128 to 534 mV (350.7 mV); 2.59 fC | 174 to 451 mV (259.0 mV); 2.60 fC | 103 to 584 mV (404.6 mV); 2.79 fC | CI |
| sampler | decisions on a lead and a lag, offset | right, −0.44 ps | | | `signoff sim … sampler` |
| divider | ratio at N = 16, 13, 10 | 16, 13, 10 | 16, 13, 10 | 16, 13, 10 | `signoff sim … divider` |
| divider | worst duty of divclk, N = 13 at 7.2 GHz included | 53.62% | 53.53% | 53.67% | `signoff sim … divider` |
| divider | divides by 13 at 7.2 GHz | yes | yes | yes | `signoff sim … divider` |
| divider | latency at N = 16 | 63.7 ps | 85.4 ps | 48.7 ps | `signoff sim … divider` |
| tuning path | itune at words 0 and 1023, vp at vref | 0.599, 0.724 mA | 0.456, 0.552 mA | 0.810, 0.979 mA | CI |
| oscillator | lowest frequency (band 31, word 0) | 1.286 GHz | 0.954 GHz | 1.877 GHz | CI |
| oscillator | highest frequency (band 0, word 1023) | 5.141 GHz | 4.403 GHz | 6.169 GHz | CI |
| oscillator | smallest overlap of neighbouring bands | 0.482 | 0.396 | 0.588 | CI |
| oscillator | lowest and highest at the other temperature end | 1.325, 5.053 GHz (125 °C) | 0.923, 4.627 GHz (−40 °C) | 1.899, 5.851 GHz (125 °C) | CI |
| oscillator | smallest overlap at the other temperature end | 0.465 (bands 0 to 15) | 0.417 (bands 0 to 10) | 0.642 (bands 4 to 27) | CI |
| oscillator | up step of the 4 GHz pair, at the corner and the other end | 452.4, 468.9 LSB (pair 3/4), 3.66% | 622.4, 603.4 LSB (pair 0/1), 3.06% | 298.9, 323.6 LSB (pair 7/8), 8.26% | CI |
| oscillator | ring gain at the band nearest 4 GHz, per mA of itune | 4.59 GHz (band 3) | 5.28 GHz (band 0) | 3.62 GHz (band 7) | CI |
| oscillator | lag of ph2 behind ph0, worst phase-order error (no mismatch) | 89.97°, 0.36° | 90.85°, 1.29° | 90.11°, 0.29° | CI |
| oscillator | power of the oscillator and its tuning path | 5.61 mW | 4.25 mW | 7.81 mW | CI |
| DAC | LSB, full scale | 0.121, 124 µA | | | `signoff sim … tuning`, before the junction areas |
| DAC | worst DNL, INL, no mismatch | 0.018, 0.42 LSB | | | `signoff sim … tuning`, before the junction areas |
| transconductor | Gm at itune, linearity over ±60 mV | 0.551 mS, 1.1% | | | `signoff sim … tuning`, before the junction areas |

The oscillator bench drives itune from the transistor bias, DAC, transconductor and charge pump (on hold), with the word and band lines switched by sources through 1 kΩ and an inverter. It measures bands 0 to 31, every band that the logic can select, at words 0 and 1023. Each transient holds several band settings at one word, and each setting's frequency pools the rising and falling edges of the eight ring nodes over about one cycle after the band switch settles. At the other end of the temperature range the bench sweeps only the bands that reach 2.4 to 4.2 GHz, with one more on either side, and takes the lowest and highest frequency from runs of the slowest and the fastest setting. The up step is the word of the faster band that matches word 960 of the slower one, bracketed by two words 48 LSB either side of the word interpolated from that band's ends.

Junction charge slowed every band by about 15% at its top: the highest frequency at ss fell from 5.39 to 4.40 GHz and at tt from 6.19 to 5.14 GHz, and the 4 GHz band moved from 5 to 3 at tt. Every range and overlap row still holds at both temperature ends of every corner, so no block was resized. The CI column is the sign-off report of the clean-clone `.ci/run` of this tree, in which the bench took 15.3, 15.2 and 17.4 CPU-minutes at tt, ss and ff (failure note on the oscillator bench's cost).

## Model

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth over N = 10 to 16 and σ/2 to 2σ, lowest and highest | 7.42, 7.88 MHz | 8.94, 10.35 MHz | 6.02, 6.52 MHz | 4 to 12 MHz |
| smallest phase margin over the same | 63.3° | 66.3° | 60.6° | ≥ 50° |
| smallest margin and bandwidth at the other two of −40, 25 and 125 °C, same N and σ | 54.5° (−40 °C), 5.85 to 10.53 MHz | 50.8° (−40 °C), 5.25 to 7.76 MHz | 69.0° (25 °C), 7.85 to 10.35 MHz | ≥ 50°, 4 to 12 MHz (rows of the project) |
| crossover and phase margin at N = 16 | 7.47 MHz, 72.5° | 8.96 MHz, 72.3° | 6.21 MHz, 72.1° | |
| zero factor fc/fz and pole factor fp/fc at N = 16 | 5.86, 9.13 | 10.14, 5.29 | 4.48, 17.10 | |
| boosted loop (after a hand-over): largest crossover and smallest margin over N and σ | 22.5 MHz, 65.1° | 28.4 MHz, 53.8° | 18.6 MHz, 72.0° | |
| integrated jitter at 4 GHz, 10 kHz to 100 MHz (estimate, DAC without carry errors) | 2.33 ps | 2.44 ps | 2.77 ps | ≤ 4 ps |
| largest jitter shares (estimate) | Gm 1.12, ring mirror 1.00, DAC 1.00, quantisation 0.93 ps | ring mirror 1.43, Gm 1.15, DAC 0.90, quantisation 0.79 ps | bias 1.41, DAC 1.21, ring mirror 1.17, quantisation 1.12 ps | |
| DAC quantisation and limit-cycle share, continuous DAC beside it, reference share (estimate) | 0.93, 0.36, 0.034 ps | 0.79, 0.31, 0.037 ps | 1.12, 0.44, 0.032 ps | |
| peak phase error of the full-range ramp at 5 °C/ms, stalest hand-over case, DAC without carry errors | 31.0 ps | 24.6 ps | 29.3 ps | ≤ 40 ps |
| preload error of the stalest case, its share of the ramp | 32.3 LSB, 94.5% | 28.7 LSB, 94.0% | 26.0 LSB, 94.4% | |
| fresh-entry kick, the table counted at the hand-over's temperature (N = 16) | 4.1 ps | 6.0 ps | 4.4 ps | ≤ 10 ps (project) |
| cycle slips in the ramp, fewest hand-overs of a direction, directions that cannot hand over | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0 slips |
| windows to flag ±0.5%, flags during the ramp | 2, 0 | 2, 0 | 2, 0 | ≤ 2, 0 |
| Icp up, down | 42.49, 42.63 µA | 46.58, 46.87 µA | 42.92, 43.20 µA | |
| Icp up, down with the boost leg on | 129.19, 129.01 µA | 142.63, 142.21 µA | 130.03, 130.42 µA | |
| R, Cripple | 7.00 kΩ, 0.333 pF | 8.40 kΩ, 0.399 pF | 5.60 kΩ, 0.267 pF | |
| Gm, DAC LSB | 0.550 mS, 0.122 µA | 0.439 mS, 0.094 µA | 0.706 mS, 0.164 µA | |
| Ki (control register after reset, as the logic applies it) | 1·2^−5 | 1·2^−5 | 1·2^−5 | |
| ring gain at 2.5 and 4.0 GHz, per mA of itune | 2.93 GHz (band 12), 4.57 GHz (band 3) | 3.79 GHz (band 7), 5.28 GHz (band 0) | 2.23 GHz (band 22), 3.63 GHz (band 7) | |
| first moments of the DAC step and the band switch | 163.9, 154.2 ps | 193.1, 187.1 ps | 111.5, 108.5 ps | within 40 ps of each other |

Each column is the model bench of the clean-clone CI run of commit 22466c4, with the Ki that the logic applies after reset. The row at the other two temperatures takes Icp and Gm measured there and the DAC LSB and ring gain from that temperature's band map, with the corner's σ. The figures come from the model on block parameters measured on the schematic at the corner. Jitter is an estimate from `.noise` and the ring's impulse sensitivity, with BSIM-CMG's default flicker parameters because the kit's cards set none. The ramp runs each direction at N = 10 and 16 from the start whose first hand-over comes latest, by 95% of the ramp, with band maps at −40, 25 and 125 °C and the step table counted at the start temperature (doc/model.md). The maps hold only the bands that N = 10 and N = 16 use (2.5 and 4 GHz), so the ramp and the monitor are judged at those two ratios and not at N = 11 to 15. The ramp, the quantisation loop and the jitter estimate take the DAC as ideal, exactly one LSB a code with no carry error. The tuning bench's seeds show carries that fall by up to 128 LSB at tt (3σ), so these figures hold only for a part whose DAC is monotonic, which the DAC as built is not (design review, finding 41, and the open carry rows). For the 64 cycles after a hand-over the pump runs with its boost leg and the word moves 1, then 1/2 and 1/4 LSB a decision. The band maps run at the loop bench's 3 ps step limit (failure note on the band map's step limit).

## Loop

| figure | tt | ss | ff |
|---|---|---|---|
| band, lock word for 4.0 GHz | 3, 648.4 | 0, 231.9 | 7, 395.5 |
| ring gain at 4 GHz, per mA of itune | 4.53 GHz | 5.43 GHz | 3.62 GHz |
| Gm at itune, DAC LSB | 0.542 mS, 0.122 µA | 0.430 mS, 0.094 µA | 0.697 mS, 0.165 µA |
| Icp up, down | 43.1, 42.4 µA | 46.8, 46.7 µA | 43.3, 41.9 µA |
| pump net charge a cycle, centred | −0.137 fC | −0.219 fC | −0.081 fC |
| divider latency at N = 16 | 89.7 ps | 119.2 ps | 69.4 ps |
| Ki (control register after reset) | 1·2^−5 | 1·2^−5 | 1·2^−5 |
| model crossover, phase margin at N = 16 | 7.36 MHz, 70.8° | 9.05 MHz, 70.9° | 6.17 MHz, 66.9° |
| fit against the probe of the whole core at the lock word | −0.07 LSB (+0.15 LSB at N = 10) | −0.12 LSB | +0.16 LSB |
| phase error at the first locked edge | 104 ps | 104 ps | 103 ps |
| peak phase error, last 40 of 48 cycles | 11.33 ps | 10.49 ps | 16.07 ps |
| word moved towards the lock word | 1 LSB | 1 LSB | 1 LSB |
| drift before the step | 1.13 ps a cycle | 0.79 ps a cycle | 0.96 ps a cycle |
| count error, correction sign | 0, 1 | 0, 1 | 0, 1 |
| step response against the model (e₊ − e₋ against m₊ − m₋) | 3.18% (3.06% at N = 10) | 3.39% | 0.98% |
| reference spur | −55.3 dBc | −59.4 dBc | −51.3 dBc |
| hold case: vp from vref, itune change, slips, relock error | 0.0093 mV, 0.037 LSB, 0, 3.33 ps | | |

Each column comes from the loop bench of the clean-clone CI run of commit 22466c4, on the junction-loaded circuits with the pump's 69-fin mirrors and its boost leg held off, every deck at a 3 ps step limit with KLU and the default tolerances. The figures come from the schematic. The transistor runs are ten reference cycles each, with the ±20 ps step at cycle 2, and the step response is scored on the difference of the two runs against the model's. The hold case runs at tt only.
