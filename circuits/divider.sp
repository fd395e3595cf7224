.subckt divider vdd vss clk p0 p1 p2 p3 s divclk wire=1
Xprescaler vdd vss clk mc pclk prescaler wire={wire}
Xprogram   vdd vss pclk load p0 p1 p2 p3 divclk program_counter wire={wire}
Xswallow   vdd vss pclk load s mc swallow_counter wire={wire}

* WIRE LOAD
Cmc   mc   vss {0.15f*wire}
Cpclk pclk vss {0.15f*wire}
Cload load vss {0.15f*wire}
.ends
