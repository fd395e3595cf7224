# Pump mismatch at ss and 125 C with passives at -20%

At the slow_passives_low crossing (ss, 0.665 V, 125 C, rfactor and cfactor 0.8) the pump bench gave a mismatch of 6.86% against the row's 5% (`signoff sim studies/crossings.toml pump --corner slow_passives_low`, schematic). The hold leak was met. At the ss sign-off corner, which differs only by passives at +20%, the same bench gives 3.71%.

## Cause

The bias resistor is 20% low, so the bias and the pump run hot: Icp is 70.4 uA against about 46.7 uA at the ss corner (DC sweep below), and the source gate sits 416 mV below the supply against 361 mV. At 0.665 V the up source has too little headroom for that current once vp rises to vref + 60 mV.

We ran the bench's own deck at this crossing as a DC sweep, with the PFD replaced by fixed levels on up, upb, dn and dnb, and vp forced at vref - 60, 0 and +60 mV. The currents below are net of the 5.6 kOhm filter resistor, from the schematic:

| vp - vref | up (uA) | down (uA) | mismatch |
|---|---|---|---|
| -60 mV | 71.6 | 69.5 | 3.0% |
| 0 | 70.0 | 71.0 | 1.4% |
| +60 mV | 67.1 | 71.6 | 6.5% |

- The up current falls by 6.3% over the 120 mV, the down current by 3.0%. At the ss corner the same sweep gives 47.0 and 45.6 uA up against 46.4 and 47.1 uA down (3.3% at +60 mV).
- With up on and vp at vref + 60 mV, su sits at 460 mV. The four source devices (Nps1 to Nps4) share 205 mV (85, 50, 38 and 32 mV from the switch side), and the up switch (Nsu_main) drops 86 mV. At -60 mV the switch drops 137 mV, because its gate drive is only su.
- The sink keeps 195 to 265 mV on sd and holds its current better, since the nmos stack needs less overdrive.

## Proposed mend

The up source's output resistance at high current must rise, which is a change to the charge pump cell:

- A wider switch pair alone does not close it. The same DC sweep with Nsu_main and Nsu_dump at 32 fins cut the up current's change to 4.5% but left up 1.7% above down at vp = vref, so the worst case moved to vref - 60 mV at 5.1%.
- Lower the source stack's overdrive, for example by more fins in the reference legs (Npd, Npc) and the source (Nps) at the same 69/16 ratio, and widen the up switches with it, so that the stack stays saturated with 200 mV at 70 uA.
- Or hold Icp against the passives, so that the bias does not give the pump 50% more current where the resistors are low.

Whichever is chosen, the pump bench must be run again at tt, ss, ff and this crossing, and the mismatch row kept at 5%. Until then the case stays open.

## Attempt, not in the tree

The pmos side of the pump at half its density (Npd and Npc at 32 fins a position, the source at 138, the same ratio) with the dump node held at vp (failure note on vref following the pump's mismatch) gave 4.91% at this crossing on commit 5c48a16 (not merged) (up 73.85 uA, down 71.44 uA; `signoff sim studies/crossings.toml pump --corner slow_passives_low`, schematic), 0.09 points inside the row. Up switches at 32 fins with a weaker follower gave 7.69%. That cell is not in the tree, so the case stays open.
