# Loop swap study

The settling run of the loop bench closes the loop on a behavioural ring and divider fitted at the corner, with every other block on transistors. This study runs the same settling run with those other blocks replaced by behavioural stand-ins, first all of them and then one block at a time on transistors, so that each block's effect on the settled loop can be seen on its own. The last configuration has every block on transistors, as in the loop bench's own settling run.

This file is written by `scripts/swaps.py`. Every figure below comes from the invocation `.venv/bin/python scripts/swaps.py` at tt, and the schematic figures come from ngspice on the ASAP7 models.

## Setup

Each run covers 48 reference cycles from the preset band and word, with the behavioural divider phased 100 ps behind the first locked reference edge, as in the loop bench. The word is 0 until the integrator loads its preset on the first reference edge, so the ring runs slow until then and the error measured at the first locked edge comes out larger. The decks run Gear integration with a 3 ps step limit throughout, and the integrator RTL runs in Icarus through d_cosim. The lock error is the peak phase error at the sampler inputs over the last 40 cycles (`hopvine.measure.peak_error`), as in the specification's lock rows, and a run counts as locked when that error is within their 20 ps and every reference edge pairs with a divided edge. With 48 cycles that window opens at cycle 8, where the proportional settling can still show, so the peak over the last 16 cycles is given as well. The decay per cycle is the geometric mean ratio of neighbouring errors from cycle 2 to cycle 8, which shows the proportional path's settling.

The study writes its own corner header and cell netlist, because it is not a signoff bench. The header holds the kit's model file for the corner, the solver option of `signoff/hopvine.toml`, the corner's temperature, vdd, rfactor and cfactor from the locked limits, and seed 1. The netlist holds the cells listed in `signoff/hopvine.toml` from `circuits/`, with comments stripped. The start-up file loads the BSIM-CMG OSDI model and sets one thread. This follows what `signoff sim signoff/hopvine.toml bias --corner tt` leaves in its run folder under `build/signoff/`. The loop bench's fit, reference, plant and integrator pieces are imported from the bench, and only its settling deck is copied, because its block lines and cycle count are fixed there. The copy differs from the bench's settling deck in its step control and preset. The bench allows 20 ps steps outside short-step windows around the reference edges and presets 4 LSB above its lock word, while the study keeps the 3 ps limit and presets the fitted word rounded.

## Fits

The oscillator fit is the loop bench's own (three words of one band on the whole transistor core), shared by all seven configurations. The tuning path, detector and load figures come from three short runs of the transistor cells at the corner.

| item | value | source |
|---|---|---|
| band, preset word | 6, 385 | loop bench fit |
| ring gain at the target | 5.128 GHz/mA of itune | loop bench fit |
| DAC LSB over the word | 0.1195 µA | loop bench fit |
| Ki | 3·2^−7 | model placement from the fit |
| pump current, up and down | 38.79 and 38.94 µA | operating point, vp held at vref |
| transconductance | 0.5505 mS over ±30 mV | operating point |
| transconductor current at vp = vref | 61.14 µA | operating point |
| DAC current at words 0, 385 and 1023 | 893.13, 939.21 and 1015.48 µA | operating point at the fitted itune voltages |
| bias currents (pump, DAC, Gm, ring pedestal) | 9.90, 10.49, 20.04 and 10.26 µA | operating point, into the cells' own mirrors |
| PFD pulse width at zero offset | 71.2 ps | transient of the PFD into the pump |
| PFD gain (up minus down width per unit offset) | 1.080 | the same transient, offsets ±8 ps |
| sampler threshold (div after ref) | +0.5 ps | the same transient, 1 ps steps |
| input load of the PFD (ref, div) | 0.257 and 0.257 fF | AC run at 1 GHz |
| input load of the sampler (ref, div) | 0.494 and 0.161 fF | AC run at 1 GHz |
| input load of the pump (up, upb, dn, dnb) | 0.160, 0.318, 0.300 and 0.225 fF | AC run at 1 GHz |

## Stand-ins

Each stand-in sits on the same nodes as the cell that it replaces, takes its values from the fits above, and loads its input nets with the cell's measured input capacitance. Without those loads, short trial runs stopped at a divided edge with the BSIM-CMG NaN ("timestep too small"), as the failure note "Swap study stopped at a divided edge with an unloaded stand-in" records. The tuning path and bias figures come from one operating point of the bias, pump, transconductor and DAC together, with itune held at the voltage that the oscillator fit found for each word.

- **PFD.** Two XSPICE flip-flops reset by an AND gate, whose delay gives the measured pulse width at zero offset. Its gain is 1, against the cell's measured gain above.
- **Charge pump.** A current of the measured up or down value into vp while up or dn is asserted and hold is not, with R ∥ Cripple and the pump's vref divider as in the cell.
- **Transconductor.** A current into itune of the standing current plus Gm·(vp − vref).
- **DAC.** A current into itune, piecewise linear in the word through words 0, the preset and 1023, with the pedestal in it. It follows the word bridges at once, so it leaves out the cell's switching and gate-line lag.
- **Bias.** An ideal sink of the measured current on each line that a transistor cell draws from. When the DAC runs on transistors the bias cell does too, and its idle pump and Gm lines sink from the supply.
- **Sampler.** A flip-flop that takes div at the reference edge, shifted by the measured threshold, and a second one that retimes the decision on the falling reference edge, as the cell does.

Note that an XSPICE bridge senses an edge at the first analog time point past the crossing, so a digital stand-in can place an edge up to one time step (3 ps at most) late.

## Results

| # | on transistors | lock error (ps) | peak over the last 16 cycles (ps) | error at first locked edge (ps) | decay per cycle | locked | CPU (s) | command and deck |
|---|---|---|---|---|---|---|---|---|
| 1 | none | 26.9 | 2.9 | 166.9 | 0.772 | no (peak error 26.9 ps over the lock window) | 20 | `.venv/bin/python scripts/swaps.py`, deck `build/swaps/tt/behavioural/settle.sp` |
| 2 | PFD | 26.7 | 2.4 | 167.0 | 0.771 | no (peak error 26.7 ps over the lock window) | 103 | `.venv/bin/python scripts/swaps.py`, deck `build/swaps/tt/pfd/settle.sp` |
| 3 | charge pump | 27.5 | 1.5 | 167.0 | 0.775 | no (peak error 27.5 ps over the lock window) | 77 | `.venv/bin/python scripts/swaps.py`, deck `build/swaps/tt/pump/settle.sp` |
| 4 | transconductor | 26.9 | 2.5 | 166.9 | 0.772 | no (peak error 26.9 ps over the lock window) | 29 | `.venv/bin/python scripts/swaps.py`, deck `build/swaps/tt/transconductor/settle.sp` |
| 5 | DAC and bias | 29.2 | 2.6 | 169.0 | 0.780 | no (peak error 29.2 ps over the lock window) | 845 | `.venv/bin/python scripts/swaps.py`, deck `build/swaps/tt/dac/settle.sp` |
| 6 | sampler | 27.4 | 0.6 | 166.8 | 0.775 | no (peak error 27.4 ps over the lock window) | 53 | `.venv/bin/python scripts/swaps.py`, deck `build/swaps/tt/sampler/settle.sp` |
| 7 | all | 30.3 | 2.0 | 169.2 | 0.784 | no (peak error 30.3 ps over the lock window) | 1120 | `.venv/bin/python scripts/swaps.py`, deck `build/swaps/tt/transistors/settle.sp` |

These configurations did not lock: behavioural loop, PFD, charge pump, transconductor, DAC with the bias, sampler, transistor loop. Of the single swaps, the DAC with the bias moved the lock error most from the behavioural loop (26.9 ps to 29.2 ps). The decay per cycle goes from 0.772 in the behavioural loop to 0.784 with every block on transistors, and the DAC with the bias alone slows it most (0.780).

The CPU seconds are those of each settling run. The whole invocation took 53 CPU-minutes, the fits included. Only the typical corner was run.
