# A warm fast part could not reach 2.4 GHz

At ff and 125 °C the slowest band reached only 2.70 GHz at word 0, while it reached 1.95 GHz at −40 °C. At a fixed code the ring ran 39% faster at the hot end of the ff range and 25% faster from 25 to 125 °C at tt.

Most of that drift came from the ring current rather than the ring. The bleed resistor on itune took a current set by the diode's Vgs, which falls with heat, and the transconductor's standing current came from the PTAT core of the bias block. From −40 to 125 °C at tt the pedestal rose 10%, the standing current 86% and the bleed fell 5%, so the current left for the ring rose 32%.

We took the bleed out and made every fixed part of itune follow the DAC's reference:

- `Rbleed` is gone. The ring diode went from 200 to 256 fins, so a milliampere of itune moves the ring as much as it did when the resistor shunted about 13% of it.
- The pedestal went from 516 to 306 fins, so the ring current at word 0 is about 10% below its old value at tt and the whole range moves down by about as much.
- The transconductor's bias output (`Ngm`) is now mirrored from the PTAT plus CTAT sum, as the DAC's and the pedestal's are, with the same 16 fins.

An operating point of the tuning path at word 0 now gives 0.576, 0.593 and 0.640 mA at −40, 25 and 125 °C at tt (+11% over the range) and 0.736 and 0.820 mA at −40 and 125 °C at ff.

The oscillator bench, now on the transistor tuning path (`signoff sim signoff/hopvine.toml oscillator --corner tt`), gives 1.342 to 6.143 GHz at 25 °C with an overlap of 0.431, and 1.566 to 6.700 GHz at 125 °C with an overlap of 0.495 over the bands it sweeps there. The slowest band at a fixed code now speeds up by 17% from 25 to 125 °C at tt, against 25% before. The end runs of the bench gave 1.826 GHz at ff and −40 °C and 2.281 GHz at ff and 125 °C (0.879 and 1.101 GHz at ss and −40 and 125 °C), so a warm fast part reaches 2.4 GHz with about 5% to spare. The ring gain at the band nearest 4 GHz is 4.96 GHz/mA of itune at tt (band 5), against 5.14 GHz/mA (band 6) before.
