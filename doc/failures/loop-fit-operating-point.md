# Loop bench fit stopped at ss and ff after the tuning path's repair

In the clean-clone CI run of the tree with the repaired tuning path (the ring's bleed resistor removed, every fixed part of itune on the DAC's reference, the transconductor's bias filtered), the loop bench stopped in its oscillator fit at ss and at ff. At ss the point at band 3, word 0 and at ff the point at band 8, word 1023 found no operating point: dynamic gmin, true gmin and source stepping all failed, and ngspice gave "Transient op failed, timestep too small" with the trouble node `xcore.xbias.enb`. The tt run of the same bench went on through its fit.

## Cause

The log of the failed ff point shows NaN on every node of the core, so BSIM-CMG was driven out of range during the Newton iterations, and `xcore.xbias.enb` is only the first free node of the deck. The failure depends on the word and not on a fault of the circuit. We ran the CI run's decks again with single changes:

| deck | start | result |
|---|---|---|
| ss, band 3, word 0 | ring free, no `.ic` (`op`) | converged through source stepping, 85 CPU-s |
| ss, band 3, word 0 | ring kicked, every other node seeded by `.nodeset` from the free operating point | ran, 180 CPU-s, itune 521.3758 µA |
| ss, band 3, word 0 | ring kicked, every other node held by `.ic` at the free operating point | ran, 52 CPU-s, itune 521.3757 µA |
| ss, band 3, word 32 | ring kicked (the bench's own start) | converged through source stepping, ran, 178 CPU-s |
| ff, band 8, word 1023 | ring free, no `.ic` (`op`) | failed after 535 CPU-s (gmin, source stepping and transient operating point) |
| ff, band 8, word 1023 | ring free, ring nodes seeded at half the supply | failed gmin and source stepping, not run to its end (stopped in the transient operating point after 6 CPU-min) |
| ff, band 8, word 1023 | ring kick given by `.nodeset` instead of `.ic` | failed gmin and source stepping, not run to its end (stopped in the transient operating point) |
| ff, band 8, word 991 | ring kicked (the bench's own start) | converged through dynamic gmin stepping, ran, 153 CPU-s |

The free operating point therefore mends ss but not ff, while a word 32 LSB further in converges at both corners with the bench's own start. In the CI run, word 512 of the same bands converged at both corners too.

## Fix

A fit point whose operating point fails is run again 32 words further in from the end of the range, and then 64, and the fit's parabolas take the words that were run. The three points still span the band, so the target check and the lock word are unchanged in kind. The CPU-s of the failed attempt are not counted in `fit_cpu_s`.

The probe and the whole transistor runs cannot move their word. Their operating point sees band 0 and word 0, because the integrator presets its word only at the first reference edge. In `signoff sim` of the loop bench at ff on the tree with the repaired bias and band bank, the probe found no operating point with the ring kicked at 22.5 degrees, and the free operating point of the core at band 10 and word 502, which the first version of the fallback tried next, failed as well (gmin, source stepping and the transient operating point). The settling run of that run went on and printed its figures, but the bench exited non-zero, so none of its figures counted. On the same probe deck:

| start | result |
|---|---|
| ring kick given by `.nodeset` instead of `.ic` | failed gmin, source stepping and the transient operating point, 115 CPU-s |
| ring kicked at 0 degrees instead of 22.5 (p0 at half the supply) | converged through dynamic gmin stepping, 39 CPU-s for the operating point and 30 ps |

A deck that finds no operating point with the kick at 22.5 degrees now tries the kick at 0 degrees, then the free operating point of the core held by `.ic` on every node, and last `uic` from those levels. The log names each fallback. The free operating point is not proven as a fallback: besides ff, it also failed at tt (band 5, word 552) in a test that forced the probe past its first start.
