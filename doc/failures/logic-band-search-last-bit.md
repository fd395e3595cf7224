# Band search overran its limit when the target sat below the slowest band

With N = 10 and the plant 1.8 times fast, every trial of the band search was fast enough, so the code reached 30 after bit 1. The trial of bit 0 (code 31) lies beyond the slowest band and is skipped without a count. That skip lowered the bit index without looking at it, so the index wrapped from 0 to 7 and the search counted five more trials before the bracket. The state ran 3,266 cycles against its limit of 3,264, and the calibration failed with reason 5 (timeout) instead of 3 (out of range).

The skip at bit 0 now goes straight to the bracket, exactly as a counted trial does. The logic bench's case target_below_slowest_band ends in 2,924 cycles with reason 3.
