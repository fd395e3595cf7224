# Detector bench: a seed started with up asserted

With both clocks low at the start, either state of each PFD flop is a DC solution. The first run of the detector bench with vref recorded (tt, 30 seeds) found seed 29's operating point with ub low, so up was asserted and the pump's source drove vp, 404 mV above vref. vref started at 210.5 mV and moved by +128.8 mV over the 52 ns run, towards the level that it holds between edges, while every other seed moved by less than 0.1 mV. Its lock point was not affected (−0.972 ps either way), but its vref was read in a state that the pump never holds at lock.

The transient now holds ub and db high with `.ic` while the operating point is found and releases them at the start, so every seed starts with the PFD reset. Seed 29 then starts at 339.4 mV and moves by −0.11 mV. The bench fails a seed whose up or dn is asserted at the start, or whose vref moves by more than 2 mV over the run, and the operating point without offsets must have both low.
