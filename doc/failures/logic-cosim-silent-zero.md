# d_cosim runs that end with a word of zero

We ran `integrator` inside ngspice 45 through d_cosim on Icarus with the deck varied one fault at a time. In four variants the transient finished with exit code 0 and the DAC outputs never moved from zero or came a nanosecond late:

| variant | what the log shows | fix |
|---|---|---|
| image path with capitals, relative or absolute (`Build/rtl/integrator.vvp`) | `build/rtl/integrator.vvp: Unable to open input file.` and no other error, because ngspice lower-cases the string | keep every sim_args path in lower case |
| module compiled without a `timescale` | nothing, and no output reaches ngspice within a 20 ns run | keep `timescale 1ns/1ps` at the top of the RTL |
| second `tran` after `reset` in one process | `Warning: mismatched XSPICE/co-simulator input counts: 29/0` | one transient per ngspice process |
| no `delay` on the d_cosim model | clock to word bit 1.01 ns instead of 17.5 ps | `delay=5p` on the d_cosim model, since dac_bridge has no delay of its own |

A node list one bit short gives only `Warning: mismatched XSPICE/co-simulator input counts: 28/29`, and every port after the gap is shifted. A bench must therefore read the log for these messages and fail on them, not trust the exit code.
