# Oscillator runs stopped at 5 ps trapezoidal steps

The loop bench's oscillator runs (ring, bank, buffers, DAC, transconductor and bias together) stopped with "Timestep too small" at 5 ps steps, each time at another node (the transconductor's mirror, the bias enable, the pedestal line) and with a step of 6e-24 s. That is the NaN that BSIM-CMG returns, as in the bias block's start-up.

Cause: trapezoidal integration rings on the large ring devices at 5 ps steps, and the model evaluation then breaks down. The same deck ran at 2 ps steps, with a trapezoidal damping factor of 0.4, or with Gear integration.

Fix: the loop bench's decks run Gear integration at 5 ps. At band 6 and mid-scale, Gear at 5 ps gave 4.1989 GHz against 4.1985 GHz for trapezoidal steps of 2 ps (0.01%), at 2.5 times fewer steps.

The whole transistor deck later stopped at 5 ps as well, so every transistor deck of the loop bench now runs Gear at 3 ps, and the ff divider and fit points need 1 to 2 ps (failure notes of the loop bench at ff).
