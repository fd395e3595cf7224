.subckt charge_pump vdd vss up upb dn dnb hold boost ibias vp vref wire=1

* SWITCH DRIVE
* Each gate is skewed so that the incoming switch turns on before the outgoing one turns
* off: pmos gates fall fast and rise slowly, nmos gates the other way round. A gap lets su
* or sd jump by about 150 mV and dump that charge on the next edge.
Nhb_p holdb hold vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhb_n holdb hold vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ngup_pa gup up vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ngup_ph gup holdb vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ngup_na gup up gup_n vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ngup_nh gup_n holdb vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ngud_pa gud_p upb vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ngud_ph gud hold gud_p vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ngud_na gud upb vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ngud_nh gud hold vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ngdn_pa gdn_p dnb vdd vdd pmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Ngdn_ph gdn hold gdn_p vdd pmos_lvt nfin=8 l=21n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Ngdn_na gdn dnb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ngdn_nh gdn hold vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ngdd_pa gdd dn vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ngdd_ph gdd holdb vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ngdd_na gdd dn gdd_n vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ngdd_nh gdd_n holdb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* MIRRORS
* Every current device is a stack of four at 2x minimum length and low density, so that it
* stays saturated with vp at vref + 60 mV at ss and 125 C.
Npd1 ibias ibias pd1 vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07 $ pmos.csv lvt-l42-vgs0.350: 2.4 uA/fin alone, 0.6 uA/fin in the stack
Npd2 pd1 ibias pd2 vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Npd3 pd2 ibias pd3 vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Npd4 pd3 ibias vdd vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Npc1 nbias ibias pc1 vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Npc2 pc1 ibias pc2 vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Npc3 pc2 ibias pc3 vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Npc4 pc3 ibias vdd vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nnd1 nbias nbias nd1 vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07 $ nmos.csv lvt-l42-vgs0.325: 2.5 uA/fin alone, 0.6 uA/fin in the stack
Nnd2 nd1 nbias nd2 vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nnd3 nd2 nbias nd3 vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nnd4 nd3 nbias vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07

* SOURCE
Nps1 su ibias ps1 vdd pmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06 $ 69/16 x 10 uA = 43 uA, fc 7.5 MHz at N = 16 and tt with the junction-loaded ring (4.57 GHz/mA)
Nps2 ps1 ibias ps2 vdd pmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06
Nps3 ps2 ibias ps3 vdd pmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06
Nps4 ps3 ibias vdd vdd pmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06
Nsu_main vp gup su vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07 $ about 50 mV drop at 50 uA
Nsu_dump vref gud su vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07

* SINK
Nns1 sd nbias ns1 vss nmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06 $ matches the source
Nns2 ns1 nbias ns2 vss nmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06
Nns3 ns2 nbias ns3 vss nmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06
Nns4 ns3 nbias vss vss nmos_lvt nfin=69 l=42n asej=7.4e-15 adej=7.4e-15 psej=2.277e-06 pdej=2.277e-06
Nsd_main vp gdn sd vss nmos_lvt nfin=12 l=21n asej=1.287e-15 adej=1.287e-15 psej=3.96e-07 pdej=3.96e-07
Nsd_dump vref gdd sd vss nmos_lvt nfin=12 l=21n asej=1.287e-15 adej=1.287e-15 psej=3.96e-07 pdej=3.96e-07

* BOOST LEG
* Twice the main leg's current, switched beside the main switches while boost is asserted and
* steered into vref otherwise, so its mirrors stay biased and enabling it starts no transient.
* Its gates follow gup and gdn through one gate and one inverter, each gate rising or falling
* slowly where its switch must turn off late, so steering overlaps as in the main leg.
Nbb_p boostb boost vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nbb_n boostb boost vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nbu_pa bu_p gup vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08 $ weak series pull-up, the dump turns off slowly
Nbu_pb bud boostb bu_p vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nbu_na bud gup vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ dump back on at once when up ends
Nbu_nb bud boostb vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbu_ip bup bud vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ slow rise, the switch turns off after the dump is on
Nbu_in bup bud vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbd_pa bdd gdn vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbd_pb bdd boost vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ dump back on at once when dn ends
Nbd_na bdd gdn bd_n vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ weak series pull-down, the dump turns off slowly
Nbd_nb bd_n boost vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nbd_ip bdn bdd vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbd_in bdn bdd vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ slow fall, the switch turns off after the dump is on
Nbs1 sb ibias bs1 vdd pmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06 $ twice the main source, Icp x3 while boosted
Nbs2 bs1 ibias bs2 vdd pmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06
Nbs3 bs2 ibias bs3 vdd pmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06
Nbs4 bs3 ibias vdd vdd pmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06
Nsb_main vp bup sb vdd pmos_lvt nfin=32 l=21n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06 $ twice the main switch, the same 50 mV drop
Nsb_dump vref bud sb vdd pmos_lvt nfin=32 l=21n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Nbn1 tb nbias bn1 vss nmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06 $ matches the boost source
Nbn2 bn1 nbias bn2 vss nmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06
Nbn3 bn2 nbias bn3 vss nmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06
Nbn4 bn3 nbias vss vss nmos_lvt nfin=138 l=42n asej=1.48e-14 adej=1.48e-14 psej=4.554e-06 pdej=4.554e-06
Ntb_main vp bdn tb vss nmos_lvt nfin=24 l=21n asej=2.574e-15 adej=2.574e-15 psej=7.92e-07 pdej=7.92e-07
Ntb_dump vref bdd tb vss nmos_lvt nfin=24 l=21n asej=2.574e-15 adej=2.574e-15 psej=7.92e-07 pdej=7.92e-07

* FILTER
* Cripple puts the ripple pole about 9 times above crossover at tt. At ss and -40 C the pump's
* current falls by 43% and the zero comes within 2 of crossover, so the pole must stay well clear.
Rp vp vref {7k*rfactor}
Cripple vp vref {0.33p*cfactor}

* REFERENCE
Rref_top vdd vref {10k*rfactor}
Rref_bot vref vss {10k*rfactor}
Cref vref vss {4p*cfactor}

* WIRE LOAD
Cw_holdb holdb vss {0.15f*wire}
Cw_gup gup vss {0.15f*wire}
Cw_gup_n gup_n vss {0.15f*wire}
Cw_gud gud vss {0.15f*wire}
Cw_gud_p gud_p vss {0.15f*wire}
Cw_gdn gdn vss {0.15f*wire}
Cw_gdn_p gdn_p vss {0.15f*wire}
Cw_gdd gdd vss {0.15f*wire}
Cw_gdd_n gdd_n vss {0.15f*wire}
Cw_pd1 pd1 vss {0.15f*wire}
Cw_pd2 pd2 vss {0.15f*wire}
Cw_pd3 pd3 vss {0.15f*wire}
Cw_pc1 pc1 vss {0.15f*wire}
Cw_pc2 pc2 vss {0.15f*wire}
Cw_pc3 pc3 vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_nd1 nd1 vss {0.15f*wire}
Cw_nd2 nd2 vss {0.15f*wire}
Cw_nd3 nd3 vss {0.15f*wire}
Cw_ps1 ps1 vss {0.15f*wire}
Cw_ps2 ps2 vss {0.15f*wire}
Cw_ps3 ps3 vss {0.15f*wire}
Cw_su su vss {0.15f*wire}
Cw_ns1 ns1 vss {0.15f*wire}
Cw_ns2 ns2 vss {0.15f*wire}
Cw_ns3 ns3 vss {0.15f*wire}
Cw_sd sd vss {0.15f*wire}
Cw_boostb boostb vss {0.15f*wire}
Cw_bu_p bu_p vss {0.15f*wire}
Cw_bud bud vss {0.15f*wire}
Cw_bup bup vss {0.15f*wire}
Cw_bdd bdd vss {0.15f*wire}
Cw_bd_n bd_n vss {0.15f*wire}
Cw_bdn bdn vss {0.15f*wire}
Cw_bs1 bs1 vss {0.15f*wire}
Cw_bs2 bs2 vss {0.15f*wire}
Cw_bs3 bs3 vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_bn1 bn1 vss {0.15f*wire}
Cw_bn2 bn2 vss {0.15f*wire}
Cw_bn3 bn3 vss {0.15f*wire}
Cw_tb tb vss {0.15f*wire}
.ends
