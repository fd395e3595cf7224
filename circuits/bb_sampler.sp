.subckt bb_sampler vdd vss ref div early wire=1

* SAMPLING FLOP
* TSPC: n1 follows div while ref is low, n2 is precharged while ref is low and evaluates on
* its rising edge, and qb holds the inverted sample until ref falls.
* The div pull-down of n1 is weak and the n2 evaluation strong on purpose. With equal sizes
* a div edge up to 4.6 ps after ref still cut the n2 discharge short and read as early.
Ns1_pd s1 div vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ns1_pc n1 ref s1 vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ns1_nd n1 div vss vss nmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ nmos.csv rvt-l42-vgs0.700: 24.5 uA/fin
Ns2_pc n2 ref vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ns2_nd n2 n1 s2 vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ nmos.csv lvt-l21-vgs0.700: 37.3 uA/fin
Ns2_nc s2 ref vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ns3_pd qb n2 vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ns3_nc qb ref s3 vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ns3_nd s3 n2 vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* LOCAL CLOCK
Nrb_p refb ref vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nrb_n refb ref vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nrd_p refd refb vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nrd_n refd refb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* RETIMING FLOP
* Static master-slave on ref's falling edge: early changes just after ref falls and holds
* through the next rising edge. The master also resolves a marginal qb.
Nmi_n qb refd ma vss nmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nmi_p qb refb ma vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nmb_p mb ma vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nmb_n mb ma vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nmf_p mf mb vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nmf_n mf mb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nmk_n mf refb ma vss nmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nmk_p mf refd ma vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nsi_n mb refb sa vss nmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nsi_p mb refd sa vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nsb_p sb sa vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsb_n sb sa vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsf_p sf sb vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsf_n sf sb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsk_n sf refd sa vss nmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nsk_p sf refb sa vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08

* OUTPUT
Nout_p early sb vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nout_n early sb vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* WIRE LOAD
Cw_s1 s1 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_refb refb vss {0.15f*wire}
Cw_refd refd vss {0.15f*wire}
Cw_ma ma vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_mf mf vss {0.15f*wire}
Cw_sa sa vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_sf sf vss {0.15f*wire}
.ends
