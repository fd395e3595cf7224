# Pump: both steering switches off at the end of each pulse

After the switch resize, su jumped from 0.45 V to 0.58 V at the end of every up pulse. The main switch turned off 4 to 8 ps before the dump switch turned on, because its nand rose as fast as the dump switch's nor fell, and a pmos switch whose source sits at 0.45 V needs its gate below about 0.2 V to conduct. The charge stored on su then went out on the next edge, and the nmos side showed the same gap at the start of each down pulse.

We skewed the four drive gates so that the incoming switch always turns on first: the pmos gates fall fast and rise slowly, the nmos gates rise fast and fall slowly. su now stays within 0.38 to 0.43 V and sd within 0.26 to 0.32 V, and the worst mismatch at tt fell from 4.1% to 3.6%.
