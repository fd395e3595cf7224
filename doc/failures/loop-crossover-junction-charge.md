# Crossover below its placement on the junction-loaded ring

The loop is placed at 7.5 MHz at N = 16 and tt. Once every transistor carried its junction areas and perimeters, the ring ran slower at a given itune and its gain at 4 GHz fell from 4.94 to 4.575 GHz/mA (band 5 to band 3). The pump still delivered 39 µA, so the crossover at N = 16 fell to 6.90 MHz. No row failed, since the bandwidth rows allow 4 to 12 MHz, but the loop no longer stood where the placement rules put it.

The pump's current is set by its mirror ratio alone. The bias block's pump branch (`Ncp`, 8 fins) was left as it is, because one fin there is 12.5% of the current. The source and sink stacks of the pump went from 63 to 69 fins each, which keeps the up and down currents matched and leaves each stack at the current a fin of its 16-fin diode. The new devices took their junction values from `scripts/junctions.py`.

| figure at tt | 63 fins | 69 fins |
|---|---|---|
| Icp up and down | 38.80, 38.96 µA | 42.48, 42.66 µA |
| ring gain at 4 GHz | 4.575 GHz/mA | 4.578 GHz/mA |
| Ki | 1·2^−5 | 15·2^−9 |
| crossover at N = 16 | 6.90 MHz | 7.47 MHz |
| phase margin at N = 16 | 65.0° | 65.8° |
| bandwidth over N and σ, lowest and highest | 6.76, 7.46 MHz | 7.36, 7.97 MHz |
| smallest phase margin | 54.9° | 57.0° |
| jitter (estimate) | 2.34 ps | 2.24 ps |

Both columns come from the model on block parameters measured on the schematic by `HOPVINE_WORKERS=2 signoff sim signoff/hopvine.toml model --corner tt`, the first on the tree before the change and the second on this tree. The crossover with 63 fins was computed by `model.loop.margins()` from that run's saved measured set, because the bench did not print it then. The jitter is an estimate from `.noise` and the ring's impulse sensitivity, with BSIM-CMG's default flicker parameters.
