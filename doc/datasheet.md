# hopvine-strobe datasheet (first loop)

Every figure here comes from the schematic (ASAP7 BSIM-CMG models in ngspice 45, estimated wire loads of 0.15 fF a local net, ideal resistors and capacitors scaled by the corner). Nothing analog is drawn on this kit, so no figure comes from an extracted layout. Each table names the run that made it. Figures of the loop bench and of the oscillator rows are the ones that `signoff run signoff/hopvine.toml` prints; the block figures come from `signoff sim signoff/hopvine.toml BENCH --corner X` runs of the block benches, which CI does not run yet.

## Corners

| corner | process | supply | temperature | rfactor, cfactor |
|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | 1.0 |
| ss | ss | 0.665 V | 125 °C | 1.2 |
| ff | ff | 0.735 V | −40 °C | 0.8 |

## Ports of the core (`circuits/pll_core.sp`)

| port | direction | meaning |
|---|---|---|
| en | in | bias enable |
| ref | in | 250 MHz reference, CMOS |
| hold | in | blocks both pump outputs so that vp returns to vref (calibration) |
| p0..p3, s | in | program and swallow counts, N = 2P + S, P = 5..8, S = 0 or 1 |
| w0..w9 | in | integral word from the integrator, w0 the LSB |
| t0..t30 | in | thermometer band lines, code b drives t0..t(b−1) high |
| div | out | divided clock at the PFD and the sampler |
| early | out | bang-bang decision, 1 when div led ref |
| vp, vref, itune | out | loop filter and tuning node, for observation |
| ph0..ph7 | out | eight phases 45° apart, each into 20 fF of spine |

## Blocks

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| bias | start-up after en | 0.72 ns | 6.78 ns | 0.48 ns | `signoff sim … bias` |
| bias | DAC and pedestal reference | 10.19 µA | 8.86 µA | 12.64 µA | `signoff sim … bias` |
| bias | drift of the DAC reference, −40 to 125 °C at tt | −1.9% / +5.1% | | | hand run of the bias bench at both ends |
| divider | ratio at N = 16, 13, 10 | 16, 13, 10 | 16, 13, 10 | 16, 13, 10.0 | `signoff sim … divider` |
| divider | worst duty of divclk | 53.7% | 53.6% | 53.7% | `signoff sim … divider` |
| divider | divides by 13 at 7.2 GHz | yes | yes | yes | `signoff sim … divider` |
| oscillator | band 0 at the top of the tuning range | 6.52 GHz | 7.02 GHz | 5.37 GHz | `signoff run` (oscillator bench) |
| oscillator | band 30 at the bottom of the tuning range | 1.47 GHz | 1.43 GHz | 1.45 GHz | `signoff run` (oscillator bench) |
| oscillator | smallest overlap of neighbouring bands | 0.455 | 0.441 | 0.606 | `signoff run` (oscillator bench) |
| oscillator | ring gain near 4 GHz, per mA of itune | 5.12 GHz | 4.51 GHz | 6.11 GHz | `signoff run` (oscillator bench) |
| oscillator | ph2 after ph0 | 89.1° | 90.0° | 91.0° | `signoff run` (oscillator bench) |

The oscillator bench drives itune from a test current at the planned ends of the DAC range (0.94 and 1.06 mA), because the transistor DAC does not yet reach an operating point at −40 °C. On transistors at tt the DAC with its pedestal and the transconductor deliver 0.954 to 1.077 mA (loop bench fit at tt), so the planned range is a fair stand-in there. This gap stands in the open-items list.

## Loop

LOOP_TABLE
