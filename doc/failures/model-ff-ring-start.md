# Ring decks of the model bench stop at ff and −40 °C

At ff and −40 °C the ring decks of the model bench (tuning path, ring, band banks and buffers) do not run reliably. With the ring nodes held at their `.ic` levels, the operating point fails through gmin and source stepping and ngspice stops with "Transient op failed, timestep too small". With the same levels as `.nodeset` and Gear integration, the operating point is found and the probe deck runs, but the kick deck's operating point failed in one run, and in another the word-64 band map stopped at 8.7 ns with "timestep too small" on the bias's enable node (`xbias.enb`). At tt, ss and at the 125 °C end of ff every deck runs from `.ic` under the trap rule.

The same stop on `xbias.enb` later showed at ss and −40 °C, and there its cause was found: a Gear step of 8 ps across the ring's first edges lets BSIM-CMG return NaN, and the enable node is only the first free node of the deck (failure note on the cold band map). Cold ring decks now run under Gear at 4 ps at most, with a ladder of starts for a deck that fails at its operating point or on a time step.
