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

## Attempt: a dump node held at vp, not in the tree

We built the second of these and ran it, and it is kept out of the tree for its CPU. Both legs' dump switches went to a new node, vdump, which a five-transistor OTA held at vp as a unity-gain follower (nmos slvt input pair of 32 one-fin instances a side, pmos mirror of 8 four-fin instances a side, an 80 uA tail copied from nbias, 1 pF on vdump). The main and boost legs and their reference stacks were built from instances (6 or 12 × 23 fins in the sources, 3 or 6 × 23 in the sinks, 8 instances a position in the reference stacks), with the pmos side at half its density for the crossing (failure note on the pump's mismatch at ss and 125 C with passives at -20%). The bias core was rebuilt with it (failure note on the bias core under mismatch).

`signoff sim signoff/hopvine.toml detector` at each corner on that cell (commit 5c48a16, kept on its own branch and not merged; schematic, 30 seeds, two workers):

| corner | vref without offsets | vref_shift | worst drift over a run | static_phase_error | pump gain over seeds | cpu_s |
|---|---|---|---|---|---|---|
| tt | 350.0 mV | 0.00 mV | −1.16 mV | 2.189 ps | 30.1 to 56.1 uA | 1649 |
| ss | 332.5 mV | 0.00 mV | −1.57 mV | 4.827 ps | 35.8 to 56.4 uA | 1993 |
| ff | 367.5 mV | 0.00 mV | −0.80 mV | 2.259 ps | 28.1 to 63.6 uA | 1718 |

Every seed's vref sat at its level without offsets, so the row was met at every corner. The pump bench kept its rows on the same cell (`signoff sim signoff/hopvine.toml pump` at each corner, schematic: mismatch 1.15%, 1.96% and 0.67% at tt, ss and ff), with Icp without offsets 1.0%, 1.7% and 0.8% higher than before.

The cell was not committed for three reasons:

- Each seeded detector deck took 50 to 75 CPU-s against about 20 before, so the bench took 27.5, 33.2 and 28.6 CPU-minutes against 8.2, 10.8 and 9.0 in the last clean-clone CI run. The pump and bias benches run their decks with the instances unmerged and took 742 s and 185 s at tt against 159 s and 28 s. Together that is about 110 CPU-minutes more for the sign-off run, which is already over its budget.
- The follower's 80 uA tail is less than the current it must take while boost is asserted (three times Icp in each leg), where the 1 pF on vdump covers only short pulses.
- The loop, model, oscillator and power benches were not run on the new cells.

The row stays open with the figures of the tree. The cell comes back with seeded decks that fit the budget and a follower sized for the boosted legs.

## Second attempt: the follower from a few instances, not in the tree

The follower's offset only moves vdump from vp, and a source or sink jumps by that much when it steers (60 mV on about 20 fF is about 1 fC an edge), so the second cell (branch vref26, commits bac3f21 and 6b00634, not merged) built it from a few instances: a tail of 8 × 8 fins at nbias (160 uA, above the 130 uA dumped while boost is on and only one of up and dn is), a slvt pair of 4 × 18 fins a side and a pmos mirror of 4 × 16 fins a side, 24 devices against 81, with 1 pF on vdump. The legs and the bias core stayed as in the tree.

With no dumped current in vref, the pump's net charge a cycle at lock now leaves vp through Rp into the divider. At 10 kOhm a side (5 kOhm Thevenin, 20 ns) seed 6 at tt moved vref by 2.2 mV over its run, over the bench's 2 mV drift check, so the divider went to 2.5 kOhm a side (1.25 kOhm, 5 ns, about 0.6 mV for 2 fC a cycle, 98 uW more). The detector bench then judged each seed's vref at the farther of its start and its end from the level without offsets (a measurement with its own tests). At ff seed 21 left the bisection's flip 0.17 ps wide under the 100 ps step limit; run again at 3 ps it read 0.085 ps, so a seed whose flip is wider than the resolution runs once more at 3 ps.

`signoff sim signoff/hopvine.toml BENCH --corner CORNER` on that branch (schematic):

| bench, corner | figures | CPU |
|---|---|---|
| detector tt (bac3f21 with the 2.5 kOhm divider) | vref_shift 1.02 mV, static_phase_error 2.665 ps, worst drift −0.95 mV | 519.7 s (7.5 CPU-minutes, 451.3 s, in the clean-clone CI run of ea0dc7c) |
| detector ss (bac3f21) | vref_shift 1.33 mV, static_phase_error 5.097 ps | 717.1 s (9.7 CPU-minutes in that run) |
| detector ff (6b00634) | vref_shift 0.73 mV, static_phase_error 2.312 ps, seed 21 run again at 3 ps | 536.6 s (7.9 CPU-minutes in that run) |
| pump tt (bac3f21) | mismatch 1.35%, hold leak 0.26 nA | 154 s |
| loop tt (bac3f21) | all 14 rows met, lock_error 11.80 ps | 3,585 s |
| loop ss (bac3f21) | stopped: the probe deck found no operating point with the ring kicked at 22.5 or 0 degrees, nor the free operating point | |

vref_shift was met at every corner at 13 to 23% more detector CPU, but the cell is not in the tree: the loop bench stopped at ss. The same probe deck, run alone from its folder with the tree's pump in place of the follower, failed in the same way, so the cause is not yet found. The loop at ff and the model, hand-over and power benches were not run on it. The pump's gain over the seeds still ran 0.23 to 146.6 uA at tt, 0.32 to 98.9 uA at ss and 0.66 to 210.5 uA at ff in those detector runs, from the bias core (failure note on the bias core under mismatch).
