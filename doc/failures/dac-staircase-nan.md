# Staircase stops with "timestep too small" at multi-bit edges

Transient staircases stopped with "Timestep too small ... trouble with node ibias_dac" (or xbias.enb, or vdd) 6 to 12 ps after the end of an edge that flipped several bits, for example 63 to 64 or 127 to 128. With ngdebug set, ngspice reported node vdd as NaN, so a model evaluation had returned NaN and the state accepted at the last time point could not be left with any step.

The stop moved with the time points chosen by the step control, and it stayed through every other change we tried: trap or Gear, xmu, KLU or Sparse, abstol, reltol, gmin, rshunt down to 10 M, wire loads doubled, a grounded fifth terminal on every device, ideal or real bias currents. A chgtol of 1e-16 and a fixed 1 ps step both avoided it, at several times the run time. We found no cause in the circuit.

Every edge that flips more than one bit is now followed by breakpoints 5 to 50 ps after it, which keep the step short while the decoder switches. A piece that still stops is run again once with denser breakpoints. The word runs in eight pieces, so a rerun costs an eighth of the staircase.
