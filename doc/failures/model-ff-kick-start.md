# The ring's impulse sensitivity at ff moves with the start that the cold decks take

At ff and −40 °C the ring decks of the model bench go down a ladder of starts until one runs (failure note on the ring decks at ff), and the bench keeps, for each temperature, the start that last worked. The kick deck, which measures the ring's impulse sensitivity from 20 charge kicks of 10 fC on p0, runs after the probes and so takes the start that the probes left.

Adding the pump's boost leg changed which start the ff probe took. In a `signoff sim signoff/hopvine.toml model --corner ff` run of the tree before the boost leg, the probe failed from `.nodeset` under Gear and ran from `.ic` under Gear, and the kick deck then measured an rms sensitivity of 0.059 ps/fC, with a jitter estimate of 2.66 ps as in the clean-clone CI run. In the same run of this tree the probe ran from `.nodeset`, and the kick deck measured 0.094 ps/fC at the same frequency (3.907 GHz) and band. The ring's own and mirror shares of the jitter grew by the same factor, and the estimate at ff went from 2.66 to 2.92 ps. tt and ss did not move (2.46 and 2.64 ps).

A kick of 10 fC moves the next edge by well under a picosecond, which is within the reach of the integration error of a Gear run at 4 ps steps, so the figure depends on the run's numerical path and not on the ring alone. Neither start is known to be the right one. The jitter row (4 ps) holds with either figure, and the stretch row (3 ps) as well, but by only 0.08 ps with the larger one. We have not yet changed the measurement. A kick large enough to stand clear of the integration error (with a check that the shift stays linear in the charge) and one fixed start for the kick deck are the repairs to try.
