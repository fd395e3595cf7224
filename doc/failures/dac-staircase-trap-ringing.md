# Staircase samples alternate by several LSB

With trap integration and steps of up to 250 ps between codes, the DAC current alternated by about 0.5 uA from one time point to the next, so a sample taken late in a code moved by up to 4 LSB. The itune node was ringing in the same way by 20 uV.

Trap rule is not L-stable, and the stiff nodes around itune keep an error that flips sign every step once the step is long against their time constant. xmu of 0.4 damped the ringing after codes with breakpoints, but not after single-bit codes, where the step grows faster.

The staircase runs on Gear. The settling run keeps trap with steps of 5 ps or less.
