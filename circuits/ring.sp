.subckt ring vdd vss itune p0 p1 p2 p3 p4 p5 p6 p7 wire=1

* STARVING MIRROR
Ndiode itune itune vss vss nmos_lvt nfin=256 l=42n     $ nmos.csv lvt-l42-vgs0.325: 2.5 uA/fin, gm/ID 17; 900/256 of itune in each foot
Nleg pbias itune vss vss nmos_lvt nfin=100 l=42n       $ 100/256 of the diode current
Npdiode pbias pbias vdd vdd pmos_lvt nfin=100 l=42n    $ pmos.csv lvt-l42-vgs0.375: 3.2 uA/fin

* STAGE 0
Nfoot0a foot0 itune vss vss nmos_lvt nfin=180 l=42n   $ 4.5x the diode per stage
Nfoot0b foot0 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot0c foot0 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot0d foot0 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot0e foot0 itune vss vss nmos_lvt nfin=180 l=42n
Nhead0a head0 pbias vdd vdd pmos_lvt nfin=180 l=42n   $ 9x the leg, so the head matches the foot
Nhead0b head0 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead0c head0 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead0d head0 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead0e head0 pbias vdd vdd pmos_lvt nfin=180 l=42n
Ninvn0 p0 p3 foot0 vss nmos_lvt nfin=650 l=21n   $ minimum length keeps the ring well below its unstarved speed
Ninvp0 p0 p3 head0 vdd pmos_lvt nfin=650 l=21n
Ninvn4 p4 p7 foot0 vss nmos_lvt nfin=650 l=21n
Ninvp4 p4 p7 head0 vdd pmos_lvt nfin=650 l=21n
Nlatn0 p0 p4 foot0 vss nmos_lvt nfin=325 l=21n   $ half the inverter
Nlatp0 p0 p4 head0 vdd pmos_lvt nfin=325 l=21n
Nlatn4 p4 p0 foot0 vss nmos_lvt nfin=325 l=21n
Nlatp4 p4 p0 head0 vdd pmos_lvt nfin=325 l=21n

* STAGE 1
Nfoot1a foot1 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot1b foot1 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot1c foot1 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot1d foot1 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot1e foot1 itune vss vss nmos_lvt nfin=180 l=42n
Nhead1a head1 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead1b head1 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead1c head1 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead1d head1 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead1e head1 pbias vdd vdd pmos_lvt nfin=180 l=42n
Ninvn1 p1 p4 foot1 vss nmos_lvt nfin=650 l=21n
Ninvp1 p1 p4 head1 vdd pmos_lvt nfin=650 l=21n
Ninvn5 p5 p0 foot1 vss nmos_lvt nfin=650 l=21n
Ninvp5 p5 p0 head1 vdd pmos_lvt nfin=650 l=21n
Nlatn1 p1 p5 foot1 vss nmos_lvt nfin=325 l=21n
Nlatp1 p1 p5 head1 vdd pmos_lvt nfin=325 l=21n
Nlatn5 p5 p1 foot1 vss nmos_lvt nfin=325 l=21n
Nlatp5 p5 p1 head1 vdd pmos_lvt nfin=325 l=21n

* STAGE 2
Nfoot2a foot2 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot2b foot2 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot2c foot2 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot2d foot2 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot2e foot2 itune vss vss nmos_lvt nfin=180 l=42n
Nhead2a head2 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead2b head2 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead2c head2 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead2d head2 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead2e head2 pbias vdd vdd pmos_lvt nfin=180 l=42n
Ninvn2 p2 p5 foot2 vss nmos_lvt nfin=650 l=21n
Ninvp2 p2 p5 head2 vdd pmos_lvt nfin=650 l=21n
Ninvn6 p6 p1 foot2 vss nmos_lvt nfin=650 l=21n
Ninvp6 p6 p1 head2 vdd pmos_lvt nfin=650 l=21n
Nlatn2 p2 p6 foot2 vss nmos_lvt nfin=325 l=21n
Nlatp2 p2 p6 head2 vdd pmos_lvt nfin=325 l=21n
Nlatn6 p6 p2 foot2 vss nmos_lvt nfin=325 l=21n
Nlatp6 p6 p2 head2 vdd pmos_lvt nfin=325 l=21n

* STAGE 3
Nfoot3a foot3 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot3b foot3 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot3c foot3 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot3d foot3 itune vss vss nmos_lvt nfin=180 l=42n
Nfoot3e foot3 itune vss vss nmos_lvt nfin=180 l=42n
Nhead3a head3 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead3b head3 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead3c head3 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead3d head3 pbias vdd vdd pmos_lvt nfin=180 l=42n
Nhead3e head3 pbias vdd vdd pmos_lvt nfin=180 l=42n
Ninvn3 p3 p6 foot3 vss nmos_lvt nfin=650 l=21n
Ninvp3 p3 p6 head3 vdd pmos_lvt nfin=650 l=21n
Ninvn7 p7 p2 foot3 vss nmos_lvt nfin=650 l=21n
Ninvp7 p7 p2 head3 vdd pmos_lvt nfin=650 l=21n
Nlatn3 p3 p7 foot3 vss nmos_lvt nfin=325 l=21n
Nlatp3 p3 p7 head3 vdd pmos_lvt nfin=325 l=21n
Nlatn7 p7 p3 foot3 vss nmos_lvt nfin=325 l=21n
Nlatp7 p7 p3 head3 vdd pmos_lvt nfin=325 l=21n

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
