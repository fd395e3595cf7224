# Step table failed every calibration on a slow part

The step table counts div8 over 8,192 reference cycles at words 64 and 960 of every band, and it failed the table on any count below 4,096. That is half the window, a ring at 1 GHz. At the slow corner band 31 runs at 0.92 to 0.95 GHz at word 64, so the slowest bands always fell under the minimum and the calibration ended in CAL_FAIL with reason 6 in STEP_TABLE.

The logic bench's cases slow_part_n10 and slow_part_n16 scale the plant's band map so that band 31 runs at 0.92 GHz at word 64 (4.0 GHz then lies in band 0). On the table as it stood, both calibrations ended in CAL_FAIL with reason 6 and failing state STEP_TABLE after 920,966 cycles, at the first count of band 28 (0.99 GHz).

Fix: the minimum is now an eighth of the window (1,024 counts at the production length, a ring at 250 MHz). No running ring comes near it, so it only catches a stopped div8. The flatness test, which fails a band whose count does not rise from word 64 to 960, is unchanged. Both slow-part cases reach TRACKING (doc/logic.md, results), and dead_div8 still ends in CAL_FAIL with reason 6 in STEP_TABLE.

Band search, word search, the FLL and the lock detector compare divclk with a target set by N, and band search's own test for no oscillation is 8 div8 edges in 256 cycles (a ring at 62.5 MHz), so none of them assumed a 1 GHz ring.

On the slow part one div8 count is worth about 2 LSB at band 31, against 1.4 LSB on the typical part. The worst entry of the slow part's table (step_up of band 29) lies 3.24 LSB from the band map, against 1.38 LSB in the production calibration, well within what the gear takes up after a hand-over.
