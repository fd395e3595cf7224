# Band maps at a step limit of their own

The model bench ran its band maps under Gear at a 4 ps step limit, while every loop deck runs at 3 ps. The loop bench's note on solver tolerances puts such a difference at about 0.1% of the ring's frequency, several LSB at 4 GHz, and the ramp's stale entries are differences of a few LSB between maps at −40, 25 and 125 °C.

## What moved
Two `signoff sim signoff/hopvine.toml model --corner tt` runs of the same tree, one at each limit:

| figure | 4 ps | 3 ps |
|---|---|---|
| ramp peak error, worst case (N = 16 cooling) | 28.96 ps (preload +26.2 LSB) | 31.84 ps (preload +29.8 LSB) |
| ramp, N = 16 heating | 28.96 ps (+24.2 LSB) | 25.61 ps (+23.1 LSB) |
| fresh-entry kick | 3.34 ps | 2.84 ps |
| bandwidth, lowest and highest | 7.338, 7.929 MHz | 7.320, 7.929 MHz |
| smallest phase margin | 57.39° | 57.35° |
| jitter (estimate) | 2.455 ps | 2.449 ps |
| ring gain at 4 GHz | 4.578 GHz/mA | 4.566 GHz/mA |
| CPU of the ngspice runs | 906 s | 945 s |

The ramp's peak moved by 2.9 ps against a margin of 11.0 ps, more than a tenth of it, because the maps' fast bands moved by a few LSB. The loop and gain figures moved by under a tenth of their margins.

## Fix
The maps run at 3 ps. The other starts of the ring decks keep their own caps (4 and 2 ps), which now take the smaller of the two. At 3 ps every model row stays met at ss and ff too (`signoff sim … model` runs of this tree, other benches beside them): ramp 30.71 and 31.73 ps, fresh kick 4.72 and 5.89 ps, jitter 2.65 and 2.85 ps, smallest margin 54.0° and 58.3°, bandwidth 8.50 to 9.93 MHz and 6.02 to 6.59 MHz, monitor 2 windows and no false flag.
