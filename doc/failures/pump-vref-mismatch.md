# Pump: vref follows the pump's mismatch

The pump's vref is the midpoint of a 10 kOhm/10 kOhm divider with 4 pF to ground, so it has a Thevenin resistance of 5 kOhm and a time constant of 20 ns. With up and down off, both sources and both sinks (the main leg's and the boost leg's) are steered into vref, so the net of those four currents flows in the divider. A net current of 1 uA moves vref by 5 mV, and vp follows vref through Rp.

The detector bench reads vref at each seed's own operating point (30 seeds, 15 mV threshold sigma on every transistor, hold and boost low, the PFD between edges) and judges its shift from the level without offsets in the vref_shift row (|mean| + 3 sigma, at most 20 mV). We ran `signoff sim signoff/hopvine.toml detector` at each corner on the schematic:

| corner | without offsets (mV) | seeds (mV) | mean shift (mV) | sigma (mV) | vref_shift (mV) | worst seed |
|---|---|---|---|---|---|---|
| tt | 347.7 | 128.3 to 533.7 | −56.4 | 98.1 | 350.7 | 26, −219.4 mV |
| ss | 327.3 | 173.5 to 451.0 | −46.3 | 70.9 | 259.0 | 26, −153.8 mV |
| ff | 364.4 | 103.2 to 584.4 | −61.0 | 114.5 | 404.6 | 26, −261.2 mV |

The row misses by a factor of 13 to 20. The pump is designed for vp within vref ± 60 mV, and at 3 sigma vref itself sits 300 mV or more from its design level, where a source or sink has no headroom left.

Every seed's vref moved by less than 0.11 mV over its 52 ns run, so the run starts where it stays. The seeds whose bias core has collapsed (4, 5, 15 and 20, failure note on the bias core under mismatch) dump almost nothing and sit near vdd/2, so they narrow the spread.

The bench also prints the pump's net charge a reference cycle at the sampler's lock point, from a straight line through the charges of the ten bisection cycles. |mean| + 3 sigma is 2.60, 2.62 and 2.82 fC at tt, ss and ff (worst seeds 26 with −1.50 fC, 16 with −1.52 fC and 28 with −1.95 fC). The charge tends to follow vref, negative where vref is low and positive where it is high (seed 27 at tt: 533.7 mV, +1.35 fC). At tt, 1.5 fC a cycle holds vp about 2.6 mV from vref through Rp. The same measurement on the bench's deck without offsets at tt gives −0.135 fC and a pump gain of 42.2 uA, beside the pump bench's 42.7 uA up and 42.4 uA down.

## Cause

Each source and sink is one stack of four devices, so its current carries the offsets of four instances. A sigma of about 100 mV at tt is about 20 uA of net current, against 43 uA in each main and 86 uA in each boost current. To hold |mean| + 3 sigma under 20 mV the net must stay within about 1.3 uA sigma, well under 1% of the 258 uA that the four currents carry. That is a factor of 15 in sigma, or about 230 times the instances in every source and sink, so the node needs a design change, not resizing.

## Fix

Not made here. The level at which the dumps land must be held by something other than their own balance: vref driven by a buffer from the divider, or the dumps steered into a node that a unity-gain buffer holds at vp, so that the current switched away from vp never changes vref. Both legs should also come from instances, and the boosted pump's net charge at zero error must then be measured and carried in the ramp. The vref_shift row stays open with the figures above.
