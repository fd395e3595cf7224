# Loop bench at ff after the N = 10 runs: settling run without an operating point

The whole transistor runs were first made to start in lock at any N, with a second set at N = 10 at tt, and the fit's ph0 was made to drive the transistor divider and div8 at the fit's N. The bench was run at tt only (every row met, N = 10 count 0, sign 1, agreement 3.02%) before it went into the clean-clone CI run of commit d3292c6.

In that run the loop bench at ff stopped in its settling run with "Transient op failed, timestep too small", preset at word 400, so every loop row at ff gave no value. The power bench, written against the bench before the change, also stopped because it read the divider program from a constant that the change had replaced.

## Cause

A `signoff sim signoff/hopvine.toml loop --corner ff` run of the change, brought back unaltered, stopped the same way: band 7, fitted word 395.41, preset 400. Its settling deck failed dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point in 23 CPU-s, with NaN on every node. We then built settling decks with the bench's own code from three fit points and ran them for 0.2 ns only.

The fit had hardly moved. We ran the three ff fit points again with the fit core of the bench before the change (ph0 loaded by the clock gates alone):

| word | ring, divider on ph0 | ring, clock gates on ph0 | itune |
|---|---|---|---|
| 0 | 3.76088 GHz | 3.76077 GHz | within 2.3 µV |
| 512 | 4.06986 GHz | 4.07008 GHz | within 0.2 µV |
| 1023 | 4.37255 GHz | 4.37281 GHz | within 1.0 µV |

Both fits give a preset of 400. The deck from the old points converged in 5.9 CPU-s and the deck from the new points failed. Direct Newton fails on every settling deck at ff, so the operating point is found only through dynamic gmin stepping, and that ends at a NaN iterate of BSIM-CMG from a few fits. With the new points' itune levels scaled by 1 ± k·2·10⁻⁵ (k from 1 to 3), and in 16 seeded draws of 3·10⁻⁵ on every level, current and frequency, each of the 22 decks converged. Only the CI run's own fit failed. The divider's load on the fit ring is therefore not the cause, and the same stop could have come from the bench before the change.

These starts did not help on the failing deck:

- `.options noopiter`, which goes straight to gmin stepping
- the behavioural diode held at zero current below the level where its linear extension reaches zero, in place of the extension that sources current there

## Fix

The DAC sees word 0 during the operating point, so the settling and hold decks seed itune by `.nodeset` at the fitted level of word 0, which is where the operating point lies. The seed only starts the Newton iterations, and the solution is still the deck's own operating point. The failing deck converged with the seed, and so did every one of the 22 perturbed decks. A deck whose seeded start still fails runs once more without the seed, and the log names that fallback.

The power bench now takes the divider program at N = 16 from the loop bench's program of N.

In `signoff sim signoff/hopvine.toml loop --corner ff` of this tree, the settling deck started from the seed through dynamic gmin stepping, and every loop row at ff was met on the schematic:

| figure | ff |
|---|---|
| band, lock word, preset | 7, 395.89, 400 |
| lock error over the last 40 cycles | 15.41 ps |
| integral word moved towards the lock word | 1 LSB |
| count error, correction sign | 0, 1 |
| step agreement against the model | 1.34% |
| reference spur | −55.3 dBc |
| CPU, whole bench (settling run) | 58.8 min (9.8 min) |

The run shared the machine with other runs at a load of about 10 on 8 cores. Its two transistor runs took 18.3 and 17.5 CPU-minutes, against 11.2 each in the last clean-clone run.

On the tree with the ring's parallel instances merged in every deck without offsets, and with the transistor runs stopped once their count window closes, `signoff sim signoff/hopvine.toml loop --corner ff` started the settling deck from the seed through dynamic gmin stepping again, with no fallback, and met every loop row that is judged at ff on the schematic:

| figure | ff |
|---|---|
| band, lock word, preset | 7, 395.62, 400 |
| lock error over the last 40 cycles | 15.979 ps |
| integral word moved towards the lock word | 1 LSB |
| count error, correction sign | 0, 1 |
| step agreement against the model | 1.10% |
| reference spur | −55.65 dBc |
| CPU, whole bench (settling run, two transistor runs) | 29.8 min (5.2, 9.6 and 9.7 min) |

That run had two workers and shared the machine with other benches' sim runs at a load of about 6.
