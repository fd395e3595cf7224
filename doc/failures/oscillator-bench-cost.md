# Oscillator bench over its CPU budget

The oscillator bench took 66, 61 and 78 CPU-minutes at tt, ss and ff in the clean-clone CI run of the tree before the junction areas, against 25 a corner.

We measured where the time went on the junction-loaded circuits, with the bench's own decks at tt and ss:

- A run costs about the same CPU per simulated nanosecond whatever its step limit. The slowest sweep run at ss took 145, 122 and 112 CPU-s at step limits of 8, 12 and 16 ps, and the larger steps moved its frequencies by −400 and −800 ppm. The simulated time and the number of runs set the cost, not the step count.
- Each transient finds its own operating point with the ring held by `.ic`, which needs gmin stepping and costs about 17 CPU-s a run.
- At −40 °C the free operating point fell through gmin and source stepping into the transient search, which took more than four CPU-minutes a point at ss.
- The old bench measured 64 settings at the corner's temperature (band 31 among them, which the logic cannot select), each over three cycles of ph0 after 0.3 ns. Its step runs measured three fixed words and a dropped first setting, each over 12 cycles.

The fix keeps every row as defined and measures less:

- Bands 0 to 30 only. The logic's band search and drift tracking stop at code 30, so band 30 at word 0 gives the lowest frequency.
- A setting's frequency pools the rising and falling edges of the eight ring nodes. Their slow edges interpolate to about 0.1 ps at an 8 ps step, where the buffered outputs scatter by up to 1 ps, so a window of 1.15 guessed cycles after 0.2 ns of settling is enough. At ss, 0.3 ns of settling moved the slow bands by at most 121 ppm, and 0.1 ns let up to 0.3% of the previous band in.
- Each run starts with two cycles of its first setting. One cycle left the top band 0.34% fast at ss.
- Both temperatures get end runs of the fastest and the slowest setting, which size the windows of their own sweeps. The other end sweeps only the bands that its estimated map puts within 4% of 2.4 to 4.2 GHz, with one band more on either side, and sweeps a band found missing afterwards.
- The up step is found between two words of the faster band, 48 LSB either side of the word interpolated from that band's ends, which lies within about 10 LSB of the match (5.4 and 7.3 LSB at ss). Its windows are two cycles on the pooled edges after 1 ns of DAC settling.
- Only the warmer end's free operating point is found from scratch. The colder end is seeded from it at word 1023, and at word 0 from its own point at word 1023, which takes about 20 CPU-s.

The bench prints its own CPU as `cpu_s`, the ngspice runs included. These runs are on the junction-loaded circuits, with three workers:

| corner | CPU | run |
|---|---|---|
| ss | 1,491 s (24.8 min) | sim ss |
| tt | 1,568 s (26.1 min) | sim tt |
| ff | 1,852 s (30.9 min) | sim ff |

The machine was shared at a load of four to six on 8 cores, which raises the CPU of each run: the same step deck at ss took 77 CPU-s in one run and 106 CPU-s in another. An earlier revision of the bench took 1,372 CPU-s at ss at a lighter load. So the bench meets the 25-minute budget at ss only. At ff the other end (125 °C) needs bands 4 to 27, which all reach 2.4 to 4.2 GHz at the fast corner, so it sweeps 48 settings there against 22 at ss, and the corner's own runs at −40 °C cost more per simulated nanosecond.

The transients' own operating points are the largest part left: the held operating point of one ss sweep deck, run alone, took 17 CPU-s, and a corner makes 17 runs. We tried seeding every run with a held operating point found once at each temperature and word. Of the first three runs one converged at once, one still needed dynamic gmin stepping, and the one at 25 °C fell from dynamic to true gmin stepping, so that change was dropped.

Three more changes took ff under the budget. KLU with a reltol of 2e-3 took 20% off the CPU of an ff sweep deck and moved its last ring edge by 97 ppm of its time against the sparse solver at the default reltol (the deck run alone, both ways). A run now groups settings whose frequencies lie within a factor of 2.2 rather than 1.5, which leaves fewer runs and so fewer operating points. The band switch's settling time scales with the band line drivers' speed (0.2 ns at ss, 0.17 ns at tt, 0.14 ns at ff), and the slowest setting's window is sized from a guess by corner. The ff bench then took 1,437 CPU-s in a development run with four workers, with every figure within 0.05% of the run before.

In the clean-clone CI run of this tree the bench took 1,091, 1,085 and 1,233 CPU-s (18.2, 18.1 and 20.5 CPU-minutes) at tt, ss and ff.
