# Logic bench with no result after the model bench landed

In the first clean-clone CI run with both the logic bench and the model bench, the logic bench printed `failures = 20` and no `reset_unknown_outputs`. Every case read "no result", and both builds said "no results from the simulator", after 2 CPU-seconds.

Cause: cocotb puts the test folder, benches/, first on the simulator's Python path. Once benches/model.py (the model bench) existed, `from model.loop import …` in the plant found that script instead of the model package and stopped on a circular import before any test was discovered. The logic bench had been run only before the two were merged.

Fix: the cases module puts the project root first on the path before it imports the plant and the model. `signoff sim signoff/hopvine.toml logic --corner tt` then gave `failures = 0` and `reset_unknown_outputs = 0` again (114 CPU-s).
