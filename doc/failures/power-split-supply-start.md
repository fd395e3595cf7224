# Power bench found no operating point on split supplies

The first power bench fed every block of the core from its own zero-volt source and started the core as the loop bench's transistor runs do. At tt, band 3 and word 648, the transient's operating point failed with the ring kicked at 22.5 and at 0 degrees, and the free operating point failed as well (gmin, source stepping and the transient operating point, with the trouble node `en` or `boost`). Word and band lines driven by levels through 1 kOhm, at the lock point, at band 0 and word 0, or at half the supply, failed in the same way.

## Cause

The same deck with the core on one supply started with the ring kicked, and so did the loop bench's probe deck on this tree's circuits. The extra branches change nothing in the circuit, but they renumber the nodes and add a branch equation a block, and the Newton path from the kick then runs BSIM-CMG out of range, as in the failure note on the loop fit's operating point. We did not find which branch tips it.

## Fix

The bench first runs the core on one supply for 2 ps from the kick, reads the initial transient solution from its log, and holds every node of the split core at those levels by `.ic`, with the ring on the same kick. The word and band come from the integrator held on its preset, as in the loop bench's transistor runs.
