# Ramp: a hand-over on a step entry gone stale with temperature

The step table is measured during band search, at the temperature of calibration. The band step in LSB moves 3 to 8% between the ends of the range (the step_drift row), so after a large temperature change an entry can be 17 to 25 LSB off the word that the new band needs. At the hand-over the ring is then a few MHz off, and the proportional path holds the phase error at that error over Kp until the integral path has moved the word. At Ki = 1·2^−5 the word moves 1/32 LSB a decision, so the proportional path carries the error for hundreds of cycles, and its peak is the whole of error over Kp (about 2.7 ps a stale LSB at tt).

We ran the ramp model's hand-over cases on the measured sets of the clean-clone CI run of commit dcf71f7, at N = 16 and seed 1, with the band one step off the mid-scale choice (placed by a band map scale where that band does not reach its end, see the model notes). These are development runs of the model, not of the bench.

| attempt | tt heating | tt cooling | ff heating | ff cooling |
|---|---|---|---|---|
| preload error (LSB) | +1.9 | +24.9 | +17.3 | +18.7 |
| no gear | −5.4 ps | −67.7 ps | −66.3 ps | −64.1 ps |
| 4 LSB a decision for 64 cycles | +25.1 ps | −31.2 ps | −23.9 ps | −34.1 ps |
| step doubled with each repeated decision, from Ki, up to 4 LSB | −47.5 ps | −58.6 ps | +72.1 ps | +64.3 ps |
| 4 LSB only when two decisions in a row agree | −22.6 ps | −29.4 ps | −42.6 ps | +32.2 ps |
| 8 LSB for 3 cycles, 4 for 13, 1 for 16 | +31.2 ps | −26.5 ps | −32.9 ps | −32.6 ps |

The figures are the worst kick of each direction, which was also its peak. The ss cases need band 0, which the CI run did not map.

- A gear of 4 LSB a decision takes up 25 LSB in about 8 cycles, against the 5 cycles of the proportional path's own response, so it halves the stale kicks. On a fresh entry (tt heating) the same gear throws the word about by its own steps, with the two-cycle delay of the integral path, and makes a kick of its own of 20 to 31 ps over four seeds.
- Doubling the step on each repeated decision overshoots: by the time the delayed decisions turn, the step has grown to its largest, and the word rings about the right value.
- Gating the gear on two agreeing decisions halves its use on a fresh entry but also delays it on a stale one by a cycle, and ff heating grew to 42.6 ps.
- We kept the schedule of the last row. After a hand-over the accumulator moves 8 LSB a decision for 3 cycles, 4 LSB for the next 13 and 1 LSB for the next 16, then Ki again, all within the 64 cycles of the hand-over's hold-off. Its worst figure was 32.9 ps at ff.

## With the quantisation share in σ and the hand-over cases as built

The model bench's hand-over cases were then run on the measured sets of three `signoff sim signoff/hopvine.toml model --corner C` runs of this tree (tt, ss and ff, whose band maps hold the 2.5 GHz bands too), with σ raised by the quantisation share (2.46, 2.65 and 2.66 ps) and the gear of the last row. These too are development runs of the model.

| case | tt | ss | ff |
|---|---|---|---|
| N = 10 heating | 28.1 ps (+7.6 LSB) | 30.1 ps (−2.5 LSB) | 18.2 ps (+11.0 LSB) |
| N = 10 cooling | 25.0 ps (−15.6 LSB) | no hand-over | no hand-over |
| N = 16 heating | 25.7 ps (+4.0 LSB) | 22.2 ps (+19.4 LSB) | 30.9 ps (+14.2 LSB) |
| N = 16 cooling | 33.8 ps (+20.3 LSB) | 20.0 ps (+21.8 LSB) | 42.6 ps (+23.9 LSB) |

Each figure is the direction's peak, with its preload error. At ss and ff the word moves towards the middle of its band at every word as the ring cools at N = 10, so no start hands over in that direction.

The ff case at N = 16 cooling misses the 40 ps row. We ran four gear schedules on it and on the ff heating case, with three seeds each (8 LSB for 3 cycles, 4 for 13 and 1 for 16; 8 for 4, 4 for 12 and 1 for 16; 8 for 3, 4 for 5 and 1 for 24; 12 for 2, 4 for 14 and 1 for 16). The cooling case stayed between 43.1 and 49.6 ps with every schedule and seed, and the heating case moved between 18.4 and 45.1 ps with the seed. The decision of the first cycle after the hand-over reaches the word a cycle later, so the phase grows by the whole stale error for the first two cycles whatever the gear does after them. We kept the first schedule.

In the clean-clone CI run of this tree, whose band maps hold fewer neighbour bands, the cases started a little differently. The worst were 34.8 ps at tt (N = 16 cooling, +20.8 LSB), 23.2 ps at ss and 44.1 ps at ff, the last on N = 10 heating with an entry only 12.8 LSB stale, so the gear's own steps, not the stale entry alone, set the ff figure (model notes, results on the hand-over cases).

A smaller band step, or a band step in LSB that drifts less with temperature (the step_drift row), would shrink the stale error itself. Neither was tried here, so the ramp row stays open with these figures.

## Judged on the stalest hand-over, with a boost leg in the pump

The bench now judges each direction at the start whose hand-over comes latest, by 95% of the ramp, on band maps at three temperatures and with entries counted as the logic counts them. On the measured sets of a clean-clone CI run, such starts put the hand-over at 91 to 94% of the ramp with the entries 22 to 27 LSB stale, and the gear of the last row kicked 42.3 ps at tt, 45.2 ps at ss and 48.9 ps at ff. The kick of a stale entry is about its frequency error over 2π·fc·f0, 3.0 ps a stale LSB at tt, and no gear removes the first cycles of it (model notes, boost and gear after a hand-over).

We tried these designs with `scripts/handover_study.py` on the measured set of a `signoff sim signoff/hopvine.toml model --corner tt` run of this tree, with the boost leg's currents as that run measured them (129.2 µA up and 129.0 µA down, three times the main leg's 42.5 and 42.6 µA). Each design ran through the hand-over of each direction's stalest start at N = 10 and 16, with the entry used set to its value counted at the hand-over's temperature (fresh) and 30 LSB either side of it, six seeds each. These are development runs of the model, not of the bench.

| attempt | worst fresh kick | worst kick, 30 LSB stale |
|---|---|---|
| no boost, gear 8/4/1 LSB (the last landing) | 36.0 ps | 58.4 ps |
| no boost, gear 1 LSB through the hold-off | 13.7 ps | 73.9 ps |
| boost ×3 through the hold-off, no gear | 3.1 ps | 84.4 ps |
| boost ×3, gear 8/4/1 LSB | 23.6 ps | 39.1 ps |
| boost ×2, gear 1 LSB | 7.8 ps | 46.8 ps |
| boost ×3, gear 1 LSB | 7.8 ps | 36.2 ps |
| boost ×4, gear 1 LSB | 7.8 ps | 31.0 ps |
| boost ×3, gear 1, 1/2 and 1/4 LSB (built) | 5.7 ps | 36.2 ps |

- A boost with no gear holds the stale kick at a third only while it lasts. The word has hardly moved when the hold-off ends, and the kick returns at the main leg's gain.
- The gear of 8, 4 and 1 LSB keeps throwing a nearly right word about, with or without the boost.
- A boost of 4 lowers the stale kick by another 5 ps, but the boosted loop's margin falls under 50° at tt (47.5° at N = 10 and 48.0° at N = 16, at the estimated σ), so we built 3.
- With a gear of 1 LSB all through the hold-off, the word still wanders by an LSB or two on a fresh entry when the boost ends, and that error is tripled at once. The model bench's own fresh-entry case at ff gave 11.9 ps with it, over the 10 ps row. Tapering the gear to 1/2 and then 1/4 LSB over the last 31 cycles brought every fresh case of the bench under 5 ps and left the stale kicks as they were.
