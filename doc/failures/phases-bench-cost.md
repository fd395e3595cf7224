# Phases bench over its CPU budget

With the third ring the phases bench took 37.8 and 77.5 CPU-minutes at tt and ss in `signoff sim` runs, and 39.9, 72.9 and 45.0 at tt, ss and ff in a clean-clone run under heavy load, against about 20 a corner. Every band and word that a seed landed on got a start run of its own without offsets, whose operating point needed gmin stepping at ss. At ss these start runs took 47.7 of the 77.5 CPU-minutes.

## Fix

- Every seed run now starts held at the levels of the nominal setting's start, and its band and word lines switch to the run's own setting 1 ps into the run. Only the nominal setting and the fastest setting get start runs. Seed 13 at tt, at band 2 and word 500, gave 4.2966 GHz switched against 4.2965 GHz from a start of its own, and its rising and falling spacing errors agreed within 0.02 ps. The last three cycles of the 1.6 ns run lie well after the DAC has settled from the nominal word.
- The range runs (failure note on the seeds' range) leave out the divider, div8 and their next stages, as the oscillator bench does, and measure the fastest and the slowest setting in two runs. The slow run takes an 8 ps step limit (50 steps a cycle at 2.5 GHz), while the fast run keeps 3 ps. At ss each seed's two range runs took 15 to 21 CPU-s, against 21 to 24 CPU-s for one run with the divider.
- The search runs now start held at the kicked operating point of the guessed band at word 511, as the seed runs do, and switch their lines. From the kicked operating point each run without offsets took 27 to 55 CPU-s at ss for the same 543 time points. The seeds start from the same held levels, and the nominal setting needs no start of its own. In `signoff sim signoff/hopvine.toml phases --corner ss` the search and starts took 149 CPU-s, against 248 CPU-s for commit d667f37. The nominal setting read 4.0050 against 4.0047 GHz and its worst spacing error 0.48 against 0.46 ps.
- The band map takes its scale from runs at the nominal word in the neighbouring bands and in the band four codes away, linear between them. The scale taken as linear from band 4 alone read band 1 at ss 0.8% slow at word 292 and 1.05% slow at word 600 (decks without offsets run alone with ngspice), and all 16 seeds whose first whole run was in band 1 ran fast, six of them by more than 1%. The scale at ss is 1.0800 for band 1 against 1.0880 from the straight line.
- The aiming run of a seed is compared with the same 0.6 ns run without offsets, switched from the same start. That run reads the deck 1.0% fast at ss (4.0441 against 4.0050 GHz), and the seeds' aiming runs carry the same bias.
- Once a seed has a whole run, the next aim comes from its whole runs only. The secant through the aiming run sent seeds 7 and 13 at ss 1.6% past 4 GHz the other way, and each took four runs.

With the held search, the band scale and the aiming ratio, the ss run took 66 seed runs against 73, and 25 of the 30 seeds met 4 GHz on their first whole run. With the whole-run secant as well, seeds 7 and 13 at ss took three runs instead of four (64 seed runs), and at tt 27 of 30 seeds met 4 GHz on their first whole run (63 seed runs).

## What did not work

- Cutting the aiming run from 0.6 to 0.4 ns read seeds at ss up to about 2% fast. Their secants then pointed the wrong way (seed 4 ran 3.98 GHz in the aiming run at word 235 and 3.92 GHz at word 275), and seeds 3, 4, 7, 9, 10, 13 and 17 missed 4 GHz in five runs, so the bench failed at ss. The aiming run is back at 0.6 ns.
- The oscillator bench's looser solver setting (reltol 2e-3, 8 ps step limit) on the whole range run read seeds 1, 2 and 4 about 1% slower at the fastest setting (seed 1 4.960 against 5.010 GHz at tt).
- Sizing the slow window from the band map's extrapolation to band 31 left too few cycles in it for seeds 1, 3, 5, 8 and 9 at tt, because the map put the slowest setting well above the 1.28 GHz that it runs without offsets. Each window is now sized from one range run without offsets. The deck's stop time, given to four places, also fell short of the slow window's end, and the runs now stop 10 ps after it.
- A shorter spacing run. Cutting the waveforms of the 30 seeds' last runs in the ss run before the change (`signoff sim signoff/hopvine.toml phases --corner ss` of commit d667f37) one cycle earlier (1.5 ns) moved a neighbouring pair's error by up to 0.39 ps, and at 1.35 ns by up to 0.74 ps (seed 28), against the 0.05 ps that a shorter run may move it. The spacing errors are still settling over the last cycles of the 1.6 ns run, so the run stays at 1.6 ns.
- Shorter range windows and settles, read from the range waveforms of the same run. A fast window opening at 0.35 ns instead of 0.45 ns read seeds 9 and 3 0.48% and 0.40% faster, because itune is still falling from the start's level without offsets towards the seed's own. A fast window of one cycle instead of 1.5 read seed 25 0.24% faster. A slow window of one cycle instead of 1.15, or opening 0.1 ns earlier, read most seeds 0.01 to 0.12% slower. Each errs towards hiding a miss, so the windows and settle times stay.
- The range run's fastest frequency as the seed's first aim. Its ratio to the deck without offsets, corrected by itune to the power 0.6, still spread 1.5% (σ) about the aiming run's ratio at ss, because the seeded tuning path moves itune from 440 to 809 µA. The aiming run costs about 5 CPU-s and a missed whole run about 19, so the aiming run stays.
- The slow range run's step limit was not raised above 8 ps. The oscillator bench's looser setting read the fastest setting about 1% slow, and a slow reading at the slowest setting would hide a miss.

## CPU

Each figure is the bench's own cpu_s and its parts, from `signoff sim signoff/hopvine.toml phases --corner CORNER` with two workers. The load is the one-minute load average on 8 cores at the start and at the end of the run, and other work ran beside every run.

| corner | version | spacing runs | range runs | search and starts | total | load | run |
|---|---|---|---|---|---|---|---|
| tt | one range run a seed with the divider | 833 s | 786 s | 121 s | 1,740 s (29.0 min) | 5 to 8 | sim tt |
| ss | fast and slow range runs without the divider, slow lines switched at 1 ps | 962 s | 526 s | 233 s | 1,720 s (28.7 min) | 5 to 8 | sim ss |
| tt, ss, ff | before this change | | | | 1,748, 1,839, 2,105 s | about eight commands at once | last clean-clone CI run |
| ss | commit d667f37 | 973 s (73 runs) | 568 s | 248 s | 1,789 s (29.8 min) | 4.4 to 3.8 | sim ss |
| ss | held search, band scale and aiming ratio | 937 s (66 runs) | 659 s | 149 s | 1,745 s (29.1 min) | 5.6 to 7.8 | sim ss |
| tt | this tree | 820 s (63 runs) | 609 s | 120 s | 1,550 s (25.8 min) | 4.4 to 1.6 | sim tt |
| ff | this tree | 1,158 s (61 runs) | 888 s | 155 s | 2,201 s (36.7 min) | 7.1 to 10.7 | sim ff |
| ss | this tree | 845 s (64 runs) | 574 s | 185 s | 1,604 s (26.7 min) | 10.5 to 5.2 | sim ss |
| tt | this tree | 1,142 s | 852 s | 146 s | 2,141 s (35.7 min) | 13 to 18 | clean-clone CI run of commit c923796 |
| ss | this tree | 1,141 s | 809 s | 173 s | 2,123 s (35.4 min) | 13 to 18 | the same run |
| ff | this tree | 1,566 s | 1,191 s | 181 s | 2,937 s (48.9 min) | 13 to 18 | the same run |

The two ss runs ran the same range decks and read the same frequencies, and their range runs still took 568 and 659 CPU-s. Load alone moves a figure by that much, so the seed runs' count is the better measure of the change. At tt, ss and ff a seed took 2.1, 2.1 and 2.0 runs on average, against 2.4 in the ss run of commit d667f37.

The bench is still above the 20 CPU-minutes a corner that the sign-off budget leaves it, by about 6 and 7 CPU-minutes at tt and ss and by 17 at ff under a load of ten. A seed now costs an aiming run (about 5 CPU-s at ss) and one whole run (about 19 CPU-s) in most cases, and its two range runs cost as much again. What is left to cut lies in the range runs and the spacing run's length, which the notes above show cannot be shortened without moving the figures.

## Figures

| corner | phase_spacing before | phase_spacing, this tree | range_seeds before | range_seeds, this tree | run |
|---|---|---|---|---|---|
| tt | 11.33 ps | 11.55 ps | 1 | 1 (seed 9, 3.8966 GHz at the fastest setting) | last clean-clone CI run, then sim tt |
| ss | 11.20 ps (11.204 ps in sim ss) | 11.25 ps | 8 | 8 (seeds 3, 5, 8, 9, 19, 22, 25 and 30, fastest setting 3.60 to 4.14 GHz) | last clean-clone CI run and sim ss of commit d667f37, then sim ss |
| ff | 11.82 ps | 11.87 ps | 6 | 6 (seeds 4, 10, 11, 12, 18 and 21, slowest setting 2.66 to 3.03 GHz) | last clean-clone CI run, then sim ff |

The figures come from the schematic. The range decks are unchanged apart from the .nodeset hint of the fastest setting's start, and the ss run read every seed's fastest and slowest setting to the same four decimals as commit d667f37, so no range count moved. The seeds now land on other bands and words within 1% of 4 GHz. At ss, where both runs exist seed by seed, no seed's worst spacing error moved by more than 0.24 ps (seed 3, at 3.9686 against 4.0334 GHz, seed 30 0.15 ps, every other seed 0.14 ps or less), and the figure moved by 0.04 ps. At tt it rose by 0.22 ps against the last clean-clone CI run, for which no seed-by-seed record is kept.

## Fourth ring attempt

The tt run on a tree with the ring's common-mode sense (failure note on ring offsets, fourth attempt) took 1,785 s (29.8 CPU-minutes) at a load of 5.1 to 5.9, with 910 s in 60 seed runs, 716 s in the range runs and 159 s in the search and starts. The ss run took 1,659 s (27.7 CPU-minutes) at a load of 4.5 to 4.3, with 824 s in 61 seed runs, 621 s in the range runs and 215 s in the search and starts. That ring was not committed, and the bench itself is unchanged.

We looked for a cut that leaves every figure where it is, at tt on decks and the netlist of the clean-clone CI run of commit c923796, run outside signoff:

- The held start's operating point and the parse take 0.57 CPU-s of a 17.6 CPU-s whole run (seed 13, band 3, word 455). The cost is the transient, and it scales with the simulated time and the device count.
- Saving only the eight phases (`.save`) wrote the same waveforms to the last digit. The whole run took 16.6 and 22.2 CPU-s with it and 17.8 and 18.2 CPU-s without, in alternate runs at a load of 4 to 5, so any saving lies within the spread that load gives. It was not taken.
- The aiming run at an 8 ps step limit instead of 3 ps. The 30 seeds' ratios to the same run without offsets agreed with those of the CI run within 0.25% (σ 0.11%), so the aim would not suffer. But the run still took 172 time points against 218, because the truncation error and not the step limit sets most steps, and the 31 runs took 293.7 CPU-s against 249.5 CPU-s for the same runs at 3 ps, both at a load of 4 to 5. We think the larger steps need more Newton iterations each. It was not taken.

Nothing here reaches the 20 CPU-minutes a corner. The spacing and aiming runs carry the tuning path without offsets, and its DAC alone is 453 of about 1,590 devices there, with no parallel instances to merge. The range runs are about 40% of the bench and must keep the seeded tuning path. These are where a cut would have to come from.
