# divider: no operating point

Every deck with the program counter or div8 stopped before the transient with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the node voltages printed were NaN. The prescaler and the swallow counter alone found their operating point.

With a clock held low, the third stage of a TSPC flop has both of its paths off, so its output is set only by leakage. In div8 that floating output drives the inverter that clocks the next toggle, and the counters chain such nodes through their next-state logic. Newton then pushed those nodes far enough that the BSIM-CMG models returned NaN. A 1 GΩ shunt on every node (`rshunt=1e9`) gave a solution, but it changes every high-impedance node of a larger deck.

The divider bench starts with `uic`, ramps the supply over 0.5 ns and measures only after 5 ns. By then the counters have passed through the terminal state and reloaded, whatever their start. A deck that holds these cells and needs an operating point must either use `uic` or set `rshunt` itself.
