# bias: Vgs/R branch barely CTAT

The first cut biased the Vgs/R transistor (Na, one fin, lvt, l = 42n) from the PTAT core at 1.25 uA a fin. Its Vgs fell only from 296 mV to 279 mV between −40 and 125 °C, so the summed ibias_dac went from 9.6 to 13.1 uA (±15.5%), just outside the ±15% limit.

The ASAP7 threshold moves by only about −0.27 mV/K at that density, and the rising PTAT bias current pulls Vgs back up by n·kT/q·ln(1.8), which cancels most of it.

We moved Na to four fins (0.3 uA a fin, deep weak inversion), where Vgs falls from 257 mV to 213 mV over the range, set Rctat to 49k and weighted the sum about one part PTAT to three parts CTAT. A DC temperature sweep at tt now gives ibias_dac from 9.99 uA at −40 °C to 10.71 uA at 125 °C.
