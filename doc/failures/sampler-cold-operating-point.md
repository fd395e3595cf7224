# Sampler bench: no operating point at ss and -40 C

At the slow and cold crossing every run of the sampler bench stopped at the operating point: gmin stepping, source stepping and the transient start all failed. The same deck ran at ss and 125 C and at ff and -40 C.

At ss and -40 C the leakage is so small that qb of the TSPC flop, which nothing drives while ref is low, leaves the matrix close to singular. The clock drivers alone already showed a singular-matrix warning on the way. A clocked keeper on qb did not help, a plain keeper did but moved the switching point by 0.8 ps, and more DC iterations helped only the first run.

The bench now starts every run from zero with uic and lets cycle 0 settle the nodes. The switching point at tt moved by 0.04 ps, one search step. The decision figures now start at the failing value, so a run whose vectors are missing cannot print a pass.
