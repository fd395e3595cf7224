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

## Fourth attempt

We first split the error of the third ring by group again, now with every line carrying its offset. Seeds 1 to 8 ran at tt at the band and word that the clean-clone CI run of commit c923796 gave each of them, through the bench's own run function on this tree's netlist (schematic), with the offsets of one group at a time. With all offsets on, these runs repeat that CI run's worst errors to 0.01 ps.

| offsets on | mean of the seeds' worst pair error |
|---|---|
| every device | 6.34 ps |
| starving feet | 3.66 ps |
| starving heads | 2.24 ps |
| ring inverters | 2.29 ps |
| latches | 0.67 ps |
| buffers' first stage | 2.53 ps |
| buffers' other stages | 1.24 ps |
| mirror diode, leg and pmos diode | 0.24 ps |
| band driver, band banks, prescaler, counters and div8 | 0.24 ps |

The deck without offsets gives 0.23 ps at band 3 and word 653, so the last two groups add nothing.

With offsets on the feet alone the rising and falling errors of a pair have opposite signs, and both alternate from pair to pair (seed 1 rising +2.63, −2.16, +1.97 and −2.36 ps, falling −3.28, +2.77, −2.96 and +3.41 ps over the first four pairs). The ring carries two trains of edges, the rising edges of the even phases with the falling edges of the odd ones, and the rising edges of the odd phases with the falling edges of the even ones. Each train is driven by the heads of one parity of stage and the feet of the other, and only the latches hold the two trains together. A stage whose head and foot differ therefore hurries one train and holds back the other, and the two trains slide apart by the alternating sum of the four stages' head-to-foot imbalances. An error common to every head, such as that of the mirror, cancels in that sum, which is why the mirror group gives only the floor. The stage delays themselves move far less (seed 1, feet alone, 0.33 ps as the mean of the rising and falling errors of the first pair against 2.95 ps as half their difference).

We then tried the following on the ring:

1. One head node and one foot node shared by all four stages, so that every head and foot offset is common. The deck without offsets ran at 9.98 GHz at band 3 and word 653. We think each edge then drew on the charge of all four stages' nodes and was hardly starved. This was not taken further.
2. Common-mode sense on each stage. The gates of each stage's 30 heads were taken off pbias and driven from the midpoint of two resistors from the stage's own outputs (p0 and p4 for stage 0). The leg and pmos diode stayed in place. A head that is stronger than its foot lifts the outputs' common mode and so its own gate. Seeds 1 to 8 at the settings above gave:

   | sense | deck without offsets at band 3, word 653 | its worst error | mean of the seeds' worst error |
   |---|---|---|---|
   | none (third ring) | 4.0034 GHz | 0.23 ps | 6.34 ps |
   | 20 kΩ from each output | 4.3877 GHz | 0.83 ps | 3.73 ps |
   | 5 kΩ from each output | 4.4304 GHz | 0.24 ps | 3.61 ps |
   | 20 kΩ from each output and 10 kΩ from pbias | 4.4294 GHz | 0.46 ps | 4.13 ps |

   At these settings the seeds with the sense ran at 4.2 to 4.9 GHz, and each error is judged against its own cycle's eighth. With the 5 kΩ sense the seeds gave 2.47 ps with every offset but the buffers' and 1.54 ps with offsets on the inverters alone (2.29 ps without the sense). The sense therefore takes out the feet and heads' share and part of the inverters', and the buffers are left as the largest single group.

   The phases bench on a tree with the 5 kΩ sense (schematic) gave:

   | figure | third ring at tt, clean-clone CI run of commit c923796 | 5 kΩ sense at tt | third ring at ss, the same CI run | 5 kΩ sense at ss |
   |---|---|---|---|---|
   | phase_spacing | 11.55 ps | 7.82 ps | 11.25 ps | 9.24 ps |
   | \|mean\|, σ | 6.23 ps, 1.78 ps | 4.26 ps, 1.19 ps | 6.07 ps, 1.73 ps | 4.87 ps, 1.46 ps |
   | worst seed | 10.55 ps (seed 13) | 7.77 ps (seed 30) | 10.43 ps (seed 13) | 9.80 ps (seed 30) |
   | nominal setting without offsets | band 3, word 653, 4.0034 GHz, 0.23 ps | band 4, word 304, 4.0071 GHz, 0.24 ps | band 0, word 235, 4.0050 GHz, 0.48 ps | band 2, word 438, 4.0002 GHz, 0.40 ps |
   | seeds' bands | 1 to 4 | 3 to 6 | 0 to 1 | 1 to 3 |
   | fastest and slowest setting without offsets | 5.129 and 1.285 GHz | 5.548 and 1.447 GHz | 4.398 and 0.952 GHz | 4.819 and 1.075 GHz |
   | range_seeds | 1 (seed 9, 3.897 GHz at the fastest setting) | 0 (seed 9 slowest at the fastest setting, 4.784 GHz, seed 4 fastest at the slowest, 1.946 GHz) | 8 (down to 3.600 GHz at the fastest setting) | 0 (seed 9, 4.316 GHz, seed 4, 1.345 GHz) |
   | seed runs | 63 | 60 | 64 | 61 |
   | CPU | 2,141 s at a load of 13 to 18 | 1,785 s at a load of 5.1 to 5.9 | 2,123 s at a load of 13 to 18 | 1,659 s at a load of 4.5 to 4.3 |

   The sense columns come from `signoff sim signoff/hopvine.toml phases --corner tt` and `--corner ss` on that tree. At ss the worst seed is the same seed 30 as at tt, and the figure improved by less (18% against 32%).

   The row is still missed, by 1.8 ps at tt and 3.2 ps at ss. The range_seeds row is met at both corners on that tree, because the deck without offsets runs 8 to 13% faster at every setting that was run, so its fastest setting has more room above 4.2 GHz. We think the cause is that the resistors also carry current from a stage's high output to its low one and so weaken the latch, since holding the midpoint towards pbias (the last variant) did not bring the frequency back. The band of 4 GHz, the band maps, the loop's fit and the model would all move with it, and ff and the oscillator bench were not run, so the ring keeps its third design and the sense is not committed.

3. The buffers' first stage as four instances of one fin instead of two of two, on the ring with the 5 kΩ sense (same seeds and settings as above). The seeds gave 3.69 ps against 3.61 ps. The extra lines change the offsets drawn for every later device, so eight seeds cannot show a change of this size, and the split was not taken further.

The sense is the lever that works, and the next attempt should keep it and give the ring back its frequency at every band and corner, for example by sensing through capacitors with a weak resistor for the level, or by resizing the heads or the latch against the extra load, and then take the buffers' share down. If σ keeps its proportion to the mean, the figure reaches 6 ps at a mean of about 3.3 ps over the 30 seeds, about 2.8 ps on seeds 1 to 8. The ring with the sense already gives 2.47 ps there without the buffers, so the buffers' share (about 2.6 ps with the sense) must fall to about 1.2 ps.
