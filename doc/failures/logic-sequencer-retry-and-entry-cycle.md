# Relock and restart lost in the sequencer

Two new logic bench cases were run on the sequencer as it stood, and both failed.

- relock_after_two_retries: the calibration at N = 13 repeated band search twice after word searches out of reach, then locked. After a 10% step of the ring the relock's first word search also ended out of reach, and the logic went to CAL_FAIL with reason 3 at once, with no repeat of band search. The count of repeats was cleared only in BIAS_WAIT and on a restart, so it still stood at two from the first calibration. A restart during WORD_SEARCH also counted as a repeat, because the increment was tested first.
- n_write_as_band_search_ends: N = 16 was written so that the restart met band search's done in one cycle. The sequencer entered BAND_SEARCH again, but band search clears done only at the end of the entry cycle, so the sequencer read the old done there and went on to a word search with the band found for N = 13. That search ended out of reach, and the calibration recovered only through a repeat of band search.

Fix: the count is cleared on reaching TRACKING and by a restart, and the restart is taken ahead of the increment. Every sub-block's done and fail are ignored in the cycle in which a state is entered. Both cases pass (doc/logic.md, results), and the sequencer's module tests hold both rules.
