# Tuning rows at ff, 125 C and 0.665 V

At the fast_hot_low_supply crossing (ff, 0.665 V, 125 C, passives -20%) the tuning bench ran through and missed three rows (`signoff sim studies/crossings.toml tuning --corner fast_hot_low_supply`, schematic, 27 CPU-minutes):

| Row | Figure | Limit |
|---|---|---|
| gm_linearity | 3.52% | at most 2% |
| dac_carry_dnl | 98.5 LSB | at most 0.5 LSB |
| dac_carry_monotonic | 491 carries | at most 0 |

Without offsets the DAC is sound there (DNL 0.058 LSB, INL 0.456 LSB, monotonic, settling 0.074 ns).

## DAC carries

The carry rows are open at the sign-off corners too (128 LSB at tt, 161 LSB at ff), and the cause is the one in the failure note "DAC carries fail over seeds". Every 32-LSB unit and binary bit is one device in weak inversion, where 15 mV of threshold offset moves its current by tens of percent. Read from the run's own seed files, the pedestal spans 132 to 1,267 uA over the 30 seeds (577 uA without offsets) and the LSB 26 to 239 nA (133 nA). The mend is the one that note proposes, sizing the unit and pedestal sources for mismatch.

## Transconductor linearity

The Gm sweep gave 3.52% against 1.08% at tt and 0.66% at ff, with 0.658 mS, a quiescent current of 70.2 uA and 205 mV of headroom on the Gm output. This is new at this crossing. We did not isolate the device in the time given. The first step is a DC sweep of the transconductor over vp - vref = -60 to +60 mV at this crossing, which shows which device of the input pair or output copy leaves saturation at the ends. The failure note "Transconductor compresses at positive vp" covers a like case from the first design.

Both are changes to the circuits, so the case stays open.
