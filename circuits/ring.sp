.subckt ring vdd vss itune p0 p1 p2 p3 p4 p5 p6 p7 wire=1

* STARVING MIRROR
Ndiode itune itune vss vss nmos_lvt nfin=256 l=42n asej=2.746e-14 adej=2.746e-14 psej=8.448e-06 pdej=8.448e-06 $ nmos.csv lvt-l42-vgs0.325: 2.5 uA/fin, gm/ID 17; 900/256 of itune in each foot
Nleg pbias itune vss vss nmos_lvt nfin=100 l=42n asej=1.073e-14 adej=1.073e-14 psej=3.3e-06 pdej=3.3e-06 $ 100/256 of the diode current
Npdiode pbias pbias vdd vdd pmos_lvt nfin=100 l=42n asej=1.073e-14 adej=1.073e-14 psej=3.3e-06 pdej=3.3e-06 $ pmos.csv lvt-l42-vgs0.375: 3.2 uA/fin

* STAGE 0
Nfoot0a foot0 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06 $ 4.5x the diode per stage
Nfoot0b foot0 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot0c foot0 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot0d foot0 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot0e foot0 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead0a head0 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06 $ 9x the leg, so the head matches the foot
Nhead0b head0 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead0c head0 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead0d head0 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead0e head0 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Ninvn0 p0 p3 foot0 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05 $ minimum length keeps the ring well below its unstarved speed
Ninvp0 p0 p3 head0 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvn4 p4 p7 foot0 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp4 p4 p7 head0 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Nlatn0 p0 p4 foot0 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05 $ half the inverter
Nlatp0 p0 p4 head0 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn4 p4 p0 foot0 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp4 p4 p0 head0 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 1
Nfoot1a foot1 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot1b foot1 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot1c foot1 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot1d foot1 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot1e foot1 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead1a head1 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead1b head1 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead1c head1 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead1d head1 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead1e head1 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Ninvn1 p1 p4 foot1 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp1 p1 p4 head1 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvn5 p5 p0 foot1 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp5 p5 p0 head1 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Nlatn1 p1 p5 foot1 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp1 p1 p5 head1 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn5 p5 p1 foot1 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp5 p5 p1 head1 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 2
Nfoot2a foot2 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot2b foot2 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot2c foot2 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot2d foot2 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot2e foot2 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead2a head2 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead2b head2 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead2c head2 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead2d head2 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead2e head2 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Ninvn2 p2 p5 foot2 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp2 p2 p5 head2 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvn6 p6 p1 foot2 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp6 p6 p1 head2 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Nlatn2 p2 p6 foot2 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp2 p2 p6 head2 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn6 p6 p2 foot2 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp6 p6 p2 head2 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 3
Nfoot3a foot3 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot3b foot3 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot3c foot3 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot3d foot3 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nfoot3e foot3 itune vss vss nmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead3a head3 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead3b head3 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead3c head3 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead3d head3 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Nhead3e head3 pbias vdd vdd pmos_lvt nfin=180 l=42n asej=1.931e-14 adej=1.931e-14 psej=5.94e-06 pdej=5.94e-06
Ninvn3 p3 p6 foot3 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp3 p3 p6 head3 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvn7 p7 p2 foot3 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp7 p7 p2 head3 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Nlatn3 p3 p7 foot3 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp3 p3 p7 head3 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn7 p7 p3 foot3 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp7 p7 p3 head3 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* WIRE LOADS
Cwpbias pbias vss {0.15f*wire}
Cwhead0 head0 vss {0.15f*wire}
Cwhead1 head1 vss {0.15f*wire}
Cwhead2 head2 vss {0.15f*wire}
Cwhead3 head3 vss {0.15f*wire}
Cwfoot0 foot0 vss {0.15f*wire}
Cwfoot1 foot1 vss {0.15f*wire}
Cwfoot2 foot2 vss {0.15f*wire}
Cwfoot3 foot3 vss {0.15f*wire}
Cwp0 p0 vss {0.15f*wire}
Cwp1 p1 vss {0.15f*wire}
Cwp2 p2 vss {0.15f*wire}
Cwp3 p3 vss {0.15f*wire}
Cwp4 p4 vss {0.15f*wire}
Cwp5 p5 vss {0.15f*wire}
Cwp6 p6 vss {0.15f*wire}
Cwp7 p7 vss {0.15f*wire}

.ends
