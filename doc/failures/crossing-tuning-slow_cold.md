# Tuning bench timed out on one worker at the crossings

The first tuning runs at slow_cold and fast_hot_low_supply (`signoff sim studies/crossings.toml tuning --corner slow_cold`, and the same at fast_hot_low_supply) ended after the bench's 30 minutes with every row not measured. No simulation had failed. Each run had finished its eight staircase pieces and 25 of its 30 mismatch seeds.

## Cause

The study runs every bench with HOPVINE_WORKERS=1, so that two runs at a time keep to two cores. The tuning bench then simulates its staircase, 30 seeds and Gm sweep one after another, which takes about 40 minutes on this machine. Its 30 minutes in the sign-off configuration allow for its default of two workers.

The study's table reader also stopped on these runs, because the DAC carry row's text holds an escaped bar (|mean|) that it took for a cell border. That reader now splits only at unescaped bars.

## Mend

The crossings configuration sets patience = 3, which triples every time-out of the study's runs and leaves the sign-off configuration as it is. No row, seed count or setting of the bench changed, and the runs were repeated.
