# Starving each output node on its own stalls the latch

We tried a header and a foot for each of the eight output nodes instead of one pair per stage. With the same total foot and no band banks the ring crawled at about 0.6 GHz, where the stage-starved ring ran at 5.3 GHz.

The inverter that pulls a node up and the latch device that holds it down then draw through that node's own header and foot, which carry the same mirrored current. Neither wins until the complementary node flips, so every edge waits for the other half of the stage.

The two outputs of a stage share one header and one foot again. The rising output draws from the header while the falling one sinks into the foot, so the latch only slows an edge and never balances it.
