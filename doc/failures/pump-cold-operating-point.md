# Pump bench: no operating point at ss and -40 C

At the slow and cold crossing the pump bench stopped at the operating point after gmin and source stepping failed. The pump alone converged, while the PFD with its clock drivers did not.

The PFD flip-flops are static gates closed into loops, and at ss and -40 C the solver needs more than the default 100 Newton iterations to settle them. Raising the limit with `.options itl1=1000` finds the point, and the figures at tt, ss and ff are unchanged. The run then gave 4.3% mismatch with an Icp of 30.8 uA, since the bias reference sinks only about 6 uA there.
