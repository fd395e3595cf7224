# divider: NaN at ff with 2 ps steps

At ff (−40 °C) the divider bench stopped within its first 1.4 ns with "Timestep too small", and `set ngdebug` showed that the solution was NaN. It did so from `uic`, from `uic` with a supply ramp, and from an operating point found with `rshunt`. The same bench ran at tt and ss.

The waveforms just before the stop show the third toggle of div8 switching for the first time, with its output and the monitor inverter jumping to 1.7 V and 4.8 V between two accepted points. The stack nodes carry only the 0.15 fF wire load, so at ff their time constants are near 1 ps. With a 2 ps maximum step the trap rule rang on them until the models returned NaN. Which combination of instances failed depended on the step sequence (tstop, rshunt and reltol each moved or hid it), which points at the integration, not the circuit.

The bench now caps the step at 1 ps, as the tool notes advise for this kit, and runs at ff. It takes about 6.5 minutes a corner.
