# Step agreement over its bound at ss

In `signoff sim` of the loop bench at ss on the tree with the repaired bias and band bank, the whole transistor runs met the count and sign rows (count error 0, correction sign 1), but the step response differed from the model by 21.42% of the model's swing, over the 20% bound. At tt the clean-clone CI run gave 7.83%.

The run locked at band 3, word 576 (probe at 3.99700 GHz, 5.27 LSB off, so the word was corrected from 571), with a ring gain of 6.07 GHz/mA, Gm 0.430 mS and a planned static error of 2.31 ps. Before the step the phase error moved 1.57 ps a cycle in the transistor runs, against 0.50 ps a cycle in the model started at the same error, and the runs started 5.2 ps from the planned static error. Most of the difference therefore looks like the drift that the whole deck shows before the step (failure note on the transistor runs' start drift), now three times the model's at ss, rather than a different loop gain.

Not done yet: finding where the drift comes from at ss, and a rerun. model_agreement stays open at ss.
