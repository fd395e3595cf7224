# Tuning bench at the slow_cold crossing: a time-out and an unsettled seed

The first tuning runs at slow_cold and fast_hot_low_supply (`signoff sim studies/crossings.toml tuning --corner slow_cold`, and the same at fast_hot_low_supply) ended after the bench's 30 minutes with every row not measured. No simulation had failed. Each run had finished its eight staircase pieces and 25 of its 30 mismatch seeds.

## Cause

The study runs every bench with HOPVINE_WORKERS=1, so that two runs at a time keep to two cores. The tuning bench then simulates its staircase, 30 seeds and Gm sweep one after another, which takes about 40 minutes on this machine. Its 30 minutes in the sign-off configuration allow for its default of two workers.

The study's table reader also stopped on these runs, because the DAC carry row's text holds an escaped bar (|mean|) that it took for a cell border. That reader now splits only at unescaped bars.

## Mend

The crossings configuration sets patience = 3, which triples every time-out of the study's runs and leaves the sign-off configuration as it is. No row, seed count or setting of the bench changed. The runs at slow_cold and fast_hot_low_supply were repeated, and those at slow_passives_low and fast_passives_high are still to be run.

## Second run: a seed that had not settled

The repeated run at slow_cold (same command) stopped at the bench's own check with `seed 6: a carry code moved 0.571 LSB in its last samples`, against the 0.5 LSB that a seed's sample may move over its last 130 ps. The staircase without offsets was settled (0.184 LSB), and the seeds moved up to 0.812 LSB. The worst DNL without offsets was +0.117 LSB (code 767 to 768).

This is the settling hazard of the failure note "Tuning bench staircase unsettled at ss", met here at ss and -40 C: the gate line's kick after a mismatched carry decays more slowly when cold, so 0.5 ns a code is too short for some seeds. We did not rerun it in the time given.

Proposed mend: give the seed runs a longer time a code (CODE_TIME) and keep the 0.5 LSB check as it is, then run the bench again at tt, ss, ff and this crossing. The check must not be eased. Until then the case stays open, and the carry rows are open at every corner in any case (failure note "DAC carries fail over seeds").
