# Hand-over kick

At a hand-over the drift tracker presets the integrator, so the word and the band lines change on one reference edge in the last flops of `pll_logic`. The word then reaches the ring through the DAC and the itune node, and the band lines through the band line drivers and the bank. The two changes nearly cancel in frequency, but while one has arrived and the other has not, the ring runs about one band step (6% at 4 GHz) off. The phase is kicked by that share of the period times the difference of the two first moments, and a fresh entry leaves nothing else. The hand-over bench measures that kick on transistors at every corner.

## Bench

The bench (`benches/handover.py`, bench `handover` in the sign-off configuration) runs the core around the ring with nominal devices:

- Bias, charge pump on hold, transconductor, DAC and oscillator (ring, band line drivers, band banks, buffers), with the prescaler's and monitor's clock gates on ph0 and 20 fF on each phase.
- The integrator RTL, which holds the accumulator and the band register, in Icarus through d_cosim. `benches/handover_top.sv` holds its preset asserted and chooses which of the two settings the next edge loads. The rest of `pll_logic` is not driven, since nothing else of it lies between the reference edge and the lines.
- Bridges with 5 ps delays and 10 ps edges, and 1 kOhm from each bridge output to the core's word and band lines. The reference reaches the flops through 100 Ohm and an inverter pair.
- The pump on hold for the whole run. The loop's crossover (4 to 12 MHz) is far slower than the hand-over's transient, so the loop would not move the phase within the few nanoseconds measured.

The band pair is the one that holds 4 GHz at the corner (3/4 at tt, 0/1 at ss, 7/8 at ff, as the oscillator bench finds). Each corner makes two runs:

1. A step run with the word and band lines stepped by sources through 1 kOhm. Word 960 of the slower band is followed by the faster band at two words 40 LSB either side of the step that the oscillator bench reports, and the matching word is interpolated between them. Each frequency pools the edges of the eight ring nodes over 1 to 1.2 ns after its setting settles.
2. A hand-over run. The edge at 0.5 ns loads word 960 of the slower band, the edge at 4.5 ns hands over to the faster band at the matching word rounded to an integer (down), and the edge at 8.5 ns hands back (up). The run ends at 11.5 ns.

Every deck runs Gear of order 2 with itl1 = 1000, KLU, xtrtol 7 and a 3 ps step limit, as the loop bench does. The ring starts from `.ic` levels on its nodes, and a deck whose start fails is run again with the ring kicked at another phase.

## Measurement

The measurement is in `hopvine/kick.py`, with its tests in `tests/test_kick.py`. For each hand-over the rising ph0 edges within 1.5 ns before the reference edge (at the flops' clock input) are fitted with a straight line, and the edges from 1.2 to 2.8 ns after it give the new period. The ideal clock follows the old line up to the reference edge and runs at the new period from there. The phase error is the time of each ph0 edge from the edge to 2.8 ns after it less that of the ideal clock, positive late, and the kick is the error of largest magnitude.

The residual frequency error of the preload's quantisation is taken out by the new period, so the kick is that of a fresh entry. It was 130 to 560 ppm at the three corners, about 1 to 4 LSB. A run in which the ring's frequency moves by more than 0.2% across a hand-over fails, because a line has then not switched or the step is wrong. The settled error (late line against the ideal clock) is printed beside the peak. The DAC's step and the band switch have first moments of 100 to 190 ps (model bench), so 1.2 ns covers them several times over, and the errors were flat within 0.1 ps from the third ring edge on at every corner.

## Results

Each figure is from `signoff sim signoff/hopvine.toml handover --corner C` on this tree, on the schematic.

| corner | pair, up step, preload | down kick | up kick | `kick_ps` | CPU |
|---|---|---|---|---|---|
| tt | 3/4, 451.48 LSB, word 509 | −0.34 ps | +0.88 ps | 0.88 ps | 147 s |
| ss | 0/1, 619.29 LSB, word 341 | +1.54 ps | +2.14 ps | 2.14 ps | 142 s |
| ff | 7/8, 299.24 LSB, word 661 | −0.20 ps | +0.47 ps | 0.47 ps | 185 s |

The row (at most 5 ps) is met at every corner. The up steps agree within 3.1 LSB with the oscillator bench's in the clean-clone CI run. At ss the down hand-over's first ph0 edge is 1.5 ps late before the error settles at −0.16 ps, so there the DAC's step starts to reach the ring before the band switch does. At tt and ff the band switch is the earlier of the two.

## Model bench

The model bench runs the same two decks through `hopvine/handover.py` at its own corner and prints `handover_kick_ps`. From the settled errors it takes the band switch's first moment less the DAC step's as the error over the band step's share of the period, worst of both directions (`handover_moment_difference_ps`). The ramp then takes the band switch's first moment as the DAC step's plus that difference (`ramp_band_switch_moment_ps`) with the switch's own fitted time constant, in place of the moment fitted to a band switch alone.

At tt (`signoff sim signoff/hopvine.toml model --corner tt` on this tree) the model bench's own hand-over run gave the same kicks as the hand-over bench (0.88 ps), and a band switch 13.5 ps ahead of the DAC step, so the ramp's band switch moment became 163.7 ps against the 141.0 ps fitted to the switch alone. Every model row stayed met: the ramp's peak was 31.57 ps with no slip and the fresh kick 3.57 ps, against 31.7 and 3.7 ps of the CI run with the fitted moment. The hand-over run added about 2.4 CPU-minutes to the bench.

The model bench was not run at ss and ff with this change. As a development run of the model, we ran the ramp's hand-over cases on the measured sets of the clean-clone CI run at ss and ff, once as measured and once with the band switch's first moment set from this tree's hand-over bench figures at the corner (band step taken as the ring gain at 4 GHz times the LSB times the up step). The monitor's false flags were not rerun.

| corner | moment difference | band switch moment, fitted and from the hand-over | ramp peak, fitted and from the hand-over | fresh kick, fitted and from the hand-over |
|---|---|---|---|---|
| ss | −28.0 ps | 186.9, 164.9 ps | 30.95, 31.28 ps | 4.54, 4.54 ps |
| ff | −10.2 ps | 101.9, 107.4 ps | 33.82, 33.80 ps | 4.82, 4.82 ps |

No slip occurred in any case, so the ramp rows (40 ps, no slip) and the fresh kick row (10 ps) hold at both corners in these runs.
