# Loop bench divider deck without an operating point on the junction-loaded circuits

Once every transistor carried its junction areas, the loop bench stopped at tt in its divider deck (clock driver, phase buffer, divider and output driver at N = 16), before any loop run: "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping had all failed, with every node NaN (sim tt, 3.4 minutes).

We ran the deck alone. With the junction parameters stripped from the prescaler alone, or from the counters and div8 alone, it found its point and divided by 16, so no single device is at fault: the point is harder to reach with the added junction charge. Taking 100 gmin steps, source stepping alone or a smaller gmin failed in the same way. With `.options noopiter` the deck skips the direct Newton start, whose first iterate left BSIM-CMG at NaN, goes straight to gmin stepping and divides by 16 (82 CPU-s for the 18 ns deck).

The fix sets noopiter in the loop bench's divider deck only. With it the loop bench ran whole at tt for the first time since the bias and driver changes: lock 13.99 ps, count 0, correction 1, step agreement 17.97%, pull 1 LSB, hold case 0.0047 mV, 0.032 LSB, 0 slips and 0.99 ps after release (sim tt on the junction-loaded circuits with the 69-fin pump, 126 CPU-minutes with two workers). The earlier "timestep too small" stops of the late-step run and the hold case did not recur.
