# Loop bench divider deck stopped at ff

Once the oscillator fit ran at ff, the loop bench's divider deck (clock driver, phase buffer and the transistor divider at N = 16) stopped 8.3 ns into its run with "Timestep too small ... trouble with node clkin" and a step of 2.5e-24 s. It ran at tt and ss with Gear at 2 ps steps.

Cause: the same NaN of BSIM-CMG that stopped the divider bench at ff (divider-ff-trap-nan.md). At −40 °C and the fast corner the divider's stack nodes, which carry only the 0.15 fF wire load, switch within about 1 ps, so a 2 ps step across them is too long.

Fix: the step limits of the loop bench are set by corner. At ff the divider deck runs at 1 ps, as the divider bench does, and every other transistor deck at 2 ps (loop-ff-oscillator-timestep.md). tt and ss keep 2 ps for the divider deck and 3 ps elsewhere. Two runs of the whole bench at ff (`signoff sim signoff/hopvine.toml loop --corner ff`) then passed the divider deck in under two minutes, dividing by exactly 16 with a latency of 60.8 ps.
