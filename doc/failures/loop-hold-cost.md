# Hold case too slow at ss and ff

The hold case runs the settling run's deck for 16 held cycles and then, in its first version, 32 cycles after release. After release the divided edges move away from the windows that the settling run places around the reference edges, so the whole release is filled with breakpoints at the window spacing. Development runs on the tree before the repaired tuning path did not finish: at ff (4.7 ps breakpoints) the hold deck had run 45 minutes, and at ss, with the CI run's fit, 24 minutes, when both were stopped to free their slots.

Cause: ngspice starts every breakpoint interval at a tenth of its length, so a breakpoint every 4.7 ps costs about four steps where the step limit alone would need two or three. Over 128 ns that is about 110,000 steps at ff.

Fix so far: 24 cycles after release instead of 32. That is not enough. In `signoff sim signoff/hopvine.toml loop --corner tt` on the tree with the repaired tuning path, the hold case (after the 12-minute settling run) took 2,033 CPU-s, finishing about 20 minutes after the whole transistor branch, so the hold case now sets the bench's chain at every corner. Its 24 cycles after release were also too few: the peak error over the last 8 was still 73.8 ps. Not tried yet: the step limit alone after release, without breakpoints, and running the hold case beside the settling run rather than after it.
