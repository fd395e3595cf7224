# Detector bench: no operating point at some seeds

The first full run of the detector bench at tt stopped at seed 8 with "Transient op failed, timestep too small". That deck (bias, PFD, pump, transconductor and sampler with their drivers, 15 mV offsets, 10 GOhm shunt) failed direct Newton, both gmin steppings and source stepping, and the transient start after them. With a 1 GOhm shunt seed 8 converged and seed 1 failed instead. Removing the offsets of the pump, the transconductor or either clock driver alone made seed 1 converge, so no one block is at fault: the search simply lands on a NaN of BSIM-CMG by chance. A failed seed cost about 30 CPU-s before it gave up.

Two workarounds failed. Starting the transient with uic from zero stopped after 29 ps, because the bias block snaps on. Starting from the levels of the deck without offsets as .ic (with or without uic), or as nodesets, ran through a plain transient, but the first resume after a `stop` ended with "Timestep too small" on its first step. The bench then bisected by stopping after every decision and moving the divided edge with `alter`.

We now find the operating point of the deck without offsets once a corner (source stepping, 0.2 CPU-s at tt) and give its node voltages to every seed as nodesets, with gmin stepping skipped. Direct Newton then converges at seeds 1 and 8 in a few iterations. The bisection runs inside the deck with no stop: a current pulse after each retimed decision moves the divided edge by half the last step, with the sign of the decision. At tt seed 1 reads −1.553 ps this way, against −1.570 ps from the stopped and resumed bisection with the 10 GOhm shunt.

At ff seed 6 failed again, from the nodesets and with every method, after about 7 CPU-s. With a 1 GOhm shunt source stepping found its point at once, so a seed whose operating point is not found now runs once more with that shunt. The leak of 0.7 nA moves a floating TSPC node by about 1 mV over the 2 ns that it holds.

At ff seed 28 failed with both shunts under source stepping, and gmin stepping from the nodesets with the 1 GOhm shunt found its point. That is the third and last start a seed gets.
