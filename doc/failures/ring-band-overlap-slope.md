# Bands could not both overlap and reach 1.55 GHz

The stage-starved ring without the bleed resistor tuned only from 6.54 to 7.09 GHz at code 0 for itune of 0.94 to 1.06 mA, a log-log slope of 0.67. Faster switches (slvt) did not raise it, and twice the fins raised it by 0.07.

The slope sets the band width, while the band step is set by the unit. With 31 equal units, reaching 1.55 GHz at band 30 (bottom of the DAC) from 6 GHz at band 0 (top) needs a unit of at least 8.1% of the node capacitance. A third of a band of overlap between bands 0 and 1 then needs a slope of at least 1.0. The shortfall comes from the rail tails of each node, where header and foot leave saturation and the time no longer scales with current.

We added Rbleed from itune to vss. It takes a nearly constant 0.43 mA, so the diode current moves about 1.7 times as fast as itune in relative terms. The slope at code 0 rose to 1.1 at tt, and bands 0 and 1 overlap by 0.46 of a band.
