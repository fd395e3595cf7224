.subckt pll_core vdd vss en ref hold boost p0 p1 p2 p3 s
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ div div8 early vp vref itune ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 wire=1

* BIAS
xbias vdd vss en icp idac igm iring bias wire={wire}

* PROPORTIONAL PATH
xpfd vdd vss ref div up upb dn dnb pfd wire={wire}
xcp vdd vss up upb dn dnb hold boost icp vp vref charge_pump wire={wire}
xgm vdd vss vp vref igm tune transconductor wire={wire}

* INTEGRAL PATH
xsampler vdd vss ref div early bb_sampler wire={wire}
xdac vdd vss w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 idac iring tune integral_dac wire={wire}

* OSCILLATOR AND DIVIDERS
* vsense is a zero-volt probe of the summed tuning current, a wire to the circuit.
vsense tune itune 0
xosc vdd vss itune
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 oscillator wire={wire}
xdivider vdd vss ph0 p0 p1 p2 p3 s div divider wire={wire}
xmonitor vdd vss ph0 div8 div8 wire={wire}

* WIRE LOAD
cicp icp vss {0.15f*wire}
cidac idac vss {0.15f*wire}
cigm igm vss {0.15f*wire}
ciring iring vss {0.15f*wire}
cup up vss {0.15f*wire}
cupb upb vss {0.15f*wire}
cdn dn vss {0.15f*wire}
cdnb dnb vss {0.15f*wire}
ctune tune vss {0.15f*wire}
cdiv8 div8 vss {0.15f*wire}
.ends
