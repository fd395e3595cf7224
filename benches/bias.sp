* bias reference start-up and output currents

.param vdd=0.7 rfactor=1 cfactor=1
.options method=gear maxord=2 itl1=1000 klu

* SUPPLIES
* The consumer diodes hang on vsupply too, so power_uw includes the 50 uA that the outputs sink.
vsupply vdd 0 {vdd}
vlogic vlog 0 {vdd}

* ENABLE EDGE
ven enraw 0 pwl(0 0 10n 0 10.02n {vdd})
Rsource enraw enin 1k
Csource enin 0 1f
Nen1n enmid enin 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nen1p enmid enin vlog vlog pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nen2n en enmid 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nen2p en enmid vlog vlog pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

Xbias vdd 0 en cp dac gm ring bias

* CONSUMER DIODES
vmcp cpload cp 0
vmdac dacload dac 0
vmgm gmload gm 0
vmring ringload ring 0
Nloadcp cpload cpload vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nloaddac dacload dacload vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nloadgm gmload gmload vdd vdd pmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Nloadring ringload ringload vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07

.control
* Steps of 100 ps or more can land the models on NaN while the core snaps on, so the step stays at 20 ps.
tran 10p 2u 0 20p

* FINAL VALUES
* Each branch current is averaged over the last 100 ns.
let cp_current = i(vmcp)*1e6
let dac_current = i(vmdac)*1e6
let gm_current = i(vmgm)*1e6
let ring_current = i(vmring)*1e6
let supply_power = -i(vsupply)*v(vdd)*1e6
meas tran i_cp_ua avg cp_current from=1.9u to=2u
meas tran i_dac_ua avg dac_current from=1.9u to=2u
meas tran i_gm_ua avg gm_current from=1.9u to=2u
meas tran i_ring_ua avg ring_current from=1.9u to=2u
meas tran power_uw avg supply_power from=1.9u to=2u

* START-UP
* The 90% level depends on the final current, so this measure runs here and not as a .meas line.
let enable_level = v(vdd)[0]/2
let dac_level = 0.9*i_dac_ua
meas tran startup_delay trig v(en) val=$&enable_level rise=1 targ dac_current val=$&dac_level rise=1
let startup_ns = startup_delay*1e9
print startup_ns
rusage totalcputime
.endc

.end
