# DAC carries fail over seeds

The tuning bench steps the DAC through code 0, both codes of each of the 31 carries of the thermometer segment and code 1023, once for each of 30 seeds with a threshold sigma of 15 mV on every transistor of the bias, DAC and transconductor. At tt the carry DNL is 128.1 LSB as |mean| + 3 sigma of each seed's worst (row limit 0.5 LSB), the worst seed shows 89.3 LSB, and 505 of the 930 carries fall. The same bench without mismatch gives a worst DNL of 0.049 LSB over every code.

## Cause

A threshold offset moves a device's current by about gm/ID times the offset, and the seeds give every instance its own offset whatever its fin count. The unit sources run at about 0.225 V of gate drive (gm/ID near 20), so each instance spreads by about 30%. Each thermometer unit of 32 LSB is one instance (about 10 LSB sigma), and each binary bit is one instance too, so a carry that swaps one unit for the five binary bits spreads by about 11 LSB sigma. The pedestal is one copy of one reference device and spreads even more (87 to 1269 uA against 536 uA, 62% sigma), and the single unit reference sets each seed's LSB between 0.013 and 0.238 uA.

| seed | pedestal (uA) | LSB (uA) | worst carry DNL (LSB) | falling carries |
|---|---|---|---|---|
| 11 | 149.6 | 0.037 | +89.3 | 29 |
| 22 | 958.0 | 0.031 | −48.9 | 27 |
| 12 | 1268.7 | 0.238 | +36.1 | 10 |
| 19 | 98.0 | 0.121 | +43.1 | 7 |

## What the row needs

For |mean| + 3 sigma of the worst of 31 carries to stay under 0.5 LSB, one carry must spread by no more than about 0.13 LSB sigma. With every LSB built from m instances (stacked in series or split in parallel, which average alike) in strong inversion at a gm/ID near 5, a carry spreads by about 0.6/√m LSB, so m must be about 20, or some 20,000 source devices for 1023 LSB. At today's bias m would be about 300. The DAC has 453 devices now, and the whole core about 1,100, so a DAC of that size would multiply the cost of the oscillator, loop and model benches that hold it.

The DAC was not resized, and the two carry rows stay open. A trim of the segment carries, measured by the logic as it measures the band steps, is the other route, and it has not been designed.
