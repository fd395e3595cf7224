# Pump bench: no operating point at ff and -40 C

With the boost leg and the junction areas in place, the pump bench found no operating point at ff. Gmin stepping, source stepping and the transient operating point all failed, with NaN on every node but the sources, and ngspice named `ref_i`, the first clock inverter. The deck as it stood (trapezoidal rule, `itl1=1000`) failed in the same way as the deck on the loop bench's solver setting, so the solver change was not the cause.

We put 1 kOhm between each PWL source and its first inverter, as every other bench drives its logic inputs, and the failure moved to `ref_s`, the resistor's far end. The NaN therefore does not start in the drivers, and the operating point is singular somewhere in the PFD or pump, as on the loop decks' TSPC nodes.

The deck now sets `rshunt=1e10`, 10 GOhm from every node to ground as the loop bench does, and keeps the resistors. The ff run then starts, and tt and ss were run again on the same deck. The mismatch at tt stayed at 2.84%, and the hold leak rose from 0.016 to 0.19 nA, which we take to be the shunts' current on the forced vp. It is still three orders below the row's 119 nA.
