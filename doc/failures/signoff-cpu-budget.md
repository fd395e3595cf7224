# Sign-off run over its CPU budget with the third ring, the runs at N = 10 and the tuning retry

Four changes were run together in one clean-clone `.ci/run` with an empty HOME, and the run ended SIGNOFF FAIL after 104 minutes wall and 771.5 CPU-minutes, against 75 minutes and 450 CPU-minutes. The model bench at ff had not finished after its 60-minute time-out, so every model row at ff gave no value, although each of them was met in the run before. Two studies ran beside it at nice 19 (four oscillator crossings and one tuning run with doubled wire loads).

The four changes were:

- **Ring, third attempt on phase spacing.** The mirror, starving feet and heads and the inverters split into parallel instances at the same fins, the buffers' first stage in two, and each phases seed brought to 4 GHz with its own band and word (within 1%, five runs at most). The phases bench gave 11.36 ps at tt, 11.18 ps at ss and 11.81 ps at ff (|mean| about 6.2 ps, σ 1.7 to 1.9 ps, worst seed 10.4 to 11.2 ps, seeds at 3.96 to 4.04 GHz), against 55.0, 50.9 and 79.9 ps before and the 6 ps row. The offsets of the seed benches had been written after each line's `$` comment, where ngspice drops them, and the fix put them ahead of it; the detector and tuning figures did not move with it.
- **Parallel instances merged** in every deck without offsets, which kept the oscillator bench's figures (range ends within 0.1 MHz, step drift 3.66%).
- **Whole transistor runs at N = 10 at tt**, with the ff settling deck's operating point seeded at the fitted itune of word 0. Every loop row was met at tt, ss and ff.
- **Tuning staircase retry** at 1 ns a code, which measured the ss rows for the first time in a `signoff sim` run (Gm linearity 2.33%).

## Cause

The CPU went into the phases bench (39.9, 72.9 and 45.0 CPU-minutes at tt, ss and ff, against 11 to 16), the loop bench at tt (107.8 against 47.2, with the runs at N = 10 and a machine loaded near 18 on 8 cores) and the tuning retry. Under that load every bench also took more CPU than alone (the detector 16.5 to 21.6 against 8 to 10), and the model bench at ff ran past its time-out.

## Fix

The four changes were taken back, so the tree is again the one whose clean-clone run passed. They come back one at a time, each with its own CPU figure: the phases bench needs its start runs for each band and word made cheaper (47.7 of its 77.5 CPU-minutes at ss in a `signoff sim` run), and the runs at N = 10 need the loop bench's CPU at tt brought back near its old figure.

## The runs at N = 10 back

The loop bench with the whole transistor runs at N = 10 came back on its own, on the tree with the ring's parallel instances merged in every deck without offsets. We ran it with `signoff sim signoff/hopvine.toml loop --corner tt` and two workers, while other benches' sim runs kept the machine at a load of about 5 to 6 on 8 cores. Every loop row was met, and the figures are the same in both runs below:

| figure | N = 16 | N = 10 |
|---|---|---|
| band, lock word | 3, 647.88 | 12, 596.30 |
| fit against probe | −0.63 LSB | 0.03 LSB |
| count error, correction sign | 0, 1 | 0, 1 |
| step agreement against the model | 3.02% | 2.73% |
| reference spur | −57.75 dBc | −60.83 dBc |

The settling run gave 13.126 ps over the last 40 cycles and an integral pull of 1 LSB, and the hold case 0.0048 mV, 0.032 LSB, no slip and 1.98 ps.

Each run's CPU-s, as the bench prints them:

| run | first run | second run (count window) |
|---|---|---|
| fit, divider, pump at N = 16 | 152.8, 19.2, 18.4 | 160.8, 18.9, 16.5 |
| settling run | 294.1 | 284.4 |
| hold case | 594.9 | 604.6 |
| probe and two transistor runs at N = 16 | 60.0, 414.3, 414.6 | 63.4, 442.0, 422.3 |
| fit and divider at N = 10 | 133.7, 15.1 | 143.7, 14.6 |
| probe and two transistor runs at N = 10 | 59.3, 410.2, 402.4 | 59.1, 394.1, 399.1 |
| whole bench (`cpu_s`) | 2,989.2 (49.8 min) | 3,023.4 (50.4 min) |

The four transistor runs take 55% of the bench, the hold case 20% and the settling run 10%. The runs at N = 10 add about 17 CPU-minutes. The part at N = 16 alone cost 32.8 CPU-minutes here, against 47.2 in the clean-clone run before the four changes on largely the same decks, so that run's load of about 16 raised every process's CPU by about 1.4 on this machine. By that factor the bench would take about 70 CPU-minutes at tt in a clean-clone run, and 107.8 was measured at a load near 18. Only a clean-clone run alone on the machine gives the figure that counts against the budget.

In the second run the transistor runs stop 0.15 ns after the count window closes, half a period after the tenth reference edge, and the count takes the record's end in place of an eleventh reference edge. Each run is then 2.0 ns shorter (45.8 ns in place of 47.8 at N = 16 and 47.3 in place of 49.3 at N = 10), about 4% of its length, and every figure stayed the same. The CPU of single runs moved by up to 5% between the two runs with the load, so the sim runs do not resolve that saving.

We looked at three more savings and made none of them:

- A probe shared by both N cannot place the reference. The reference goes on the probe's own divided edges, so the probe must be the same deck as the locked runs up to their first edge, and band, word and divider program differ between N.
- The locked runs cannot start sooner. They start one divided period after the probe's first divided edge so that the preset edge is paired before release (failure note on the unpaired preset edge at N = 10), which is 7.7 ns at N = 16 and 9.2 ns at N = 10 here.
- Windows in the hold case would save few steps. While held, the four edges of each cycle (both clocks, rising and falling) would each need a window, which fills about half of each cycle, and after release the divided edges move by up to 0.8 of a cycle, where no window can be placed ahead of them.

## Over the budget again at a load of 13 to 18

The clean-clone run of commit c923796 took 507.8 CPU-minutes in 70 minutes wall, again over the 450. Its benches each ran two workers beside signoff's own commands, and the loop bench four, so the machine stayed at a load of 13 to 18 on 8 cores. The tuning bench, which had not changed, took about 50% more CPU than in an earlier run.

CI now gives every bench one worker (`HOPVINE_WORKERS=1` in `.ci/run`) and the loop bench three, the tuning bench's time-out allows for its one worker, and the configuration lists the model and tuning benches after the phases bench. The clean-clone run of commit ea0dc7c, on the same circuits and benches, took 402.4 CPU-minutes in 61 minutes wall, with every figure of its report the same as in the run of c923796. Its load was about 12 in the first half and under 10 after that.

| bench | c923796, CPU-minutes | ea0dc7c, CPU-minutes |
|---|---|---|
| loop, three corners | 139.9 | 123.4 |
| phases | 120.0 | 84.7 |
| tuning | 87.3 | 52.4 |
| model | 64.5 | 60.4 |
| detector | 28.0 | 25.1 |
| oscillator | 25.7 | 25.7 |

The oscillator bench, which ran in the first 15 minutes, took the same CPU in both runs. We think the saving comes from the later part of the run, where the load fell, but no run separates the load from the worker count. The phases bench is still over its 20 CPU-minutes a corner (failure note on the phases bench's cost).

## The run of commit 22466c4 over 75 minutes wall

The clean-clone `.ci/run` of commit 22466c4 (the core's div8 port, the model bench at the other temperatures and Cripple at 0.33 pF) passed, SIGNOFF OPEN, in 86 minutes wall and 551.5 CPU-minutes, against 59.5 minutes and 388.3 CPU-minutes for commit 21ef003. Every bench took 20 to 55% more CPU. The logic bench, whose RTL and plant did not change, went from 1.8 to 2.8 CPU-minutes, the tuning bench from 13.9 to 20.7 at tt and the detector from 7.1 to 10.4, so most of the rise is the machine's. The loop bench rose by 39% at tt and 48% at ff, about as much, and the model bench by 42 to 45% with its added pump and Gm runs. The phases bench at ff (47.0 CPU-minutes) and the tuning bench at ss (34.6) start late in signoff's order and end the run. No bench cost has been cut yet. The first candidates are the phases bench's start runs and the loop bench's whole transistor runs at N = 10, which could move to their own make target if the wall bound still fails on a machine as fast as that of the earlier run.
