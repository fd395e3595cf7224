# Tuning staircase unsettled with doubled wire loads

With every estimated wire load doubled (`make wires`, tuning bench at tt in the copy), the tuning bench stopped on its own staircase check before any figure. At the carry from code 159 to 160 the DAC current still moved 0.297 LSB between its samples 150 and 20 ps before the next code, against the check's 0.25 LSB. The next worst codes were the same carry pattern at code 416 (0.197 LSB) and code 96 (0.144 LSB). The pieces agreed within 8.6 nA, and the worst nominal DNL was -0.077 LSB, from code 160 to 161. With the committed loads the bench passes the check at tt.

At such a carry binary bits 0 to 4 all steer from itune to the dump and one thermometer unit steers the other way. Each bit's source node (ub0 to ub4) carries 1 to 16 LSB, 0.12 to 2 uA, and moves by the difference between the itune and dump voltages when it is steered. It recovers at that current into its junctions and wire load, so doubling the wire load on those nodes and on the wb and wt gate lines stretches the tail past the check's window. The gm_linearity row, which the committed loads meet at tt, is not measured with doubled loads, and both carry rows stay open.

Proposed mend, not run yet: hold the dump node at the itune voltage with a small transistor amplifier (a pair that compares dump with itune and drives Nkeep's gate) in place of Nkeep's gate on the unit line, so a steered bit's source node does not move. A wider low-bit source device at the same current does not help, because the node's charge grows with it. The tuning bench must then be run at 2× (`.venv/bin/python scripts/wires.py --bench tuning`) and at 1× at tt and ss (`signoff sim signoff/hopvine.toml tuning --corner tt`), which also bears on the unsettled staircase at ss in its own note.
