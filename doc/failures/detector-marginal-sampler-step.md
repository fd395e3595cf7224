# Detector bench: NaN while the sampler hangs near its flip

The first detector run at ss stopped at seed 3 with "Timestep too small" at 26.14 ns, 1.1 ns after the reference edge of its sixth cycle and far from any window of short steps. Run again at a 10 ps step limit, the same deck went through and showed why: the divided edge of that cycle lay within a picosecond of the flip, so n2 of the sampling flop stopped half way (0.33 V) for the whole high phase, and qb and the retiming master drifted from 0.24 to 0.40 V until the falling reference edge resolved them. The master's inverters sat in their high-gain region for 2 ns, and a Newton step across 100 ps there reached a NaN of BSIM-CMG.

The search drives most of its rounds into this state, so it is the sampler's normal behaviour at lock and not a fault of the design.

Every seed still runs first with 100 ps steps between the windows, and a seed that stops with "Timestep too small" runs once more with the limit at 20 ps, the loop bench's settling run's. Seed 3 at ss then read −2.467 ps in 22.9 CPU-s. A seed that stops again fails the bench.

The first ss run with the retry still printed no figure: signoff read the retry's message, which quoted ngspice's "Timestep too small", as an error of the bench, although every seed had ended with a lock point. The message now names the seed and the step limit only.
