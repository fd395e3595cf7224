# Ring offsets spend the phase-spacing limit

The phase_spacing row allows 6 ps for |mean| + 3σ over 30 seeds of the worst neighbouring spacing error at the buffer outputs. The phases bench (`signoff sim signoff/hopvine.toml phases --corner tt`) finds band 3 and word 653 at tt, where the deck without offsets runs at 4.0035 GHz and its worst neighbouring spacing lies 0.23 ps from T/8 with the prescaler and div8 on ph0. Each seed takes the worse of its rising and falling edges over three settled cycles, against an eighth of each cycle's own period. In the first two attempts every seed ran at that one band and word. Since the third, each seed runs at its own band and word within 1% of 4 GHz.

We tried the following:

1. The ring as it was, with five 180-fin instances in each stage's foot and head and one device each for the mirror diode, the leg and the pmos diode. The bench gave 55.0 ps (|mean| 15.2 ps, σ 13.3 ps) and a worst seed of 74.1 ps (seed 2), and the seeds ran at 1.59 to 5.95 GHz at the one word. We reran seed 2 with its offsets on one group of devices at a time:

   | offsets on | frequency | largest mean error of a pair, rising and falling |
   |---|---|---|
   | starving feet and heads | 3.57 GHz | 15.0, 13.5 ps |
   | ring inverters and latches | 3.88 GHz | 5.3, 3.2 ps |
   | phase buffers | 4.00 GHz | 1.9, 2.4 ps |
   | band banks and band driver | 4.00 GHz | 0.2, 0.2 ps |
   | prescaler, counters and div8 | 4.00 GHz | 0.2, 0.2 ps |
   | mirror diode, leg and pmos diode | 1.97 GHz | fewer than four cycles in the run |

   With offsets on the feet and heads alone, pairs k and k + 4 carried about the same error, so each stage's delay moved as a whole. We think the cause is that the head takes its current through the leg and the pmos diode while the foot mirrors itune directly. Nothing holds a stage's common mode, so a head that offsets leave weaker or stronger than its foot moves the stage's outputs towards one rail until the two currents agree, and that stage's delay changes. The mirror devices do the same to every stage at once, which is why they move the frequency so far.

2. Every foot and head split into 20 instances of 45 fins, the mirror diode into 8 of 32 fins and the leg and pmos diode into 4 of 25 fins, at the same length. The total fins and the junction rule are linear, so the deck without offsets did not move (3.6365 and 4.2058 GHz at words 0 and 1023 of band 3, word 653, 0.23 ps), nor did any figure of the oscillator bench at tt (`signoff sim signoff/hopvine.toml oscillator --corner tt`: 1.2856 and 5.1410 GHz, overlap 0.479, and at 125 °C 1.3250 and 5.0531 GHz, overlap 0.465, step 452.34 to 469.03 LSB, as before). The phases bench gave 16.1 ps (|mean| 8.76 ps, σ 2.44 ps), a worst seed of 12.5 ps (seed 8), and seeds at 2.75 to 4.71 GHz. At ss, though, the oscillator bench stopped on its first operating point at −40 °C (word 1023, seeded from 125 °C), where gmin stepping, source stepping and the transient start all failed, so its range and overlap rows could not be shown at ss. The split was taken back for that reason, and the ring keeps five instances. Seed 8 of the split ring with its offsets on one group at a time:

   | offsets on | frequency | largest mean error of a pair, rising and falling |
   |---|---|---|
   | starving feet and heads | 4.05 GHz | 5.5, 7.1 ps |
   | ring inverters and latches | 4.01 GHz | 2.0, 4.1 ps |
   | phase buffers | 4.00 GHz | 3.2, 4.3 ps |
   | mirror diode, leg and pmos diode | 4.00 GHz | 0.2, 0.2 ps |

   No group alone slows seed 8 much, while all of them together run it at 2.75 GHz, so the slowdown comes from the offsets together and not from one group.

With the five-instance ring the bench gave 50.9 ps at ss (band 0, word 235, |mean| 14.9 ps, σ 12.0 ps, worst seed 67.5 ps, seed 2, seeds at 2.07 to 5.45 GHz) and 79.9 ps at ff (band 7, word 400, |mean| 18.1 ps, σ 20.6 ps, worst seed 108.2 ps, seed 2 at 1.18 GHz, seeds at 1.18 to 6.30 GHz). The row was missed by a factor of 9 at tt with that ring, and by 2.7 with the split. The starving devices are still the largest share, but the inverters, latches and phase buffers would spend most of the 6 ps on their own. A stage whose head current follows its own foot, from common-mode feedback or a replica bias, would remove the head and foot imbalance at its cause, starving devices at a lower gm/ID would reduce each offset's share, and the buffers' first stage would need to be split or made larger as well. None of these has been tried yet.

## Third attempt

Three things changed together.

- **Offsets on commented lines.** The seeded offset had been written after each line's reason comment, where ngspice drops it (failure note on offsets lost on commented lines). In the ring this had left the mirror diode, the leg, the pmos diode and the first foot, head, inverter and latch device of stage 0 without offsets, and in each buffer the nmos of stages 1, 2 and 4. Every transistor line now carries its offset.
- **Seeds at 4 GHz.** Each seed is brought to 4 GHz with its own band and word, within 1% and at most five runs, from the band map without offsets and the seed's own frequency ratio. A seed that misses is printed and fails the bench. With the five-instance ring (and the commented lines still without offsets) 8 of 30 seeds could not reach 4 GHz at tt at any band and word (seeds 1, 2, 6, 20, 22, 23, 24 and 26, from 2.01 to 3.98 GHz at band 0 and word 1023), and the other 22 gave 18.7 ps.
- **Ring split by group.** We reran seeds 1 to 6 at band 3 and word 653 at tt with the offsets of one group of the five-instance ring at a time. The mean of the seeds' worst pair error was 9.1 ps for the feet, 5.9 ps for the heads, 4.6 ps for the inverters, 3.4 ps for the buffers' first stage, 1.5 ps for their other stages and 0.8 ps for the latches (seeds 1 to 3). Feet, heads and inverters were run before the fix above, so stage 0's first device of each had no offset. The splits below follow these shares at the same total fins and length, so the deck without offsets does not move.

| device | before | now |
|---|---|---|
| mirror diode | 1 × 256 fins | 16 × 16 fins |
| leg, pmos diode | 1 × 100 fins each | 10 × 10 fins each |
| foot, head of each stage | 5 × 180 fins each | 30 × 30 fins each |
| inverter devices | 1 × 650 fins | 5 × 130 fins |
| latch devices | 1 × 325 fins | unchanged |
| buffer first stage, n and p | 1 × 4 fins | 2 × 2 fins |

The ring went from 75 to 372 transistors and each buffer from 8 to 10, so the core went from 1,358 to 1,671 (23% more). The deck without offsets stayed where it was: band 3 runs 3.6365 to 4.2058 GHz over the word and 4.0036 GHz at word 653 (4.0035 GHz before, from the rounding of the junction values), with its worst spacing 0.23 ps from T/8. The oscillator bench (`signoff sim signoff/hopvine.toml oscillator --corner tt`) gave 1.2855 and 5.1409 GHz with overlap 0.4807, at 125 °C 1.3251 and 5.0531 GHz with overlap 0.4652, and a step of 452.37 and 468.92 LSB (drift 3.66%, against 3.67% before, on the open-items list). It took 1,239 CPU-s at tt, about twice the 580 CPU-s that it took before. At ss the cold operating point at word 0, seeded from the one at word 1023, failed after about six CPU-minutes, as in the second attempt. The bench now walks such a point over from the warm end at the same word in three steps of temperature, each seeded with the one before, which converged. The ss run then gave 0.9537 and 4.4031 GHz with overlap 0.3962, at −40 °C 0.9232 and 4.6265 GHz with overlap 0.4168, and a step of 622.40 and 603.32 LSB (drift 3.07%), each within 0.01 GHz, 0.001 and 0.3 LSB of the CI run before, in 1,576 CPU-s with the failed start. At ff it gave 1.8773 and 6.1680 GHz with overlap 0.5886, at 125 °C 1.8990 and 5.8516 GHz with overlap 0.6422, and a step of 298.96 and 323.60 LSB (drift 8.24%, 8.26% before), in 1,348 CPU-s. Every range and overlap row is met at tt, ss and ff as before.

The phases bench (`signoff sim signoff/hopvine.toml phases --corner CORNER`) then gave:

| corner | figure | \|mean\| | σ | worst seed | seed frequencies | bands | CPU |
|---|---|---|---|---|---|---|---|
| tt | 11.36 ps | 6.20 ps | 1.72 ps | 10.67 ps (seed 13) | 3.973 to 4.036 GHz | 1 to 4 | 37.8 min |
| ss | 11.18 ps | 6.06 ps | 1.70 ps | 10.40 ps (seed 13) | 3.962 to 4.039 GHz | 0 to 1 | 77.5 min |

The ff corner was first run on this design in the clean-clone run over its CPU budget (11.81 ps, failure note on the sign-off run over its CPU budget).

At the nominal setting the seeds ran 3.59 to 4.43 GHz at tt, against 1.6 to 5.9 GHz with the five-instance ring, so the split mirror took most of the frequency spread. Each seed needed two or three runs (66 in all at tt). A seed run takes about 40 CPU-s against 27 CPU-s before the split, and each new band and word needs a start run of its own without offsets, so the bench now costs more than the 30 CPU-minutes a corner that it was meant to keep within. At ss the start runs alone took 47.7 CPU-minutes, against 29.7 for the seed runs.

The row is still missed, by a factor of about 1.9 at tt and ss. In the worst seed the pairs k and k + 4 carry about the same error and the sign alternates from pair to pair (−7.6, +4.9, −2.6, +6.8, −5.9, +4.3, −6.8 and +7.0 ps on rising edges), so each stage's delay still moves as a whole. The figure is set mostly by |mean|, the worst of sixteen pair errors, so each pair's spread must fall by about half again. Splitting the starving devices further costs transistors in every bench that runs the core. A stage whose head current follows its own foot, or starving devices at a lower gm/ID, would attack the stage delay at its cause, and the buffers' first stage would need to be larger as well, which loads the ring. These change the deck without offsets and have not been tried.

## Third ring on the cheaper bench

The bench was then made cheaper without changing the spacing measure (failure note on the phases bench's cost). Each seed run now starts from the nominal setting's levels and switches its lines to its own band and word, and each seed also runs its range with the tuning path seeded (failure note on the seeds' range). The ring is the third attempt's.

| corner | figure | \|mean\| | σ | worst seed | seed frequencies | bands | seed runs | CPU | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11.33 ps | 6.19 ps | 1.71 ps | 10.59 ps (seed 13) | 3.973 to 4.037 GHz | 1 to 4 | 66 | 29.0 min | sim tt, one range run a seed with the divider |
| ss | 11.20 ps | 6.07 ps | 1.71 ps | 10.42 ps (seed 13) | 3.962 to 4.039 GHz | 0 to 1 | 73 | 28.7 min | sim ss |

Each figure is within 0.03 ps of the third attempt's own, so the switched start does not move the measure. The ff run stopped in a range run before its spacing figure (failure note on the range run's NaN at ff). The row is still missed by a factor of about 1.9.
