.subckt bias vdd vss en ibias_cp ibias_dac ibias_gm ibias_ring wire=1

* ENABLE
Nenbn enb en vss vss nmos_lvt nfin=1 l=21n
Nenbp enb en vdd vdd pmos_lvt nfin=1 l=21n
Noffpg pg en vdd vdd pmos_lvt nfin=1 l=21n
Noffng ng enb vss vss nmos_lvt nfin=1 l=21n
Noffnc nc en vdd vdd pmos_lvt nfin=1 l=21n
Noffsum nsum enb vss vss nmos_lvt nfin=1 l=21n

* BETA MULTIPLIER
* Every output scales as 1/rfactor: the core with Rs, the CTAT part with Rctat.
N1 ng ng vss vss nmos_lvt nfin=4 l=42n            $ nmos.csv lvt-l42-vgs0.300: 1.5 uA/fin, gm/ID 21
N2 pg ng ns vss nmos_lvt nfin=16 l=42n            $ K = 4, nmos.csv lvt-l42-vgs0.225: 0.2 uA/fin, gm/ID 34
Rs ns vss {11k*rfactor}                           $ 5 uA a branch at tt
N3 pg pg vdd vdd pmos_lvt nfin=4 l=42n            $ pmos.csv lvt-l42-vgs0.300: 1.1 uA/fin
N4 ng pg vdd vdd pmos_lvt nfin=4 l=42n
Cpg vdd pg {20f*cfactor}                          $ bias line bypass
Cng ng vss {20f*cfactor}

* START-UP
Nsupply nsp enb vdd vdd pmos_lvt nfin=1 l=21n
Rstart nsp nst {1Meg*rfactor}                     $ under 1 uA while the core runs
Ndetect nst ng vss vss nmos_slvt nfin=2 l=21n     $ nmos.csv slvt-l21-vgs0.300: 6.8 uA/fin outruns Rstart
Nhold nst enb vss vss nmos_lvt nfin=1 l=21n
Nkick pg nst vss vss nmos_rvt nfin=1 l=21n

* VGS OVER R
N5 ny pg vdd vdd pmos_lvt nfin=1 l=42n            $ a quarter of the core current
Na ny nx vss vss nmos_lvt nfin=4 l=42n            $ nmos.csv lvt-l42-vgs0.250: 0.43 uA/fin, deep weak inversion for a steep Vgs(T)
Nb nc ny nx vss nmos_slvt nfin=8 l=42n            $ nmos.csv slvt-l42-vgs0.200: 0.62 uA/fin, low Vgs for headroom
Rctat nx vss {54k*rfactor}                        $ sets the reference at 25 C where it was
* Cny is the dominant pole of the Na-Nb loop. Without it the loop's sub-fF nodes snap on
* at start-up within one large simulator step and the models return NaN.
Cny ny vss {20f*cfactor}
Nc nc nc vdd vdd pmos_slvt nfin=4 l=42n           $ pmos.csv slvt-l42-vgs0.250: 1.3 uA/fin

* CTAT LESS PTAT
* The reference falls 18% from -40 to 125 C, as fast as the ring speeds up at a fixed current, so a
* band and word keep their frequency within 2% over the range and the word drifts by a fraction of
* the DAC's span instead of a band.
N6 nsum ng vss vss nmos_lvt nfin=1 l=84n          $ PTAT sink off the core, long for a small share
N7 nsum nc vdd vdd pmos_slvt nfin=5 l=42n         $ CTAT
No nsum nsum vss vss nmos_lvt nfin=4 l=42n

* OUTPUTS
Ncp ibias_cp ng vss vss nmos_lvt nfin=8 l=42n     $ 2 x N1
Ndac ibias_dac nsum vss vss nmos_lvt nfin=8 l=42n $ 2 x No
* The transconductor's standing current reaches itune, so it takes the DAC's reference and the
* pedestal, word and standing current keep one ratio over temperature.
Ngm ibias_gm nsum vss vss nmos_lvt nfin=16 l=42n $ 4 x No
Nring ibias_ring nsum vss vss nmos_lvt nfin=8 l=42n

* WIRE LOADS
Cwenb enb vss {0.15f*wire}
Cwng ng vss {0.15f*wire}
Cwpg pg vss {0.15f*wire}
Cwns ns vss {0.15f*wire}
Cwnsp nsp vss {0.15f*wire}
Cwnst nst vss {0.15f*wire}
Cwny ny vss {0.15f*wire}
Cwnx nx vss {0.15f*wire}
Cwnc nc vss {0.15f*wire}
Cwnsum nsum vss {0.15f*wire}

.ends
