# The 4 GHz pair's step moves with temperature

A step-table entry in LSB is r/(1 + r)·(A/L + word), for a band ratio r, a fixed current A and an LSB L. It must hold within ±2% between −40 and 125 °C, because an entry calibrated at one end is used at the other. The oscillator bench measures the up entry of the band pair nearest 4 GHz, the word in the faster band that matches word 960 of the slower band, at the corner's temperature and at the other end.

Before the tuning path was changed, a third of the fixed current was the ring's bleed resistor, whose current falls with heat, and the transconductor's standing current came from the PTAT core. Both moved A against L.

We tried the following:

1. Every fixed part of itune from the DAC's reference (bleed removed, the transconductor's bias mirrored from the PTAT plus CTAT sum, as the pedestal and the unit are). A/L, taken from itune at both ends of the DAC in the band-5 windows, moves from 4.806 to 4.785 (−0.4%) between 25 and 125 °C at tt. The up step of pair 5/6 moved from 443.6 to 452.9 LSB (+2.10%) in the first run of the bench and from 444.6 to 451.9 LSB (+1.64%) in the run with the final start-up, so the figure repeats to about ±1 LSB. At ff the pair 8/9 step moved from 313.6 LSB at −40 °C to 336.3 LSB at 125 °C (+7.2%). At ss the pair 4/5 step held within 0.34% (537.3 LSB at 125 °C, 535.5 LSB at −40 °C).

The rest of the drift comes from the band pair itself. At a fixed code the ring runs about 14% faster at 125 °C at tt and 22% faster at 125 than at −40 °C at ff, so the pair that holds 4 GHz at 25 °C runs at 4.2 to 4.9 GHz there, where the ring's frequency rises less steeply with current and more LSB are needed to cross one band. Holding the ring's frequency at a fixed code (a reference current that falls slightly with heat) would attack that cause, and would be the next attempt.

In the clean-clone CI run the bench's final revision gave 442.2 to 454.7 LSB (+2.82%) for pair 5/6 at tt, so the figure at tt lies on either side of the 2% limit from run to run. The model bench reads A/L differently, as the word at which a band's frequency would fall to zero in its band map. Read that way, A/L rises about 15% from −40 to 125 °C at tt, which agrees with the ring's own speed-up and not with the −0.4% of the current ratio. The ring's speed-up at a fixed current therefore looked like the part left to mend.

2. A DAC reference that falls with heat, so that the ring holds its frequency at a fixed band and word. In `bias` the PTAT source N6 became a PTAT sink (one nmos_lvt fin of l = 84n on ng), the CTAT mirror N7 went from 3 to 5 fins and Rctat from 49k to 54k. A DC temperature sweep of the bias block alone, into diode loads, gave a reference falling from 11.45 µA at −40 °C through 10.60 µA at 25 °C to 9.34 µA at 125 °C at tt (10.26, 10.49 and 11.06 µA with the present block), and from 14.31 to 11.56 µA over the range at ff. We ran the oscillator bench's own transient and step functions on a netlist with that bias, one band or pair at a time, at the other end of each corner's range. The 25 °C figures at tt are those of the present block, whose reference there is 1% lower.
   - tt, band 5: 3.740 and 4.307 GHz at words 0 and 1023 at 125 °C, against 3.669 and 4.279 GHz at 25 °C (4.218 and 4.855 GHz at 125 °C with the present block). The up step of pair 5/6 at 125 °C was 460.2 LSB, against 442.2 to 444.6 LSB at 25 °C, so the drift grew to 3.5 to 4.1%.
   - ff, band 8: 4.020 and 4.661 GHz at −40 °C, 4.001 and 4.574 GHz at 125 °C. The up step of pair 8/9 moved from 312.2 to 336.6 LSB (+7.8%, against +7.2% with the present block).
   - ss, band 4: 3.383 and 4.001 GHz at −40 °C, 3.376 and 3.923 GHz at 125 °C (3.057 and 3.626 GHz, 3.754 and 4.363 GHz with the present block). The up step of pair 4/5 was 548.5 LSB at 125 °C and 530.8 LSB at −40 °C, a drift of 3.2% against 0.34% with the present block.

   The ring held its frequency at a fixed code within 2% at every corner, so the word moves by at most about 140 LSB over the temperature range instead of crossing bands. `bias` keeps this reference for that reason. The step drift, though, grew at tt and ss and stayed at ff.

The same runs give the ring's exponent d ln f / d ln itune across one band. It is set by the temperature and not by where the ring runs, because a reference that holds the frequency leaves it where it was:

| corner | band | cold end | hot end | hot end, reference falling with heat |
|---|---|---|---|---|
| tt | 5 | 0.814 (25 °C) | 0.741 (125 °C) | 0.744 |
| ff | 8 | 0.812 (−40 °C) | 0.705 (125 °C) | 0.707 |
| ss | 4 | 0.900 (−40 °C) | 0.788 (125 °C) | 0.787 (0.898 at −40 °C) |

A step in LSB is about (A/L + word)·ln(1/ρ) divided by that exponent, where ρ is the ratio of the two bands' frequencies at one current. With the frequency held, the step rises with heat by 3.5 to 4.1% from 25 to 125 °C at tt, 3.2% at ss and 7.8% at ff from −40 to 125 °C, so the bands do not draw apart with heat as fast as the exponent falls. A ring that runs faster where it is hot shrinks the step there, which is why the present block does better at tt and ss. At ff the frequency hardly matters.

A slope of A/L set in the bias block would be the same at every process, because the present reference drifts by +7.9 to +8.0% over the range at tt, ss and ff alike (the same DC sweep). It adds about the same drift at every corner, and it cannot bring drifts that lie 4.6 points apart (ff and ss with the frequency held) or 6.9 points apart (the present block) within ±2%. Within `bias` only a reference that falls faster than the ring speeds up, together with an A/L that falls with heat, is left, and these runs do not size it. It would also lower ss's highest frequency at 125 °C further. The next attempt belongs in the ring or its band bank, with a band ratio that follows the ring's exponent over temperature at every process.

The oscillator bench on the tree with the falling reference (`signoff sim signoff/hopvine.toml oscillator --corner tt`, and likewise ss) gave 444.9 to 459.9 LSB for pair 5/6 at tt (3.37%) and 574.8 LSB at 125 °C to 556.8 LSB at −40 °C for pair 3/4 at ss (3.13%). The ff run had not finished its step runs when these figures were recorded.

3. Band switches that trim their units more when hot. Each unit of `band_bank` is 14.6 fF (times cfactor) in series with an nmos_lvt switch, whose on-resistance rises with heat. The unit's share of the node falls as that resistance grows, so ln(1/ρ) shrinks with heat, which is the direction that cancels the exponent's fall. The switch went from 8 fins to 4 fins, and then to 5 fins.

   DC and AC runs of one unit on the kit's cards, outside the benches, size the effect (switch at Vds near 0, a 5 GHz signal on the node). The 8-fin switch is 603, 664 and 757 Ω on at −40, 25 and 125 °C at tt, 502 to 624 Ω at ff and 739 to 937 Ω at ss. The unit's capacitance with the switch on, less that with it off, falls with heat by:

   | switch | tt, 25 to 125 °C | ff, −40 to 125 °C | ss, −40 to 125 °C |
   |---|---|---|---|
   | 8 fins | 2.6% | 1.9% | 8.6% |
   | 5 fins | 5.8% | 4.5% | 16.9% |
   | 4 fins | 8.0% | 6.6% | 21.9% |

   The fall grows with the unit's RC product, which is largest at ss (the slowest switch and cfactor 1.2) and smallest at ff. The switch therefore acts most at ss, where the drift is least, and least at ff, where it is most.

   We ran the oscillator bench with two workers on a tree with each bank (schematic, `signoff sim signoff/hopvine.toml oscillator --corner C` on a tree with 4-fin or 5-fin band switches, for C of ff, tt and ss). The 8-fin figures are those of the clean-clone CI run. Each step is given at the corner's temperature and then at the other end, and the drift is signed positive where the step is larger when hot.

   | corner | switch | pair | up step (LSB) | drift |
   |---|---|---|---|---|
   | tt | 8 fins (CI) | 3/4 | 452.3, 469.0 | +3.69% |
   | tt | 5 fins | 3/4 | 393.6, 400.0 | +1.63% |
   | tt | 4 fins | 4/5 | 337.3, 337.8 | +0.14% |
   | ss | 8 fins (CI) | 0/1 | 622.4, 603.0 | +3.12% |
   | ss | 5 fins | 1/2 | 425.3, 430.2 | −1.15% |
   | ss | 4 fins | 1/2 | 323.0, 340.3 | −5.36% |
   | ff | 8 fins (CI) | 7/8 | 299.0, 323.7 | +8.26% |
   | ff | 5 fins | 8/9 | 276.7, 295.4 | +6.76% |
   | ff | 4 fins | 9/10 | 256.8, 271.5 | +5.71% |

   The same runs give the range rows, which hold at both ends with either bank:

   | corner | switch | lowest, highest | overlap | lowest, highest at the other end | overlap there | CPU |
   |---|---|---|---|---|---|---|
   | tt | 5 fins | 1.300, 5.216 GHz | 0.586 | 1.344, 5.124 GHz | 0.586 | 484 s |
   | tt | 4 fins | 1.315, 5.243 GHz | 0.650 | 1.363, 5.148 GHz | 0.656 | 484 s |
   | ss | 5 fins | 0.974, 4.469 GHz | 0.574 | 0.937, 4.701 GHz | 0.573 | 588 s |
   | ss | 4 fins | 0.993, 4.492 GHz | 0.671 | 0.950, 4.727 GHz | 0.660 | 630 s |
   | ff | 5 fins | 1.889, 6.253 GHz | 0.644 | 1.918, 5.927 GHz | 0.669 | 515 s |
   | ff | 4 fins | 1.903, 6.282 GHz | 0.685 | 1.938, 5.953 GHz | 0.707 | 538 s |

   Against the 8-fin bank, 4 fins moved the drift by −2.55 points at ff, −3.55 at tt and −8.48 at ss, and 5 fins by −1.50, −2.06 and −4.27. These are 0.5 to 0.66 of the single-unit figures and keep about their proportions. A switch weak enough to bring ff within 2% (6.3 points there) would move ss by 18 to 21 points, and ss stays above −2% only while ff keeps about 6.5% or more. No size of this switch meets the row at every corner. The 5-fin bank meets it at tt and ss and leaves ff at 6.76%. What is left at ff needs a term that acts most at the fast corner, which a series switch, whose RC is smallest there, cannot give.

   With the weaker switch an on unit loads the node less, so the 4 GHz pair moved up by one or two band codes and a step spans fewer LSB. At ss and −40 °C the bench's linear band map missed two bands at the edge of the span with 4 fins, and the first run stopped because a band swept late itself reached the span. The bench now sweeps the band beyond such a band in turn, which the 4-fin run at ss above needed. The band lines carry 5/8 or half of their former gate load, so the band drivers' delay, which is matched to the DAC's step, has moved. The loop, model and logic benches have not been run with either bank.

   The bank keeps its 8-fin switches. The 5-fin bank would leave the row open at ff and move the band of 4 GHz, the ring gain and the band drivers' match to the DAC at every corner, which the loop, model and logic benches would have to carry again before any figure of this tree could stand. The step drift row therefore stays open with its best figures from these runs (1.63% at tt and 1.15% at ss with 5 fins, 5.71% at ff with 4 fins), and the ramp is held within its row by the boost leg instead (failure note on stale hand-overs).
