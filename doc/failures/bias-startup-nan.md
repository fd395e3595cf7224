# bias: start-up aborts with "Timestep too small"

At ff (and later at tt −40 °C) the bench stopped with "Timestep too small, trouble with node enin" about 0.4 ns after en rose, at the moment the kick device turned the core on. With `set ngdebug` ngspice reported that the solution itself was NaN, which explains why the trouble node was always the first free node of the deck.

The core snaps on regeneratively, and the Vgs/R loop (Na, Nb) has only sub-femtofarad nodes. With a maximum step of 100 ps or more, Newton jumped far enough inside one step that the BSIM-CMG models returned NaN, and no step cut recovered from it. With 1 ps steps the same circuit settles cleanly, so the loop itself is stable.

We added 20 fF (Cny) on ny as the dominant pole of the Vgs/R loop, and 20 fF on each core bias line, and the bench limits the step to 20 ps. The start-up still fails numerically at ff with steps of 200 ps, so any deck that enables this block must keep its step near 20 ps around the enable edge.
