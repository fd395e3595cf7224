# Whole transistor decks ran at a fraction of their step limit

The first loop bench run at ff took 11 minutes for its 8.1 ns probe at a 2 ps step limit, and its whole transistor runs were on course for about 75 minutes each. At tt the transistor runs took 42 CPU-minutes each for 57 ns, about 1.6 ps a step on average against a limit of 3 ps. The oscillator points, which carry the same transistors, ran at close to their limit.

Cause: the log of every deck that holds the integrator says "Reducing trtol to 1 for xspice 'A' devices". ngspice does this for the whole circuit whenever an XSPICE device is present, here the integrator's d_cosim instance and its bridges. The truncation error control is then seven times tighter than in the oscillator points.

Fix: the probe and the whole transistor runs set `xtrtol=7` before `run`, which keeps trtol at its default beside the XSPICE devices. We ran the CI run's decks again with it:

| deck | trtol 1 | trtol 7 |
|---|---|---|
| ff probe, 8.1 ns at 2 ps | about 11 min wall, ring at 4.00001 GHz | 296 CPU-s, ring at 3.99927 GHz |
| tt transistor run, first 28 ns at 3 ps | about 1,240 CPU-s (share of the 2,514 CPU-s run) | 686 CPU-s |
| tt settling run, 197 ns | 721 CPU-s, lock_error 17.643 ps | 753 CPU-s, lock_error 17.663 ps |

The settling run gains nothing, so the behavioural decks keep ngspice's choice. The tt transistor deck, with its reference placed from a probe at trtol 1, started 21 ps later and drifted 7 to 8 ps a cycle, which is a ring about 0.2% slower at trtol 7. That is most of the 16 LSB (0.25%) by which the whole deck ran faster than the fit's deck at the same word (loop-transistor-start-drift.md), because the fit's deck has no XSPICE device and always ran at trtol 7. We have not settled which of the two is nearer the true ring. The probe and the transistor runs now share trtol 7 with the fit, so the bench is consistent within itself either way.
