# divider: timestep too small on the settings source

With a fourth divider in the bench (N = 13 at 7.2 GHz), the run at tt stopped at 7.8 ns with "Timestep too small ... trouble with node vlow#branch". The bench without that divider, and that divider alone, both ran to the end.

The low settings (p0..p3, s) were tied to a 0 V source. The branch current of that source is only the gate leakage of the inputs, a few picoamperes, and its Newton test could not meet the absolute current tolerance while several edges moved that leakage at once.

We tied the low settings to ground and the high settings to the supply, and the tt and ss runs then finished.
