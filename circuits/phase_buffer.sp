.subckt phase_buffer vdd vss in out wire=1

* CHAIN
Nn1_0 stage1 in vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ about 0.5 fF on the ring node, as two instances whose offsets average
Nn1_1 stage1 in vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Np1_0 stage1 in vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Np1_1 stage1 in vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nn2 stage2 stage1 vss vss nmos_lvt nfin=10 l=21n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07 $ fanout 2.5 a stage
Np2 stage2 stage1 vdd vdd pmos_lvt nfin=12 l=21n asej=1.287e-15 adej=1.287e-15 psej=3.96e-07 pdej=3.96e-07
Nn3 stage3 stage2 vss vss nmos_lvt nfin=24 l=21n asej=2.574e-15 adej=2.574e-15 psej=7.92e-07 pdej=7.92e-07
Np3 stage3 stage2 vdd vdd pmos_lvt nfin=28 l=21n asej=3.003e-15 adej=3.003e-15 psej=9.24e-07 pdej=9.24e-07
Nn4 out stage3 vss vss nmos_lvt nfin=60 l=21n asej=6.435e-15 adej=6.435e-15 psej=1.98e-06 pdej=1.98e-06 $ 20 fF spine, as inverter.csv lvt-f16-c5 scaled 3.75x: 4.9 ps slew
Np4 out stage3 vdd vdd pmos_lvt nfin=68 l=21n asej=7.293e-15 adej=7.293e-15 psej=2.244e-06 pdej=2.244e-06

* WIRE LOADS
Cwstage1 stage1 vss {0.15f*wire}
Cwstage2 stage2 vss {0.15f*wire}
Cwstage3 stage3 vss {0.15f*wire}

.ends
