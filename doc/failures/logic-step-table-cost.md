# Step table too slow to simulate, then a 2 LSB entry

The first step table searched each entry by bisection. The top four bits came from 256-cycle counts and the last eight from 8,192-cycle counts over a window 256 LSB wide, because a short count can misjudge a coarse bit by 32 LSB. That is 74,800 cycles an entry and 18 ms for the 60 entries, within the 20 ms of the plan. Icarus runs `pll_logic` at about 14,000 reference cycles a second, so one calibration at the production lengths took about five and a half minutes, and the logic bench must finish in ten.

Each band is now counted at words 64 and 960, and those counts are also the references of its entries. An entry is interpolated between the two counts of the band it lands in, counted once at that word, and corrected along the same slope. A calibration takes 122 counts, about 1.0 million cycles (4.0 ms), and simulates in about 56 s.

The first version of this table counted divclk, which at N = 16 gives about one count an LSB. The entry of band 6 up came out at 401 against 402.8 from the band map. The table now counts div8, which gives N/8 times as many edges whatever N is, and its worst entry is 1.65 LSB from the band map in the production calibration of the logic bench.
