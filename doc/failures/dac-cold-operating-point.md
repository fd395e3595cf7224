# No operating point at -40 C

At ff and -40 C every staircase stopped before it started: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with NaN on every node. The DAC alone with ideal bias currents failed the same way at tt and -40 C, and converged at ff and 25 C.

Nodes between two off devices in the decoder stacks leak far less at -40 C, and Newton from an empty start runs them out of range. Taking out any one of several decoder gates let it converge, so there is no single culprit.

The bench sets rshunt to 10 G, which ties every node to ground by 100 pS and moves the itune current by 34 pA. The operating point now converges at every corner.
