# Tuning bench staircase unsettled at ss

At ss the tuning bench stopped on its own staircase check before any figure: a code moved 0.607 LSB between its samples 150 and 20 ps before the next code (the check allows 0.25 LSB), and the pieces differed by 20.2 nA at their shared codes. The worst nominal DNL of that run was +0.194 LSB, from code 767 to 768. The nominal staircase is the same as before the carry seeds were added, so the check would stop the bench at ss without them.

The slow DAC at ss (LSB 0.094 uA, so a small nA tail is a large share of an LSB) and the junction charge now on every device are the likely cause, as in the note on the major carries' dip. It has not been mended. The ss figures of the tuning bench, the Gm linearity and both carry rows among them, are therefore not measured.

## Fix

A staircase run whose codes still move more than the check allows in their last samples now runs once more at 1 ns a code, twice the first time, for the pieces without offsets (0.25 LSB) and for each seed (0.5 LSB) alike. The loop changes the word only once a reference period (4 ns), so a code that settles within 1 ns is settled for the loop. Neither check was eased. A first run with every code at 1 ns (`signoff sim signoff/hopvine.toml tuning --corner ss`, 1,721 CPU-s) passed both checks and measured the ss rows for the first time: Gm linearity 2.33% (over its 2% bound), nominal DNL 0.019 LSB, carry DNL 95.6 LSB and 490 falling carries over the 30 seeds. The same slow recovery stopped the bench with doubled wire loads at tt (0.297 LSB at the carry from code 159 to 160) and at the slow and cold crossing (a seed at 0.571 LSB), and the retry serves both.

## Second attempt

With the retry in place, a `signoff sim signoff/hopvine.toml tuning --corner ss` run stopped on the final seed check. Seed 12 moved 0.616 LSB in its last 130 ps, so it was not rerun. The retry had judged each staircase run on its own LSB, while the final check uses the LSB without offsets (0.094 uA at ss). Seed 12 has an LSB of 0.165 uA, so its 0.351 LSB passed the first test and failed the second. Seed 16 did the same (0.406 against 0.661 LSB). The seeds' own LSBs run from 0.019 to 0.165 uA.

The bench now runs every staircase once at 0.5 ns a code, takes the LSB without offsets from the pieces, and then reruns at 1 ns a code each run that moves more than its check allows. The final checks use the same measure. A seed is judged on the smaller of its own LSB and the one without offsets, which is stricter than either check alone and eases neither.

At ss this run reran 4 of the 8 pieces and 27 of the 30 seeds and passed both checks (pieces 0.181 LSB, seeds 0.473 LSB at most, seed 4, which was not rerun). It gave Gm linearity 2.33%, which misses its 2% bound, so the row stays open at ss. The carry rows gave 95.6 LSB (worst seed 11 at 58.6 LSB) and 490 falling carries of 930. These are the figures of the run at 1 ns a code for every code, so the shorter first run does not move them. The bench took 1,485 CPU-s, against 1,721 CPU-s for the run at 1 ns a code throughout.

At tt the same bench reran seeds 9, 11 and 15, whose own LSBs are small, and no piece (`signoff sim` at tt, 921 CPU-s). The rerun moves the carry DNL from 128.1 to 128.0 LSB and seed 11's worst carry from 89.3 to 88.9 LSB, and 505 carries still fall. Gm linearity stays at 1.08%. The bench has not been run at ff since this change.
