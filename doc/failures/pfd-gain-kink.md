# PFD: gain near zero offset 20% high

The first PFD moved 20% more charge than Icp times the offset for offsets of 1 to 5 ps, against 3% at 20 ps. The dead zone was nil, but the gain had a kink at lock.

Two effects of the reset nor gate caused it. With one series pmos stack, the internal node was precharged when ub fell first and not when db did, so the reset delay depended on which edge came last. The gate's Miller kick also moved the fall of ub and db by about 0.5 ps, depending on the state of the other input, and this shifted the start of each output pulse.

We feed the and gate from inverters of its own and built its nand from two mirrored stacks. The gain at 1, 2, 5 and 20 ps is now 100 to 103% of the gain at 100 ps.
