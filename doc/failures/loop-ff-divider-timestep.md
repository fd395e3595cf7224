# Loop bench divider deck stopped at ff

Once the oscillator fit ran at ff, the loop bench's divider deck (clock driver, phase buffer and the transistor divider at N = 16) stopped 8.3 ns into its run with "Timestep too small ... trouble with node clkin" and a step of 2.5e-24 s. It ran at tt and ss with Gear at 2 ps steps.

Cause: the same NaN of BSIM-CMG that stopped the divider bench at ff (divider-ff-trap-nan.md). At −40 °C and the fast corner the divider's stack nodes, which carry only the 0.15 fF wire load, switch within about 1 ps, so a 2 ps step across them is too long.

Fix: a trial of the whole bench at ff with the divider deck at a 1 ps step limit, as the divider bench uses, passed the divider deck in a minute or two. That bench then stopped in its oscillator fit (loop-ff-oscillator-timestep.md). The committed bench keeps 2 ps, the step of its last complete run at tt, and the 1 ps limit goes in with the fit's repair at ff.
