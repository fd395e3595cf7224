# Power bench stopped at ff

At ff (band 7, word 396) the split core started from the held levels of the single-supply core and stopped at 114 ps with "Timestep too small" at a step of 3.75e-24 s, which on these decks is BSIM-CMG's NaN (tool notes on numerical stops). The tt and ss runs of the same bench went through. The ff corner has no power row, so no row is lost, but the bench fails there. It has not been mended. The loop bench's fix for its ff divider deck (chgtol 1e-16) is the first thing to try.
