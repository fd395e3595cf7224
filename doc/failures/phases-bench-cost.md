# Phases bench over its CPU budget

With the third ring the phases bench took 37.8 and 77.5 CPU-minutes at tt and ss in `signoff sim` runs, and 39.9, 72.9 and 45.0 at tt, ss and ff in a clean-clone run under heavy load, against about 20 a corner. Every band and word that a seed landed on got a start run of its own without offsets, whose operating point needed gmin stepping at ss. At ss these start runs took 47.7 of the 77.5 CPU-minutes.

## Fix

- Every seed run now starts held at the levels of the nominal setting's start, and its band and word lines switch to the run's own setting 1 ps into the run. Only the nominal setting and the fastest setting get start runs. Seed 13 at tt, at band 2 and word 500, gave 4.2966 GHz switched against 4.2965 GHz from a start of its own, and its rising and falling spacing errors agreed within 0.02 ps. The last three cycles of the 1.6 ns run lie well after the DAC has settled from the nominal word.
- The range runs (failure note on the seeds' range) leave out the divider, div8 and their next stages, as the oscillator bench does, and measure the fastest and the slowest setting in two runs. The slow run takes an 8 ps step limit (50 steps a cycle at 2.5 GHz), while the fast run keeps 3 ps. At ss each seed's two range runs took 15 to 21 CPU-s, against 21 to 24 CPU-s for one run with the divider.

## What did not work

- Cutting the aiming run from 0.6 to 0.4 ns read seeds at ss up to about 2% fast. Their secants then pointed the wrong way (seed 4 ran 3.98 GHz in the aiming run at word 235 and 3.92 GHz at word 275), and seeds 3, 4, 7, 9, 10, 13 and 17 missed 4 GHz in five runs, so the bench failed at ss. The aiming run is back at 0.6 ns.
- The oscillator bench's looser solver setting (reltol 2e-3, 8 ps step limit) on the whole range run read seeds 1, 2 and 4 about 1% slower at the fastest setting (seed 1 4.960 against 5.010 GHz at tt).
- Sizing the slow window from the band map's extrapolation to band 31 left too few cycles in it for seeds 1, 3, 5, 8 and 9 at tt, because the map put the slowest setting well above the 1.28 GHz that it runs without offsets. Each window is now sized from one range run without offsets. The deck's stop time, given to four places, also fell short of the slow window's end, and the runs now stop 10 ps after it.

## CPU

| corner | version | spacing runs | range runs | search and starts | total | run |
|---|---|---|---|---|---|---|
| tt | one range run a seed with the divider | 833 s | 786 s | 121 s | 1,740 s (29.0 min) | sim tt |
| ss | fast and slow range runs without the divider, slow lines switched at 1 ps | 962 s | 526 s | 233 s | 1,720 s (28.7 min) | sim ss |

The ff run stopped on a NaN in a range run before it printed its CPU (failure note on the range run's NaN at ff). The machine ran at a load of five to eight on 8 cores during these runs. The bench is still above the 20 CPU-minutes a corner that the sign-off budget leaves it. The 1.6 ns spacing run of each seed is about half of the whole, and the range runs about a third.
