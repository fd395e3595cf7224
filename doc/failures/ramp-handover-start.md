# Ramp: hand-over starts that did not hand over

The model bench's ramp must start each hand-over case where the drift carries the word to an end of its range. Two first versions stopped the bench in `signoff sim signoff/hopvine.toml model --corner C` runs of the tree before the case search was rewritten.

- **Drift read from the end temperatures.** The first version took the drift's direction and size from the word at the start and stop temperatures alone. At tt and N = 10 the word in the mid-scale band rises about 105 LSB from 125 to 25 °C and falls back by −40 °C, so the two ends differ by 1 LSB. The cooling case was started in band 11 at word 81, and the ramp made no hand-over (tt run). The fix reads the word's path every 5 °C along the ramp.
- **Path read before scaling.** The second version placed the start from the path of the measured map and then scaled the map to put the target there. At ff the scale (1.041) moved the target to a part of the band where the word moves the other way as the ring cools, and the cooling case at N = 10 made no hand-over (ff run). The fix reads the path again at every scale tried and takes the smallest scale whose path reaches the end by 75% of the ramp and 2 LSB past it.
- **No start exists.** At ss and ff, which map only the two end temperatures, the word moves towards the middle of its band at every word as the ring cools at N = 10, so no start within a scale of 0.86 to 1.16 hands over (ss run: band 7 moves 2 LSB, its neighbours 26 to 31 LSB inwards). That direction now runs from the mid-scale choice, the bench prints the reason and counts it in `ramp_directions_without_handover`, and the case stays on the open-items list.

With band maps at −40, 25 and 125 °C at every corner, the N = 10 word at ss and ff rises towards 25 °C as the ring cools and falls after it, so the cooling ramp there does hand over, at about 57% of the ramp. Every direction at every corner now hands over in the model bench.
