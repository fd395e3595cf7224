.subckt band_bank node vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 wire=1 unit=14.6f

* UNITS
* The unit is about 10% of the node's own 146 fF. The 8-fin switch (670 ohm on) is kept small on
* purpose: it trims the unit to about 7.5% at the top bands, where the DAC range is narrowest.
C0 node x0 {unit*cfactor}
N0 x0 t0 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C1 node x1 {unit*cfactor}
N1 x1 t1 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C2 node x2 {unit*cfactor}
N2 x2 t2 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C3 node x3 {unit*cfactor}
N3 x3 t3 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C4 node x4 {unit*cfactor}
N4 x4 t4 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C5 node x5 {unit*cfactor}
N5 x5 t5 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C6 node x6 {unit*cfactor}
N6 x6 t6 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C7 node x7 {unit*cfactor}
N7 x7 t7 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C8 node x8 {unit*cfactor}
N8 x8 t8 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C9 node x9 {unit*cfactor}
N9 x9 t9 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C10 node x10 {unit*cfactor}
N10 x10 t10 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C11 node x11 {unit*cfactor}
N11 x11 t11 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C12 node x12 {unit*cfactor}
N12 x12 t12 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C13 node x13 {unit*cfactor}
N13 x13 t13 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C14 node x14 {unit*cfactor}
N14 x14 t14 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C15 node x15 {unit*cfactor}
N15 x15 t15 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C16 node x16 {unit*cfactor}
N16 x16 t16 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C17 node x17 {unit*cfactor}
N17 x17 t17 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C18 node x18 {unit*cfactor}
N18 x18 t18 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C19 node x19 {unit*cfactor}
N19 x19 t19 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C20 node x20 {unit*cfactor}
N20 x20 t20 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C21 node x21 {unit*cfactor}
N21 x21 t21 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C22 node x22 {unit*cfactor}
N22 x22 t22 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C23 node x23 {unit*cfactor}
N23 x23 t23 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C24 node x24 {unit*cfactor}
N24 x24 t24 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C25 node x25 {unit*cfactor}
N25 x25 t25 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C26 node x26 {unit*cfactor}
N26 x26 t26 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C27 node x27 {unit*cfactor}
N27 x27 t27 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C28 node x28 {unit*cfactor}
N28 x28 t28 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C29 node x29 {unit*cfactor}
N29 x29 t29 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
C30 node x30 {unit*cfactor}
N30 x30 t30 vss vss nmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07

* WIRE LOADS
Cwx0 x0 vss {0.15f*wire}
Cwx1 x1 vss {0.15f*wire}
Cwx2 x2 vss {0.15f*wire}
Cwx3 x3 vss {0.15f*wire}
Cwx4 x4 vss {0.15f*wire}
Cwx5 x5 vss {0.15f*wire}
Cwx6 x6 vss {0.15f*wire}
Cwx7 x7 vss {0.15f*wire}
Cwx8 x8 vss {0.15f*wire}
Cwx9 x9 vss {0.15f*wire}
Cwx10 x10 vss {0.15f*wire}
Cwx11 x11 vss {0.15f*wire}
Cwx12 x12 vss {0.15f*wire}
Cwx13 x13 vss {0.15f*wire}
Cwx14 x14 vss {0.15f*wire}
Cwx15 x15 vss {0.15f*wire}
Cwx16 x16 vss {0.15f*wire}
Cwx17 x17 vss {0.15f*wire}
Cwx18 x18 vss {0.15f*wire}
Cwx19 x19 vss {0.15f*wire}
Cwx20 x20 vss {0.15f*wire}
Cwx21 x21 vss {0.15f*wire}
Cwx22 x22 vss {0.15f*wire}
Cwx23 x23 vss {0.15f*wire}
Cwx24 x24 vss {0.15f*wire}
Cwx25 x25 vss {0.15f*wire}
Cwx26 x26 vss {0.15f*wire}
Cwx27 x27 vss {0.15f*wire}
Cwx28 x28 vss {0.15f*wire}
Cwx29 x29 vss {0.15f*wire}
Cwx30 x30 vss {0.15f*wire}

.ends
