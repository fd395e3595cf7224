# Transistor step response against the model: 32% at tt

`step_agreement_pct` was 31.96% at tt and 36.68% at ss in the clean-clone CI run, over the 20% of model_agreement.

Cause: the whole transistor runs start about 5 ps off the static error that the bench plans from the probe and the pump's measured curve, and the proportional path closes on it by 0.87 to 0.95 ps a cycle. The model was started at the mean of the run's first two errors with its pump balanced there, so it held that error flat, while the transistor run kept moving. Over the ten cycles after the step that drift alone is about 5 ps, a quarter of the model's peak.

Fix: the model is started at the run's own first error, with its pump balanced at the static error that the bench planned for the run (`started_step_response()` in `model/loop.py`). It then closes on that error before the step as the run does. Only the run's first error goes into the model, so the response after the step is still a prediction. The measure itself is unchanged: the largest difference over the ten cycles from the step on, as a share of the model's largest departure from the mean error before the step.

The records of the CI runs, compared this way, give 7.3% (late step) and 11.0% (early step) at tt, and 12.3% and 14.7% at ss (schematic against model, no new simulation). We also tried a static error inferred from the change over the run's first cycle. It gave 13.0% and 25.5% at tt and ss, because the first cycle takes more of the pump's kick in the transistor run than in the model.
