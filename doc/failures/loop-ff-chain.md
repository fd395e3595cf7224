# Loop bench at ff over its time budget

CI runs every bench and corner side by side on 8 cores within 120 minutes, and the loop bench has a time-out of 110 minutes, so its longest chain at ff should stay under about 75 minutes with three workers.

The first complete pass of the bench through its fit at ff, with the step limits by corner in place (2 ps, and 1 ps for the divider deck), took 11 minutes for the band choice, divider, pump and fit, and 11 minutes more for its 8.1 ns probe. At the probe's rate the two 57 ns transistor runs would have taken about 75 minutes each, so that run was stopped.

Cause: ngspice cut trtol to 1 in every deck that carries the integrator (loop-xspice-trtol.md), and at −40 °C every step is nearer the 2 ps limit.

Fix: the probe and the transistor runs keep trtol at 7, the probe stops 2.1 ns after TRANSISTOR_START, and the transistor runs stop 0.15 ns after their closing edge. The second run at ff, on the tree before the repaired tuning path, then took these wall times with three workers on a shared machine:

| step | wall time |
|---|---|
| band choice, divider and pump | 2.9 min |
| fit at band 10 (three points side by side) | 4.8 min |
| probe, 6.1 ns | 4.0 min |
| two transistor runs side by side, 55.4 ns | about 31 to 34 min |
| settling run, beside the probe and transistor runs | 18.8 min |
| hold case, after the settling run | stopped after 45.7 min, not finished |

The transistor chain is about 45 minutes. The behavioural chain is over 72 minutes because of the hold case (loop-hold-cost.md), so the bench is not yet within its budget at ff.
