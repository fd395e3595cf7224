# Band map at ss and −40 °C stopped on a time step

The model bench at ss stopped in its band map at word 960 and −40 °C with "Timestep too small" 0.25 ns into the run, on the bias's enable node `xbias.enb` and with a step of 1e-23 s. The same deck at word 64 had run to the end a few minutes before with the same settings.

Cause: at −40 °C the ring deck's operating point fails with the ring nodes held by `.ic`, so the deck had started from `.nodeset` under Gear at the map's 8 ps step limit. The ring then leaves its operating point within the first nanosecond, and at 8 ps a step across that edge can let BSIM-CMG return NaN. `xbias.enb` is only the first free node of the deck, where the NaN surfaces, as in the failure notes on the bias start-up and the trapezoidal loop runs. The enable line is tied to the supply and takes no part.

Fix: every ring deck at 0 °C or below starts from `.nodeset` under Gear with its step limited to 4 ps. A deck that still fails at its operating point or on a time step goes on to `.ic` under Gear at 4 ps, then to `.nodeset` under Gear at 2 ps, and last to the ring's symmetric point (every ring node set to half the supply, as in the noise runs) with a 5 fC charge on p0 to start it. At ff and −40 °C the kick deck found no operating point from `.nodeset` and ran from `.ic` under Gear at 4 ps (432 CPU-s). The failing deck ran to the end both from `.ic` under Gear at 8 ps (291 CPU-s) and from `.nodeset` under Gear at 4 ps (286 CPU-s), so the smaller step costs nothing here, because the ring's edges set the step.
