# Ring offsets spend the phase-spacing limit

The phase_spacing row allows 6 ps for |mean| + 3σ over 30 seeds of the worst neighbouring spacing error at the buffer outputs. The phases bench (`signoff sim signoff/hopvine.toml phases --corner tt`) runs band 3 at word 653, where the deck without offsets runs at 4.0035 GHz and its worst neighbouring spacing lies 0.23 ps from T/8 with the prescaler and div8 on ph0. Each seed takes the worse of its rising and falling edges over three settled cycles, against an eighth of each cycle's own period.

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

With the present ring the bench gave 50.9 ps at ss (band 0, word 235, |mean| 14.9 ps, σ 12.0 ps, worst seed 67.5 ps, seed 2, seeds at 2.07 to 5.45 GHz) and 79.9 ps at ff (band 7, word 400, |mean| 18.1 ps, σ 20.6 ps, worst seed 108.2 ps, seed 2 at 1.18 GHz, seeds at 1.18 to 6.30 GHz). The row is missed by a factor of 9 at tt with the present ring, and by 2.7 with the split. The starving devices are still the largest share, but the inverters, latches and phase buffers would spend most of the 6 ps on their own. A stage whose head current follows its own foot, from common-mode feedback or a replica bias, would remove the head and foot imbalance at its cause, starving devices at a lower gm/ID would reduce each offset's share, and the buffers' first stage would need to be split or made larger as well. None of these has been tried yet.
