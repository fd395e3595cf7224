# Swap study stopped at a divided edge with an unloaded stand-in

The first decks of the swap study gave the behavioural stand-ins no input load. Two short trial runs at tt stopped with "Timestep too small" and a step of 4e-24 s, which is the NaN that BSIM-CMG returns. With the transconductor on transistors it stopped at 3.18 ns, on the falling divided edge, and with the PFD on transistors at 5.19 ns, on the first locked edges. Up to the stop the step stayed at its 3 ps limit, and the last step took the div driver's output from 0.71 V to 0.34 V.

We cut the transconductor deck down to find the part that mattered. It ran past 3.5 ns without the PFD stand-in (up and dn held low), with the cell PFD and sampler in place of both stand-ins, and with a bare XSPICE bridge reading div. With the PFD stand-in alone it stopped at the same time. With the PFD stand-in and 0.5 fF on ref and div it ran. We did not find which device returned NaN.

A stand-in now loads every net that it reads with the input capacitance of the cell that it replaces (0.16 to 0.49 fF, from an AC run of the cells at 1 GHz), as the cell would. Every configuration then ran its first 8 cycles at the loop bench's own settings (Gear, 3 ps).
