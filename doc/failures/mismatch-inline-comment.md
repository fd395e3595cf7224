# Seeded offsets were lost on transistor lines with a reason comment

The seed benches put a threshold offset on every transistor line by appending `delvtrand=` to it (`hopvine.spice.with_mismatch`). A line that carries its size's reason after ` $ ` got the offset after the comment, and ngspice reads everything after ` $ ` as part of the comment. Those devices therefore ran without any offset. An op run of one 4-fin nmos with `delvtrand=0.1` after its comment gave the same drain current as the device without offset (43.5 µA), against 85.7 µA with the offset ahead of the comment.

In each cell the first line of a group carries the comment, so 95 of the transistor lines in circuits/ were affected. In the ring these were the mirror diode, the leg and the pmos diode, and the first foot, head, inverter and latch device of stage 0. In each phase buffer they were the nmos of the first, second and fourth stage. The phases bench showed it when the mirror devices alone were given their offsets and the seeds ran at exactly the nominal frequency and spacing (4.0035 GHz, 0.23 ps) for six seeds. Earlier, the first recorded attempt on the ring had moved seed 2 to 1.97 GHz with the same group, from a study run that did not go through this function.

The offset is now written ahead of the comment, and each line draws its offset in the same order as before, so the other devices of a seed keep theirs. tests/test_spice.py checks the placement. The detector, tuning and phases benches all use this function, so their seeded figures from before this fix left out the commented devices and must be run again. The detector bench at tt gave 2.464 ps after the fix, against 2.46 ps in the CI run before (`signoff sim signoff/hopvine.toml detector --corner tt`). For the phases bench this is part of the third attempt in the failure note on ring offsets and the phase-spacing limit.
