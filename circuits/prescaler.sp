.subckt prescaler vdd vss clk mc out wire=1
* mc high divides by three, mc low by two.

* FIRST FLOP (q1b)
Nfirst_ap    first_top q1b  vdd       vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ pmos.csv lvt-l21-vgs0.700
Nfirst_bp    first_top xb   vdd       vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nfirst_clkp  first_1   clk  first_top vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nfirst_an    first_1   q1b  first_mid vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ nmos.csv lvt-l21-vgs0.700
Nfirst_bn    first_mid xb   vss       vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

Nfirst_prep  first_2   clk     vdd        vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nfirst_evan  first_2   first_1 first_foot vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nfirst_clkn  first_foot clk    vss        vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

Nfirst_outp  q1b       first_2 vdd       vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nfirst_outc  q1b       clk     first_low vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nfirst_outn  first_low first_2 vss       vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* SECOND FLOP (xb = not q1 and mc, one cycle late)
* mc is sampled one clk cycle after out rises, so a level set on that rising edge of out
* stretches the same output cycle.
Nsecond_ap   second_top q1   vdd        vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_bp   second_top mc   vdd        vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_clkp second_1   clk  second_top vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_an   second_1   q1   second_mid vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_bn   second_mid mc   vss        vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

Nsecond_prep second_2    clk      vdd         vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_evan second_2    second_1 second_foot vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_clkn second_foot clk      vss         vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

Nsecond_outp xb         second_2 vdd        vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_outc xb         clk      second_low vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsecond_outn second_low second_2 vss        vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* OUTPUT
Nq1p   q1  q1b vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ inverter.csv lvt-f1-c1
Nq1n   q1  q1b vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ntapp  tap q1  vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ inverter.csv lvt-f2-c1
Ntapn  tap q1  vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Noutp  out tap vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ inverter.csv lvt-f4-c2
Noutn  out tap vss vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07

* WIRE LOAD
Cfirst_top   first_top   vss {0.15f*wire}
Cfirst_mid   first_mid   vss {0.15f*wire}
Cfirst_1     first_1     vss {0.15f*wire}
Cfirst_foot  first_foot  vss {0.15f*wire}
Cfirst_2     first_2     vss {0.15f*wire}
Cfirst_low   first_low   vss {0.15f*wire}
Cq1b         q1b         vss {0.15f*wire}
Csecond_top  second_top  vss {0.15f*wire}
Csecond_mid  second_mid  vss {0.15f*wire}
Csecond_1    second_1    vss {0.15f*wire}
Csecond_foot second_foot vss {0.15f*wire}
Csecond_2    second_2    vss {0.15f*wire}
Csecond_low  second_low  vss {0.15f*wire}
Cxb          xb          vss {0.15f*wire}
Cq1          q1          vss {0.15f*wire}
Ctap         tap         vss {0.15f*wire}
.ends
