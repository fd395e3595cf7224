# Loop decks: solver tolerances, tried one at a time

The loop bench's decks stopped with "Timestep too small" at random points: the tt whole transistor run at 41.5 ns and the hold case at 254 ns on the bare circuits, and the ss late-step run at 33.65 ns on vp1's branch on the junction-loaded circuits. These stops are NaN from BSIM-CMG after a long step across an edge. We tried the repairs one at a time, first on the short ff divider deck and then on the long decks, and kept every result below. CPU-s were taken with eight runs side by side on the 8-core machine, as in CI.

## chgtol on the ff divider deck
This is the loop bench's divider deck at ff (Gear, −40 °C, 18 ns) on the junction-loaded circuits. The first divided edge is compared with the tightest run, chgtol 1e-18 C at a 1 ps limit.

| chgtol (C) | other options | step limit | result | CPU-s | first divided edge against the tightest |
|---|---|---|---|---|---|
| default (1e-14) | | 2 ps | ran through | 61 | +1.89 ps |
| default | | 1 ps | ran through | 101 | +0.66 ps |
| default | KLU | 2 ps | ran through | 68 | +1.89 ps |
| 1e-15 | | 2 ps | ran through | 77 | +1.81 ps |
| 1e-15 | | 10 ps | stopped at 56.5 ps on clkin | 4 | none |
| 1e-16 | | 2 ps | ran through | 90 | +0.95 ps |
| 1e-16 | | 5 ps | ran through | 96 | +1.05 ps |
| 1e-16 | | 10 ps | ran through | 84 | +1.08 ps |
| 1e-16 | maxord=2 | 10 ps | same edges as without it (ngspice's Gear is of order 2 by default) | 90 | +1.08 ps |
| 1e-16 | KLU | 10 ps | ran through | 84 | +1.15 ps |
| 1e-16 | reltol 2e-3 | 10 ps | ran through | 64 | +1.51 ps |
| 1e-18 | | 1 ps | ran through | 250 | reference |

The stop that a review run found on this deck before the junction areas (default chgtol, 2 ps, at 8.325 ns on clkin) did not come back. Junction charge slows every edge of the deck, so the default now runs through at 2 ps.

## chgtol, reltol and trtol on the tt whole transistor run
This is the tt late-step deck of the clean-clone CI run, cut to its first 14 ns (operating point, preset and three divided edges). The ring's frequency is taken over the last 3 ns, with trtol 7 as the bench sets it.

| chgtol (C) | other options | step limit | points | CPU-s | ring (GHz) | against chgtol 1e-16 |
|---|---|---|---|---|---|---|
| default | | 3 ps | 4,750 | 444 | 3.99905 | −0.106% |
| default | KLU | 3 ps | 4,750 | 345 | 3.99904 | −0.107% |
| default | KLU | 5 ps | 3,753 | 402 | 4.00600 | +0.067% |
| 1e-15 | KLU | 3 ps | 7,715 | 694 | 4.00750 | +0.105% |
| 3e-16 | KLU, reltol 2e-3 | 10 ps | 8,154 | 739 | 4.00477 | +0.036% |
| 1e-16 | | 3 ps | 13,724 | 1,185 | 4.00331 | reference |
| 1e-16 | KLU | 3 ps | 13,721 | 1,015 | 4.00329 | 0.000% |
| 1e-16 | KLU | 10 ps | 13,723 | 1,016 | 4.00327 | −0.001% |
| 1e-16 | KLU, reltol 2e-3 | 10 ps | 10,245 | 800 | 4.00402 | +0.018% |
| 1e-16 | KLU, trtol 15 | 10 ps | 10,018 | 795 | 4.00488 | +0.039% |

KLU gives the same divided edges as the default solver within 0.01 ps, in 22% less CPU. With chgtol 1e-16 truncation control sets the step (about 1 ps), so the limit no longer matters, but the run costs about three times as much. Between the two the ring's frequency does not move monotonically: chgtol 1e-15 runs 0.1% fast where the default runs 0.1% slow.

## Level inputs and the ss late-step run
This is the ss late-step deck of the clean-clone CI run, which had stopped at 33.65 ns, run to 36 ns. Every level input (en, p0 to p3, s, hold) and every bridge output of the integrator (word and band) reaches its gates through 1 kOhm.

| options | result | CPU-s |
|---|---|---|
| levels through 1 kOhm | the transient's operating point failed with the ring kicked at 22.5° (the bench then takes its other starts) | 116 |
| levels through 1 kOhm, KLU | ran through past 33.65 ns to 36 ns | 767 |
| levels through 1 kOhm, KLU, chgtol 1e-15 | stopped by us before it finished, to free its core, so no result | |

## The step limit at ff
The ff decks ran at 2 ps (1 ps for the divider deck) before the junction areas. The ff late-step deck of a development loop run on the junction-loaded circuits, with the levels through 1 kOhm and KLU, ran through all 47.6 ns at 3 ps in 1,368 CPU-s, where that run's two decks at 2 ps had each taken about 32 CPU-minutes by the process table. Junction charge slows the fast corner's edges enough for the common limit.

## A divided clock whose edges are breakpoints
XSPICE's d_osc queues its next edge from the present frequency, so its edges are breakpoints. We ran it alone for 400 ns with its control frequency modulated ±10% at 20 MHz (a peak phase excursion of 800 ps). It gave all 100 edges, but they lay −39 to +80 ps from the exact integral of its own frequency (its 1 ps output delay and 10 ps ramp included), so it is far less accurate than the settling run's integrated phase. We did not use it.

## What the bench uses
Every deck runs Gear of order 2 with the default chgtol and reltol, trtol 7 (set back after ngspice cuts it for the XSPICE devices), KLU, every level and bridge through 1 kOhm, and a 3 ps step limit at every corner, the divider deck included. The ring then runs about 0.1% slow against chgtol 1e-16, about 8 LSB at 4 GHz at tt. The fit, probe and transistor runs share that setting, so the lock word that the fit gives and the frequency that the probe measures agree within the bench. chgtol 1e-16 would have tripled the cost of the probe, fit and transistor runs, well over 100 CPU-minutes more across the three corners, which the sign-off run does not have. The settling run keeps its breakpoint windows, which hold the step within the 3 ps limit around every edge and allow 20 ps between them.
