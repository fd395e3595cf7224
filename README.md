# hopvine-strobe

hopvine-strobe is clock IP for the controller side of an LPDDR5-class DRAM interface. It is a hybrid PLL on the ASAP7 predictive FinFET kit (0.7 V ±5%, −40 to 125 °C) that multiplies a 250 MHz reference by N = 10 to 16 into eight phases 45° apart at 2.5 to 4.0 GHz. The controller takes its write clock from ph0 and the strobe from ph2, a quarter cycle later. The loop has an analog proportional path and a digital integral word, so it has no integrating capacitor and nothing leaks. When the word nears either end of its range, the logic steps the band and preloads the word with the step measured for that band pair and direction (drift tracking), so the loop stays locked through temperature drift. For the 64 cycles after each hand-over a boost leg triples the pump current and the word moves 1 LSB a decision, then 1/2 and 1/4 LSB, so a step entry that temperature has left stale kicks the phase by a third of what the plain loop would hold.

```
 refclk ─┬─► PFD ─► charge pump ─► R ∥ Cripple ─vp─► Gm ─────────────┐ itune
         │            ▲ hold, boost                                 ├──► ring (4 stages) ─► band bank ─► 8 buffers ─► ph[7:0]
         └─► bang-bang sampler ─► early ─► pll_logic ─word─► 10-bit DAC + pedestal
                  ▲                        (sequencer, band search, step table, FLL,
                  │                         integrator with drift tracking, lock
                  │                         detector, monitor, registers) ─band─► 31 thermometer lines
   divclk ◄── pulse-swallow divider (÷2/3 prescaler, program and swallow counters) ◄── ph0
   div8   ◄── ÷8 tap of ph0 ──► monitor                          bias: self-biased reference with start-up
```

## Results

Figures come from the schematic on the ASAP7 models (no analog layout exists on this kit) or from the model, as the last column says. Every transistor carries junction areas and perimeters from its fin count and the kit's geometry (circuits/README.md), at BSIM-CMG's default junction capacitance because the kit's cards set none. Jitter is an estimate from `.noise` and the ring's impulse sensitivity, with BSIM-CMG's default flicker parameters for the same reason. The run of each figure is named in the last column: `sim tt` is `signoff sim signoff/hopvine.toml BENCH --corner tt` on this tree, and `CI` is the sign-off report of the clean-clone `.ci/run` of commit 22466c4, whose circuits and benches are those of this tree.

| figure | tt | limit | source, run |
|---|---|---|---|
| peak phase error over the last 40 of 48 cycles of the settling run (lock_typical) | 11.33 ps | ≤ 20 ps | schematic, loop bench, CI |
| integral word moved towards the lock word within 60 cycles | 1 LSB | ≥ 1 LSB | schematic, loop bench, CI |
| count error and correction sign over ten cycles with a ±20 ps step, whole transistor core | 0, 1 | 0, 1 | schematic, loop bench, CI |
| count error, correction sign and step agreement at N = 10 (2.5 GHz, band 12), whole transistor core | 0, 1, 3.06% | 0, 1, ≤ 20% (rows of the project) | schematic and model, loop bench, CI |
| step response, difference of the two transistor runs against the model's | 3.18% | ≤ 20% | schematic and model, loop bench, CI |
| reference spur over the locked cycles before the step | −55.3 dBc | ≤ −35 dBc (stretch) | schematic, loop bench, CI |
| hold case: vp from vref, itune change, slips, peak error over the last 8 of 48 released cycles | 0.0093 mV, 0.037 LSB, 0, 3.33 ps | ≤ 1 mV, ≤ 1 LSB, 0, ≤ 20 ps | schematic, loop bench, CI |
| measured Icp up and down, Gm, DAC LSB | 43.1, 42.4 µA, 0.542 mS, 0.122 µA | | schematic, loop bench, CI |
| ring gain at 4 GHz (band 3), per mA of itune | 4.53 GHz | | schematic, loop bench, CI |
| model crossover and phase margin at N = 16, measured gains, Ki 1·2^−5 | 7.36 MHz, 70.8° | 4 to 12 MHz, ≥ 50° | model, loop bench, CI |
| logic bench failures (slow part at 0.92 GHz and a Ki write of 0 among the cases), unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus, logic bench, CI |
| bandwidth over N = 10 to 16 and σ/2 to 2σ, lowest and highest | 7.42, 7.88 MHz | 4 to 12 MHz | model on blocks measured on the schematic, model bench, CI |
| smallest phase margin over the same | 63.3° | ≥ 50° | model, model bench, CI |
| smallest phase margin and bandwidth over the same at the other two of −40, 25 and 125 °C (at ss, −40 °C is the slow and cold crossing) | 54.5°, 5.85 to 10.53 MHz (ss 50.8°, 5.25 to 7.76 MHz; ff 69.0°, 7.85 to 10.35 MHz) | ≥ 50°, 4 to 12 MHz (rows of the project) | model on blocks measured on the schematic at those temperatures, model bench, CI |
| zero factor and pole factor at N = 16, Ki 1·2^−5 from the control register | 5.86, 9.13 | | model, model bench, CI |
| integrated jitter, 10 kHz to 100 MHz (estimate, DAC without carry errors) | 2.33 ps | ≤ 4 ps | model from .noise and impulse sensitivity, model bench, CI |
| largest jitter shares: Gm, ring mirror, DAC, DAC quantisation and limit cycle, bias (estimate) | 1.12, 1.00, 1.00, 0.93, 0.88 ps | | model bench, CI |
| reference share, from 100 fs of white edge jitter at the reference (estimate) | 0.034 ps | | model bench, CI |
| peak phase error of the full-range ramp at 5 °C/ms, each direction at N = 10 and 16 from the start whose hand-over comes latest, cycle slips, DAC without carry errors | 31.0 ps, 0 (ss 24.6 ps, ff 29.3 ps) | ≤ 40 ps, 0 | model with the logic's copy, model bench, CI |
| kick of a fresh entry at N = 16, the step table counted at the hand-over's temperature | 4.1 ps (ss 6.0 ps, ff 4.4 ps) | ≤ 10 ps (row of the project) | model, model bench, CI |
| pump current with the boost leg on, up and down; boosted loop's largest crossover and smallest margin over N = 10 to 16 and σ/2 to 2σ | 129.2, 129.0 µA; 22.5 MHz, 65.1° (ss 28.4 MHz, 53.8°) | | schematic and model, model bench, CI |
| windows to flag ±0.5% (worse of N = 10 and 16), flags during the ramp | 2, 0 | ≤ 2, 0 | model with the monitor RTL under cocotb, model bench, CI |
| lowest (band 31) and highest (band 0) frequency | 1.29 and 5.14 GHz | ≤ 2.4 and ≥ 4.2 GHz | schematic, oscillator bench, CI |
| smallest overlap of neighbouring bands | 0.482 | ≥ 0.25 | schematic, oscillator bench, CI |
| the same at 125 °C: lowest, highest, overlap | 1.33, 5.05 GHz, 0.465 | ≤ 2.4, ≥ 4.2 GHz, ≥ 0.25 | schematic, oscillator bench, CI |
| up step of the 4 GHz band pair, change from 25 to 125 °C (ss 3.06%, ff 8.26%) | 3.66% | within ±2% | schematic, oscillator bench, CI |
| static phase error at the sampler inputs, \|mean\| + 3σ over 30 seeds at 15 mV, each seed from its own operating point (ss, ff) | 2.46 ps (5.47, 2.36 ps) | ≤ 12 ps | schematic, detector bench, CI |
| vref's shift from its level without offsets, \|mean\| + 3σ over the same seeds (ss, ff) | 350.7 mV (259.0, 404.6 mV) | ≤ 20 mV (row of the project, not met) | schematic, detector bench, CI |
| pump's net charge a cycle at the lock point, \|mean\| + 3σ over the same seeds (ss, ff); pump gain over the seeds | 2.59 fC (2.60, 2.79 fC); 0.0 to 137 µA (0.3 to 94, 0.7 to 197 µA) | | schematic, detector bench, CI |
| worst neighbouring phase spacing error at the buffers, \|mean\| + 3σ over 30 seeds, each at 4 GHz with its own band and word (ss, ff) | 11.55 ps (11.25, 11.86 ps) | ≤ 6 ps (not met) | schematic, phases bench, CI |
| seeds of 30, tuning path seeded too, whose fastest setting runs under 4.2 GHz or slowest over 2.4 GHz (ss, ff) | 1 (8, 6) | 0 (row of the project, not met) | schematic, phases bench, CI |
| power of the core at 4 GHz with the word held (ring 4.30, buffers 0.66, DAC 0.49 mW), and with the logic's 1.0 mW estimate | 5.74 mW, 6.74 mW | ≤ 20 mW | schematic, power bench, CI |
| peak phase error of a hand-over through the final flops and the transistor DAC, worse direction (ss, ff) | 0.88 ps (2.13, 0.39 ps) | ≤ 5 ps (row of the project) | schematic, hand-over bench, CI |
| bias start-up; pump up/down mismatch over vref ± 60 mV; pump leak on hold | 6.6 ns; 2.84%; 0.19 nA (ss 7.5 ns, 3.71%, 0.12 nA; ff 5.2 ns, 2.64%, 0.21 nA) | ≤ 1 µs, ≤ 5%, ≤ 119 nA (rows of the project) | schematic, bias and pump benches, CI |
| divider count error and duty over N = 10 to 16 at 5.04 GHz; Gm linearity over ±60 mV | 0, 49.6 to 54.9%; 1.08% (ss 2.33%, ff 0.66%) | 0, 40 to 60%, ≤ 2% (rows of the project) | schematic, divider and tuning benches, CI |
| DAC carries over 30 seeds: worst DNL \|mean\| + 3σ, carries that fall | 128 LSB, 505 of 930 (ss 95.6 LSB, 490; ff 161 LSB, 521) | ≤ 0.5 LSB, 0 (not met) | schematic, tuning bench, CI |

The model and oscillator benches run at tt, ss and ff, and their figures at every corner are in doc/datasheet.md. The bias block's reference falls with heat about as fast as the ring speeds up at a fixed current, so a word near mid-scale never reaches an end of its range. The model bench therefore judges the ramp on cases that must hand over, at N = 10 and 16 in each direction, each from the start (a band next to the mid-scale choice and a band-map scale) whose first hand-over comes latest in the ramp, by 95% of it, on band maps at −40, 25 and 125 °C and with the step table counted as the logic counts it at the start temperature (doc/model.md). The up step of the 4 GHz band pair moves 3 to 8% between the temperature ends (step_drift row, open with three attempts in the failure note on step drift), so these entries are up to 30 LSB stale when their hand-over comes. A stale entry holds the phase at about its frequency error over 2π·fc·f0, 3 ps a stale LSB at tt. For the 64 cycles of each hand-over's hold-off the pump's boost leg therefore triples Icp, and the word moves 1 LSB a decision for 32 cycles, then 1/2 and 1/4 LSB. The ramp row is met at every corner (31.0, 24.6 and 29.3 ps at tt, ss and ff, no slip), and a fresh entry kicks by at most 6.0 ps. The ramp, the quantisation loop and the jitter estimate take the DAC as ideal, one LSB a code with no carry error, while the DAC's carries fall on seeded parts (carry rows below, design review finding 41), so the ramp and jitter figures hold for a monotonic DAC only. The boosted loop keeps 53.8° of margin at ss, where its crossover reaches 28.4 MHz, for the few tens of cycles that it runs. A slow part whose band 31 runs at 0.92 GHz now calibrates, because the step table's dead-div8 test is a ring below 250 MHz. The loop bench runs whole at tt, ss and ff, and every loop row is met at every corner in the clean-clone CI run, on the schematic with the boost leg off: lock 11.33, 10.49 and 16.07 ps, count 0, correction sign 1, step agreement 3.18, 3.39 and 0.98%, and a pull of 1 LSB at tt, ss and ff, with the hold rows at tt (vp within 0.0093 mV, itune within 0.037 LSB, no slip, relock 3.33 ps). The oscillator fit behind the settling run agrees with a probe of the whole core at the lock word within 0.16 LSB at every corner (failure note on the fit's window). Every level input and integrator bridge of the loop decks reaches its gates through 1 kOhm, the boost line included, and one solver setting is shared by every deck (doc/failures on the solver tolerances).

![Settling run at tt](doc/plots/lock_transient.png)

The plot is made by `make plots` (scripts/plots.py) from the loop bench's settling run at tt in the clean-clone CI run of commit 22466c4.

Rows of the specification that are not met or not built yet stand in `signoff/pending` with their reasons, and CI prints that list before the sign-off report. That list is the one list of what is still open.

## Transistor benches

Each bench below runs at tt, ss and ff in CI, except the power bench, whose row is set at tt. The seed benches draw a Gaussian threshold offset of σ = 15 mV for every transistor instance from fixed seeds, run one ngspice process a seed, and print |mean| + 3σ over 30 seeds with the worst seed beside it.

- **detector.** Bias, PFD, charge pump (hold and boost low) into its filter and the transconductor, and the bang-bang sampler, with the reference through the loop bench's clock driver and the divided clock through the program counter's output stages. One transient a seed holds two check cycles (the divided edge 31 ps early and 33 ps late at the sampler inputs, which must give opposite decisions of the right sign) and ten bisection cycles, in which each retimed decision moves the next divided edge by half the last step. The lock point is the skew at the sampler inputs where the decision flips, to 0.06 ps. Each seed starts from its own operating point, found with the PFD's flops held reset, and a run whose vref moves by more than 2 mV fails. The bench reads vref there, and takes the pump's net charge a cycle at the lock point from a straight line through the bisection cycles' charges (the current through Rp and Cripple). At 4 of 30 seeds the bias core's current collapses and the pump gives under 3 µA at tt (failure note on the bias core under mismatch), which no row judges yet.
- **phases.** Ring, band line drivers, band banks and buffers into 20 fF a phase, with itune from the bias, DAC, transconductor and pump on hold. ph0 drives the real prescaler, counters and div8. The tuning path carries no offsets, because the loop relocks around them. The band and word that give 4 GHz are first found without offsets, and each seed is then brought to 4 GHz within 1% with its own band and word, as calibration and the loop would put that part. The seed's runs aim on the band map without offsets, scaled by the seed's frequency ratio against the same short run without offsets, then on the secant of its two nearest whole runs, five runs at most. A seed that misses 4 GHz at the fastest or slowest setting, or within the five runs, is printed and fails the bench. Every search and seed run starts held at the levels of the guessed band at mid word and switches its band and word lines to its own setting. Each seed also runs its fastest setting (band 0, word 1023) and its slowest (band 31, word 0) with the tuning path seeded too, on a deck without the divider, and the range_seeds row counts the seeds whose fastest setting runs under 4.2 GHz or whose slowest runs over 2.4 GHz. Each seed's figure is the worse of its rising and falling edges' worst neighbouring spacing error over three settled cycles, against an eighth of each cycle's period (`hopvine.measure.phase_spacing`).
- **power.** The whole core at the 4 GHz lock point with hold asserted and the integrator held on its preset, each block on its own supply branch, averaged over one reference cycle. The shares must add up to the total within 1%.
- **handover.** Bias, pump on hold, transconductor, DAC and oscillator with the prescaler's and monitor's clock gates on ph0, and the integrator RTL through d_cosim, whose preset loads word 960 of the slower band of the 4 GHz pair, the matching word of the faster band, and back, on three reference edges. The matching word comes from a step run on the same deck. The kick is the largest error of the ph0 edges against the clock that the old period extrapolates to the edge and the new period carries on, so the preload's quantisation is taken out. The model bench runs the same decks and takes the band switch's first moment in its ramp from them.
- **Block benches.** Bias start-up, the pump's mismatch over vref ± 60 mV and its leak on hold, the divider at N = 10 to 16 on a 5.04 GHz input, and the tuning bench's Gm sweep and DAC carries over 30 seeds are rows of the project. The sampler bench has no row of its own and runs by hand, since the detector bench judges the sampler in place.

The loop, detector, phases, power, hand-over, pump, bias and divider decks run the loop bench's solver setting (Gear of order 2, KLU, trtol 7). The detector bench keeps steps within 2.8 ps around every reference edge and allows 100 ps between them; two seeds at tt moved by under 0.07 ps at a 3 ps limit throughout. The bias bench keeps a 20 ps limit, which moved start-up by 0.013 ns against a 3 ps limit.

## How the loop is checked

The whole transistor loop cannot settle within CI's time, so the loop bench makes the two runs that the specification allows, at every corner:

- **Fit.** The ring, band bank, buffers, DAC, transconductor, pump (on hold) and bias run on transistors at three words of the band that holds 4 GHz. The PFD and sampler are left out. ph0 drives the transistor divider and the monitor's div8 at the fit's N, so the ring sees the switching drains that it sees in the whole core. div carries the gates of the PFD and sampler inputs, and div8 the input capacitance of the logic's clock buffer, as in the whole core. A parabola in word through their frequency, itune voltage and itune current gives the behavioural oscillator, the lock word, the ring gain and the LSB, and the same run gives Gm. The pump is run on its own for Icp up and down and its net charge a cycle, and the transistor divider must divide by exactly N.
- **Settling run.** The behavioural oscillator and divider close the loop with the PFD, charge pump, transconductor, DAC, bias and sampler on transistors and the integrator RTL in Icarus through d_cosim. It starts 4 LSB above the lock word with the divided edge about 100 ps late, and runs 48 cycles with 20 ps steps between reference edges and steps within the 3 ps limit around them. `lock_error_ps` is the peak phase error at the sampler inputs over the last 40 cycles, and `integral_pull_lsb` is how far the word moved towards the lock word.
- **Transistor runs.** One probe of the whole core measures its own frequency at the lock word and corrects the word, and the reference is placed on the probe's divided edges at the static error that the pump's measured curve needs. Two runs of the specification's ten reference cycles follow, side by side, with a ±20 ps reference step at cycle 2. Each stops 0.15 ns after its count window closes, half a period after its tenth reference edge. They start on a divided edge at or after 4 ns and at least one divided period after the probe's first one, so that the integrator's preset edge is paired before the pump is released, and this holds at any N. The spur is read over the locked cycles before the step.
- **N = 10.** At tt the fit, divider deck, probe and both transistor runs are repeated at N = 10 (2.5 GHz) with a band and lock word of their own, and their figures carry `n10` ahead of the unit.
- **Count and sign.** `count_error` is the pairing's slip check over the ten cycles. A lost divided edge stops the pairing with an error, so the bench fails and prints no count, and an extra divided edge counts 1. `correction_sign` is 1 when both steps are corrected in the right direction. A loop that does not correct (a dead pump or transconductor) leaves the step in place and gives a sign of 0, and a loop that slips a cycle gives a count of 1 or stops the pairing.
- **Model.** The z-domain model (doc/model.md) uses the Ki that the logic applies after reset (1·2^−5), the same in the loop and model benches, and gives crossover and phase margin at N = 16 for the measured pump and transconductor. `step_agreement_pct` compares the difference of the two runs' errors (e₊ − e₋) with the model's (m₊ − m₋), both started from the runs' mean first error, over the cycles from the step on. The start error, static offset and drift that the two runs share cancel in the difference, so the figure is the loop's answer to a 40 ps step alone, as a share of the model's largest difference.

Every deck of the loop bench runs Gear of order 2 with ngspice's default chgtol and reltol, trtol 7 and KLU, at a 3 ps step limit at every corner, the divider deck included. BSIM-CMG returns NaN when a long step crosses an edge that no source announces, so the limit stays short. chgtol 1e-16 runs the ring about 0.1% faster (8 LSB at 4 GHz at tt) at three times the CPU, and the fit, probe and transistor runs share one setting so that the bench agrees with itself (doc/failures on the solver tolerances). Every level input of the core (en, hold, p0 to p3, s) and every bridge output of the integrator reaches its gates through 1 kOhm, never straight from an ideal source. The divider deck skips ngspice's direct Newton start of the operating point and goes straight to gmin stepping. The settling and hold decks seed itune by `.nodeset` at the fitted level of word 0, which the DAC holds during the operating point, because their gmin stepping failed at ff from some fits (failure note on the loop at N = 10 and ff). A deck that stops keeps its records, and the bench prints where it stopped and the phase errors that it had recorded, but no figure. The hold case runs on the settling run's deck at tt only: hold is asserted with the reference 5% slow for 16 cycles, and the loop is then released for 48 cycles at the step limit, with no window breakpoints. Relock is the peak phase error over the last 8 released cycles.

The oscillator bench drives itune from the transistor bias, DAC, transconductor and pump on hold, and switches the word and band lines along each transient. It measures bands 0 to 30 at words 0 and 1023 (band 31, which the logic can also select, is not measured yet), at the corner's temperature and at the other end of its range over the bands that reach 2.4 to 4.2 GHz with one more on either side. Each setting's frequency pools the rising and falling edges of the eight ring nodes over about one cycle, and the up step of the 4 GHz pair is bracketed by two words of the faster band. It runs KLU at ngspice's default reltol, as the loop bench does. Against the reltol of 2e-3 that it ran before, a run at tt moved the overlap from 0.4793 to 0.4801, the range ends by under 0.2 MHz and step drift from 3.69 to 3.67%, each under 2% of the distance to its bound, at 580 CPU-s (`signoff sim` at tt, against the CI run of the tree before).

The model bench measures Icp, R, Cripple, Gm, the DAC LSB and step, the band maps at both temperature ends, the ring's impulse sensitivity and the noise sources on transistors at its corner, and then runs the loop model over N = 10 to 16 and σ/2 to 2σ, the jitter estimate, the full-range temperature ramp with the model's copy of the logic, and the monitor RTL under cocotb. The logic bench runs `pll_logic` in Icarus under cocotb around a plant built from the model's equations (doc/logic.md).

## CPU time

| bench | tt | ss | ff |
|---|---|---|---|
| loop (tt with the runs at N = 10 and the hold case) | 82.4 | 34.1 | 48.1 |
| phases | 36.0 | 34.8 | 47.0 |
| model, the whole bench with its Python ramp and Icarus | 26.2 | 22.8 | 36.2 |
| tuning | 20.7 | 34.6 | 19.2 |
| oscillator | 10.5 | 10.2 | 12.3 |
| detector | 10.4 | 13.3 | 11.5 |
| hand-over | 3.0 | 2.7 | 3.6 |
| power | 2.8 | | |
| logic | 2.8 | | |

The table gives CPU-minutes from each command's own `cpu_s` (`cpu_seconds` for the logic bench, `cpu_total_s` for the model bench) in the clean-clone `.ci/run` of commit 22466c4 with an empty HOME, alone on the machine. That run took 86 minutes wall, with make and the tests taking about 3 of them, and it ended SIGNOFF OPEN, with 42 of 52 rows met and every failing row on the open-items list. `.ci/run` takes the CPU of every process that the sign-off run started, Python and the deck benches included, from the shell's own accounting: 551.5 CPU-minutes, against 388.3 in the run of commit 21ef003. The run is over the 75 minutes wall that the sign-off run must keep within. Every bench took 20 to 55% more CPU than in the run of commit 21ef003, the logic bench among them (1.8 to 2.8 CPU-minutes), although its RTL and plant did not change, so most of the rise comes from the machine and not from the tree. The loop bench also runs with the 0.33 pF Cripple, and the model bench runs the pump and Gm at two more temperatures. No bench has been cut yet (failure note on the sign-off budget).

CI gives each bench one worker of its own and the loop bench three, and lists the longest benches first. With two workers a bench, the run of commit c923796 held the machine at a load of 13 to 18 on 8 cores and took 507.8 CPU-minutes in 70 minutes wall. With one worker a bench, the run of commit ea0dc7c stayed at a load of about 12 in its first half and under 10 after that; there the loop bench took 123.4 CPU-minutes against 139.9 and the tuning bench 52.4 against 87.3, while the oscillator bench took the same. The machine's load was not recorded in the run of commit 21ef003. The phases bench is still over the 20 CPU-minutes a corner that the budget leaves it (failure note on the phases bench's cost).

## Commands

| what | command |
|---|---|
| the main job: the loop at the typical corner (settling run and whole transistor runs) | `make loop` |
| the tests | `make test` |
| the logic bench | `make logic` |
| sign-off, every bench at every corner | `make signoff` |
| the swap study of the settling run, written to doc/loop-swaps.md | `make swaps` |
| the sizing tables (committed) | `make tables` |
| each block's shortest bench at the crossings of the ranges, written to doc/crossings.md | `make crossings` |
| every bench at tt with the wire loads doubled, written to doc/wire-loads.md | `make wires` |

`make` builds the Python environment in `.venv` and the RTL images for the simulator. CI runs `.ci/run`, which installs what it needs, runs `make test` and then `signoff run signoff/hopvine.toml`.

## Tools

The project needs ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. The specification names the Python package control; it is served on PyPI as `control` (python-control) and used as such.

`signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open-items list `signoff/pending`, which CI prints. Every row of the specification, cell and fault that is not yet built or met stands in that list with its reason.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one hand-written subcircuit a leaf block, and the levels oscillator, divider and pll_core |
| benches/ | ngspice decks and Python command benches |
| rtl/ | synthesisable SystemVerilog, `pll_logic` and its modules |
| model/ | the sampled loop model, the temperature ramp, the model's copy of the tracking logic and the monitor run |
| hopvine/ | the ngspice runner and the measurement code of the benches |
| scripts/ | the table sweep, the RTL build, plots, the swap study and the crossing and wire-load studies |
| studies/ | the configuration of the crossing corners, run by `make crossings` outside CI |
| tables/ | gm/ID, current density, fT and inverter delay of the kit's devices, made by `scripts/tables.py` |
| tests/ | pytest and cocotb tests; cases/ holds inputs that the project writes, fixtures/ files from elsewhere |
| doc/ | datasheet, design notes, the design review table and notes of failures met on the way |
