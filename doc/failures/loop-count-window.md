# Loop bench: the ten-cycle count window opened before its record

When the transistor runs were cut from twelve reference cycles to the specification's ten, the count window was moved to open half a period before the first locked edge, so that it spans the ten cycles with the step inside them. The development runs at tt, ss and ff then ran every deck through and failed at the end with "window [5.65e-09, 4.57e-08) runs outside the reference record [7.65e-09, 4.77e-08]", so the bench printed no figure of its whole transistor runs at any corner.

Cause: the count was taken on the edges that the phase record keeps, which start a quarter period before the first locked edge, and `count_error` refuses a window that opens before its first reference edge.

Fix: the count takes every rising edge of the whole record, whose in-phase edges before lock lie ahead of the window. We ran the bench's Python again on the records of those three runs (every deck unchanged, none run again): count 0 and correction sign 1 at every corner, with a step agreement of 3.35% at tt, 3.42% at ss and 1.67% at ff.
