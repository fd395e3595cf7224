# Tuning bench staircase unsettled at ss

At ss the tuning bench stopped on its own staircase check before any figure: a code moved 0.607 LSB between its samples 150 and 20 ps before the next code (the check allows 0.25 LSB), and the pieces differed by 20.2 nA at their shared codes. The worst nominal DNL of that run was +0.194 LSB, from code 767 to 768. The nominal staircase is the same as before the carry seeds were added, so the check would stop the bench at ss without them.

The slow DAC at ss (LSB 0.094 uA, so a small nA tail is a large share of an LSB) and the junction charge now on every device are the likely cause, as in the note on the major carries' dip. It has not been mended. The ss figures of the tuning bench, the Gm linearity and both carry rows among them, are therefore not measured.
