# Word search out of reach after a start error

We worked the case of a ring that moves 5% slow as band search ends through the plant's band map. At N = 16 band search keeps band 6, whose word for 4 GHz is 760 at the calibration's scale. After the move that word would be 1216, beyond the DAC, so the word search ends at 1023 and the FLL can only run out of windows and report no lock. The loop is never tried, although band 5 holds 4 GHz at word 643.

A word search that ends outside words 64 to 959 now sends the sequencer back to band search, at most twice, before the calibration fails as out of range. In the logic bench's case start_minus_5_percent the states run band search, step table, word search, band search, word search, FLL, phase lock and tracking.
