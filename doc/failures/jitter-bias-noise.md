# Bias noise on itune sets the jitter estimate

The model bench's first jitter estimate at tt came out above the specification's 4 ps, and its largest share was the bias block. The `.noise` run of the tuning path at the 4 GHz lock point showed the bias devices (the β-multiplier core and its resistor) adding about 45 pA/√Hz to itune at 10 MHz, three times the transconductor's own devices and above the DAC's. The pedestal and DAC unit mirror gates are filtered at about 400 kHz, so their share falls well before the loop's crossover. The transconductor's bias mirror (`Nbias`, `Nsrca`, `Nsrcb`) has no such filter, and its standing current reaches itune through `Ncopy` and `Nout`, so the bias noise arrives there unfiltered across the 1 to 30 MHz band where the loop no longer suppresses it.

The fix belongs to the transconductor: filter the gate line of its bias mirror as the DAC's are (an RC well below 1 MHz), or take its standing current out of itune. Until then the jitter row stays open with the figures of the model bench.

The transconductor's bias mirror now has its own filter. `Rbias` (20 k) and `Cbias` (20 pF) sit between the diode `Nbias` and the gates of `Nsrca` and `Nsrcb`, a corner of 400 kHz, as on the DAC's lines. The standing current also takes the DAC's reference now (the failure note on the hot fast range). The jitter figure with the filter in place comes from the model bench and is not given here.
