.subckt div8 vdd vss clk out wire=1
* Three toggle flops in ripple. Only the first runs at the clk rate.

* FIRST TOGGLE (clk)
Nt1_1p  t1_top q1  vdd    vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ pmos.csv lvt-l21-vgs0.700
Nt1_1c  t1_1   clk t1_top vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nt1_1n  t1_1   q1  vss    vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ nmos.csv lvt-l21-vgs0.700
Nt1_2p  t1_2   clk  vdd     vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nt1_2n  t1_2   t1_1 t1_foot vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nt1_2c  t1_foot clk vss     vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nt1_3p  q1     t1_2 vdd     vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nt1_3c  q1     clk  t1_low  vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nt1_3n  t1_low t1_2 vss     vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nk1p    clk2 q1 vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ inverter.csv lvt-f2-c1
Nk1n    clk2 q1 vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* SECOND TOGGLE (clk2)
Nt2_1p  t2_top q2   vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nt2_1c  t2_1   clk2 t2_top vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt2_1n  t2_1   q2   vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt2_2p  t2_2   clk2 vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt2_2n  t2_2   t2_1 t2_foot vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt2_2c  t2_foot clk2 vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nt2_3p  q2     t2_2 vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt2_3c  q2     clk2 t2_low  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt2_3n  t2_low t2_2 vss     vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nk2p    clk3 q2 vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ inverter.csv lvt-f1-c1
Nk2n    clk3 q2 vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* THIRD TOGGLE (clk3)
Nt3_1p  t3_top q3   vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nt3_1c  t3_1   clk3 t3_top vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt3_1n  t3_1   q3   vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt3_2p  t3_2   clk3 vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt3_2n  t3_2   t3_1 t3_foot vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt3_2c  t3_foot clk3 vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nt3_3p  q3     t3_2 vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt3_3c  q3     clk3 t3_low  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nt3_3n  t3_low t3_2 vss     vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* OUTPUT
Noutp  out q3 vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ inverter.csv lvt-f2-c1
Noutn  out q3 vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* WIRE LOAD
Ct1_top  t1_top  vss {0.15f*wire}
Ct1_1    t1_1    vss {0.15f*wire}
Ct1_2    t1_2    vss {0.15f*wire}
Ct1_foot t1_foot vss {0.15f*wire}
Ct1_low  t1_low  vss {0.15f*wire}
Cq1      q1      vss {0.15f*wire}
Cclk2    clk2    vss {0.15f*wire}
Ct2_top  t2_top  vss {0.15f*wire}
Ct2_1    t2_1    vss {0.15f*wire}
Ct2_2    t2_2    vss {0.15f*wire}
Ct2_foot t2_foot vss {0.15f*wire}
Ct2_low  t2_low  vss {0.15f*wire}
Cq2      q2      vss {0.15f*wire}
Cclk3    clk3    vss {0.15f*wire}
Ct3_top  t3_top  vss {0.15f*wire}
Ct3_1    t3_1    vss {0.15f*wire}
Ct3_2    t3_2    vss {0.15f*wire}
Ct3_foot t3_foot vss {0.15f*wire}
Ct3_low  t3_low  vss {0.15f*wire}
Cq3      q3      vss {0.15f*wire}
.ends
