.subckt ring vdd vss itune p0 p1 p2 p3 p4 p5 p6 p7 wire=1

* STARVING MIRROR
Ndiode_0 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07 $ nmos.csv lvt-l42-vgs0.325: 2.5 uA/fin, gm/ID 17; 900/256 of itune in each foot; 16 instances
Ndiode_1 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_2 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_3 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_4 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_5 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_6 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_7 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_8 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_9 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_10 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_11 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_12 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_13 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_14 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Ndiode_15 itune itune vss vss nmos_lvt nfin=16 l=42n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nleg_0 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07 $ 100/256 of the diode current; 10 instances
Nleg_1 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_2 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_3 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_4 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_5 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_6 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_7 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_8 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Nleg_9 pbias itune vss vss nmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_0 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07 $ pmos.csv lvt-l42-vgs0.375: 3.2 uA/fin; 10 instances
Npdiode_1 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_2 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_3 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_4 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_5 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_6 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_7 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_8 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07
Npdiode_9 pbias pbias vdd vdd pmos_lvt nfin=10 l=42n asej=1.073e-15 adej=1.073e-15 psej=3.3e-07 pdej=3.3e-07

* STAGE 0
Nfoot0_0 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07 $ 4.5x the diode per stage; 30 instances, so an offset moves the stage current by under 1%
Nfoot0_1 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_2 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_3 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_4 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_5 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_6 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_7 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_8 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_9 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_10 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_11 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_12 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_13 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_14 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_15 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_16 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_17 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_18 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_19 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_20 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_21 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_22 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_23 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_24 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_25 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_26 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_27 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_28 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot0_29 foot0 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_0 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07 $ 9x the leg, so the head matches the foot; 30 instances
Nhead0_1 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_2 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_3 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_4 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_5 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_6 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_7 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_8 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_9 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_10 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_11 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_12 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_13 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_14 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_15 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_16 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_17 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_18 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_19 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_20 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_21 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_22 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_23 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_24 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_25 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_26 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_27 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_28 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead0_29 head0 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Ninvn0_0 p0 p3 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06 $ minimum length keeps the ring well below its unstarved speed; 5 instances
Ninvn0_1 p0 p3 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn0_2 p0 p3 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn0_3 p0 p3 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn0_4 p0 p3 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp0_0 p0 p3 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp0_1 p0 p3 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp0_2 p0 p3 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp0_3 p0 p3 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp0_4 p0 p3 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn4_0 p4 p7 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn4_1 p4 p7 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn4_2 p4 p7 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn4_3 p4 p7 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn4_4 p4 p7 foot0 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp4_0 p4 p7 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp4_1 p4 p7 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp4_2 p4 p7 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp4_3 p4 p7 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp4_4 p4 p7 head0 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Nlatn0 p0 p4 foot0 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05 $ half the inverter
Nlatp0 p0 p4 head0 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn4 p4 p0 foot0 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp4 p4 p0 head0 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 1
Nfoot1_0 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_1 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_2 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_3 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_4 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_5 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_6 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_7 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_8 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_9 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_10 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_11 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_12 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_13 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_14 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_15 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_16 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_17 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_18 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_19 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_20 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_21 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_22 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_23 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_24 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_25 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_26 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_27 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_28 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot1_29 foot1 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_0 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_1 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_2 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_3 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_4 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_5 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_6 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_7 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_8 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_9 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_10 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_11 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_12 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_13 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_14 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_15 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_16 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_17 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_18 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_19 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_20 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_21 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_22 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_23 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_24 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_25 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_26 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_27 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_28 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead1_29 head1 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Ninvn1_0 p1 p4 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn1_1 p1 p4 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn1_2 p1 p4 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn1_3 p1 p4 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn1_4 p1 p4 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp1_0 p1 p4 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp1_1 p1 p4 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp1_2 p1 p4 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp1_3 p1 p4 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp1_4 p1 p4 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn5_0 p5 p0 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn5_1 p5 p0 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn5_2 p5 p0 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn5_3 p5 p0 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn5_4 p5 p0 foot1 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp5_0 p5 p0 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp5_1 p5 p0 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp5_2 p5 p0 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp5_3 p5 p0 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp5_4 p5 p0 head1 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Nlatn1 p1 p5 foot1 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp1 p1 p5 head1 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn5 p5 p1 foot1 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp5 p5 p1 head1 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 2
Nfoot2_0 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_1 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_2 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_3 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_4 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_5 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_6 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_7 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_8 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_9 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_10 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_11 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_12 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_13 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_14 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_15 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_16 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_17 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_18 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_19 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_20 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_21 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_22 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_23 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_24 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_25 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_26 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_27 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_28 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot2_29 foot2 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_0 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_1 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_2 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_3 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_4 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_5 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_6 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_7 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_8 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_9 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_10 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_11 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_12 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_13 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_14 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_15 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_16 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_17 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_18 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_19 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_20 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_21 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_22 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_23 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_24 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_25 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_26 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_27 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_28 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead2_29 head2 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Ninvn2_0 p2 p5 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn2_1 p2 p5 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn2_2 p2 p5 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn2_3 p2 p5 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn2_4 p2 p5 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp2_0 p2 p5 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp2_1 p2 p5 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp2_2 p2 p5 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp2_3 p2 p5 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp2_4 p2 p5 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn6_0 p6 p1 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn6_1 p6 p1 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn6_2 p6 p1 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn6_3 p6 p1 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn6_4 p6 p1 foot2 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp6_0 p6 p1 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp6_1 p6 p1 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp6_2 p6 p1 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp6_3 p6 p1 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp6_4 p6 p1 head2 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Nlatn2 p2 p6 foot2 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp2 p2 p6 head2 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatn6 p6 p2 foot2 vss nmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05
Nlatp6 p6 p2 head2 vdd pmos_lvt nfin=325 l=21n asej=3.486e-14 adej=3.486e-14 psej=1.073e-05 pdej=1.073e-05

* STAGE 3
Nfoot3_0 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_1 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_2 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_3 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_4 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_5 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_6 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_7 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_8 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_9 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_10 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_11 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_12 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_13 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_14 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_15 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_16 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_17 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_18 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_19 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_20 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_21 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_22 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_23 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_24 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_25 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_26 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_27 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_28 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nfoot3_29 foot3 itune vss vss nmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_0 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_1 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_2 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_3 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_4 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_5 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_6 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_7 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_8 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_9 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_10 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_11 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_12 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_13 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_14 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_15 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_16 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_17 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_18 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_19 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_20 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_21 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_22 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_23 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_24 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_25 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_26 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_27 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_28 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Nhead3_29 head3 pbias vdd vdd pmos_lvt nfin=30 l=42n asej=3.218e-15 adej=3.218e-15 psej=9.9e-07 pdej=9.9e-07
Ninvn3_0 p3 p6 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn3_1 p3 p6 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn3_2 p3 p6 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn3_3 p3 p6 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn3_4 p3 p6 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp3_0 p3 p6 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp3_1 p3 p6 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp3_2 p3 p6 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp3_3 p3 p6 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp3_4 p3 p6 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn7_0 p7 p2 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn7_1 p7 p2 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn7_2 p7 p2 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn7_3 p7 p2 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvn7_4 p7 p2 foot3 vss nmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp7_0 p7 p2 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp7_1 p7 p2 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp7_2 p7 p2 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp7_3 p7 p2 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
Ninvp7_4 p7 p2 head3 vdd pmos_lvt nfin=130 l=21n asej=1.394e-14 adej=1.394e-14 psej=4.29e-06 pdej=4.29e-06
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
