# Phase margin under 50° at ss, 0.665 V and −40 °C

The model bench judged the loop at tt (25 °C), ss (125 °C) and ff (−40 °C) only. The specification's ranges also allow slow transistors at 0.665 V and −40 °C, and there the margin fell under the row. The model bench now judges the loop again at the corner's other two temperatures of −40, 25 and 125 °C, on Icp, Gm, the DAC LSB and the ring gain measured there, over N = 10 to 16 and σ/2 to 2σ with the corner's σ (rows `phase_margin_ends`, `bandwidth_low_ends` and `bandwidth_high_ends`). On the tree before the fix, `signoff sim signoff/hopvine.toml model` gave:

| corner | other temperatures | smallest margin, worst case | bandwidth over the same |
|---|---|---|---|
| ss | −40, 25 °C | 45.89° at −40 °C, N = 16, σ/2 (2.66 ps estimated), crossover 6.09 MHz | 5.23 to 7.74 MHz |
| tt | −40, 125 °C | 50.52° at −40 °C | 5.84 to 10.34 MHz |
| ff | 25, 125 °C | 65.17° at 25 °C | 7.80 to 10.27 MHz |

At ss and −40 °C the bench measured Icp 26.45 µA (46.7 at 125 °C), Gm 0.441 mS, a DAC LSB of 0.108 µA (0.094 at 125 °C) and a ring gain of 5.36 GHz/mA at 4 GHz.

## Cause

The pump's reference is the bias core's PTAT current, which at ss falls by 43% from 125 to −40 °C, while the DAC's reference (CTAT less PTAT) rises. Gm and the filter resistor are set by resistors, so the proportional gain follows Icp alone. The zero factor fc/fz goes as Icp², so at −40 °C and σ/2 it fell to 1.8, with the ripple pole 3.4 times above crossover (R and Cripple 20% high).

## Attempt 1: the pump's reference mixed from the core and the DAC's reference

Ncp (8 fins on the core's diode) was split into a fins on the core's diode and b fins on the DAC reference's diode, so that Icp moves little with temperature. An `op` study of the bias block into diode loads gave Icp at ss of 33.1 µA at −40 °C and 40.3 µA at 125 °C for a = b = 4, and 36.5 and 36.7 µA for a = 2, b = 6. Every reference here scales as 1/R, so Icp at ff and −40 °C rose with it, to 52 and 56 µA against 43. The detector bench at ff (`signoff sim … detector --corner ff`) then gave vref_shift 494.4 mV (a = b = 4) and 488.4 mV (a = 2, b = 6) against 404.6 mV. That listed miss grew by 21 to 22%, so the attempt is left out. With a = 3, b = 5 the detector deck without offsets found no operating point at ff. The model's ramp at ss was checked on the bench's own measured set with Icp scaled by 0.86 and 0.78: the peak error rose from 30.7 to 33.1 and 34.5 ps, so a pump that runs lower at 125 °C would still hold the ramp row.

## Attempt 2: a small PTAT share moved to the DAC's reference, and a smaller Cripple

a = 7, b = 1 (Icp at ff and −40 °C 5% higher) with Cripple at 0.54 pF gave 50.80° at ss and −40 °C (`signoff sim … model --corner ss`, ramp 27.8 ps, margin at 125 °C 60.1°). The detector at ff gave vref_shift 446.4 mV. A control deck with the same instance list and the new device held off, so that every seed drew the same offsets, gave 403.1 mV. The change raised that listed miss by 10.7%, so it is left out as well. Its smallest pump gain over the seeds rose from 0.6 to 5.6 µA: seeds whose bias core collapses had held vref near its level without offsets, and the DAC's reference now gives them current.

## Attempt 3: the ripple pole moved up

Cripple alone changes no DC level, so vref, the pump's mismatch and every operating point stay where they were. The margin at −40 °C rises as the ripple pole moves away from crossover, while the zero stays where Icp puts it. With Cripple at 0.40 pF (0.48 pF at ss) the model bench gave 50.12° at ss and −40 °C, because σ fell from 2.66 to 2.48 ps, which raises the sampler's gain. Cripple went to 0.33 pF, which puts the ripple pole 9.1 times above crossover at tt and 5.3 times at ss.

| figure, `signoff sim signoff/hopvine.toml model` | tt | ss |
|---|---|---|
| smallest margin at the other temperatures (where) | 54.48° (−40 °C) | 50.82° (−40 °C) |
| bandwidth at the other temperatures | 5.85 to 10.53 MHz | 5.25 to 7.76 MHz |
| smallest margin at the corner's own temperature | 63.33° (57.4° before) | 66.29° (54.03° before) |
| bandwidth at the corner's own temperature | 7.42 to 7.88 MHz | 8.94 to 10.35 MHz |
| σ, jitter (estimates) | 2.34, 2.33 ps | 2.45, 2.44 ps |
| ramp peak error, fresh-entry kick | 30.97, 4.12 ps | 24.60, 5.97 ps |
| boosted loop, largest crossover and smallest margin | 22.5 MHz, 65.1° | 28.4 MHz, 53.8° |

The clean-clone CI run of commit 22466c4 gave the same figures at tt and ss, and 68.96° with 7.85 to 10.35 MHz at ff's other temperatures. Every loop row was met at every corner there, with lock errors of 11.33, 10.49 and 16.07 ps against 11.64, 13.50 and 17.65 ps before. The fresh-entry kick grew (2.8 to 4.1 ps at tt, 4.7 to 6.0 ps at ss), since a smaller Cripple lets the proportional path's step through faster, and stays inside its 10 ps.
