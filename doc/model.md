# Loop model

The loop is judged as the sampled system that it is. Phase is counted in seconds at the reference edges, and the phase error e[k] is the time of the divided edge minus that of reference edge k, positive when the divided clock lags and the pump sources into vp. Every current, transconductance and gain in the model is referred to `itune`, so KI is in Hz per ampere of `itune` current (the ring carries about five times that current). The model lives in `model/loop.py` and uses numpy, scipy and python-control with dt = 4 ns.

## Loop gain

The open-loop gain from e to the advance of the divided edges is the sum of two paths, each ending in the ring and divider:

L(z) = Kp (1 − a) z / ((z − 1)(z − a)) + Ki' / (z − 1)²

| symbol | value | meaning |
|---|---|---|
| Kp | KI·Gm·R·Icp·T/N | proportional gain per cycle |
| a | exp(−T/(R·Cripple)) | ripple decay over one cycle |
| Ki' | Kbb·Ki·Ilsb·KI·T²/N | integral gain per cycle |
| Kbb | √(2/π)/σ | linearised gain of the ±1 sampler |
| T | 4 ns | reference period |

The three parts are these:

- **Pump and filter.** At each edge the pump delivers a charge Icp·e into R ∥ Cripple, so vp − vref = (Icp·e/Cripple)·exp(−t/(R·Cripple)) afterwards, and the transconductor turns it into Gm·(vp − vref) of `itune` current.
- **Sampler, accumulator and DAC.** The decision at edge k enters the accumulator at edge k+1, and the DAC holds the new word for the following cycle, so the first effect on phase is seen at edge k+2.
- **Ring and divider.** The ring runs KI·ΔI faster, and each excess ring cycle moves the divided edge by the ring period T/N. Integrating over whole cycles gives the factor 1/(z − 1) in both paths and the (1 − a) z/(z − a) shape of the filtered pulse.

The model rests on these assumptions:

- The pump pulse lasts about |e|, which is tens of picoseconds against 4 ns, so its charge is taken as an impulse at the edge.
- Gm, the `itune` mirror and the ring respond at once, and the DAC settles just after the edge.
- The word is continuous in L(z). The sampler is linear with Kbb, which holds while the timing error at its inputs is noisy with rms σ.

With Ki = 0, no ripple capacitor and a small gain, L(z) reduces to Kp/(z − 1), and its crossover equals fc = Icp·R·Gm·KI/(2πN) of the continuous loop. The tests use this case, together with a brute-force integration of the ring phase after one pump pulse, to pin the gain and its sign.

Crossover and phase margin are read from L(e^{jωT}) on a grid of 4000 points a decade from Nyquist down six decades, interpolated at the unity-gain crossing. Every call also runs python-control's `stability_margins` and stops with an error if the two differ by more than 0.05° or 10^−4 in frequency. python-control fails on the pure 1/(z − 1) loop, and there the grid result stands alone.

## Placement

`size()` places the loop at a given ring gain with these rules, taken from the thesis "A CMOS Fractional Frequency Synthesizer for a Fully Integrated S-Band Extravehicular Activity (EVA) Radio Transceiver" (Texas A&M University, 2014), section 2.3, with alpha = 6 and beta = 4:

- The crossover of the sampled L(z) is solved to 7.5 MHz at N = 16.
- The ripple pole 1/(2π·R·Cripple) is placed at 4·fc. The circuit now has it about 9 times above fc at tt, so that the margin holds at ss and −40 °C, where the pump's current falls and the zero nears crossover.
- The zero fz = Kbb·Ki·Ilsb/(2π·Icp·R·Gm), where the integral and proportional currents are equal, is placed at fc/6.

Icp, R and Gm share the change from the plan (50 µA, 7 kΩ, 0.54 mS) in equal ratios. Ki takes the value m·2^−e (m = 1 to 15, e = 2 to 9) that puts the zero nearest fc/6. The zero then lands within half a grid step of fc/6, which is at most 6.1% while Ki is 2^−6 or more. Below 2^−6 the steps are coarser, and a ring gain that needs Ki outside the register raises an error. The margin is then read with σ halved and doubled, because Kbb moves the zero by the same factor.

The plan gives no value for σ, so the model assumes 2 ps until the noise estimate supplies one. With 2 ps the plan's Ki = 2^−5 puts the zero at fc/6.1, which agrees with the plan.

For N = 10 the command uses the N = 16 ring gain unless `--kvco-n10-hz-per-ua` is given. At a fixed ring current KI is close to f/Iring, so the gain at 2.5 GHz is lower and the N = 16 value bounds the N = 10 crossover from above. With KI scaled by 10/16, L(z) at N = 10 is the same as at N = 16.

## Figures at the plan's ring gain

The figures below come from the model alone, not from a simulation. All were made by `.venv/bin/python -m model.loop --kvco-hz-per-ua 4e6` (KI = 4 GHz/mA at `itune`, σ = 2 ps, Ilsb = 0.117 µA).

| figure | value | source |
|---|---|---|
| crossover at N = 16 | 7.500 MHz | model, command above |
| phase margin at N = 16 | 65.8° | model, command above |
| phase margin at N = 16, σ/2 and 2σ | 57.1° and 70.6° | model, command above |
| crossover at N = 10, N = 16 ring gain | 11.50 MHz | model, command above |
| phase margin at N = 10, N = 16 ring gain | 61.6° | model, command above |
| phase margin at N = 10, σ/2 and 2σ | 55.2° and 64.9° | model, command above |
| Icp, R, Cripple, Gm | 49.99 µA, 6.999 kΩ, 0.758 pF, 0.540 mS | model, command above |
| Ki | 1·2^−5 | model, command above |
| zero and pole factors | 6.10 and 4.00 | model, command above |

With `--kvco-n10-hz-per-ua 2.5e6` added, the N = 10 rows equal those of N = 16.

## Figures with the gains measured at tt

The loop bench and the model bench both measure the ring gain, the DAC LSB, Gm and the pump's up and down currents at their corner and read the model's margins with them (the model bench's methods are given under Measurements below). Every transistor now carries its junction areas and perimeters, which slowed the ring and lowered its gain at 4 GHz. The pump's source and sink were then taken from 63 to 69 fins (39 to 43 µA) to bring the crossover at N = 16 back to 7.5 MHz. The figures below come from the model with the parameters of one `HOPVINE_WORKERS=2 signoff sim signoff/hopvine.toml model --corner tt` run on this tree, and the column before the change from the same command on the tree with the 63-fin pump. The loop bench has not been run on the junction-loaded circuits.

| parameter or figure | 63 fins | 69 fins (this tree) | source |
|---|---|---|---|
| KI at 4 GHz (band 3), per mA of itune | 4.575 GHz | 4.578 GHz | schematic, model bench band map |
| DAC LSB | 0.1219 µA | 0.1219 µA | schematic, model bench band map |
| Gm | 0.5517 mS | 0.5517 mS | schematic, model bench |
| Icp up and down | 38.80 and 38.96 µA | 42.48 and 42.66 µA | schematic, model bench pump run |
| R and Cripple | 7.00 kΩ, 0.762 pF | 7.00 kΩ, 0.762 pF | schematic, model bench |
| σ at the sampler (estimate) | 2.34 ps | 2.25 ps | model, noise estimate |
| Ki | 1·2^−5 | 15·2^−9 | model, placed from the measured KI, LSB and σ |
| crossover at N = 16 | 6.90 MHz | 7.47 MHz | model, measured parameters |
| phase margin at N = 16 | 65.0° | 65.8° | model, measured parameters |
| zero and ripple-pole factors at N = 16 | 5.01 and 4.33 | 6.07 and 3.99 | model, measured parameters |

The bench did not yet print the N = 16 figures in the run with 63 fins, so that column was computed by `model.loop.margins()` from the run's saved measured set. The smaller σ with the larger pump current moved the placed Ki down by one step. Before the junction rule both benches measured 4.94 GHz/mA at tt, and the loop bench's model gave 7.33 MHz at N = 16 with the 63-fin pump.

## Step response

`step_response()` runs the same equations cycle by cycle and returns e[k] for a reference delayed by `step_s` from edge 0 on, so e drops by `step_s` at edge 0, with the sign that the loop bench measures (divided edge minus reference edge). With `sampler="linear"` it matches the closed loop 1/(1 + L(z)) to 10^−6. With `sampler="sign"` the sampler gives ±1 and the DAC takes the integer part of the word, as in a noiseless transistor run, where the sampler gain is set by the limit cycle rather than by σ. That mode is the one for the comparison with the transistor loop. The word is kept exactly, as the accumulator's nine fraction bits keep it for every Ki, and it starts half an LSB from either DAC step.

## Step response from lock

`locked_step_response()` is the case of the loop bench's whole transistor runs, which start in lock at a static phase error set by the word and the pump. The proportional path is linear about that static error, so the pump acts on the departure from it. The sampler gives ±1 on the whole error, and the word starts exactly on a DAC step because the accumulator's preset clears its fraction bits. The first early decision therefore lowers the DAC by one LSB at once, while a late one needs 1/Ki cycles to raise it. The step is applied from edge `step_cycle` on, and e[k] is returned from edge 0, with e equal to the static error until the step.

A transistor run does not start exactly on its static error. The probe places the reference a few ps off it, and the proportional path then closes on the static error from the first cycle on. `started_step_response()` is the same loop with the pump balanced at `static_s` and the first edge at `start_s`. With `start_s` equal to `static_s` it gives exactly the locked response.

The loop bench runs the started response twice, for the +20 ps and the −20 ps step, both from the mean of the two transistor runs' first errors and with Icp, Gm, the DAC LSB and the ring gain measured at its corner. `step_agreement_pct` compares the difference of the two runs (e₊ − e₋) with the difference of the two model responses (m₊ − m₋). The start error, the static offset and the drift that the two runs share cancel in the difference, so the figure is the largest gap over the cycles from the step on, as a share of the model's largest difference.

## Functions

| function | returns |
|---|---|
| `loop_gain(params, n)` | L(z) as a `control.TransferFunction`, dt = 4 ns |
| `proportional_gain(params, n)`, `integral_gain(params, n)` | the two paths of L(z) |
| `margins(params, n)` | `(crossover_hz, phase_margin_deg)` |
| `margins_over_sigma(params, n)` | margins at σ/2, σ and 2σ, keyed 0.5, 1.0 and 2.0 |
| `size(kvco_hz_per_a, n=16, fc_target=7.5e6, sigma_s=2e-12)` | a full parameter set with Icp, R, Cripple, Gm and Ki as mantissa and exponent |
| `step_response(params, n, cycles, step_s, sampler="linear")` | e[k] in seconds for k = 0 to cycles − 1 |
| `locked_step_response(params, n, cycles, step_cycle, step_s, offset_s=0.0)` | e[k] in seconds for k = 0 to cycles − 1, from a static error offset_s |
| `started_step_response(params, n, cycles, step_cycle, step_s, static_s, start_s)` | e[k] in seconds for k = 0 to cycles − 1, balanced at static_s and started at start_s |

A parameter set is a dict with the keys of `PLAN`, in SI units. A missing or unknown key, a negative, zero or NaN value, or N outside 10 to 16 raises an error, and the command exits non-zero on a bad ring gain.

## Temperature ramp and monitor

`model/ramp.py` runs the loop cycle by cycle at 250 MHz through the full range, heating from −40 to 125 °C and then cooling back, at 5 °C/ms unless told otherwise (about 8.25 million reference cycles a direction). Each direction starts in lock at its own end temperature, and the step table is calibrated from the band map at that temperature, as the logic counts it at start-up (see the step table below). The loop then settles for eight windows before the temperature starts to move. By default the band is the one that band search would leave (the band holding N·250 MHz nearest mid-scale). The model bench runs the hand-over cases below instead.

### Hand-over cases

The bias block's reference holds the ring's frequency at a fixed code within about 2% over the range, so a word near mid-scale never reaches an end of its range, and the mid-scale ramp makes no hand-over at any corner. The bench therefore judges the ramp on cases that must hand over, at N = 10 and N = 16, each direction on its own. An entry goes staler the further the temperature has moved since calibration, so each case is the start whose first hand-over comes latest in the ramp, but by 95% of it.

- A start is a band (the mid-scale choice or a band next to it, which the bracket search can leave) and a scale on the whole band map, as a ring a little faster or slower than the one measured (0.86 to 1.16). The word need not move one way all through the ramp (at tt and N = 10 it rises by about 105 LSB from 125 to 25 °C and falls back by −40 °C), so its path is read from the band maps at 200 points along the ramp, for every scale of a grid in steps of 0.02% and for the scales that put the path exactly 2 LSB past an end at 95%.
- A start qualifies when its word lies between 64 and 960, the band it hands over to is mapped, and its path is at least 2 LSB past the end by 95% of the ramp, so that the tracking lag cannot hold the word short of it. Of those, the start whose path first reaches the end latest is taken, and of equal ones the scale nearest 1. The bench prints the predicted share.
- The cycle run must then hand over by 95% of the ramp. If the hand-over comes later or not at all, the start is moved back by 2% of the ramp and run again, at most three times. A hand-over that comes more than 3 LSB of path before the predicted point stops the bench, because the search would then no longer find the latest start.
- The step table stays the one counted at the start temperature, so every entry used is as stale as the temperature change since then makes it.
- Where no start hands over by 95%, the direction runs from the mid-scale choice, the bench prints the reason, and `model.ramp_directions_without_handover` counts it.

The ramp figures are the worst over the four cases. For each direction the bench prints the start (band, word, scale and the predicted share), the share of the ramp at which the first hand-over came, its preload error in LSB, its kick and the direction's peak. `model.ramp_handover_latest_share` is the earliest of these shares over the judged cases, so it shows how late the hand-overs are. `model.ramp_handovers_fewest` and `model.ramp_worst_kick_ps` are printed beside the rows. The monitor's false flags are counted on both directions at N = 16.

At N = 16 each direction that hands over also runs a fresh-entry case, from the same start with the step table counted at the temperature of its first hand-over. Its preload error is then the count's quantisation alone, and its kick is what the gear and the DAC's lag make on a nearly right entry. `model.fresh_kick_ps` is the larger magnitude of the two directions' first kicks.

Each direction runs in a process of its own. The two values of N run side by side when the bench has four workers (`HOPVINE_WORKERS`, 4 by default) and one after the other with fewer, so the ramp never holds more processes than the bench's workers. A cycle run takes about 20 CPU-s, so the six runs of a corner (eight with two steps back) cost about 2 to 3 CPU-minutes.

### Step table

`step_tables()` counts the entries as `rtl/step_table.sv` does, from the band map at the calibration temperature. Every mapped band is counted at words 64 and 960 over 2^13 reference cycles (a div8 count of the ring's frequency times 8192·4 ns/8, rounded down). An entry is interpolated in integers between the two counts of the band it lands in, counted once at that word, and corrected along the same slope. The divider rounds by adding half the divisor, and the word is clipped to 0 to 1023. A count below 1024 (a ring under 250 MHz) or a band whose count does not rise from word 64 to 960 ends the table with an error, as it ends calibration in the logic. The count leaves entries up to about 2 LSB from the band map's own word. On the logic bench's plant the 62 entries agree exactly with those of the RTL run in Icarus.

### Boost and gear after a hand-over

A hand-over on an entry that is k LSB stale leaves the ring off by Δf = k·KI·Ilsb (0.56 MHz a LSB at 4 GHz and tt). The proportional path turns a phase error into a frequency correction with the loop's crossover fc, so within a few cycles (its time constant 1/(2π·fc) is about five reference cycles at 7.5 MHz) the phase settles at

e ≈ Δf / (2π·fc·f0),

and stays there until the word has moved k LSB. At tt and N = 16 that is 3.0 ps a stale LSB, so an entry 25 LSB stale holds about 74 ps. The integral path at Ki = 1·2^−5 needs hundreds of cycles to move the word by k. The levers are therefore a smaller k (a step in LSB that drifts less with temperature, or finer bands), a larger fc for the cycles after the hand-over, and a faster word.

- **Faster word alone.** A gear of g LSB a decision moves the word in k/g cycles, but each decision reaches the DAC two edges after the error that made it. The word overshoots by about 2g, which is itself a frequency error of 2g LSB held for a few cycles. With g = 8 the last landing's gear brought a stale kick from about 70 ps down to 35 to 45 ps, and made a fresh entry kick by 25 to 37 ps.
- **Larger crossover.** fc must stay inside 4 to 12 MHz in lock, and the bandwidth rows reach 9.9 MHz at ss already, so a permanent change buys little.
- **Boost.** A second leg of the pump, switched on by the logic for the 64 cycles of the hand-over's hold-off, raises Icp and fc by B for those cycles only. The stale kick falls to about e/B, and the gear can then be small, because its overshoot is also held at a third of the phase.

We built B = 3 (the pump's boost leg carries twice the main leg's current) with a gear of 1 LSB a decision for 32 cycles, then 1/2 LSB for 16 and 1/4 LSB for the last 15 cycles of the hold-off, which takes up to 43 stale LSB before the boost ends. A gear of 1 LSB all through the hold-off leaves the word wandering by an LSB or two on a fresh entry when the boost ends, and the error that the word then holds is tripled at once (the model bench's fresh-entry case at ff gave 11.9 ps with that gear, in a `signoff sim signoff/hopvine.toml model --corner ff` run). The taper leaves a quarter LSB. The model bench prints the boosted loop's largest crossover and smallest margin over N = 10 to 16 and σ/2 to 2σ (`model.boost_bandwidth_max_mhz`, `model.boost_phase_margin_deg`). In `signoff sim signoff/hopvine.toml model` runs of this tree at tt, ss and ff they were 19.9 MHz and 51.8°, 22.3 MHz and 39.5°, and 17.8 MHz and 63.6° (model on block parameters measured on the schematic). At ss the ripple pole sits at only 2.4 times the plain loop's crossover, so the boosted loop has the least margin there. The boosted loop runs only for the 62 pulses of the hold-off, and the ramp's cycle loop carries its response. The bandwidth and margin rows judge the plain loop. A boost of 4 would take a 30 LSB stale kick from about 35 to 30 ps, but its margin falls under 50° at tt. The gear stays because without it the word has not moved when the boost ends, and the kick returns in full (84 ps on a 30 LSB stale entry at tt). `scripts/handover_study.py` runs every design on a measured set through the hand-over of each direction's stalest start with the entry set 0 and ±30 LSB from its fresh value. Its results are in the failure note on stale hand-overs.

The boost is `boost` of `pll_logic` (one flop beside the word and band of the final bank, launched on the hand-over's edge), `Tracker.boost` in `model/logic.py`, and the boost leg of `circuits/charge_pump.sp`, which steers its current into vref while boost is low so that its mirrors stay biased. The model bench measures the boosted pump's up and down currents in the same deck as the main leg's.

Each cycle runs these steps:

- The sampler decides early or late on the phase error plus a seeded Gaussian timing error of rms `sigma_s`. The decision is retimed by one edge and then clocks `model.logic.Tracker`, the logic's own copy of accumulation, drift tracking, preload, hold-off and entry refinement. Tracker gives the word and band for the cycle.
- The pump adds Icp·e to R ∥ Cripple, with the up current for a late divided clock and the down current for an early one, and the boosted pump's currents while `Tracker.boost` is set. The charge is turned into ring cycles as in `step_response()`.
- The ring frequency is read from the band map at the word and temperature. Frequencies are linear in word between the measured words and linear in temperature between the map's temperatures (two or more), and extrapolated beyond its ends. The transconductor's current is converted at the band map's local slope divided by the DAC LSB, so both paths share one ring gain.
- A word change makes the DAC current follow as a delayed first-order step (`dac_step`), and a band change does the same with `band_switch`. The cycles lost while they settle are taken from the cycle in which they fall. At a hand-over the two steps nearly cancel, so the phase is kicked by the difference of their first moments times the band's frequency step. The band switch's first moment is the DAC step's plus the difference that the bench's own hand-over run leaves (Hand-over kick, Measurement), not the moment fitted to a band switch alone.

A phase error beyond half a reference period counts as a cycle slip and is wrapped. The count that the lock detector would read (divided edges in each 1024-cycle window) is kept as well, and a window with |count − 1024| ≥ 3 counts as a count slip.

Ki comes from `ki_mantissa` and `ki_exponent` in the measured dict. Without them, `integral_code()` takes the register value that puts the zero nearest fc/6 at the ring gain interpolated for N·250 MHz.

### Results on the hand-over cases

The figures below are the model on block parameters measured on the schematic, from the model bench of the clean-clone `.ci/run` of commit c923796 at tt, ss and ff (σ with the quantisation share, band maps at −40, 25 and 125 °C, entries as the logic counts them, the boost leg's currents as measured). Each cell gives the share of the ramp at the first hand-over, its preload error, its kick, the direction's peak and the band map scale of the start.

| case | tt | ss | ff |
|---|---|---|---|
| N = 10 heating | 94.2%, −22.6 LSB, +25.4 ps, peak 25.5 ps (×1.1062) | 94.0%, −27.7 LSB, +30.7 ps, peak 30.7 ps (×1.0576) | 94.1%, −15.7 LSB, +20.6 ps, peak 20.8 ps (×1.0954) |
| N = 10 cooling | 57.5%, −15.9 LSB, +17.5 ps, peak 17.3 ps (×0.9114) | 58.2%, −15.7 LSB, +16.7 ps, peak 16.5 ps (×0.9986) | 57.3%, −11.0 LSB, +12.2 ps, peak 12.1 ps (×0.9343) |
| N = 16 heating | 91.1%, +23.1 LSB, −25.6 ps, peak 25.6 ps (×0.9639) | 93.1%, +19.5 LSB, −20.2 ps, peak 20.4 ps (×0.9855) | 91.0%, +23.5 LSB, −29.8 ps, peak 29.8 ps (×0.9122) |
| N = 16 cooling | 94.5%, +29.8 LSB, −31.8 ps, peak 31.8 ps (×0.9993) | 94.6%, +24.1 LSB, −22.8 ps, peak 23.1 ps (×0.9920) | 94.4%, +25.9 LSB, −31.8 ps, peak 31.7 ps (×1.0109) |
| N = 16 heating, fresh entry | +0.1 LSB, −2.8 ps | +0.5 LSB, +3.4 ps | −0.5 LSB, −5.8 ps |
| N = 16 cooling, fresh entry | +0.8 LSB, −2.1 ps | +1.1 LSB, +4.7 ps | +0.9 LSB, −5.9 ps |

- Every direction hands over, with no step back and no slip, and the monitor raised no flag on the N = 16 cases. With the 25 °C map the N = 10 cooling ramp hands over at ss and ff as well. Its word rises from 125 to about 25 °C and falls back after, so its latest hand-over comes near 57% of the ramp at every corner.
- The ramp row (40 ps) is met at every corner, with 31.8, 30.7 and 31.7 ps at tt, ss and ff, on entries up to 29.8 LSB stale, with the band maps at the loop bench's 3 ps step limit (failure note on the band map's step limit).
- The fresh-entry kicks are 2.1 to 5.9 ps (the project's own row allows 10 ps), so the boost and the tapered gear add little of their own.
- Before the boost, with the gear of 8, 4 and 1 LSB, the same kind of run of the model bench gave 36.4, 45.6 and 37.8 ps and fresh kicks of 20.7 to 34.8 ps (failure note on stale hand-overs).
- The largest scales (×1.106 at tt, ×1.095 at ff, both N = 10 heating) are a ring 10 to 11% faster than the one measured.
- The bench's whole CPU (`cpu_total_s`) was 1164, 1037 and 1670 s at tt, ss and ff, of which the ngspice decks (`cpu_s`) took 931, 792 and 1429 s, with the bench beside every other one of the sign-off run.

### Monitor

`model/monitor.py` runs `rtl/monitor.sv` on Icarus under cocotb. The testbench `model/monitor_bench.sv` generates a 250 MHz reference and a div8 clock whose period is set for each window from the model's ring cycles in that window. It holds `early` high for the window's count of early decisions. The periods and counts are written to a table before the run, and the testbench steps through it on the monitor's own window edges, so Python takes no part while the simulation runs. Every window's count must agree with the model's div8 count within 2 (an edge may fall on either end of a window in lock), and its imbalance must equal the fed early decisions exactly, or the run stops with an error.

- **Detection.** The loop is held in lock for three windows at the corner's temperature, and then the ring runs open at (1 ± 0.5%)·N·250 MHz from cycle 0, 341, 682 or 1016 of a window. The window in which the error begins counts as the first. The figure is the worst over sign and start. A case that is not flagged within 12 windows reads 13. The detection runs at N = 10 and N = 16, and the figure is the worse of the two, because N = 10 is the tighter case (128·N·0.5% is 6.4 counts against 10.24).
- **False flags.** Every window of both ramp directions at N = 16 is fed to the monitor, and the windows it flags are summed.

### Results

| key of `run()` | meaning |
|---|---|
| `peak_error_ps` | largest \|e\| over the ramp, worse direction |
| `cycle_slips`, `count_slips` | slips by phase and by lock-detector count, worse direction |
| `handovers` | band changes during the ramp, worse direction |
| `heating.start`, `cooling.start` | with handover set: band, word, scale, predicted and actual share of the first hand-over, steps back, or the reason no start hands over |
| `heating`, `cooling` | each direction's record: the figures above, mean and rms error, each hand-over's cycle, bands, kick and preload error in LSB, and the per-window ring cycles, early decisions and div8 counts that the monitor needs |

| function | returns |
|---|---|
| `ramp.run(measured, n=16, rate_c_per_ms=5.0, seed=1, workers=1, handover=False, fresh=False)` | the dict above; with two workers the directions run in two processes; handover runs the hand-over cases, fresh adds their fresh-entry runs under `fresh` in each direction's record |
| `ramp.step_tables(measured, temp_c, counted=True)` | up and down entries of every mapped band pair, as the logic counts them at temp_c, or the band map's own rounded words with counted unset |
| `ramp.hold(measured, n=16, temp_c=None, windows=4, seed=1)` | one direction's record at a fixed temperature |
| `monitor.detect_windows(measured, n=None, error=0.005)` | windows until ±error is flagged, worse sign and start; with no n, the worse of N = 10 and N = 16 |
| `monitor.false_flags(ramp_record)` | windows flagged during both ramp directions |

A missing key, a NaN, a band map of the wrong shape, a band map whose frequency does not rise with the word or fall with the band code, and a DAC or band step delay of a whole reference period or more all raise an error. A ramp that needs a band outside the map stops with an error that names the band, because the map holds only the bands that can reach 2.4 to 4.2 GHz.

### Checks on synthetic rings

The tests in `tests/test_ramp.py` and `tests/logic/test_monitor_model.py` use a ring of 5% band steps and a DAC span of 14% of the band, which is a model only and not a simulated circuit. They pin these known answers:

The figures below come from running the functions with the tests' inputs.

- With no hand-over, the word must move r LSB a cycle, so the mean sampler decision is r/Ki and the mean phase error is σ·√2·erfinv(r/Ki), negative while heating speeds the ring up. We get −5.93 ps heating and +6.22 ps cooling against ±6.21 ps (σ = 10 ps, seed 3).
- A band switch with no delay and a DAC 300 ps behind it kick the phase by 5% of 300 ps when the band slows (+15.0 ps) and by 5.3% when it speeds up (−15.8 ps). We get +14.7 and −15.7 ps.
- A step entry that has gone stale by k LSB holds the phase at −k·(LSB/f)·T/Kp until the integral path moves. With band 17 alone made 30 LSB faster at the hot end, the hand-over at 96% of the ramp preloads 29.4 LSB high, and we get −69.3 ps against −73.2 ps (no ripple capacitor, Ki = 2^−9).
- A pair of bands that count 16000, 17000 and 17792 (the faster) and 15000, 15900 and 16700 (the slower) at words 64, 512 and 960 gives, by the RTL's arithmetic worked by hand, an up entry of 373 and a down entry of 569. The band map's own up word is 377.6, because the correction runs along the chord of words 64 and 960. A band whose count does not rise and a ring under 250 MHz both fail, and a pair under 1 GHz counts on.
- With a drift of 700 LSB over the range, the search puts the path's first crossing of the end 2 LSB of drift before 95% of the ramp (94.7%), and the cycle run hands over between that point and 95%. A search that aims 4% too late is stepped back twice.
- With band 17 alone 30 LSB faster at the hot end, the latest hand-over out of or into band 17 preloads −28.6 LSB heating and +26.2 LSB cooling and kicks +44.7 and −40.4 ps. With the table counted at the hand-over the preload errors are +1.4 and +0.2 LSB and the kicks +20.1 and −15.3 ps, which are the gear's own.
- The monitor flags ±0.5% in one window when the error begins at a window edge and in two when it begins late in a window, at N = 10 and N = 16. An error of 0.2% is flagged at N = 16 (4.1 counts) and not at N = 10 (2.6 counts).

On the same ring with a drift of 2000 LSB over the range and σ = 2 ps, `run()` at 5 °C/ms took 76 CPU-s for both directions (four hand-overs each, peak error 2.9 ps), `false_flags()` took 225 CPU-s of Icarus for its 16,116 windows and found none, and `detect_windows()` took 8 s. The machine was shared with other simulations at a load of about 9 on 8 cores, so these times are on the high side. The monitor's share is set by Icarus, at about 14 ms a window.

## Model bench

The model bench (`benches/model.py`, bench `model` in the sign-off configuration) measures every block that the loop depends on at its own corner, on transistors, and runs the loop model, the noise estimate, the ramp and the monitor on what it measured. No measured quantity is typed in. Each deck includes the corner's header and the configuration's netlist. The decks at other temperatures use the same header with its temperature replaced. The band map is measured at −40, 25 and 125 °C at every corner, the corner's own temperature among them. Each temperature has its own probe and its own map decks, and they all run side by side.

### Measurements

| quantity | circuit | method |
|---|---|---|
| Icp up and down | bias, PFD and pump, vp held at vref, reference and divided clocks through inverter drivers | extra charge of a +100 ps and a −100 ps offset over that of zero offset, divided by 100 ps |
| pump on-time | the same run | longer of the up and down pulses at zero offset (the PFD's reset pulse) |
| R, Cripple | pump on hold with the transconductor on vp, `.ac` | R from the real part of the admittance between vp and vref at 100 kHz, Cripple from its imaginary part at 30 MHz |
| Gm | bias, transconductor, DAC at word 512 and the ring as its load, `.dc` | slope of the transconductor's current into itune over vp − vref = ±10 mV |
| band map, ring gain, DAC LSB | bias, pump on hold, transconductor, DAC, ring, band line drivers, band banks and buffers | one transient per temperature, band and word lines stepped between windows; each window gives the frequency at ph0 and the mean current into itune |
| DAC step and band switch | the same circuit at the band nearest 4 GHz | delay and time constant fitted to the ph0 edges around a word step of 300 LSB and a change of one band line at the drivers' input |
| hand-over | the hand-over bench's decks at the 4 GHz pair, with the integrator RTL in Icarus | settled phase errors of a fresh hand-over in each direction (Hand-over kick, Measurement), which set the band switch's first moment in the ramp |
| impulse sensitivity | the same run, after the steps | 20 kicks of 10 fC into p0, three cycles apart, each a twentieth of a cycle later in its cycle than the one before |
| noise sources | `.noise` at the operating points below, with each device's contribution | see below |

Two probe windows at word 512 (bands 4 and 24) at each temperature give 1/f as a linear function of the band code. A band is mapped when its estimate, widened by ±8.5% for the word range, holds a target. The hand-over cases run at 2.5 and 4.0 GHz, so the maps at every temperature hold each band from the fastest to the slowest that holds either target at any of the mapped temperatures, and, where fewer than three bands hold a target, one more band on each side for the hand-over that a case may make out of them. The map holds words 64 and 960, the two words that the step table matches across a hand-over. Each window waits 300 ps after the line change, which covers the band line drivers (about 105 ps at tt and 150 ps at ss to the middle of the line's edge) and the switch, and reads one period. The ring gain at 2.5 and 4.0 GHz is the slope between the two words in the band that holds the target nearest mid-scale, taken against the measured itune current. The LSB is the mean itune step between the two words over all mapped bands, divided by 896.

The steps, kicks and noise runs use the band nearest 4 GHz at word 512, taken from the probe, so they run beside the band maps. Above 0 °C the ring starts from `.ic` levels on its nodes under the trap rule. At −40 °C no operating point holds those levels, so there it starts from the same levels as `.nodeset` under Gear integration with steps of 4 ps at most and is given 1.5 ns rather than 0.6 ns to start. A ring deck that fails at its operating point or on a time step is run again with the next start of a fixed list (`.ic` under Gear at 4 ps, then `.nodeset` under Gear at 2 ps), and later decks at that temperature begin with the start that worked. A step's first moment (delay plus time constant) is the delay of the instant step that leaves the edges after it where they are. The split between delay and time constant is the one that best fits the edges during the step.

### Noise sources

The noise runs use the default sparse solver because KLU breaks `.noise`. ASAP7's cards set no flicker-noise parameters, so every flicker figure below rests on BSIM-CMG's defaults. The ring's latches give it more than one operating point, so the two runs with the ring set the ring nodes to half the supply by `.nodeset`. Each prints the ring nodes at its operating point, and the bench stops if they spread by more than 5% of the supply.

- **itune.** The tuning path and the oscillator at the lock point, with a current injected into itune. The contributions are grouped as resistor (Rp), pump on hold, transconductor, DAC (pedestal and unit mirror) and bias.
- **Ring.** The same operating point with the current injected into p0. It holds every stage at mid-rail, its switching point. Stage 0 (the inverters, latches, feet and heads that drive p0 and p4) stands for each of the four stages. The starving mirror (diode, leg and PMOS diode) drives every stage at once and is counted once.
- **Pump.** Up and down both on, as during the reset pulse, with a current injected between vp and vref. The pump's own devices and the bias are counted.
- **PFD, divider and sampler.** The sampler's first stage (n1, which follows div while ref is low), and the output inverters of the PFD (upb) and of the program counter (out), each swept to its trip point. The PFD's and the counter's clocked stages are latches whose trip point is metastable in `.noise`, so their output inverters stand in for them. The rms noise over 1 MHz to 1 THz, referred to the stage's input, divided by the slew of the reference edge (PFD and sampler) or of ph0 (divider) gives the timing error of one edge.

### Jitter estimate

Every source is turned into a one-sided spectrum of edge time at 4 GHz:

- A current on itune moves the edges by KI·i/f0 seconds a second, so S_t = (KI/f0)²·S_i/(2πf)², with KI measured at 4 GHz.
- Ring noise gives S_t = n·(S_white·⟨h²⟩ + S_flicker·⟨h⟩²)/(2πf)², where h is the edge advance per injected charge from the kicks, averaged over the cycle, and n is 4 for the stage group and 1 for the mirror.
- Pump noise flows only during the on-time t_on, so it enters as a timing error of variance S·t_on/(2·Icp²) at each reference edge.
- The PFD (both inputs), the divider and the sampler add a timing error at each edge, white up to 125 MHz.
- The reference adds a white timing error at each of its edges (see below).

Sources at the ring and on itune reach the output through 1/(1 + L), and sources at the PFD through L/(1 + L), with L(z) from `model.loop` at N = 16. The divider and the reference move edges that the PFD and the sampler both see, so they reach the output through L/(1 + L) and the sampler through 1/(1 + L). The sampler's own noise acts on the integral path alone. The rms timing error at the sampler inputs, σ, integrates the error spectrum up to 125 MHz and adds the cycle loop's error below. `jitter_ps` integrates the output from 10 kHz to 100 MHz and adds the quantisation share in quadrature, and each share is printed as `jitter_SOURCE_ps`. Jitter, every share and σ are estimates from simulated sensitivities, device noise, an assumed reference and a cycle loop, not a transient noise simulation, and the bench's log says so.

#### Reference

We take the reference as a white edge jitter of 100 fs rms (`REFERENCE_JITTER_S` in the bench). That is what a crystal oscillator with a phase-noise floor of −160 dBc/Hz gives at 250 MHz over the 125 MHz that the loop samples. Through L/(1 + L) it gives 32 to 36 fs at the output over the corners, within the plan's 0.1 ps for the reference.

#### Quantisation and the limit cycle

The sampled loop treats the sampler as the gain Kbb and the word as continuous. The sign decisions and the integer DAC add an error of their own, which `model/quantisation.py` finds by running the locked loop cycle by cycle:

- The loop is held at N = 16 in the band that holds 4 GHz at the corner's temperature, with the measured Icp (up and down apart), R, Cripple, Gm, DAC LSB and DAC step, and the band map's slope at the lock word as the ring gain of both paths.
- The sampler decides on the error plus a seeded Gaussian timing error with the rms of the linear shares at the sampler. The decision is retimed by one edge and moves the accumulator by Ki with the logic's nine fraction bits, and the DAC takes the integer part of the word.
- N·250 MHz is placed halfway between two DAC words. Where it really falls is set by the part and its temperature, and halfway is where the word's limit cycle is largest (table below).
- The loop settles for 2^13 cycles and is then recorded for 2^18 cycles with seed 1.

The model's reference is clean, so the recorded error at the sampler is also the output's edge-time error. `hopvine.noise.sampled_rms()` reads its spectrum by Welch's method with a Hann window, over segments of 2^16 cycles that overlap by half, each with its mean removed (bins of 3.8 kHz). The rms over 10 kHz to 100 MHz is `jitter_quantisation_ps`, and the rms over 10 kHz to 125 MHz is the cycle loop's part of σ. A band that starts within two bins of zero, ends above 125 MHz or is reversed raises an error, as do an empty record, a NaN and a record shorter than one segment.

σ is iterated. Each pass builds the sampled loop with Kbb(σ), integrates the linear shares' error at the sampler, runs the cycle loop with that rms as its Gaussian error, and takes σ² as the linear part squared plus the cycle loop's part squared. The passes stop when σ moves by less than 1%, and the bench stops with an error if that takes more than 12 passes. The bench then runs the same record once with a continuous DAC and prints its share as `quantisation_continuous_dac_ps`. A cycle-loop run costs about half a CPU-second, and the estimate with all its passes about 2 CPU-s a corner.

The share also holds the loop's response to the Gaussian error that stands in for the other sources, which the linear shares already count in their own way. By the sampled loop it is 0.28 ps at tt, 0.26 ps at ss and 0.33 ps at ff, which adds less than 0.05 ps to the share in quadrature. We leave it in, and the share errs high by that much.

| function | returns |
|---|---|
| `quantisation.locked_errors(measured, dither_s, code, n=16, cycles=2**18, settle=2**13, seed=1, dac="integer", fraction=0.5)` | e[k] in seconds over the recorded cycles |
| `quantisation.shares(measured, dither_s, code, n=16, dac="integer", cycles=2**18, seed=1, fraction=0.5)` | rms of e at the sampler and at the output, in seconds |
| `noise.sampled_rms(samples, rate_hz, low, high, segment=2**16)` | rms of a sampled record between low and high |

The tests in `tests/test_quantisation.py` pin these answers on a synthetic ring of 5% band steps with a loop close to tt's:

- With a continuous DAC and 2 ps of Gaussian error, each decision is a white ±1 and the sampled loop predicts the error's spectrum. The cycle loop gives 0.346 ps over 10 kHz to 100 MHz, 0.9% below the prediction, and the test holds it to 5%.
- With the integer DAC, the share on a DAC word equals the continuous DAC's within 10%, and it grows to 0.84 ps a quarter LSB off and 0.96 ps halfway.
- With a stand-in for the cycle loop, σ settles on the quadrature sum of its two parts, and a cycle loop whose error keeps growing stops the iteration with an error.

The sampled-record measurement is tested in `tests/test_noise.py` on a sine of known amplitude inside and outside the band, two sines in two bands, white noise over the whole and an eighth of the band, and garbled records and bands.

#### Figures on the measured sets of the CI run

The figures below come from the model on the block parameters measured on the schematic in the clean-clone CI run (`measured.json` and the noise decks in the model bench's folder at each corner). `scripts/jitter_replay.py FOLDER` runs the bench's noise estimate on the decks of an earlier run, reading every deck's output back instead of simulating it, and refuses a deck that differs from the one that ran. On the tree before this change it reproduces the CI run's jitter, shares, σ and zero factor to all six printed digits. Jitter and σ are estimates.

| figure | tt | ss | ff |
|---|---|---|---|
| `jitter_ps` without and with the two new shares | 2.23, 2.46 | 2.49, 2.64 | 2.36, 2.66 |
| `jitter_quantisation_ps` | 0.99 | 0.86 | 1.13 |
| `quantisation_continuous_dac_ps` | 0.37 | 0.33 | 0.43 |
| `jitter_reference_ps` | 0.034 | 0.036 | 0.032 |
| `sigma_ps` without and with the cycle loop | 2.24, 2.46 | 2.50, 2.64 | 2.36, 2.66 |
| linear part of σ | 2.25 | 2.50 | 2.41 |
| passes of the iteration | 3 | 2 | 3 |
| `zero_factor` | 6.24 | 10.31 | 4.36 |
| `phase_margin_deg` | 57.5 | 54.0 | 56.9 |
| `bandwidth_min_mhz`, `bandwidth_max_mhz` | 7.36, 7.94 | 8.33, 9.92 | 6.02, 6.70 |

A `HOPVINE_WORKERS=3 signoff sim signoff/hopvine.toml model --corner tt` run of this tree printed the same tt figures to all six digits. Its ramp, which now runs at the larger σ, peaked at 3.15 ps (3.11 ps before) with no slip, the monitor figures stayed at 2 windows and 0 flags, and `cpu_s` was 1091 in 9 minutes of wall time with three workers. The ss and ff columns were not rerun on transistors.

The share depends on where N·250 MHz falls between two DAC words. With the linear part of σ of the table:

| lock above a DAC word | tt | ss | ff |
|---|---|---|---|
| 0 | 0.36 ps | 0.36 ps | 0.40 ps |
| 1/4 LSB | 0.87 ps | 0.75 ps | 1.00 ps |
| 1/2 LSB | 0.99 ps | 0.86 ps | 1.13 ps |

A sweep in sixteenths of an LSB is symmetric about the half. In the CI run's own band maps the lock lies 0.37 LSB above its word at tt, 0.24 LSB below at ss and 0.01 LSB above at ff, so the ff figure would have read 0.41 ps at the map's own point. Seeds 1 to 4 give 0.987 to 0.990 ps at tt, and a record of 2^16 or 2^20 cycles moves the share by less than 1%.

We draw these conclusions:

- The specification's jitter row (4 ps) holds at every corner, and so does its 3 ps stretch row, with 2.66 ps at ff the worst.
- The quantisation share is now among the four largest at every corner. The integer DAC gives 2.6 to 2.7 times the error of a continuous one.
- σ rises by 6 to 13%, which lowers Kbb and moves the zero further below crossover (fc/fz 5.66 to 6.24 at tt, 9.76 to 10.31 at ss and 3.90 to 4.36 at ff). The smallest margins rise a little (55.8 to 57.5° at tt, 53.4 to 54.0° at ss, 54.5 to 56.9° at ff).
- The design review's own check found about 1.05 ps at tt with an integer DAC and 0.41 ps with a continuous one. We get 0.99 and 0.37 ps.

### Loop figures

Ki is the value that the logic applies after reset, 1·2^−5 from the control register, in the model bench as in the loop bench. The measured Icp (mean of up and down), R, Cripple, Gm, DAC LSB and ring gain at 4.0 GHz complete the parameter set. Crossover and phase margin are read at N = 10 to 16, with KI linear in frequency between its 2.5 and 4.0 GHz values, and with σ halved, as estimated and doubled. `bandwidth_min_mhz`, `bandwidth_max_mhz` and `phase_margin_deg` are the extremes over those 21 cases.

### Loop at the other temperatures

Icp, the DAC LSB and the ring gain move with temperature at a fixed process and supply. R and Cripple do not, and Gm, which a resistor sets, moves less (by up to 7%, at ff from −40 to 125 °C). The bench therefore measures the pump and Gm again at the corner's other two temperatures of −40, 25 and 125 °C, takes the LSB and ring gain from that temperature's band map, and reads the loop there over the same N and σ/2 to 2σ, with the corner's own σ. `bandwidth_min_ends_mhz`, `bandwidth_max_ends_mhz` and `phase_margin_ends_deg` are the extremes over both temperatures, and they are rows of the project with the limits of the specification's loop rows. At ss this is the slow and cold crossing (0.665 V, −40 °C), where the pump's PTAT current is 43% lower than at 125 °C and the zero comes within 2 of crossover at σ/2 (failure note on the margin at ss and −40 °C). Each temperature's Icp, Gm, LSB, ring gain at 4 GHz and smallest margin are printed as `icp_at_T_ua`, `gm_at_T_ms`, `ilsb_at_T_ua`, `kvco_ghz_per_ma_4g0_at_T` and `phase_margin_at_T_deg`, with T as m40, 25 or 125.

The measured parameter set, with that Ki, is then passed to `model.ramp.run(handover=True)` at N = 10 and 16, `model.monitor.detect_windows()` and `model.monitor.false_flags()`, which give the ramp and monitor figures. The monitor runs on Icarus and the ramp in Python.

### Figures

| figure | meaning |
|---|---|
| `bandwidth_min_mhz`, `bandwidth_max_mhz`, `phase_margin_deg` | extremes of the sampled loop over N and σ |
| `crossover_n16_mhz`, `phase_margin_n16_deg`, `zero_factor`, `pole_factor` | the loop at N = 16 and the estimated σ, with fc/fz and the ripple pole over fc |
| `jitter_ps`, `jitter_SOURCE_ps` | integrated jitter at 4 GHz and each share, with `jitter_quantisation_ps` and `jitter_reference_ps` among them (estimate) |
| `quantisation_continuous_dac_ps` | the quantisation share's cycle loop with a continuous DAC, for comparison (estimate) |
| `sigma_ps` | rms timing error at the sampler inputs, with the cycle loop's part (estimate) |
| `ramp_peak_error_ps`, `ramp_cycle_slips`, `monitor_detect_windows`, `monitor_false_flags` | from the ramp's hand-over cases and the monitor |
| `ramp_handovers_fewest`, `ramp_worst_kick_ps`, `ramp_directions_without_handover` | the fewest hand-overs of a direction that can hand over, the largest kick, and the directions that cannot hand over from any start |
| `icp_up_ua`, `icp_down_ua`, `r_kohm`, `cripple_pf`, `gm_ms`, `ilsb_ua` | the measured blocks |
| `kvco_ghz_per_ma_2g5`, `kvco_ghz_per_ma_4g0`, `band_2g5`, `band_4g0` | ring gain per mA of itune, and the band that holds each target |
| `dac_step_moment_ps`, `band_switch_moment_ps` | first moments of the two steps |
| `handover_kick_ps`, `handover_moment_difference_ps`, `ramp_band_switch_moment_ps` | peak kick of the hand-over run, worst of both directions, the band switch's first moment less the DAC step's from it, and the band switch's first moment that the ramp uses |
| `cpu_s` | CPU seconds of the bench's ngspice runs; Python and Icarus are not counted |
| `cpu_total_s` | CPU seconds of the whole bench, its own Python, the ramp's processes, ngspice and Icarus |

### Results with the register's Ki

Both the model and loop benches now judge the loop with the Ki that the logic applies after reset, 1·2^−5. The clean-clone CI run of the tree that made that change gave these figures (model on block parameters measured on the schematic, jitter and σ estimates as below but without the quantisation and reference shares, which came later).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| `bandwidth_min_mhz`, `bandwidth_max_mhz` | 7.37, 8.02 | 8.34, 9.95 | 6.03, 6.81 | ≥ 4, ≤ 12 |
| `phase_margin_deg` | 55.8 | 53.4 | 54.5 | ≥ 50 |
| `crossover_n16_mhz`, `phase_margin_n16_deg` | 7.49, 65.1 | 8.44, 61.2 | 6.35, 66.8 |  |
| `zero_factor`, `pole_factor` | 5.66, 3.98 | 9.76, 2.46 | 3.90, 7.33 |  |
| `jitter_ps`, `sigma_ps` (estimates) | 2.23, 2.24 | 2.49, 2.50 | 2.36, 2.36 | jitter ≤ 4 |
| `ramp_peak_error_ps`, `ramp_cycle_slips` | 3.1, 0 | 2.7, 0 | 3.7, 0 | ≤ 40, 0 |
| `monitor_detect_windows`, `monitor_false_flags` | 2, 0 | 2, 0 | 2, 0 | ≤ 2, 0 |
| `cpu_s` | 1202 | 732 | 1532 |  |

The register's Ki puts the zero 5.7 times below the crossover at tt, 9.8 times at ss and 3.9 times at ff, so the margin rises at ss (50.9 to 53.4°) and falls a little at tt and ff.

### Results with the placed Ki

The figures below come from the model on block parameters measured on the schematic at each corner, with Ki placed by `size()` as the bench did before. They were made on the tree before that change, with junction areas and perimeters on every transistor and the pump at 69 fins, by `HOPVINE_WORKERS=2 signoff sim signoff/hopvine.toml model --corner C`, one corner after the other (sim tt, sim ss and sim ff). Jitter and σ are estimates from `.noise` and the ring's impulse sensitivity, with BSIM-CMG's default flicker noise. `cpu_s` counts the ngspice runs that finished, so a start that failed and was run again is not in it. The wall time includes the ramp and the monitor. Figures given for the tree before the junction rule come from the same command with one worker on that tree.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| `bandwidth_min_mhz` | 7.36 | 8.36 | 6.02 | ≥ 4 |
| `bandwidth_max_mhz` | 7.97 | 10.10 | 6.74 | ≤ 12 |
| `phase_margin_deg` | 57.0 | 50.9 | 56.0 | ≥ 50 |
| `crossover_n16_mhz`, `phase_margin_n16_deg` | 7.47, 65.8 | 8.50, 59.7 | 6.33, 67.8 |  |
| `zero_factor`, `pole_factor` | 6.07, 3.99 | 7.86, 2.44 | 4.18, 7.36 |  |
| `jitter_ps` (estimate) | 2.24 | 2.49 | 2.39 | ≤ 4 |
| `sigma_ps` (estimate) | 2.25 | 2.49 | 2.39 |  |
| `ramp_peak_error_ps` | 3.1 | 2.8 | 3.7 | ≤ 40 |
| `ramp_cycle_slips` | 0 | 0 | 0 | 0 |
| `monitor_detect_windows` | 2 | 2 | 2 | ≤ 2 |
| `monitor_false_flags` | 0 | 0 | 0 | 0 |
| `jitter_gm_ps` | 1.19 | 1.26 | 1.11 |  |
| `jitter_ring_mirror_ps` | 1.07 | 1.58 | 0.86 |  |
| `jitter_dac_ps` | 1.05 | 0.97 | 1.21 |  |
| `jitter_bias_ps` | 0.90 | 0.58 | 1.36 |  |
| `jitter_resistor_ps`, `jitter_pump_ps`, `jitter_ring_ps` | 0.51, 0.44, 0.34 | 0.53, 0.50, 0.54 | 0.45, 0.35, 0.26 |  |
| Icp up and down (µA) | 42.48, 42.66 | 46.55, 46.91 | 42.92, 43.22 |  |
| R (kΩ), Cripple (pF) | 7.00, 0.762 | 8.40, 0.914 | 5.60, 0.610 |  |
| Gm (mS), LSB (µA) | 0.552, 0.1219 | 0.439, 0.0936 | 0.706, 0.1644 |  |
| ring gain at 2.5 and 4.0 GHz (GHz/mA) | 2.93, 4.58 | 3.79, 5.16 | 2.22, 3.67 |  |
| bands holding 2.5 and 4.0 GHz | 12, 3 | 7, 1 | 22, 7 |  |
| Ki | 15·2^−9 | 5·2^−7 | 15·2^−9 |  |
| DAC step and band switch first moments (ps) | 165.5, 140.4 | 192.8, 186.9 | 115.6, 100.7 | within 40 of each other |
| hand-overs in the ramp, heating and cooling | 0, 0 | 0, 0 | 0, 0 |  |
| `cpu_s` | 1078 | 760 | 1891 |  |
| CPU of the whole command (minutes) | 24.2 | 18.4 | 39.4 |  |
| wall time with two workers (minutes) | 12.3 | 10.0 | 20.9 |  |

The remaining jitter shares (PFD, divider, sampler, pump on hold) are below 0.01 ps in every run. We draw these conclusions:

- Every model row is met at every corner. The smallest margin is 50.9° at ss, N = 10 with σ halved, 1.2° less than before the junction charge. The ss loop has its ripple pole only 2.4 times above crossover, because R and Cripple both sit 20% high there, and the larger pump current moved its crossover up with tt's.
- The ring's gain at 4 GHz fell by 7% at tt (4.94 to 4.58 GHz/mA), 15% at ss (6.05 to 5.16) and not at ff (3.65 to 3.67), and 4 GHz now lies two or three bands faster (band 3 at tt, 1 at ss and 7 at ff). The pump's 9% more current restores tt's crossover at N = 16.
- The jitter estimate is 2.24 to 2.49 ps, within the 4 ps row and the 3 ps stretch goal. Its largest shares are the transconductor at tt, the ring's mirror at ss and the bias block at ff.
- The DAC's first moment now lies 25 ps after the band switch's at tt, 6 ps at ss and 15 ps at ff, against 0.2, 3.0 and −1.7 ps before the junction charge. All three are within 40 ps, and at tt the gap is larger than the reading's spread of about ±15 ps given below.
- The bias block's reference still holds the ring within the word range of one band from −40 to 125 °C, so no ramp makes a hand-over, and the peak errors are the bang-bang tracking alone. The ramp row is met at every corner, but these runs do not exercise the drivers or the step table.

A step's first moment is read from the ph0 edges around one step, and it moves with the ring's phase at the instant of the step. In two runs at tt and 125 °C the DAC's first moment read 163 and 130 ps, while the first moment of its output current into itune was 37 ps in both. We take about ±15 ps as the reading's spread.

The wall times above are with two ngspice workers and other jobs on the machine. With the junction charge `cpu_s` rose by 10% at ff (1723 to 1891), where the corner's own decks run at −40 °C, and fell at tt and ss (1314 to 1078 and 846 to 760). The bench's `minutes` limit is 60, because in CI it runs beside every other bench and corner.

### Ramp error by hand-over

The ramp's peak error comes almost entirely from stale step entries. The figures below come from the model on the parameters of one `HOPVINE_WORKERS=1 signoff sim signoff/hopvine.toml model --corner tt` run of this bench, before the tuning path's repair (band map at −40, 25 and 125 °C, all under Gear at 4 ps; ramp peak 257 ps, 4 hand-overs heating and 5 cooling, no slip). `scripts/ramp_breakdown.py` then reran the ramp on that run's measured set (`measured.json` in the bench's folder) with one cause taken away at a time.

| hand-over | heating | cooling |
|---|---|---|
| first | 16 °C, band 5 to 6: −30 LSB, +101 ps | 96 °C, band 10 to 9: −18 LSB, +51 ps |
| second | 47 °C, band 6 to 7: −58 LSB, +185 ps | 68 °C, band 9 to 8: −31 LSB, +91 ps |
| third | 74 °C, band 7 to 8: −65 LSB, +209 ps | 41 °C, band 8 to 7: −48 LSB, +146 ps |
| fourth | 101 °C, band 8 to 9: −80 LSB, +258 ps | 10 °C, band 7 to 6: −65 LSB, +202 ps |
| fifth | | −30 °C, band 6 to 5: −77 LSB, +243 ps |

Each entry gives the temperature, the bands, the preload error (preloaded word minus the word that holds the frequency) and the largest phase move within 256 cycles. The move is about −3.2 ps per LSB of preload error in every case. That is the static error with which the proportional path holds a frequency error of one LSB, Ilsb·T/(Gm·R·Icp) = 3.17 ps, until the integral path has moved the word, which takes about 13 cycles a LSB at Ki = 5·2^−6. The ss and ff runs of the bench show the same pattern (see the results above).

| ramp variant | peak error |
|---|---|
| as measured | 257 ps |
| DAC current step given the band switch's delay and time constant | 257 ps |
| each entry counted at the temperature of its own hand-over | 9.4 ps |
| both | 5.9 ps |
| band map at −40 and 125 °C only | 256 ps |
| band map at 25 and 125 °C only, extrapolated below 25 °C | 290 ps |

We read these results as follows:

- **Stale entries.** The entries are counted at the start temperature and used up to 140 °C away from it. The error grows with that distance, and the refinement cannot help, because in a monotonic ramp each pair is used once in each direction. The cause is the fixed part A of `itune`. From the band map, A/L (the word at which a band's frequency would reach zero, taken negative) is about 5,470 LSB at −40 °C, 6,150 at 25 °C and 7,670 at 125 °C in bands 4 to 11, a rise of 40% over the range against the 2.5% that the architecture allows. A down entry moves by (1/r − 1) ≈ 0.064 LSB per LSB of A/L (r is the band ratio, 0.94), which gives the 80 to 100 LSB seen from end to end.
- **DAC lag.** With fresh entries the kicks are 7.7 to 9.6 ps, and with the DAC given the band switch's step they fall to 2.4 to 4.2 ps. The DAC's first moment (123 ps) lies 118 ps after the band switch's (5 ps), and the band step is about 6% of the frequency, so each hand-over is kicked by about 6 ps. It does not set the peak while the entries are stale.
- **Band line drivers.** The band line drivers were built later. On the measured set of a development tt run with the drivers (tree before the bias block's new reference), the ramp was rerun with every entry counted at its own hand-over, once with the band switch as measured (143 ps against the DAC's 152 ps) and once with the band switch of the run before the drivers (no delay, 24 ps). The kicks were 1.7 to 3.4 ps with the drivers and 8.1 to 9.6 ps without them, and the peak error 3.9 and 9.4 ps.
- **Tracking.** Between hand-overs the error has a mean of 0.01 ps and an rms of 2.7 ps with σ = 6.7 ps at the sampler. The sign sampler's gain limits nothing at 5 °C/ms, because the word must move only 3·10^−4 LSB a cycle against Ki = 0.078 LSB a cycle.
- **Band map in temperature.** Mapping −40 °C at tt lowers the figure from 290 to 257 ps, because the entries used below 25 °C are no longer extrapolated. Leaving out 25 °C changes it by 1 ps, so the drift of the entries is close to linear in temperature.

To meet 40 ps the preload error must stay within about 9 LSB after the DAC's kick and the tracking error, so A/L must hold within about 140 LSB (2.3%) over −40 to 125 °C. That is a change of the tuning path, not of the model or the logic.

The logic can take back part of the drift, but not all of it. We ran the same ramp with a `Tracker` whose refinement also moves every other entry of its direction by the correction it found (the breakdown script's last variant, a change of the script's copy only). The peak fell from 257 to 101 ps, because each hand-over after the first then carries only the drift since the one before (7 to 27 LSB). The first hand-over of each direction keeps its full error (101 ps heating), since nothing has been learnt before it. The change is not built into the RTL. The logic bench's ramp moves the word by 1/48 LSB a cycle between hand-overs but only 1/768 LSB a cycle from just before a hand-over until the refinement 1024 cycles after it, so the word drifts by about 1.3 LSB before an entry is refined, and the shift would take little of that drift for a stale table.

The band maps also showed how well a single ring period measures a frequency. The frequencies at each word, fitted by a cubic in the band code, left residuals of up to 30 LSB in the fast bands under the trap rule at 8 ps (an earlier run at tt) and of at most 5.3 LSB under Gear at 4 ps (the run above). Every map deck now runs Gear at 3 ps, the loop bench's step limit (failure note on the band map's step limit).
