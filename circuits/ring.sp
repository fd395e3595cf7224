.subckt ring vdd vss itune p0 p1 p2 p3 p4 p5 p6 p7 wire=1

* STARVING MIRROR
Ndiodea itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06 $ nmos.csv lvt-l42-vgs0.325: 2.5 uA/fin, gm/ID 17; 900/256 of itune in each foot; 8 instances, since one offset here moves every stage
Ndiodeb itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Ndiodec itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Ndioded itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Ndiodee itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Ndiodef itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Ndiodeg itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Ndiodeh itune itune vss vss nmos_lvt nfin=32 l=42n asej=3.432e-15 adej=3.432e-15 psej=1.056e-06 pdej=1.056e-06
Nlega pbias itune vss vss nmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07 $ 100/256 of the diode current; split so that the head current follows the foot's
Nlegb pbias itune vss vss nmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07
Nlegc pbias itune vss vss nmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07
Nlegd pbias itune vss vss nmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07
Npdiodea pbias pbias vdd vdd pmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07 $ pmos.csv lvt-l42-vgs0.375: 3.2 uA/fin
Npdiodeb pbias pbias vdd vdd pmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07
Npdiodec pbias pbias vdd vdd pmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07
Npdioded pbias pbias vdd vdd pmos_lvt nfin=25 l=42n asej=2.681e-15 adej=2.681e-15 psej=8.25e-07 pdej=8.25e-07

* STAGE 0
Nfoot0a foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06 $ 4.5x the diode per stage; 20 instances, because their offsets set the stage's delay against the others
Nfoot0b foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0c foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0d foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0e foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0f foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0g foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0h foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0i foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0j foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0k foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0l foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0m foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0n foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0o foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0p foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0q foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0r foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0s foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot0t foot0 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0a head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06 $ 9x the leg, so the head matches the foot; 20 instances as the foot
Nhead0b head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0c head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0d head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0e head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0f head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0g head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0h head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0i head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0j head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0k head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0l head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0m head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0n head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0o head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0p head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0q head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0r head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0s head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead0t head0 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Ninvn0 p0 p3 foot0 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05 $ minimum length keeps the ring well below its unstarved speed
Ninvp0 p0 p3 head0 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvn4 p4 p7 foot0 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp4 p4 p7 head0 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Nlatn0 p0 p4 foot0 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05 $ half the inverter
Nlatp0 p0 p4 head0 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn4 p4 p0 foot0 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp4 p4 p0 head0 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 1
Nfoot1a foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1b foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1c foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1d foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1e foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1f foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1g foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1h foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1i foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1j foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1k foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1l foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1m foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1n foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1o foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1p foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1q foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1r foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1s foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot1t foot1 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1a head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1b head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1c head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1d head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1e head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1f head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1g head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1h head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1i head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1j head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1k head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1l head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1m head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1n head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1o head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1p head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1q head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1r head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1s head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead1t head1 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Ninvn1 p1 p4 foot1 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp1 p1 p4 head1 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvn5 p5 p0 foot1 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp5 p5 p0 head1 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Nlatn1 p1 p5 foot1 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp1 p1 p5 head1 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn5 p5 p1 foot1 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp5 p5 p1 head1 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 2
Nfoot2a foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2b foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2c foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2d foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2e foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2f foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2g foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2h foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2i foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2j foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2k foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2l foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2m foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2n foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2o foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2p foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2q foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2r foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2s foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot2t foot2 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2a head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2b head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2c head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2d head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2e head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2f head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2g head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2h head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2i head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2j head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2k head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2l head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2m head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2n head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2o head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2p head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2q head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2r head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2s head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead2t head2 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Ninvn2 p2 p5 foot2 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp2 p2 p5 head2 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvn6 p6 p1 foot2 vss nmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Ninvp6 p6 p1 head2 vdd pmos_lvt nfin=650 l=21n asej=6.971e-14 adej=6.971e-14 psej=2.145e-05 pdej=2.145e-05
Nlatn2 p2 p6 foot2 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp2 p2 p6 head2 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn6 p6 p2 foot2 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp6 p6 p2 head2 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 3
Nfoot3a foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3b foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3c foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3d foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3e foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3f foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3g foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3h foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3i foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3j foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3k foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3l foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3m foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3n foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3o foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3p foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3q foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3r foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3s foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nfoot3t foot3 itune vss vss nmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3a head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3b head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3c head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3d head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3e head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3f head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3g head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3h head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3i head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3j head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3k head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3l head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3m head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3n head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3o head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3p head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3q head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3r head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3s head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
Nhead3t head3 pbias vdd vdd pmos_lvt nfin=45 l=42n asej=4.826e-15 adej=4.826e-15 psej=1.485e-06 pdej=1.485e-06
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
