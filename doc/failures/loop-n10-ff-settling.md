# Loop bench at ff after the N = 10 runs: settling run without an operating point

The whole transistor runs were made to start in lock at any N, with a second set at N = 10 at tt, and the fit's ph0 was made to drive the transistor divider and div8 at the fit's N. The bench was run at tt only (every row met, N = 10 count 0, sign 1, agreement 3.02%) before it went into the clean-clone CI run of commit d3292c6.

In that run the loop bench at ff stopped in its settling run with "Transient op failed, timestep too small", preset at word 400, so every loop row at ff gave no value. The power bench, written against the bench before the change, also stopped because it read the divider program from a constant that the change had replaced.

## Cause

Not found in the time of that run. The settling deck itself was not changed, but its preset word and behavioural oscillator come from the fit, and the fit's ring now sees the divider's switching load, so both moved at ff.

## Fix

The change was taken back, so the loop bench is again the one that every clean-clone run before passed at tt, ss and ff. The runs at N = 10 stay open (`case_transistor_runs_n10`), together with this operating point at ff, and the failure notes on the Gm segment and the unpaired preset edge at N = 10 record what was found on the way.
