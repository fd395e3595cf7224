# Transconductor linearity over 2% at ss

The tuning bench sweeps vp − vref over ±60 mV with the DAC at word 512 and reads the transconductor's current into itune. At ss its largest departure from a straight line is 2.33% of the span, over the 2% row, while tt gives 1.08% and ff 0.66% (`signoff sim signoff/hopvine.toml tuning` at each corner, schematic). The figure does not depend on the DAC's mismatch, because the sweep runs without offsets.

## Cause

A DC sweep of the bench's own circuit at ss (bias, DAC at word 512, transconductor and the ring's input, 5 mV steps, schematic) with the device currents saved gives the linearity of each current along the path:

| current | departure from a line, ss |
|---|---|
| Rdeg, from v(sa) − v(sb) | 1.29% |
| Nfba | 1.22% |
| Ncopy | 2.09% |
| Nout, into itune | 2.32% |

- Nsrca and Nsrcb set the first part. Each follower's current should be fixed, but da swings from 0.434 to 0.335 V over the range, and Nsrca (16 fins at l=42n) lets Nfola's current move from 15.32 to 15.95 µA. Nfola's Vgs then moves with the signal, so v(sa) − v(sb) is not vp − vref.
- Ncas sets most of the rest. Nfolb carries a fixed current, so sb stays near its level at zero signal (about 0.19 V, where cc meets it), while Ncas carries three times Nfbb's current, which follows the signal. cc therefore moves from 0.221 to 0.173 V, and Ncopy's Vds departs from Nfbb's by about ±25 mV. That takes the copy from 1.2% to 2.1%. This is the mechanism of the first design's compression (failure note on the transconductor compressing at positive vp), which the present sizes reduced but did not remove at ss.
- Nout against Ndiode adds the last 0.2%, with pd at 0.465 to 0.390 V against itune at 0.306 to 0.313 V.

## Fix

None yet. A longer Nsrca and Nsrcb would hold the followers' current, and a cascode for Ncopy that is biased from a copy of Nfbb's own current, rather than from vref at a fixed density, would hold Ncopy's Vds at Nfbb's. Either one changes Gm and the itune operating point, so the oscillator and loop rows must be run again after it.
