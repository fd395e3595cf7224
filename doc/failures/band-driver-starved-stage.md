# Band line driver: a stage starved from the ring current does not follow the DAC

The first band line driver was a current-starved inverter into a line inverter. Its head and foot carried 5 µA, copied from the ring's own diode through a mirror on itune, so that its delay would follow the settling of itune through that diode. Sized for about 100 ps at tt, it gave these first moments, from the band switch and word step of the model bench's `kicks_and_steps` run alone (the kicks left out), at the band nearest 4 GHz and word 512:

| corner | band switch | DAC step | DAC minus band | line delay |
|---|---|---|---|---|
| tt | 138 ps | 150 ps | +12 ps | 102 ps |
| ss | 133 ps | 169 ps | +36 ps | 105 ps |
| ff | 130 ps | 107 ps | −23 ps | 96 ps |
| tt, −40 °C | 127 ps | 121 ps | −7 ps | 104 ps |
| tt, 125 °C | 130 ps | 163 ps | +33 ps | |

The line delay stayed within ±5% over the corners, because the loop holds the ring near 4 GHz and its current hardly moves, while the DAC's step moved from 107 to 169 ps. The DAC's first moment is set by its input buffers, decode and unit switches and by itune settling through the diode (C/gm), and both slow with heat and low supply much as a logic gate does. ss sat 4 ps inside the 40 ps of the architecture, and tt at 125 °C 7 ps inside it.

A plain inverter (1 fin at l = 21n into 10 fF, alone in a small deck) is 1.41 times slower at ss and 0.70 times as fast at ff as at tt, against 1.12 and 0.71 for the DAC's step. We replaced the starved stage by a weak inverter (1 fin at l = 42n) into the gate of a 56-fin line inverter. It gave +9, +7 and −2 ps at tt, ss and ff, and +4 ps at tt and −40 °C. At tt and 125 °C it gave −38 ps, but in that run the DAC's first moment was 130 ps against 163 ps in the run of the starved driver, so the figure at 125 °C is uncertain by about as much as the match itself (see the model bench's step moments in the loop model notes).
