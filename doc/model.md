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
- The ripple pole 1/(2π·R·Cripple) is placed at 4·fc.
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

The loop bench measures the ring gain and DAC LSB (fit of the whole core at three words), Gm (vp forced 15 mV either side of vref with the ring as load) and the pump's up and down currents (PFD and pump with vp held at vref) at its corner, and reads the model's margins with them. R and Cripple are the drawn values times rfactor and cfactor. The figures below come from the model with the parameters of one `signoff sim signoff/hopvine.toml loop --corner tt` run, after the pump's current was set to 39 µA.

| parameter or figure | value | source |
|---|---|---|
| KI at 4 GHz, per mA of itune | 5.128 GHz | schematic, loop bench fit |
| DAC LSB at the lock word | 0.1195 µA | schematic, loop bench fit |
| Gm | 0.5377 mS | schematic, loop bench fit |
| Icp up and down | 38.68 and 39.55 µA | schematic, loop bench pump run |
| Ki | 3·2^−7 | model, placed from the measured KI and LSB |
| crossover at N = 16 | 7.49 MHz | model, measured parameters |
| phase margin at N = 16 | 66.0° | model, measured parameters |

## Step response

`step_response()` runs the same equations cycle by cycle and returns e[k] for a reference delayed by `step_s` from edge 0 on, so e drops by `step_s` at edge 0, with the sign that the loop bench measures (divided edge minus reference edge). With `sampler="linear"` it matches the closed loop 1/(1 + L(z)) to 10^−6. With `sampler="sign"` the sampler gives ±1 and the DAC takes the integer part of the word, as in a noiseless transistor run, where the sampler gain is set by the limit cycle rather than by σ. That mode is the one for the comparison with the transistor loop. The word is kept exactly, as the accumulator's nine fraction bits keep it for every Ki, and it starts half an LSB from either DAC step.

## Step response from lock

`locked_step_response()` is the case of the loop bench's whole transistor runs, which start in lock at a static phase error set by the word and the pump. The proportional path is linear about that static error, so the pump acts on the departure from it. The sampler gives ±1 on the whole error, and the word starts exactly on a DAC step because the accumulator's preset clears its fraction bits. The first early decision therefore lowers the DAC by one LSB at once, while a late one needs 1/Ki cycles to raise it. The step is applied from edge `step_cycle` on, and e[k] is returned from edge 0, with e equal to the static error until the step.

The loop bench compares this response, with Icp, Gm, the DAC LSB and the ring gain measured at its corner, against each transistor run. `step_agreement_pct` is the largest difference over the cycles from the step on, as a share of the model's largest departure from the static error.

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

A parameter set is a dict with the keys of `PLAN`, in SI units. A missing or unknown key, a negative, zero or NaN value, or N outside 10 to 16 raises an error, and the command exits non-zero on a bad ring gain.
