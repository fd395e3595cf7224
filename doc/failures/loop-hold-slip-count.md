# Hold case counted a sign change of the phase error as a slip

The first version of the hold case counted a slip for every reference cycle (ref[k], ref[k+1]] that held other than exactly one divided edge. A synthetic record, in which the divided clock is pulled onto the reference edges over ten cycles after release, gave one slip where there is none.

Cause: once the error is near zero, a divided edge just after ref[k] and the next one just before ref[k+1] fall into the same cycle, so a lock whose error changes sign reads as a slip. The pull-in after release moves the error through zero as a matter of course.

Fix: `cycle_slips()` runs the edges through a tri-state PFD and counts an edge that arrives while the PFD already holds that input's state, which is a cycle lost or gained. Edges before release only set the state. The tests hold a lock whose error changes sign (no slip), a pull-in of 0.75 of a period (no slip), a third edge while saturated in both roles (one slip), and a steady frequency error in both directions.
