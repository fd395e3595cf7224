.subckt bias vdd vss en ibias_cp ibias_dac ibias_gm ibias_ring wire=1

* ENABLE
Nenbn enb en vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nenbp enb en vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Noffpg pg en vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Noffng ng enb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Noffnc nc en vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Noffsum nsum enb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* BETA MULTIPLIER
* Every output scales as 1/rfactor: the core with Rs, the CTAT part with Rctat.
N1 ng ng vss vss nmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ nmos.csv lvt-l42-vgs0.300: 1.5 uA/fin, gm/ID 21
N2 pg ng ns vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07 $ K = 4, nmos.csv lvt-l42-vgs0.225: 0.2 uA/fin, gm/ID 34
Rs ns vss {11k*rfactor}                           $ 5 uA a branch at tt
N3 pg pg vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ pmos.csv lvt-l42-vgs0.300: 1.1 uA/fin
N4 ng pg vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Cpg vdd pg {20f*cfactor}                          $ bias line bypass
Cng ng vss {20f*cfactor}

* START-UP
Nsupply nsp enb vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Rstart nsp nst {1Meg*rfactor}                     $ under 1 uA while the core runs
Ndetect nst ng vss vss nmos_slvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ nmos.csv slvt-l21-vgs0.300: 6.8 uA/fin outruns Rstart
Nhold nst enb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nkick pg nst vss vss nmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* VGS OVER R
N5 ny pg vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ a quarter of the core current
Na ny nx vss vss nmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ nmos.csv lvt-l42-vgs0.250: 0.43 uA/fin, deep weak inversion for a steep Vgs(T)
Nb nc ny nx vss nmos_slvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07 $ nmos.csv slvt-l42-vgs0.200: 0.62 uA/fin, low Vgs for headroom
Rctat nx vss {54k*rfactor}                        $ 10.6 uA of reference at 25 C, 1% above the former PTAT plus CTAT sum
* Cny is the dominant pole of the Na-Nb loop. Without it the loop's sub-fF nodes snap on
* at start-up within one large simulator step and the models return NaN.
Cny ny vss {20f*cfactor}
Nc nc nc vdd vdd pmos_slvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ pmos.csv slvt-l42-vgs0.250: 1.3 uA/fin

* CTAT LESS PTAT
* The reference falls 18% from -40 to 125 C, as fast as the ring speeds up at a fixed current, so a
* band and word keep their frequency within 2% over the range and the word drifts by a fraction of
* the DAC's span instead of a band.
N6 nsum ng vss vss nmos_lvt nfin=1 l=84n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ PTAT sink off the core, long for a small share
N7 nsum nc vdd vdd pmos_slvt nfin=5 l=42n asej=5.363e-16 adej=5.363e-16 psej=1.65e-07 pdej=1.65e-07 $ CTAT
No nsum nsum vss vss nmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07

* OUTPUTS
Ncp ibias_cp ng vss vss nmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07 $ 2 x N1
Ndac ibias_dac nsum vss vss nmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07 $ 2 x No
* The transconductor's standing current reaches itune, so it takes the DAC's reference and the
* pedestal, word and standing current keep one ratio over temperature.
Ngm ibias_gm nsum vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07 $ 4 x No
Nring ibias_ring nsum vss vss nmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07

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
