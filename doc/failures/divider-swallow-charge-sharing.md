# divider: N = 13 divided by 12

The first divider at P = 6, S = 1 divided by 12 at 4 GHz with a duty of 49.8%. The swallow output mc rose on the right edge of pclk but fell again 140 ps later, well before the prescaler samples it one clk cycle after pclk rises, so no cycle was ever swallowed.

The first stage of the swallow flop had its clocked PMOS on the supply side and the two data PMOS (load, s) next to the stage output. When load fell while pclk was high, the data PMOS joined the charged node between them to the low stage output. Charge sharing lifted that output far enough to start discharging the precharged second stage, and mc dropped. The two prescaler flops were drawn the same way.

We moved the clocked PMOS next to the stage output in all three flops, so a data edge in the evaluate phase can no longer reach it. The swallow pulse now lasts one ÷3 cycle (750 ps) and N = 13 divides by 13 with a duty of 53.7%.
