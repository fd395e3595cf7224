# Top bands stopped overlapping at the ss corner

With 16-fin unit switches and the bleed in place, band 0 at ss spanned 6.25 to 6.89 GHz and band 1 reached only 6.31 GHz, an overlap of 0.09 of a band against the 0.25 that the specification requires.

At ss the bleed resistor is 20% larger, so it takes less current and boosts the slope less. The ring also runs nearer its own unstarved speed, and cfactor of 1.2 enlarges the unit step. The log-log slope fell to 0.82 while the step grew.

We shrank the switch to 8 fins (670 ohm on). In series with the 14.3 fF unit it trims the unit's effect to about 7.5% near 6.5 GHz, yet leaves it nearly whole at 1.5 GHz, where the range is set. Bands 0 and 1 at ss now overlap by 0.44 of a band, and band 30 at tt still reached 1.49 GHz at 0.94 mA.
