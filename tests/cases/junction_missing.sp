* Known-bad case for the junction test: the second transistor lacks pdej.
.subckt inverter_pair vdd vss a y
Nn1 y a vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Np1 y a vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08
.ends
