# The core's div8 had no port

`pll_core` made the monitor's clock (ph0 divided by 8 in `xmonitor`) on an internal net, loaded only by its wire. No port carried it, so `pll_logic`'s div8 input could not be driven by the IP. Wired as shipped, the logic would see a dead div8 at every corner and N: the step table would end in CAL_FAIL with reason 6 and the monitor would count no edges.

## Cause

The logic bench makes div8 in its behavioural wrapper from a real-valued ring period. The loop, phases and power benches carried `xmonitor` only as a load on ph0 and read nothing from it, and no bench joined the core's ports to the logic's, so the missing port was never driven or read.

## Fix

`xmonitor`'s output is now the core's port `div8`, between div and early in the port list, and the datasheet's port table has its row. The loop bench's core and fit decks and the power bench load it with a 2-fin inverter for the logic's clock buffer (about 0.5 fF, the input of the kit's BUFx2 in its Liberty). `tests/test_core_ports.py` reads the core's port list, requires div8 as the output of the ÷8 on ph0, and checks that each deck on the core connects and loads it. It failed on the netlist before the fix.
