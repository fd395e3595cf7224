# Whole transistor runs drifted off their starting lock

The loop bench's whole transistor runs placed the reference on the divided edges of a probe run, at the settling run's mean phase error, and preset the word that the fit gave for 4 GHz. The phase error then moved 2.5 ps a cycle before the step at tt and 11 ps a cycle at ss, so at ss the bench stopped on its own check and at tt the step response rode on a drift.

We first suspected the pump's net charge, which the fit does not see because it holds the pump. The pump run of the repaired bench measures it at −0.085 fC a cycle at tt, which is 0.16 LSB of itune, so it is not the cause.

The probe run itself shows the cause. At tt, band 6 and word 385 run the ring at 3.9994 GHz in the fit's deck, where the band lines and the word are set from the start, but at 4.0100 GHz in the whole deck, where the integrator presets them from band 0 and word 0 at the first reference edge. The difference is 16 LSB and stays constant from 0.5 ns after the preset to the end of the probe. The itune current is 0.5 µA lower in the whole deck, so the difference lies in the ring and band bank rather than in the tuning path. It is not the switching from band 0: the fit's deck with its band lines and word stepped from band 0 and word 0 at 1 ns by plain sources runs at 3.9998 GHz again. The bridge outputs sit at exactly 0 and 0.7 V in both decks. What remains is the integrator with its bridges and the reference driver, and we have not found the node that holds the difference.

Fix: the probe run measures the ring's frequency over its last 2 ns. When the word is more than 1.5 LSB off 4 GHz, the word is corrected by the fitted slope and the probe is run again. The fraction of an LSB that is left is made up by vp, and the reference is placed at the static phase error at which the measured pump curve delivers that charge each cycle. At tt the second probe, at word 369, ran at 4.00012 GHz.

The second probe cost 6 to 7 CPU-minutes on the bench's longest chain, so it is no longer run. With the pump on hold the whole deck's ring runs at a constant frequency from about 0.5 ns after the preset, so a word correction of k LSB moves the divided edge by the ring cycles that k times the fitted slope gains from 150 ps after the preset edge up to that edge. On the CI run's two probes at tt this places the edge at word 369 within 0.03 ps of the second probe's. The probe itself now stops 2.1 ns after TRANSISTOR_START, and the locked run's first edge is placed whole divided periods after the last divided edge that the probe saw (0.07 ps off on the same records).
