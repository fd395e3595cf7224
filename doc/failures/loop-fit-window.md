# Oscillator fit read the ring before it had settled

The loop bench's fit and its probe of the whole core disagreed by 2.33 LSB at ss (`fit_probe_lsb`, −0.63 at tt and +0.49 at ff in the clean-clone CI run), against the 1 LSB that the two must share so that the behavioural settling run starts where the core would. The probe ran the ring 2.3 LSB slower than the fit's parabola at the lock word.

## Cause
The fit core already carries the divider and div8 on ph0 and a gate pair for the PFD and sampler on div, so its load on ph0 is the core's. The difference was the fit's window. Each fit point starts from the kicked operating point and read the ring between its 4th and 8th rising edges of ph0. From that start the ring runs fast for its first nanoseconds. We ran the fit deck at ss, band 0 and word 230 (the probe's word) for 5.5 ns with ph0 and itune recorded:

| rising edges of ph0 | frequency |
|---|---|
| 1 to 2 | 4.0115 GHz |
| 4 to 8 (the fit's window) | 4.0012 GHz |
| 12 to 20 | 4.00004 GHz |
| the probe of the whole core at the same word, last 2 ns of 6 ns | 3.99998 GHz |

itune stayed within 0.01% over the whole run, so the drift is inside the ring. Alternate cycles differ by about 0.1%, with the prescaler's load on ph0.

## Fix
The fit reads the eight cycles from edge 10 to edge 18, and every point runs long enough for them from a period no shorter than the target's. Eight cycles, because single cycles at ff and −40 °C scatter by about 0.1% (2.5 LSB): over edges 10 to 14 alone the fit and probe still differed by 1.11 LSB at ff.

That left 1.32 LSB at ff. The fit deck run on its own at the probe's word (band 7, word 396, 6 ns) read 4.00057 GHz over edges 8 to 22, within 0.4 LSB of the probe's 4.00081 GHz, so the parabola through words 0, 512 and 1023 was the rest. The fit therefore runs a fourth point at the parabola's target word and passes a cubic through all four.

| corner | fit and probe, edges 4 to 8 | edges 10 to 14 | edges 10 to 18 | edges 10 to 18 with the fourth point |
|---|---|---|---|---|
| tt | −0.63 LSB (CI) | | | −0.07 LSB (+0.15 LSB at N = 10) |
| ss | −2.33 LSB | −0.18 LSB | | −0.12 LSB |
| ff | +0.49 LSB (CI) | +1.11 LSB | +1.32 LSB | +0.12 LSB |

Each entry without a mark is a `signoff sim signoff/hopvine.toml loop` run of the tree with that fit, with other benches beside it. Every loop row stays met:

| corner | lock error | step agreement | count, sign, pull | fit CPU-s | bench CPU-s | load |
|---|---|---|---|---|---|---|
| tt | 11.64 ps (13.13 in CI) | 3.42% (3.02% in CI), 2.70% at N = 10 | 0, 1, 1, and 0, 1 at N = 10 | 409 at N = 16 | 3880 | about 10 |
| ss | 13.50 ps (13.81 before) | 3.41% (3.41%) | 0, 1, 1 | 420 (176) | 1885 (1481) | about 10 |
| ff | 17.65 ps (15.98 in CI) | 1.02% (1.10% in CI) | 0, 1, 1 | 547 | 2301 | about 10 |

At ss the fit's longer points and its fourth point took 244 CPU-s more than before, at a load of about 10 against about 5, and tt runs two fits (N = 16 and 10).
