.subckt transconductor vdd vss vp vref ibias itune wire=1

* BIAS
Nbias ibias ibias vdd vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07 $ pmos.csv lvt-l42-vgs0.300: 1.1 uA/fin
* The standing current reaches itune through Ncopy and Nout, so the gate line is filtered as the
* DAC's are to keep the bias block's noise out of the loop band.
Rbias ibias gbias {20k*rfactor}
Cbias gbias vdd {20p*cfactor}                           $ 400 kHz
Nsrca da gbias vdd vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsrcb db gbias vdd vdd pmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07

* FLIPPED FOLLOWERS
* Each follower holds its own current fixed, so sa and sb copy vp and vref and Rdeg carries
* (vp - vref)/Rdeg. Nfba and Nfbb take up that current.
Nfola da vp sa vss nmos_slvt nfin=64 l=42n asej=6.864e-15 adej=6.864e-15 psej=2.112e-06 pdej=2.112e-06 $ nmos.csv slvt-l42-vgs0.175: 0.29 uA/fin, low Vgs lifts sa for Nfba
Nfba sa da vss vss nmos_rvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07 $ nmos.csv rvt-l42-vgs0.400: 2.7 uA/fin, da high enough for Nfola at +60 mV
Nfolb db vref sb vss nmos_slvt nfin=64 l=42n asej=6.864e-15 adej=6.864e-15 psej=2.112e-06 pdej=2.112e-06
Nfbb sb db vss vss nmos_rvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Rdeg sa sb {5k*rfactor}                                 $ Gm about 3/Rdeg

* OUTPUT
* Ncas runs at the density of Nfolb from vref, so cc follows sb and Ncopy sees the Vds of Nfbb.
Ncopy cc db vss vss nmos_rvt nfin=24 l=42n asej=2.574e-15 adej=2.574e-15 psej=7.92e-07 pdej=7.92e-07 $ 3 x Nfbb
Ncas pd vref cc vss nmos_slvt nfin=192 l=42n asej=2.059e-14 adej=2.059e-14 psej=6.336e-06 pdej=6.336e-06 $ 3 x Nfolb
Ndiode pd pd vdd vdd pmos_lvt nfin=64 l=42n asej=6.864e-15 adej=6.864e-15 psej=2.112e-06 pdej=2.112e-06 $ pmos.csv lvt-l42-vgs0.300: 1.1 uA/fin
Nout itune pd vdd vdd pmos_lvt nfin=64 l=42n asej=6.864e-15 adej=6.864e-15 psej=2.112e-06 pdej=2.112e-06

* WIRE LOAD
Cwgbias gbias vss {0.15f*wire}
Cwda da vss {0.15f*wire}
Cwdb db vss {0.15f*wire}
Cwsa sa vss {0.15f*wire}
Cwsb sb vss {0.15f*wire}
Cwcc cc vss {0.15f*wire}
Cwpd pd vss {0.15f*wire}

.ends
