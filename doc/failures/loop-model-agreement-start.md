# Transistor step response against the model: 32% at tt

`step_agreement_pct` was 31.96% at tt and 36.68% at ss in the clean-clone CI run, over the 20% of model_agreement.

Cause: the whole transistor runs start about 5 ps off the static error that the bench plans from the probe and the pump's measured curve, and the proportional path closes on it by 0.87 to 0.95 ps a cycle. The model was started at the mean of the run's first two errors with its pump balanced there, so it held that error flat, while the transistor run kept moving. Over the ten cycles after the step that drift alone is about 5 ps, a quarter of the model's peak.

Fix: the model is started at the run's own first error, and its pump balances at the static error that the run's first cycle closes on (`static_from_drift()` in `model/loop.py`, from the first error, the change over the first cycle and the measured proportional gain). Both come from the cycles before the step, so the response after the step is still a prediction. The measure itself is unchanged: the largest difference over the ten cycles from the step on, as a share of the model's largest departure from the mean error before the step.

The records of the CI run at tt, compared this way, give 12.98% for the late step and 5.58% for the early one (schematic against model, no new simulation). The static error that the first cycles close on is +3.3 ps there, against −0.42 ps planned.
