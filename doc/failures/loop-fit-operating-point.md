# Loop bench fit stopped at ss and ff after the tuning path's repair

In the clean-clone CI run of the tree with the repaired tuning path (the ring's bleed resistor removed, every fixed part of itune on the DAC's reference, the transconductor's bias filtered), the loop bench stopped in its oscillator fit at ss and at ff. At ss the point at band 3, word 0 and at ff the point at band 8, word 1023 found no operating point: dynamic gmin, true gmin and source stepping all failed, and ngspice gave "Transient op failed, timestep too small" with the trouble node `xcore.xbias.enb`. The tt run of the same bench went on through its fit.

Cause: the same start-up trouble that the oscillator bench met on the transistor tuning path (failure note on the oscillator bench's start). With the bleed resistor gone, nothing but the ring holds itune, and an operating point of the held ring with the 400 ns gate filters has to settle every node at once.

Fix, not made yet: take the oscillator bench's start into the fit's points (find the free operating point of the whole deck first and pass it in as `.nodeset`, with a `uic` fallback that the log names). lock_corners, lock_count, lock_correction, model_agreement and integral_pull stay open at ss and ff until the bench has run whole there.
