# Noise runs at ff and −40 °C found no operating point

At ff the model bench stopped in the operating point of its `.noise` run on `itune`. The deck holds the tuning path, the ring, the band banks and the buffers with the ring free, at band 10 and word 512. Dynamic and true gmin stepping both failed, and source stepping did not finish. The same deck at band 6 converged through dynamic gmin stepping, so whether it converges depends on the band lines and not on a fault of the circuit.

Cause: the noise runs need the ring's symmetric operating point, where every stage sits at its trip point. The cross-coupled latches give the ring other solutions as well, and from an empty start at −40 °C Newton wanders between them until gmin stepping gives up.

Fix: both noise decks set the eight ring nodes to half the supply by `.nodeset`, and the run prints the ring nodes after its operating point. The bench fails when they spread by more than 5% of the supply, because a latched ring would give wrong noise figures without an error. At band 10 the deck then converged in 11 CPU-s with all eight nodes at 0.3474 V.
