# Seed runs of the phases bench would not start, and the tuning path moved them off 4 GHz

The phases bench puts a seeded 15 mV threshold offset on the devices of the oscillator and runs each seed at the band and word that give 4 GHz without offsets (band 3, word 653 at tt). Two things went wrong in the first runs at tt.

The operating point with the ring nodes held apart by `.ic`, which converges without offsets, failed for seed 1 with NaN on every node, with the ring kicked at 22.5° and at 0° alike (about 40 CPU-s each). `noopiter` did not help, and the free operating point of the same deck without offsets failed as well, after more than four CPU-minutes. Every seed now starts from the kicked operating point of the deck without offsets, found once in about 4 CPU-s, with every node held there by `.ic`. The offsets act from the first step, and every neighbouring spacing held within 0.3 ps from the second cycle on, so three cycles are measured after at least one.

With offsets on every transistor the same word ran the first four seeds at 3.7, 1.6, 4.5 and 4.5 GHz. The integral DAC and pedestal sources are not yet sized for mismatch, and the loop would lock each part at 4 GHz with whatever word and band its own tuning path needs, which gives the ring the itune that it has without offsets. The tuning path (bias, integral DAC, transconductor and pump) therefore runs without offsets. The same four seeds then ran at 3.2, 1.6, 4.2 and 4.2 GHz, so most of the spread comes from the ring itself (failure note on ring offsets and the phase-spacing limit), and a seed that runs too slowly for four cycles in 1.6 ns is run again for longer. Every other device of the deck carries its own offset, the band banks and phase buffers included. Each of their eight instances gets its own copy of the cell, because offsets drawn on the cell's lines would otherwise be shared by all eight.
