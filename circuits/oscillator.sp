.subckt oscillator vdd vss itune t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 wire=1

Xring vdd vss itune p0 p1 p2 p3 p4 p5 p6 p7 ring wire={wire}

* BAND LINE DRIVERS
* Their delay matches the DAC's step on itune, so word and band move the ring together at a hand-over.
Xdriver vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_driver wire={wire}

* BAND BANKS
Xbank0 p0 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}
Xbank1 p1 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}
Xbank2 p2 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}
Xbank3 p3 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}
Xbank4 p4 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}
Xbank5 p5 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}
Xbank6 p6 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}
Xbank7 p7 vss g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 band_bank wire={wire}

* PHASE BUFFERS
Xbuffer0 vdd vss p0 ph0 phase_buffer wire={wire}
Xbuffer1 vdd vss p1 ph1 phase_buffer wire={wire}
Xbuffer2 vdd vss p2 ph2 phase_buffer wire={wire}
Xbuffer3 vdd vss p3 ph3 phase_buffer wire={wire}
Xbuffer4 vdd vss p4 ph4 phase_buffer wire={wire}
Xbuffer5 vdd vss p5 ph5 phase_buffer wire={wire}
Xbuffer6 vdd vss p6 ph6 phase_buffer wire={wire}
Xbuffer7 vdd vss p7 ph7 phase_buffer wire={wire}

.ends
