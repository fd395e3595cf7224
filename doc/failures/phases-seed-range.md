# Seeded parts miss the ring's range

The range_seeds row counts the phases bench's 30 seeds (15 mV, the tuning path seeded as well) whose fastest setting (band 0, word 1023) runs under 4.2 GHz or whose slowest setting (band 31, word 0) runs over 2.4 GHz at the corner's temperature. Such a part cannot lock at every N and temperature, and the row allows none. The bench runs each seed's fastest and slowest setting, and one run without offsets beside them.

| corner | without offsets, fastest and slowest | seeds that miss | slowest fastest setting | fastest slowest setting | run |
|---|---|---|---|---|---|
| tt | 5.129 and 1.285 GHz | 1 (seed 9, 3.894 GHz) | 3.894 GHz (seed 9) | 1.904 GHz (seed 4) | sim tt, one range run a seed with the divider |
| ss | 4.398 and 0.952 GHz | 8 | 3.600 GHz (seed 9) | 1.269 GHz (seed 4) | sim ss |
| ff, seeds 1 to 13 and 15 to 17 | 6.172 and 1.870 GHz | 3 (seeds 4, 11, 12) | 4.404 GHz (seed 9) | 3.033 GHz (seed 4) | sim ff, stopped at seed 14 (failure note on the range run's NaN at ff) |

At ss the seeds that miss are all slow at the fastest setting:

| seed | fastest | slowest | itune at word 1023 |
|---|---|---|---|
| 3 | 3.819 GHz | 0.787 GHz | 479 µA |
| 5 | 4.029 GHz | 0.833 GHz | 459 µA |
| 8 | 4.127 GHz | 0.880 GHz | |
| 9 | 3.600 GHz | 0.731 GHz | 440 µA |
| 19 | 4.116 GHz | 0.870 GHz | |
| 22 | 4.097 GHz | 0.890 GHz | |
| 25 | 4.141 GHz | 0.883 GHz | |
| 30 | 3.995 GHz | 0.831 GHz | 527 µA |

At ff the parts that miss are fast at the slowest setting (seed 4 at 3.033 GHz, seed 12 at 2.763 GHz and seed 11 at 2.674 GHz), and seed 15 came within 1% of the limit at 2.382 GHz.

## Cause

The tuning path sets the spread. Without offsets itune is 551 µA at word 1023 at ss, and the seeded tuning paths give 440 to 809 µA. Seed 9's ring alone, with the tuning path free of offsets, runs only 3% under the deck without offsets at the nominal setting (3.880 against 4.005 GHz at band 0 and word 235), while its seeded tuning path leaves it 20% short of itune at word 1023. The integral DAC's units and pedestal are single devices in weak inversion, which the open DAC carry rows and the DAC mismatch case already show. At ss the deck without offsets runs only 4.7% above 4.2 GHz at its fastest setting, so a few percent less itune takes a part out of range. At ff the slowest setting without offsets runs 22% under 2.4 GHz, and seed 4's tuning path gives 1,553 µA at word 0 against 811 µA without offsets.

## Fix

None here. The DAC and pedestal built from instances enough for their mismatch, and range enough for 3σ of it, are the repair, and they change the deck without offsets. The row stays open until they are built.

## Attempt: the reference chain from instances, not in the tree

With the bias core, CTAT branch and outputs split into instances (failure note on the bias core under mismatch), the DAC's pedestal pair as 6 instances, its unit reference as 8 and the transconductor's standing-current path as 4 each (branch chain26, commit 12573a9, not merged), `signoff sim signoff/hopvine.toml phases --corner ss` (schematic) gave range_seeds 5 against 8: seeds 23, 28, 3, 9 and 7 at 3.953 to 4.189 GHz at the fastest setting, with itune at word 1023 over the seeds at 485 to 682 uA against 440 to 809 uA. The deck without offsets kept 4.397 and 0.952 GHz. phase_spacing stayed at 11.25 ps and the bench took 1,592 CPU-s. Seed 23 reached only 3.953 GHz with 485 uA, where seed 2 ran 4.616 GHz on 530 uA, so the ring's own spread now counts as much as the tuning path's, and at ss the deck without offsets has only 4.7% above 4.2 GHz. tt and ff were not run. The chain is not in the tree: the row is still missed at ss and the other benches were not run on it. The range at ss needs more room above 4.2 GHz as well, which the ring's common-mode sense gave (failure note on ring offsets).
