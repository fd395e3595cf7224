# A warm fast part could not reach 2.4 GHz

At ff and 125 °C the slowest band reached only 2.70 GHz at word 0, while it reached 1.95 GHz at −40 °C. At a fixed code the ring ran 39% faster at the hot end of the ff range and 25% faster from 25 to 125 °C at tt.

Most of that drift came from the ring current rather than the ring. The bleed resistor on itune took a current set by the diode's Vgs, which falls with heat, and the transconductor's standing current came from the PTAT core of the bias block. From −40 to 125 °C at tt the pedestal rose 10%, the standing current 86% and the bleed fell 5%, so the current left for the ring rose 32%.

We took the bleed out and made every fixed part of itune follow the DAC's reference:

- `Rbleed` is gone. The ring diode went from 200 to 256 fins, so a milliampere of itune moves the ring as much as it did when the resistor shunted about 13% of it.
- The pedestal went from 516 to 306 fins, so the ring current at word 0 is about 10% below its old value at tt and the whole range moves down by about as much.
- The transconductor's bias output (`Ngm`) is now mirrored from the PTAT plus CTAT sum, as the DAC's and the pedestal's are, with the same 16 fins.

An operating point of the tuning path at word 0 now gives 0.576, 0.593 and 0.640 mA at −40, 25 and 125 °C at tt (+11% over the range) and 0.736 and 0.820 mA at −40 and 125 °C at ff.
