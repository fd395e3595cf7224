# Pump: output switches starved the current source

The first pump used 4-fin pmos and 3-fin nmos output switches. In a DC run with up held on, su sat 0.2 V above vp, so the four-high source stack was close to triode. The pump bench then gave 45.4 uA up against 49.4 uA down at vref + 60 mV, a mismatch of 8.5% at tt.

At su around 0.45 V a pmos switch has under 0.5 V of gate drive, so a small one drops most of the headroom that the stack needs.

We moved to 16-fin pmos and 12-fin nmos switches. The drop is now about 50 mV at 50 uA, and the DC up/down mismatch over vref ± 60 mV fell to 1.4% at tt.
