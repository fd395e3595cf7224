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

The probe and the whole transistor runs cannot move their word. Where one of them fails at its operating point, it finds the free operating point of the core at its band and word and holds every node there by `.ic`, with the ring nodes on their running waveform, and where that fails too it starts from the same levels with `uic`. The log names each fallback. No probe or transistor run has needed it so far, and it is not proven: in a test at tt that forced the probe past its first start (band 5, word 552), the free operating point itself failed (gmin, source stepping and the transient operating point), so there the probe would stop with that error.

Development runs of the band choice and the fit alone, on the tree before the repaired bias and band bank were merged, went through at both corners. At ff the point at band 8, word 1023 failed again and was run at word 991, and the fit placed 4 GHz at word 444.2 of band 8 (742 CPU-s, 11 minutes wall on two workers). At ss, in a run that held the free operating point at every point instead of moving any, band 3 did not reach down to 4 GHz and the fit placed it at word 399.9 of band 4 (1,259 CPU-s, 13 minutes wall on two workers).
