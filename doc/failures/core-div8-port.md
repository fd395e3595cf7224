# The core's div8 had no port

`pll_core` made the monitor's clock (ph0 divided by 8 in `xmonitor`) on an internal net, loaded only by its wire. No port carried it, so `pll_logic`'s div8 input could not be driven by the IP. Wired as shipped, the logic would see a dead div8 at every corner and N: the step table would end in CAL_FAIL with reason 6 and the monitor would count no edges.

## Cause

The logic bench makes div8 in its behavioural wrapper from a real-valued ring period. The loop, phases and power benches carried `xmonitor` only as a load on ph0 and read nothing from it, and no bench joined the core's ports to the logic's, so the missing port was never driven or read.

## Fix

`xmonitor`'s output is now the core's port `div8`, between div and early in the port list, and the datasheet's port table has its row. The loop bench's core and fit decks and the power bench load it with 0.53 fF, the input capacitance of the kit's BUFx2 clock buffer (A pin, RVT, TT Liberty), which is what pll_logic puts on it. `tests/test_core_ports.py` reads the core's port list, requires div8 as the output of the ÷8 on ph0, and checks that each deck on the core connects and loads it. It failed on the netlist before the fix.

## The first load

A 2-fin inverter stood for the logic's clock buffer at first. The loop bench passed at tt with it, but at ss its probe deck found no operating point, neither with the ring kicked at 22.5° or 0° nor free. The kicked probe deck at ss with the inverter taken out found its point in about 20 s, with Cripple at 0.76 or 0.33 pF alike (ngspice runs of the bench's own deck, stopped after 20 ps). The inverter's DC path on div8 took the core's operating point out of reach, so the load is now the buffer's input capacitance, which leaves every DC level as it was.
