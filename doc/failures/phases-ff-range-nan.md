# Range run at ff stopped on a NaN

The phases bench at ff (`signoff sim signoff/hopvine.toml phases --corner ff`) stopped in the slow range run of seed 14, with its tuning path seeded: "Timestep too small" at 16 ps with a step of 1e-23 s, naming node en. That run started held at the fastest setting's levels without offsets, at −40 °C, and switched every band and word line to the slowest setting 1 ps in. Seeds 1 to 13 and 15 to 17 had run their range before it stopped, and no figure was printed.

We ran the same deck alone twice. With chgtol at 1e-16 C it ran through in 1,008 time points. With the lines switched at 100 ps instead, after the held start has settled, it ran through in 322 points and read 1.868 GHz at the slowest setting. The slow run now switches its lines at 0.1 ns and opens its window 0.4 ns after that. The whole bench has not been run again at ff with this change.
