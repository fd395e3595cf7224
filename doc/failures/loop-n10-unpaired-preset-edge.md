# Loop bench at N = 10: the transistor runs started a cycle out of step

The second `signoff sim` of the loop bench at tt went through every branch at N = 16 again (lock 13.60 ps, count 0, sign 1, agreement 3.11%, hold rows met) and through the fit and probe at N = 10 (band 12, fitted word 595.03, probe ring at 2.50033 GHz). Both transistor runs at N = 10 then failed the sign check with "error moves by 77 ps before cycle 2, so the step is not there", and the bench exited non-zero.

## Cause

The reference's preset edge at 1 ns sets the PFD's up state while the pump is on hold. At N = 16 the probe's first divided edge fell at 3.70 ns, before TRANSISTOR_START, so the locked run started a period later and its in-phase reference edge at 3.70 ns came with that divided edge and cleared the PFD before the pump was released. At N = 10 the probe's first divided edge fell at 5.19 ns, after TRANSISTOR_START, so the locked run started on it with no in-phase edge ahead. The pump was released at 3.19 ns with the up state still set and pumped up for 2 ns. The first divided edge then came 46 ps ahead of the probe's, and the error reached −288 ps by cycle 3 before the loop pulled it back.

## Fix

The locked run now starts on or after TRANSISTOR_START and at least one divided period after the probe's first divided edge, so the preset edge is always paired before release. At N = 16 this gives the same first edge as before. We ran the two N = 10 transistor decks of the failed run again with ngspice alone, with the reference, hold release and preset moved one period later by the bench's own reference code, and evaluated them with the bench's code on the same run's fit, pump and probe. The bench's new start lies within 0.001 ps of that reference. Both runs paired every edge: count 0, correction sign 1, step agreement 3.02% against the model, drift 0.62 ps a cycle (model 0.52) and a reference spur of −60.9 dBc, each run taking about 9 minutes. The bench has not yet been run through `signoff sim` with this fix.
