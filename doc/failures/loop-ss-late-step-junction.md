# Loop at ss: the late-step transistor run stops on the junction-loaded circuits

In the clean-clone CI run of the tree with junction areas on every transistor, the loop bench at ss got through its fit, divider deck, pump run, settling run (lock 13.90 ps, pull 1 LSB), probe and the early-step transistor run. The late-step run (+20 ps) stopped with "Timestep too small" at 33.65 ns, 3.75e-24 s, on vp1's branch, under Gear at the 3 ps step limit. So the bench exited with an error and gave the sign-off no ss figure. The same run had gone through whole at ss on the bare circuits (count 0, sign 1, agreement 21.4%).

This is the same NaN stop of BSIM-CMG that the loop at tt showed on the bare circuits, and it has now moved corner. The branch that ngspice names is only the first bad entry in its order, so it does not locate the fault. The fix to try first is chgtol of 1e-16 C or less on the whole transistor decks, with the cost and the frequency error against a tighter run recorded. It was not tried in this run. The loop rows that hold at every corner stay on the open-items list with this reason.

Outcome: chgtol was tried with the other repairs and recorded in the failure note on the solver tolerances. It triples the CPU, so the bench keeps the default. With every level input and bridge output through 1 kOhm and KLU, the same ss deck ran through past 33.65 ns to 36 ns in a development run, and the bench's own ss run then went through both ten-cycle transistor runs at the 3 ps limit.
