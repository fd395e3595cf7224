# Oscillator runs stopped with trouble at itune

Two ways of starting the ring failed in the oscillator bench:

- An operating point with `.ic` on the eight ring nodes took about 2500 Newton iterations (7 s of a 19 s run), fell back to source stepping and printed a singular-matrix warning on a buffer node, which voids a run.
- With `uic` and a maximum step of 17 ps (T/50 at band 30), ngspice stopped with "Timestep too small ... trouble with node itune" between 72 and 450 ps. It did so with and without `uic`, with gear in place of trap, and with 1 pF added on itune.

We found no cause for the second. Runs with a maximum step of 12 ps or less finished, and their periods agreed within 0.03%.

The bench now starts with `uic` from sine levels on the ring nodes, caps the step at 8 ps, and reruns at half the step if the message still appears.
