# Oscillator runs on the transistor tuning path would not start cleanly

With the DAC, transconductor, pump and bias driving itune, a run must start with the filtered gate lines at their operating point, because they settle with a 400 ns time constant. Two ways of starting failed:

- An operating point with `.ic` holding the eight ring nodes apart stopped with "Transient op failed, timestep too small" at ff and −40 °C (band 31, word 0). Without the held nodes the same deck found its operating point in 15 CPU-s.
- Starting with `uic` from the free operating point, with every node set by `.ic`, ran, but the device-internal nodes start at zero and the first picoseconds kicked the pedestal and unit gate lines. itune then stayed 0.3 to 0.6% below its operating point for the whole run (0.7129 against 0.7169 mA at word 1023 at tt), about 25 LSB, which would swamp a step-table figure.

Each run now finds the free operating point of the whole deck at its first word and passes every node voltage to the run as `.nodeset`, with the ring nodes held by `.ic`. The held operating point then converges at ff and −40 °C, and itune in the windows matches the operating point to five digits (0.593434 mA at word 0 at tt).
