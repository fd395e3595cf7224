# Bias: the core current collapses at some seeds

The detector bench now prints the pump's gain at every seed, as the slope of its net charge a cycle against the skew of the bisection cycles. We ran `signoff sim signoff/hopvine.toml detector` at each corner on the schematic (30 seeds, 15 mV threshold sigma on every transistor). At tt the gain runs from 0.0 to 142 uA, and four seeds barely pump at all:

| seed | core current at tt (uA) | pump gain tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|---|
| 4 | 0.14 | 1.2 | 6.6 | 1.4 |
| 5 | 0.43 | 2.7 | 12.2 | 2.1 |
| 15 | 0.05 | 0.0 | 0.3 | 0.8 |
| 20 | 0.36 | 2.5 | 13.4 | 0.7 |

The core current is the voltage on Rs over 11 kOhm, from `op` on the bench's own seeded decks at tt. Without offsets it is 4.74 uA, and over the 30 seeds it runs from 0.05 to 10.66 uA (seed 6). The static_phase_error row does not see this, because the lock point is set by the sampler alone.

## Cause

The pump's mirror takes its current from ng, the nmos side of the beta multiplier. The core's current is set by the difference in gate voltage of N1 and N2 (K = 4) across Rs, about 52 mV without offsets, and the pmos mirror N3 and N4 runs in weak inversion. Each of these four devices is one instance, and their 15 mV offsets add up to about 30 mV sigma on that difference by hand. A seed at about −1.7 sigma has no working point left, and only the start-up's kick holds a little current in the core. In the same `op` runs the CTAT branch keeps running at those seeds (2.3 to 3.5 uA in Rctat against 4.4 uA), so the DAC, transconductor and ring references stay up while the pump's stops.

## Fix

Not made here. N1 to N4 need enough instances, or a larger gate-voltage difference, that the difference holds at more than 3 sigma. The pump's gain is printed by the detector bench at every corner (pump_gain_min_ua) to follow it.

## Attempt: the core from instances, not in the tree

We ran the core at eight times its current with Rs at 1.92 kOhm, so that ng and pg keep their levels, with K = 8 (73 mV on Rs against 52 mV). N1, N3 and N4 were 32 one-fin instances each, N2 64 four-fin instances and Ncp 8 one-fin instances. On that cell (commit 5c48a16, not merged) the bias bench's outputs without offsets stayed within 0.6% (`signoff sim signoff/hopvine.toml bias` at each corner, schematic: i_cp 9.885, 10.996 and 9.925 uA at tt, ss and ff), and the core added about 66 uA at tt. `signoff sim signoff/hopvine.toml detector` on that cell and the new pump (failure note on vref following the pump's mismatch) printed the core current's spread, 3 sigma over the mean, at 14.04%, 9.96% and 18.13% at tt, ss and ff, with no seed under 91% of the mean at tt and a pump gain of at least 28.1 uA at every seed.

It is kept out of the tree with the pump, for the CPU of the seeded and unmerged decks (the bias bench took 185 to 215 s against 28 s). The case stays open.

## Second attempt: the core at K = 8 with a mirror of 2, not in the tree

On the branch of the second vref attempt (branch chain26, commit 12573a9, not merged) the core's gate-voltage difference was raised to about 95 mV by K = 8 and a pmos mirror ratio of 2 (n Vt ln 16), Rs at 19.4 kOhm, with N1, N2 and N4 as 8 instances and N3 as 4. The CTAT branch (Na, Nc, N7), the sum diode No and the four outputs were split into 4 to 8 instances. The bias bench without offsets gave i_cp 10.07 uA at 19.1 kOhm against 9.91 uA in the tree and the other outputs within 0.1%, at 87 s against 30 s (tt; Rs then set to 19.4 kOhm, not rerun).

The detector bench at tt (`signoff sim`, schematic, 30 seeds) printed the core's current at 3.12 to 6.02 uA (mean 4.66 uA, 3σ over the mean 49.9%), so no seed collapsed, and the pump's gain at 14.5 to 70.8 uA against 0.23 to 146.6 uA in the same bench at tt on the branch without the split (failure note on vref following the pump's mismatch); vref_shift was 0.58 mV and static_phase_error 3.084 ps. The bench took 789.5 CPU-s against 519.7 s without the split. Only tt was run, the pump's own stacks still spread its gain by a factor of five, and the loop was not run, so the case stays open.
