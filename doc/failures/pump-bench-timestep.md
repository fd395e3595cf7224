# Pump bench stopped with a time step too small

The first pump bench, with a 5 ps maximum step, stopped with "Timestep too small ... trouble with node ref_r" about 47 ps after a reference edge. Gear stopped at the first edge. The node named was the input of the first clock inverter, behind a 1k source resistor.

Dropping the resistor only moved the message to the next node, ref_i. The clock drivers alone ran clean, so the trouble starts when the PFD and the pump switch. We found no cause in the circuit, and the waveforms up to that point are clean.

Runs with a maximum step of 3 ps or less finished, so the benches now cap the step at 1 ps as the kit needs for edges, and drive the inverter pair straight from the PWL source.
