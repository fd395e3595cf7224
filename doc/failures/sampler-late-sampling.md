# Sampler: decision taken 4.6 ps after the reference edge

With equal 2-fin devices the TSPC sampler read early = 1 for div lagging ref by 5 ps, so early_lag failed. The switching point lay 4.6 ps after ref's edge at the sampler pins. A div edge shortly after ref still pulls n1 down and turns off the n2 discharge before it is complete.

Two tries missed. Inverting div in front of the flop moved the point to 9.2 ps the other way, and a weaker n1 pull-down alone gave only about 1 ps. The first search also read 7 ps, because its ref driver carried two samplers against one on div.

We now use a 1-fin rvt n1 pull-down at 2x minimum length and 4-fin devices in the n2 stack, and each sampler in the bench has its own drivers. The switching point is -0.1 ps at tt.
