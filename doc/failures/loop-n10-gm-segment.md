# Loop bench at N = 10: the fit's Gm segments held too few ring cycles

The first `signoff sim` of the loop bench at tt with the whole transistor runs at N = 10 went through every branch at N = 16 (lock 13.60 ps, count 0, sign 1, agreement 3.11%, hold rows met), but the N = 10 branch stopped in its oscillator fit with "fewer than two ring cycles in the Gm segment". The bench then exited non-zero, so none of its figures counted.

## Cause

The fit point at word 512 forces vp 15 mV above and below vref for 1 ns each and reads Gm over whole ring cycles from 0.4 to 1.0 ns into each level. At N = 16 that 0.6 ns window holds two or three rising edges of a 4 GHz ring. At N = 10 the point ran in band 12 at 2.47 GHz, with a period of 0.405 ns, so the window held one or two edges depending on the phase, and it held one.

## Fix

Each forced level now lasts 1 ns times 16/N, and Gm is read over the same share of it (0.4 to 1.0 of the segment). At N = 10 that is a 0.96 ns window, which holds two or three edges at 2.5 GHz. The decks at N = 16 are unchanged. The bench's tests hold a known Gm at both N and the failure of the old window at 2.47 GHz.
