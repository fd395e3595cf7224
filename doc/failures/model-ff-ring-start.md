# Ring decks of the model bench stop at ff and −40 °C

At ff and −40 °C the ring decks of the model bench (tuning path, ring, band banks and buffers) do not run reliably. With the ring nodes held at their `.ic` levels, the operating point fails through gmin and source stepping and ngspice stops with "Transient op failed, timestep too small". With the same levels as `.nodeset` and Gear integration, the operating point is found and the probe deck runs, but the kick deck's operating point failed in one run, and in another the word-64 band map stopped at 8.7 ns with "timestep too small" on the bias's enable node (`xbias.enb`). At tt, ss and at the 125 °C end of ff every deck runs from `.ic` under the trap rule.

We have not found the cause. The enable node sits at a few nanovolts with `en` tied to the supply, which is where the BSIM-CMG NaN has shown before at ff. The bench now tries the other start when an operating point fails. The next step is to retry a transient that stops on a time step as well, or to give `xbias.enb` a defined load, and then to rerun ff.
