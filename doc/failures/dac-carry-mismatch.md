# DAC carries fail over seeds

The tuning bench steps the DAC through code 0, both codes of each of the 31 carries of the thermometer segment and code 1023, once for each of 30 seeds with a threshold sigma of 15 mV on every transistor of the bias, DAC and transconductor. At tt the carry DNL was 128.1 LSB as |mean| + 3 sigma of each seed's worst (row limit 0.5 LSB), the worst seed showed 89.3 LSB, and 505 of the 930 carries fell. The same bench without mismatch gives a worst DNL of 0.049 LSB over every code.

## Cause

A threshold offset moves a device's current by about gm/ID times the offset, and the seeds give every instance its own offset whatever its fin count. The unit sources run at about 0.23 V of gate drive (gm/ID near 28), so each instance spreads by about 40%. Each thermometer unit of 32 LSB is one instance (about 10 LSB sigma), and each binary bit is one instance too, so a carry that swaps one unit for the five binary bits spreads by about 11 LSB sigma. The pedestal was one copy of one reference device and spread even more (87 to 1269 µA against 536 µA, 62% sigma), and the single unit reference set each seed's LSB between 0.013 and 0.238 µA.

| seed | pedestal (µA) | LSB (µA) | worst carry DNL (LSB) | falling carries |
|---|---|---|---|---|
| 11 | 149.6 | 0.037 | +89.3 | 29 |
| 22 | 958.0 | 0.031 | −48.9 | 27 |
| 12 | 1268.7 | 0.238 | +36.1 | 10 |
| 19 | 98.0 | 0.121 | +43.1 | 7 |

## References from instances, not kept

The pedestal's reference was built from six 1-fin instances, the pedestal from 51 instances of six fins and the unit reference from 44 instances of two fins, at the sizes and bias of the single devices. Decks without offsets merge them back, so the DAC's transfer and the cost of those decks stay as they are. The thermometer units and binary bits stayed single devices.

| corner | carry DNL, \|mean\| + 3σ | worst seed | falling carries | LSB σ | pedestal σ | Gm linearity | CPU | run |
|---|---|---|---|---|---|---|---|---|
| tt | 125.4 LSB | 60.3 LSB (seed 11) | 528 of 930 | 75% | 73% | 1.08% | 1,275 s | `signoff sim signoff/hopvine.toml tuning --corner tt` with the split references |
| ss | 94.6 LSB | 43.4 LSB (seed 11) | 512 of 930 | 59% | 61% | 2.33% | 1,824 s | `signoff sim signoff/hopvine.toml tuning --corner ss` with the split references |
| ff | stopped | | | | | | | `signoff sim signoff/hopvine.toml tuning --corner ff` with the split references |

The figures come from the schematic. Without offsets the tt run gave the pedestal at 535.7 µA, the LSB at 0.1221 µA and a worst DNL of 0.049 LSB, as before. The seeds draw their offsets in the order of the netlist's device lines, and the DAC comes first, so the new instances gave the transconductor and the bias block other offsets at the same seed. The pedestal and LSB spreads were then set by the bias block's own currents (pedestal 22 to 1,940 µA over the seeds at tt, with the bias core near collapse at seeds 2 and 9), so the split references did not show in them (failure note on the bias core under mismatch). At ff the new draw of seed 27 found no operating point at −40 °C ("Transient op failed, timestep too small", as in the failure note on the DAC's cold operating point), which stopped the bench before the Gm linearity that the row had met at ff. The references went back to single devices, and the bench's figures are those of the runs listed in the open items.

## Split units, not kept

A DAC whose carries cannot fall was built and run, and taken back. Each of 32 thermometer units was split into groups of 16, 8, 4, 2 and 1 LSB and a dummy LSB at the old units' gate voltage and fin density. At word 32k + b, units below k went to itune whole and units above k to dump, while unit k reached itune through five bit buses that the low bits steered, with its dummy dumped. A carry then adds exactly unit k − 1's dummy. Operating points of the tuning bench's circuit at fixed words gave the transfer of the old deck within 0.01% at words 0, 512 and 1023 at tt, ss and ff, and a carry DNL of +0.057 LSB at every carry without offsets.

It failed on settling and on cost:

- Each bit bus holds the drains of all 32 units, and a 1-LSB bus moves with 0.12 µA. With the old dump (48 fins, 15 µA kept) the dump fell 90 mV under itune near full scale, and a transient of codes 990 to 993 at 0.5 ns a code read the 991 to 992 carry at 0.33 LSB (1.05 LSB at 4 ns a code). Nkeep raised to 123 µA brought that carry to 1.05 LSB, and with a 64-fin dump diode as well the dump stayed within about 20 mV of itune at every code. Switches of slvt devices did not help.
- In `signoff sim signoff/hopvine.toml tuning --corner tt` of that deck, stopped after ten seeds, the staircase without offsets still moved 0.305 LSB in its last 130 ps (code 224, over the 0.25 LSB check), and its carry DNL drifted from +0.36 to −0.07 LSB with the code. The seeds' worst carries ran from −1.45 to +1.24 LSB, and 18 of 310 carries fell, every one on a code that still moved 0.5 to 1.6 LSB. Each of those runs would have been repeated at 1 ns a code. Without seed 1, those ten seeds give |mean| + 3σ of 3.4 LSB.
- Seed 1 of that run had a pedestal of 22 µA and an LSB of 2.9 nA, because its bias core collapsed. Its carry DNL was +67.9 LSB and its codes moved by 85 LSB, so the seed check would have stopped the bench there whatever the DAC.
- The DAC had 1,394 transistors against 453, and about 1,230 after the merge of parallel instances, because every unit's group switches, bus switches and partial-unit gate sit on their own nodes. Each staircase piece without offsets took about 100 CPU-s and each seed about 80 CPU-s, which puts the bench near 60 CPU-minutes at tt before any rerun, and the oscillator, phases, loop and model decks would carry the same 780 extra devices.

Even settled, the design would have missed the carry DNL row. The carry step is one dummy, and four instances at gm/ID 28 spread by about 21%. For |mean| + 3σ of the worst of 31 carries to stay under 0.5 LSB, one carry may spread by about 0.06 LSB sigma (a draw of 30 seeds of 31 normal carries gives 0.45 LSB at 0.06 and 0.52 LSB at 0.07). At 40% an instance that is about 45 instances a dummy, or some 1,400 devices in a seeded deck. A dummy in strong inversion needs its own gate line and a reference that holds it at one LSB of the units at every corner.

## What the rows need

- A bias core that keeps its current over the seeds (the open bias-core case), because a collapsed seed alone fails the carry row and the seed check.
- A segmented DAC whose bit buses settle within 0.5 ns a code, for example buses split by row so that a bus holds eight units, and a dump held at itune's voltage.
- Dummies from about 45 instances each at today's gate voltage, or in strong inversion on their own line, and a tuning bench whose seeded runs can carry them within its CPU.
- Offsets drawn per device name rather than in line order, so that a cell that gains instances leaves the other cells' draws alone, and an operating point at −40 °C that every draw reaches.
