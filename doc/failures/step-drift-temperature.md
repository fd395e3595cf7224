# The 4 GHz pair's step moves with temperature

A step-table entry in LSB is r/(1 + r)·(A/L + word), for a band ratio r, a fixed current A and an LSB L. It must hold within ±2% between −40 and 125 °C, because an entry calibrated at one end is used at the other. The oscillator bench measures the up entry of the band pair nearest 4 GHz, the word in the faster band that matches word 960 of the slower band, at the corner's temperature and at the other end.

Before the tuning path was changed, a third of the fixed current was the ring's bleed resistor, whose current falls with heat, and the transconductor's standing current came from the PTAT core. Both moved A against L.

We tried the following:

1. Every fixed part of itune from the DAC's reference (bleed removed, the transconductor's bias mirrored from the PTAT plus CTAT sum, as the pedestal and the unit are). A/L, taken from itune at both ends of the DAC in the band-5 windows, moves from 4.806 to 4.785 (−0.4%) between 25 and 125 °C at tt. The up step of pair 5/6 moved from 443.6 to 452.9 LSB (+2.10%) in the first run of the bench and from 444.6 to 451.9 LSB (+1.64%) in the run with the final start-up, so the figure repeats to about ±1 LSB. At ff the pair 8/9 step moved from 313.6 LSB at −40 °C to 336.3 LSB at 125 °C (+7.2%). At ss the pair 4/5 step held within 0.34% (537.3 LSB at 125 °C, 535.5 LSB at −40 °C).

The rest of the drift comes from the band pair itself. At a fixed code the ring runs about 14% faster at 125 °C at tt and 22% faster at 125 than at −40 °C at ff, so the pair that holds 4 GHz at 25 °C runs at 4.2 to 4.9 GHz there, where the ring's frequency rises less steeply with current and more LSB are needed to cross one band. Holding the ring's frequency at a fixed code (a reference current that falls slightly with heat) would attack that cause, and would be the next attempt.

In the clean-clone CI run the bench's final revision gave 442.2 to 454.7 LSB (+2.82%) for pair 5/6 at tt, so the figure at tt lies on either side of the 2% limit from run to run. The model bench reads A/L differently, as the word at which a band's frequency would fall to zero in its band map. Read that way, A/L rises about 15% from −40 to 125 °C at tt, which agrees with the ring's own speed-up and not with the −0.4% of the current ratio. The ring's speed-up at a fixed current is therefore the part left to mend.
