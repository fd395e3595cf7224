.subckt phase_buffer vdd vss in out wire=1

* CHAIN
Nn1 stage1 in vss vss nmos_lvt nfin=4 l=21n   $ about 0.5 fF on the ring node
Np1 stage1 in vdd vdd pmos_lvt nfin=4 l=21n
Nn2 stage2 stage1 vss vss nmos_lvt nfin=10 l=21n   $ fanout 2.5 a stage
Np2 stage2 stage1 vdd vdd pmos_lvt nfin=12 l=21n
Nn3 stage3 stage2 vss vss nmos_lvt nfin=24 l=21n
Np3 stage3 stage2 vdd vdd pmos_lvt nfin=28 l=21n
Nn4 out stage3 vss vss nmos_lvt nfin=60 l=21n   $ 20 fF spine, as inverter.csv lvt-f16-c5 scaled 3.75x: 4.9 ps slew
Np4 out stage3 vdd vdd pmos_lvt nfin=68 l=21n

* WIRE LOADS
Cwstage1 stage1 vss {0.15f*wire}
Cwstage2 stage2 vss {0.15f*wire}
Cwstage3 stage3 vss {0.15f*wire}

.ends
