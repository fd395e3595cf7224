# Loop bench fit stopped at ff in band 0

At ff the loop bench's first oscillator point (band 0, word 512) stopped 0.40 ns into the run with "Timestep too small ... trouble with node xcore.xpfd.ua_p" and a step of 6e-24 s. tt and ss ran the same deck.

Cause: the oscillator points ran with a 5 ps step limit, while every other deck of the bench already used 3 ps. At ff and −40 °C, band 0 runs the ring at 6.6 GHz, and the divided clock reaches the PFD, whose reset flip-flop has nodes of a fraction of a femtofarad. A 5 ps step across that unannounced edge let BSIM-CMG return NaN, the same trap as in the loop's trapezoidal runs. The node that ngspice names is only where the NaN surfaced.

Fix: the oscillator points use the bench's common 3 ps step limit. The same deck at ff then ran to the end and gave 6.617 GHz in 158 CPU-s.

That is not enough at ff. In a trial of the whole bench at ff (divider deck at 1 ps), the fit chose band 10, and its point at word 1023 stopped 1.69 ns into the run with "Timestep too small ... trouble with node xcore.xbias.enb" at 3 ps. The same point ran to the end at a 2 ps limit (4.264 GHz in 197 CPU-s). At −40 °C and the fast corner the wire-loaded nodes switch within about 1 ps, so the decks of the whole core need 2 ps there and the divider deck 1 ps. The bench now takes both limits by corner, and the settling run's windows take breakpoints 4.7 ps apart at ff instead of 7 ps, so that no step in them exceeds 1.9 ps. With them the fit at ff chose band 10 and ran its three points to the end (word 590.36 for 4 GHz, ring gain 4.156 GHz/mA).

The 2 ps limit made the whole transistor decks slow at ff, at first more than the limit alone explains (loop-xspice-trtol.md).
