# Crossings

The sign-off corners pull process, supply, temperature and passives the same way (ss at 0.665 V and 125 C with
passives +20%, ff at 0.735 V and -40 C with passives -20%). A block that works only while these move together can
still fail where the specification's ranges cross, so we ran each block's shortest bench once at four crossings,
outside CI and on the schematic:

| Crossing | Process | Supply | Temperature | Passives (rfactor, cfactor) |
|---|---|---|---|---|
| slow_cold | ss | 0.665 V | -40 C | +20% |
| fast_hot_low_supply | ff | 0.665 V | 125 C | -20% |
| slow_passives_low | ss | 0.665 V | 125 C | -20% |
| fast_passives_high | ff | 0.735 V | -40 C | +20% |

| Block | Bench | Cells |
|---|---|---|
| bias | bias | bias |
| pump | pump | pfd, charge_pump |
| sampler | sampler | bb_sampler |
| tuning | tuning | integral_dac, transconductor |
| divider | divider | prescaler, program_counter, swallow_counter |
| oscillator | oscillator | ring, band_driver, band_bank, phase_buffer |

The crossings are the corners of the study's own configuration, which includes the sign-off configuration, so every
bench runs with its sign-off rows and limits. Every run is
`signoff sim studies/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH.CROSSING`, started by
`HOPVINE_WORKERS=1 nice .venv/bin/python scripts/crossings.py --workers 2` (two ngspice runs at a time, one thread
each). The study's configuration triples every time-out, since a bench on one worker takes longer than in the
sign-off run. `make crossings` runs the same script. Each run's result is kept in build/crossings, and this page is built
from all kept results, so a later run of one bench (`--bench oscillator`) replaces only that bench's runs. The sampler
bench has no row, so its own decisions are judged from what it prints (early_lead = 1, early_lag = 0). The monitor
divider (div8) has no bench shorter than the phases bench and is not part of this study.

## Outcome

| Bench | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bias | met | met | met | met |
| pump | met | met | 1 missed | met |
| sampler | met | met | met | met |
| tuning | failed (exit 1) | 3 missed | failed (exit 1) | failed (exit 1) |
| divider | met | met | met | met |
| oscillator | not run | not run | not run | not run |

Not run yet: oscillator at slow_cold, oscillator at fast_hot_low_supply, oscillator at slow_passives_low, oscillator at fast_passives_high. Each is made by the script with `--bench BENCH --crossing CROSSING`.

## Rows

The worst figure of each row at each crossing, as signoff printed it.

### bias

| Row | Limit | Unit | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| bias_startup | at most 1000 | ns | 12.796 | 3.4159 | 3.9451 | 11.049 |

### pump

| Row | Limit | Unit | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| pump_mismatch | at most 5 | % | 3.29 | 3.3958 | 6.8627 (missed on the schematic) | 3.7433 |
| pump_hold_leak | at most 119 | nA | 0.17622 | 0.13189 | 0.06213 | 0.20606 |

### tuning

| Row | Limit | Unit | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| gm_linearity | at most 2 | % |  | 3.5168 (missed on the schematic) |  |  |
| dac_carry_dnl | at most 0.5 | LSB |  | 98.548 (missed on the schematic) |  |  |
| dac_carry_monotonic | at most 0 |  |  | 491 (missed on the schematic) |  |  |

### divider

| Row | Limit | Unit | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| divider_count | at most 0 |  | 0 | 0 | 0 | 0 |
| divider_duty_low | at least 40 | % | 49.627 | 49.704 | 49.568 | 49.756 |
| divider_duty_high | at most 60 | % | 54.842 | 54.772 | 54.887 | 54.718 |

## Failures and misses

### pump at slow_passives_low

`signoff sim studies/crossings.toml pump --corner slow_passives_low`

Missed or not measured:

```
row pump_mismatch, missed on the schematic: 6.862669 % (at most 5) at slow_passives_low
```

The failure note "Pump mismatch at ss and 125 C with passives at -20%" gives the cause and a mend.

### tuning at slow_cold

`signoff sim studies/crossings.toml tuning --corner slow_cold`

The run failed with exit 1. Its last lines:

```
row dac_carry_dnl, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 6: a carry code moved 0.571 LSB in its last samples'); see build/crossings/tuning.slow_cold/spec/tuning/slow_cold/command.log
row dac_carry_monotonic, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 6: a carry code moved 0.571 LSB in its last samples'); see build/crossings/tuning.slow_cold/spec/tuning/slow_cold/command.log
Not a sign-off. Schematic of integral_dac, transconductor, bias; runs in build/crossings/tuning.slow_cold/spec
```

The failure note "Tuning bench at the slow_cold crossing: a time-out and an unsettled seed" gives the cause and a mend.

### tuning at fast_hot_low_supply

`signoff sim studies/crossings.toml tuning --corner fast_hot_low_supply`

Missed or not measured:

```
row gm_linearity, missed on the schematic: 3.51685 % (at most 2) at fast_hot_low_supply
row dac_carry_dnl, missed on the schematic: 98.5481 LSB (at most 0.5) at fast_hot_low_supply
row dac_carry_monotonic, missed on the schematic: 491 (at most 0) at fast_hot_low_supply
```

The failure note "Tuning rows at ff, 125 C and 0.665 V" gives the cause and a mend.

### tuning at slow_passives_low

`signoff sim studies/crossings.toml tuning --corner slow_passives_low`

The run failed with exit 1. Its last lines:

```
row dac_carry_dnl, not measured: 1 of 1 runs gave no value: at slow_passives_low, the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 3: a carry code moved 0.563 LSB in its last samples'); see build/crossings/tuning.slow_passives_low/spec/tuning/slow_passives_low/command.log
row dac_carry_monotonic, not measured: 1 of 1 runs gave no value: at slow_passives_low, the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 3: a carry code moved 0.563 LSB in its last samples'); see build/crossings/tuning.slow_passives_low/spec/tuning/slow_passives_low/command.log
Not a sign-off. Schematic of integral_dac, transconductor, bias; runs in build/crossings/tuning.slow_passives_low/spec
```

No failure note yet.

### tuning at fast_passives_high

`signoff sim studies/crossings.toml tuning --corner fast_passives_high`

The run failed with exit 1. Its last lines:

```
row dac_carry_dnl, not measured: 1 of 1 runs gave no value: at fast_passives_high, the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 9: a carry code moved 0.508 LSB in its last samples'); see build/crossings/tuning.fast_passives_high/spec/tuning/fast_passives_high/command.log
row dac_carry_monotonic, not measured: 1 of 1 runs gave no value: at fast_passives_high, the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 9: a carry code moved 0.508 LSB in its last samples'); see build/crossings/tuning.fast_passives_high/spec/tuning/fast_passives_high/command.log
Not a sign-off. Schematic of integral_dac, transconductor, bias; runs in build/crossings/tuning.fast_passives_high/spec
```

No failure note yet.

## Mended on the way

- oscillator at slow_cold: the failure note "Oscillator bench had no other temperature at the crossings" gives the cause and the mend. Not run again yet.

## Printed figures

What each run printed, after its command (elapsed_s and cpu_s are wall and CPU seconds).

`signoff sim studies/crossings.toml bias --corner slow_cold`

```
bias slow_cold: i_cp_ua=6.1705, i_dac_ua=9.3057, i_gm_ua=18.611, i_ring_ua=9.3057, power_uw=39.879, startup_delay=1.2796e-08, startup_ns=12.796, elapsed_s=42.8
```

`signoff sim studies/crossings.toml bias --corner fast_hot_low_supply`

```
bias fast_hot_low_supply: i_cp_ua=16.839, i_dac_ua=10.841, i_gm_ua=21.681, i_ring_ua=10.841, power_uw=60.153, startup_delay=3.4159e-09, startup_ns=3.4159, elapsed_s=44.5
```

`signoff sim studies/crossings.toml bias --corner slow_passives_low`

```
bias slow_passives_low: i_cp_ua=17.351, i_dac_ua=11.996, i_gm_ua=23.992, i_ring_ua=11.996, power_uw=65.631, startup_delay=3.9451e-09, startup_ns=3.9451, elapsed_s=44.5
```

`signoff sim studies/crossings.toml bias --corner fast_passives_high`

```
bias fast_passives_high: i_cp_ua=6.2374, i_dac_ua=9.1311, i_gm_ua=18.262, i_ring_ua=9.1311, power_uw=43.005, startup_delay=1.1049e-08, startup_ns=11.049, elapsed_s=43.4
```

`signoff sim studies/crossings.toml pump --corner slow_cold`

```
pump slow_cold: icp_up_ua=26.559, icp_dn_ua=26.327, mismatch_pct=3.29, dead_zone_ps=0, gain_min_pct=99.976, gain_max_pct=104.43, hold_leak_na=0.17622, elapsed_s=306.5
```

`signoff sim studies/crossings.toml pump --corner fast_hot_low_supply`

```
pump fast_hot_low_supply: icp_up_ua=71.791, icp_dn_ua=71.482, mismatch_pct=3.3958, dead_zone_ps=0, gain_min_pct=100.19, gain_max_pct=105.28, hold_leak_na=0.13189, elapsed_s=276.8
```

`signoff sim studies/crossings.toml pump --corner slow_passives_low`

```
pump slow_passives_low: icp_up_ua=70.408, icp_dn_ua=70.601, mismatch_pct=6.8627, dead_zone_ps=0, gain_min_pct=98.923, gain_max_pct=102.32, hold_leak_na=0.06213, elapsed_s=313.9
```

`signoff sim studies/crossings.toml pump --corner fast_passives_high`

```
pump fast_passives_high: icp_up_ua=26.976, icp_dn_ua=27.081, mismatch_pct=3.7433, dead_zone_ps=0, gain_min_pct=100.31, gain_max_pct=104.42, hold_leak_na=0.20606, elapsed_s=318.8
```

`signoff sim studies/crossings.toml sampler --corner slow_cold`

```
sampler slow_cold: early_lead=1, early_lag=0, sampler_offset_ps=-0.76293, elapsed_s=143.1
```

`signoff sim studies/crossings.toml sampler --corner fast_hot_low_supply`

```
sampler fast_hot_low_supply: early_lead=1, early_lag=0, sampler_offset_ps=0.4967, elapsed_s=123.4
```

`signoff sim studies/crossings.toml sampler --corner slow_passives_low`

```
sampler slow_passives_low: early_lead=1, early_lag=0, sampler_offset_ps=0.19062, elapsed_s=149.1
```

`signoff sim studies/crossings.toml sampler --corner fast_passives_high`

```
sampler fast_passives_high: early_lead=1, early_lag=0, sampler_offset_ps=-0.43414, elapsed_s=143.3
```

`signoff sim studies/crossings.toml tuning --corner slow_cold`

```
tuning slow_cold: the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 6: a carry code moved 0.571 LSB in its last samples'); see build/crossings/tuning.slow_cold/spec/tuning/slow_cold/command.log
```

`signoff sim studies/crossings.toml tuning --corner fast_hot_low_supply`

```
tuning fast_hot_low_supply: dac_lsb_ua=0.13291, dac_fullscale_ua=135.97, dac_dnl_lsb=0.057646, dac_inl_lsb=0.45608, dac_monotonic=1, pedestal_ua=577.44, dac_carry_dnl_lsb=98.548, dac_carry_dnl_worst_lsb=60.724, dac_carry_nonmonotonic=491, pedestal_mean_ua=563.38, pedestal_sigma_ua=311.37, pedestal_sigma_pct=55.269, dac_settle_ns=0.073993, gm_ms=0.65794, gm_linearity_pct=3.5168, iq_ua=70.186, itune_v=0.29998, pedestal_headroom_mv=198.95, dac_headroom_mv=225.96, gm_headroom_mv=205.07, cpu_s=1646.7
```

`signoff sim studies/crossings.toml tuning --corner slow_passives_low`

```
tuning slow_passives_low: the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 3: a carry code moved 0.563 LSB in its last samples'); see build/crossings/tuning.slow_passives_low/spec/tuning/slow_passives_low/command.log
```

`signoff sim studies/crossings.toml tuning --corner fast_passives_high`

```
tuning fast_passives_high: the command of bench tuning exited with 1: tuning bench failed: SimulationError('seed 9: a carry code moved 0.508 LSB in its last samples'); see build/crossings/tuning.fast_passives_high/spec/tuning/fast_passives_high/command.log
```

`signoff sim studies/crossings.toml divider --corner slow_cold`

```
divider slow_cold: clock_span=3.968e-09, clock_period=1.984e-10, n10_span=1.984e-09, n10_rise=4.7753e-09, n10_fall=3.7897e-09, n10_ratio=10, n10_count_error=0, n10_duty=50.321, n11_span=2.1824e-09, n11_rise=5.172e-09, n11_fall=4.1865e-09, n11_ratio=11, n11_count_error=0, n11_duty=54.842, n12_span=2.3808e-09, n12_rise=3.1878e-09, n12_fall=4.3694e-09, n12_ratio=12, n12_count_error=0, n12_duty=49.627, n13_span=2.5792e-09, n13_rise=3.3861e-09, n13_fall=4.7662e-09, n13_ratio=13, n13_count_error=0, n13_duty=53.506, n14_span=2.7776e-09, n14_rise=3.5848e-09, n14_fall=4.9801e-09, n14_ratio=14 and 28 more
```

`signoff sim studies/crossings.toml divider --corner fast_hot_low_supply`

```
divider fast_hot_low_supply: clock_span=3.968e-09, clock_period=1.984e-10, n10_span=1.984e-09, n10_rise=3.566e-09, n10_fall=4.5628e-09, n10_ratio=10, n10_count_error=0, n10_duty=50.242, n11_span=2.1824e-09, n11_rise=3.5659e-09, n11_fall=4.7612e-09, n11_ratio=11, n11_count_error=0, n11_duty=54.772, n12_span=2.3808e-09, n12_rise=3.5657e-09, n12_fall=4.7491e-09, n12_ratio=12, n12_count_error=0, n12_duty=49.704, n13_span=2.5792e-09, n13_rise=3.5656e-09, n13_fall=4.9475e-09, n13_ratio=13, n13_count_error=0, n13_duty=53.579, n14_span=2.7776e-09, n14_rise=3.5659e-09, n14_fall=4.9597e-09, n14_ratio=14 and 28 more
```

`signoff sim studies/crossings.toml divider --corner slow_passives_low`

```
divider slow_passives_low: clock_span=3.968e-09, clock_period=1.984e-10, n10_span=1.984e-09, n10_rise=4.3937e-09, n10_fall=3.409e-09, n10_ratio=10, n10_count_error=0, n10_duty=50.368, n11_span=2.1824e-09, n11_rise=3.7983e-09, n11_fall=4.9962e-09, n11_ratio=11, n11_count_error=0, n11_duty=54.887, n12_span=2.3808e-09, n12_rise=3.9965e-09, n12_fall=5.1766e-09, n12_ratio=12, n12_count_error=0, n12_duty=49.568, n13_span=2.5792e-09, n13_rise=4.1948e-09, n13_fall=5.5734e-09, n13_ratio=13, n13_count_error=0, n13_duty=53.453, n14_span=2.7776e-09, n14_rise=5.1871e-09, n14_fall=3.8058e-09, n14_ratio=14 and 28 more
```

`signoff sim studies/crossings.toml divider --corner fast_passives_high`

```
divider fast_passives_high: clock_span=3.968e-09, clock_period=1.984e-10, n10_span=1.984e-09, n10_rise=4.7388e-09, n10_fall=3.7505e-09, n10_ratio=10, n10_count_error=0, n10_duty=50.185, n11_span=2.1824e-09, n11_rise=5.1355e-09, n11_fall=4.1473e-09, n11_ratio=11, n11_count_error=0, n11_duty=54.718, n12_span=2.3808e-09, n12_rise=3.1514e-09, n12_fall=4.336e-09, n12_ratio=12, n12_count_error=0, n12_duty=49.756, n13_span=2.5792e-09, n13_rise=3.3497e-09, n13_fall=4.7328e-09, n13_ratio=13, n13_count_error=0, n13_duty=53.625, n14_span=2.7776e-09, n14_rise=3.5483e-09, n14_fall=4.9409e-09, n14_ratio=14 and 28 more
```
