# Settling run started 166 ps late instead of 100 ps

The settling run is meant to start with the divided edge about 100 ps after the reference edge. In the clean-clone CI run it started 166.3 ps late at tt and 177 ps at ss. At ss the peak error over the last 40 of 48 cycles was then 20.08 ps, over the 20 ps of lock_corners, because the start had not decayed by cycle 8.

Cause: the behavioural oscillator counts phase from time zero, and the offset of its divided clock is set for a ring at the target frequency from then on. The DAC sees word 0 until the integrator's preset lands on the first reference edge at 1 ns, which the bridge outputs show at 1.04 ns. itune then reaches its preset level in about 70 ps. For that first nanosecond the ring runs at about 3.76 GHz instead of 4 GHz at tt, so the divided clock starts about 60 ps further behind.

Fix: the behavioural oscillator counts phase only from 150 ps after the preset edge, once the preset word has reached itune. The run then starts as if the preset had been in place from time zero, and the preset stays 4 LSB above the fitted lock word, as integral_pull needs. The lock window and the row are unchanged.
