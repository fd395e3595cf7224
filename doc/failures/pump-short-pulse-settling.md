# Pump: short pulses and ss headroom

With the first reset delay the shortest up and down pulses lasted about 37 ps. At vref - 60 mV the charge of the first 100 ps beyond that pulse gave 50.6 uA up and 48.5 uA down, while the next 200 ps gave 50.1 and 49.5 uA. su and sd had not settled to their new level by the end of the short pulse. At ss and 125 C the mismatch reached 9.3%, and 6.3% with the longer pulse, because the four-high stacks of 8 and 40 fins left the saturation region at vp = vref + 60 mV.

Larger stacks alone made tt worse (4.2%), since they add capacitance on su and sd.

We lengthened the PFD reset delay to four slow stages, so each pulse lasts about 70 ps, and then went to stacks of 16 and 80 fins. With the bias block in place the bench gives 3.5% at tt, 4.2% at ss and 3.8% at ff.
