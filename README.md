# hopvine-strobe

hopvine-strobe is clock IP for the controller side of an LPDDR5-class DRAM interface. It is a hybrid PLL on the ASAP7 predictive FinFET kit (0.7 V ±5%, −40 to 125 °C) that multiplies a 250 MHz reference by N = 10 to 16 into eight phases 45° apart at 2.5 to 4.0 GHz. The controller takes its write clock from ph0 and the strobe from ph2, a quarter cycle later. The loop has an analog proportional path and a digital integral word, so it has no integrating capacitor and nothing leaks.

```
 refclk ─┬─► PFD ─► charge pump ─► R ∥ Cripple ─vp─► Gm ─────────────┐ itune
         │                                                          ├──► ring (4 stages) ─► band bank ─► 8 buffers ─► ph[7:0]
         └─► bang-bang sampler ─► early ─► integrator (RTL) ─word─► 10-bit DAC + pedestal
                  ▲                                        └─band─► 31 thermometer lines
   divclk ◄── pulse-swallow divider (÷2/3 prescaler, program and swallow counters) ◄── ph0
   div8   ◄── ÷8 tap of ph0 (monitor)                       bias: self-biased reference with start-up
```

## Results

The first loop is built on transistors and locks at the typical corner. Figures come from the schematic on the ASAP7 models (no analog layout exists on this kit) unless they say "model". The loop figures are those of `signoff run signoff/hopvine.toml` at tt, from the loop bench; the oscillator figures are those of the same run's oscillator bench. Block figures at every corner are in the datasheet (doc/datasheet.md).

| figure | tt | limit | source |
|---|---|---|---|
| peak phase error over the last 40 of 64 cycles of the settling run | 3.9 ps | ≤ 20 ps | schematic, settling run (loop bench) |
| the same at ss | 2.7 ps | ≤ 20 ps | schematic, settling run (loop bench) |
| phase error at the first locked edge of the settling run | 168 ps | | schematic, settling run |
| band and preset word for 4.0 GHz | band 6, word 374 | | schematic, loop bench fit |
| ring gain at 4 GHz, per mA of itune | 5.16 GHz | | schematic, loop bench fit |
| lowest and highest frequency of all bands | 1.46 and 6.62 GHz | ≤ 2.4 and ≥ 4.2 GHz | schematic, oscillator bench (met at tt, ss and ff) |
| smallest overlap of neighbouring bands | 0.461 | ≥ 0.25 | schematic, oscillator bench (met at tt, ss and ff) |
| crossover and phase margin at N = 16, plan's ring gain | 7.50 MHz, 65.8° | 4 to 12 MHz, ≥ 50° | model (doc/model.md) |

The settling figures were read with `hopvine.measure` from the settling waveforms of a `.ci/run` of this loop bench on a clean clone. That run reached the whole transistor runs at tt and ss but stopped there at the bench's former 60-minute limit, so the loop bench printed no figures; its limit is now 110 minutes. The count, correction sign, spur and CPU figures of the transistor runs are therefore not yet measured, and the oscillator figures come from `signoff sim … oscillator` runs at each corner.

![Settling run at tt](doc/plots/lock_transient.png)

Rows of the specification that are not met or not built yet stand in `signoff/pending` with their reasons, and CI prints that list before the sign-off report.

## How the loop is checked

The whole transistor loop cannot settle within CI's time, so the loop bench makes the two runs that the specification allows, at every corner:

- **Fit.** The ring, band bank, buffers, DAC, transconductor, pump (on hold) and bias run on transistors at three words of the band that holds 4 GHz at mid-scale. Their frequency, itune voltage and itune current give the behavioural oscillator. The transistor divider is run at N = 16 and must divide by exactly 16.
- **Settling run.** The behavioural oscillator and divider close the loop with the PFD, charge pump, transconductor, DAC, bias and sampler on transistors and the integrator RTL in Icarus through d_cosim. It starts from the preset band and word with the divided edge about 100 ps late. `lock_error_ps` is the peak phase error at the sampler inputs over the last 40 of 64 reference cycles.
- **Transistor runs.** The whole core on transistors starts in lock (the reference is placed on the divided edges of a probe run that is identical up to the first locked edge) and runs 16 reference cycles with a 20 ps reference phase step of either sign at cycle 5. `count_error` counts divided edges against reference edges over the ten cycles after the step, and `correction_sign` is 1 when both steps are corrected in the right direction.
- **Model.** The z-domain model (doc/model.md) places Ki from the measured ring gain and DAC LSB and gives crossover and phase margin at N = 16 for the pump, filter and transconductor as built.

The CPU seconds of each run are printed as figures. BSIM-CMG returns NaN when a step of more than a few ps crosses an edge that no source announces, so every loop deck runs Gear integration at 3 ps steps (doc/failures/loop-trapezoidal-nan.md), which sets the bench's cost.

## Commands

| what | command |
|---|---|
| the main job: the loop at the typical corner (settling run and whole transistor runs) | `make loop` |
| the tests | `make test` |
| sign-off, every bench at every corner | `make signoff` |
| the sizing tables (committed) | `make tables` |

`make` builds the Python environment in `.venv` and the RTL image for the simulator. CI runs `.ci/run`, which installs what it needs, runs `make test` and then `signoff run signoff/hopvine.toml`.

## Tools

The project needs ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. The specification names the Python package control; it is served on PyPI as `control` (python-control) and used as such.

`signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open-items list `signoff/pending`, which CI prints. Every row of the specification, cell and fault that is not yet built or met stands in that list with its reason.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one hand-written subcircuit a leaf block, and the levels oscillator, divider and pll_core |
| benches/ | ngspice decks and Python command benches |
| rtl/ | synthesisable SystemVerilog |
| model/ | the sampled loop model |
| hopvine/ | the ngspice runner and the measurement code of the benches |
| tables/ | gm/ID, current density, fT and inverter delay of the kit's devices, made by `scripts/tables.py` |
| tests/ | pytest and cocotb tests; cases/ holds inputs that the project writes, fixtures/ files from elsewhere |
| doc/ | design notes, the design review table and notes of failures met on the way |
