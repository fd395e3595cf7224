.subckt swallow_counter vdd vss clk load s out wire=1
* With S = 0 or 1 the count needs a single flop. out is high for the one clk cycle after a
* rising edge that finds load and s high, and drives mc of the prescaler.

* FLOP (mcb = not (load and s))
Nsw_1a  sw_top load vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ pmos.csv lvt-l21-vgs0.700
Nsw_1b  sw_top s    vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsw_1c  sw_1   clk  sw_top vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nsw_1d  sw_1   load sw_mid vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ nmos.csv lvt-l21-vgs0.700
Nsw_1e  sw_mid s    vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nsw_2p  sw_2   clk  vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsw_2n  sw_2   sw_1 sw_foot vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsw_2c  sw_foot clk vss     vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nsw_3p  mcb    sw_2 vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsw_3c  mcb    clk  sw_low  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nsw_3n  sw_low sw_2 vss     vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* OUTPUT
Noutp  out mcb vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ inverter.csv lvt-f2-c1
Noutn  out mcb vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* WIRE LOAD
Csw_top  sw_top  vss {0.15f*wire}
Csw_mid  sw_mid  vss {0.15f*wire}
Csw_1    sw_1    vss {0.15f*wire}
Csw_2    sw_2    vss {0.15f*wire}
Csw_foot sw_foot vss {0.15f*wire}
Csw_low  sw_low  vss {0.15f*wire}
Cmcb     mcb     vss {0.15f*wire}
.ends
