# Transconductor compresses at positive vp

The first transconductor gave 0.46 mS at vp = vref with Rdeg at 5.6 k, and its slope fell from 0.49 mS at -60 mV to 0.36 mS at +60 mV.

The follower sources sat at 0.12 V, and the output copy Ncopy drew its current at 0.10 to 0.17 V of drain voltage, at the edge of saturation. As the current rose, the cascode lowered the drain of Ncopy further and the copy fell behind Nfbb.

The followers are now 64-fin slvt devices, which lifts sa and sb to 0.17 V, and the feedback devices are rvt, so da leaves Nfola enough Vds at +60 mV. Ncas runs at the density of Nfolb, so cc follows sb. With Rdeg at 5 k the slope is 0.55 mS at tt and stays within 1.1% of a straight line over +-60 mV.
