# Weak latch leaves odd and even stages unevenly spaced

With the latch at 0.3 of the inverter (120 against 400 fins, no band banks) the ring ran at 10 GHz, but rising edges of p0 to p1 and p1 to p2 came 7.1 and 18.2 ps apart instead of 12.6 ps each, and the pattern held for 6 ns. At 0.4 of the inverter (260 against 650 fins) ph1 still lagged ph0 by 50.5 degrees at 7 GHz.

The two halves of each stage could fire a few picoseconds apart, which lets a mode with alternating stage delays persist.

The latch is now half the inverter (325 against 650 fins). At 6.1 GHz the ring nodes settle to 20.5 ps each. The alternating mode still decays over a few nanoseconds, so the oscillator bench starts the ring from evenly spaced sine levels and the phase-spacing bench should let it settle before measuring.
