# Hold case too slow at ss and ff

The hold case runs the settling run's deck for 16 held cycles and then, in its first version, 32 cycles after release. After release the divided edges move away from the windows that the settling run places around the reference edges, so the whole release is filled with breakpoints at the window spacing. Development runs on the tree before the repaired tuning path did not finish: at ff (4.7 ps breakpoints) the hold deck had run 45 minutes, and at ss, with the CI run's fit, 24 minutes, when both were stopped to free their slots.

Cause: ngspice starts every breakpoint interval at a tenth of its length, so a breakpoint every 4.7 ps costs about four steps where the step limit alone would need two or three. Over 128 ns that is about 110,000 steps at ff.

A first step was 24 cycles after release instead of 32. In `signoff sim signoff/hopvine.toml loop --corner tt` on the tree with the repaired tuning path, that hold case (after the 12-minute settling run) took 2,033 CPU-s, finishing about 20 minutes after the whole transistor branch, so the hold case set the bench's chain at tt. Its 24 cycles after release were also too few: the peak error over the last 8 was still 73.8 ps.

Fix: the hold deck has no window source at all and runs at the transistor decks' step limit (3 ps at tt) from start to end, which costs two to three steps where a window interval cost about four. With 0.8 of a cycle slipped while held and a crossover near 7 MHz, the phase needs about 30 cycles to close, so the loop is now released for 48 cycles, and relock is the peak error over the last 8 of them within the lock row's 20 ps, with no slip.

A development run of the hold case alone at tt, on the tree before the repaired bias and band bank were merged (the fit, Ki and lock word 552 of the clean-clone CI run at tt), gave vp within 0.0054 mV of vref and itune within 0.022 LSB while held, no slip, and a peak error of 1.28 ps over the last 8 released cycles. It took 1,490 CPU-s (27 minutes wall), less than the 24 released cycles took with the windows.
