# DAC current lags behind the code in a fast staircase

Two staircase runs that met at the same code disagreed by 35 to 39 nA (0.3 LSB), the run reaching the code from below reading low. The error grew with the code.

The drains of switched units kick charge into the filtered gate line through their gate-drain capacitance, and the line relaxes with the 400 ns time constant of the filter. At one code a nanosecond the kicks add up to a lag of about i*Runit. They grew at high codes, where the dump diode carries little current and its voltage falls far below itune, so a switched drain moves by up to 0.3 V.

Runit went from 100 k to 20 k with Cunit from 4 pF to 20 pF, which keeps the corner and cuts the lag fivefold. Nkeep puts 15 uA into the dump diode, so its voltage stays near itune at full scale. The pieces now agree within 10 nA at tt.
