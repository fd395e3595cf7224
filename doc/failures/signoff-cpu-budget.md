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
