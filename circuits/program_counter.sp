.subckt program_counter vdd vss clk load p0 p1 p2 p3 out wire=1
* LOAD VALUE
* P = 5..8 differs only in p1 and p0, so p2 and p3 are not decoded.
Np0bp  p0b  p0 vdd vdd pmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ inverter.csv rvt-f1-c1, static input
Np0bn  p0b  p0 vss vss nmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Np1bp  p1b  p1 vdd vdd pmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Np1bn  p1b  p1 vss vss nmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlp1   lpu1 p1  vdd  vdd pmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ low1 = p1 xor p0
Nlp2   lpu1 p0  vdd  vdd pmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlp3   low1 p1b lpu1 vdd pmos_rvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nlp4   low1 p0b lpu1 vdd pmos_rvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nln1   low1 p1  lpd1 vss nmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nln2   lpd1 p0  vss  vss nmos_rvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nln3   low1 p1b lpd2 vss nmos_rvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nln4   lpd2 p0b vss  vss nmos_rvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* STATE FLOPS
* The count runs up from 8 - P to 7, and load is high in state 7 so that the next edge reloads.
* A TSPC flop inverts, so each D is the complement of the next state.
Nb0_1p  b0_top d0  vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08 $ pmos.csv lvt-l21-vgs0.700
Nb0_1c  b0_1   clk b0_top vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb0_1n  b0_1   d0  vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ nmos.csv lvt-l21-vgs0.700
Nb0_2p  b0_2   clk vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb0_2n  b0_2   b0_1 b0_foot vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb0_2c  b0_foot clk vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nb0_3p  c0     b0_2 vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb0_3c  c0     clk b0_low  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb0_3n  b0_low b0_2 vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

Nb1_1p  b1_top d1  vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nb1_1c  b1_1   clk b1_top vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb1_1n  b1_1   d1  vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb1_2p  b1_2   clk vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb1_2n  b1_2   b1_1 b1_foot vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb1_2c  b1_foot clk vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nb1_3p  c1     b1_2 vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb1_3c  c1     clk b1_low  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb1_3n  b1_low b1_2 vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

Nb2_1p  b2_top d2  vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nb2_1c  b2_1   clk b2_top vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb2_1n  b2_1   d2  vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb2_2p  b2_2   clk vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb2_2n  b2_2   b2_1 b2_foot vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb2_2c  b2_foot clk vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nb2_3p  c2     b2_2 vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb2_3c  c2     clk b2_low  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nb2_3n  b2_low b2_2 vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* STATE COMPLEMENTS
Nc0bp  c0b c0 vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ inverter.csv lvt-f1-c1
Nc0bn  c0b c0 vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nc1bp  c1b c1 vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nc1bn  c1b c1 vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nc2bp  c2b c2 vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nc2bn  c2b c2 vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* CARRY AND TERMINAL COUNT
Nkbp1  kb c1 vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ kb = not (c1 and c0)
Nkbp2  kb c0 vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nkbn1  kb c1 kmid vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nkbn2  kmid c0 vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nkp    k kb vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nkn    k kb vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ntcp1  tcmid c2b vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ load = c2 and c1 and c0, leaves the cell
Ntcp2  load  kb tcmid vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ntcn1  load  c2b vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ntcn2  load  kb  vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* NEXT STATE, BIT 0 (d0 = not (load and p0 or c0b))
Nd0p1  d0   load d0pv vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nd0p2  d0   p0   d0pv vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nd0p3  d0pv c0b  vdd  vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd0n1  d0   load d0nm vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd0n2  d0nm p0   vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nd0n3  d0   c0b  vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* NEXT STATE, BIT 1 (x1 = c1 xor c0, d1 = not (load and low1 or x1))
Nx1p1  x1pu c1  vdd  vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nx1p2  x1pu c0  vdd  vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nx1p3  x1   c1b x1pu vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nx1p4  x1   c0b x1pu vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nx1n1  x1   c1  x1m1 vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nx1n2  x1m1 c0  vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nx1n3  x1   c1b x1m2 vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nx1n4  x1m2 c0b vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nd1p1  d1   load d1pv vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nd1p2  d1   low1 d1pv vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nd1p3  d1pv x1   vdd  vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd1n1  d1   load d1nm vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd1n2  d1nm low1 vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nd1n3  d1   x1   vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* NEXT STATE, BIT 2 (d2 = c2 xnor k)
Nd2p1  d2pu c2  vdd  vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd2p2  d2pu kb  vdd  vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd2p3  d2   c2b d2pu vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nd2p4  d2   k   d2pu vdd pmos_lvt nfin=1 l=21n asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08
Nd2n1  d2   c2  d2m1 vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd2n2  d2m1 kb  vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nd2n3  d2   c2b d2m2 vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nd2n4  d2m2 k   vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* HIGH PHASE DECODE (high next cycle in state 7, and in states below 4, or below 3 when P > 6)
Nup1   upu  kb   vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08 $ u = c1 and c0 and not low1
Nup2   u    low1 upu vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nun1   u    kb   vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nun2   u    low1 vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nwp1   wpu  c2   vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08 $ w = c2b and not u
Nwp2   w    u    wpu vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nwn1   w    c2   vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nwn2   w    u    vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndap1  dapu load vdd  vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08 $ da = not (load or w)
Ndap2  da   w    dapu vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndan1  da   load vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndan2  da   w    vss  vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08

* HIGH PHASE FLOP (rising clk)
Nha_1p  ha_top da  vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nha_1c  ha_1   clk ha_top vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nha_1n  ha_1   da  vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nha_2p  ha_2   clk vdd     vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nha_2n  ha_2   ha_1 ha_foot vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nha_2c  ha_foot clk vss    vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nha_3p  high   ha_2 vdd    vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ inverter.csv lvt-f2-c1, rising edge of out
Nha_3c  high   clk ha_low  vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nha_3n  ha_low ha_2 vss    vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* STRETCH FLOP (falling clk, odd P only)
* For odd P this holds out high for one more high time of clk, half a divide-by-two cycle, so the duty
* stays near 50%.
Nclkbp  clkb clk vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nclkbn  clkb clk vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndbp1   db   high vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ db = not (high and p0)
Ndbp2   db   p0   vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndbn1   db   high dbm vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndbn2   dbm  p0   vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nhb_1p  hb_top db  vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nhb_1c  hb_1   clkb hb_top vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhb_1n  hb_1   db  vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhb_2p  hb_2   clkb vdd     vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhb_2n  hb_2   hb_1 hb_foot vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhb_2c  hb_foot clkb vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nhb_3p  stretch hb_2 vdd    vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhb_3c  stretch clkb hb_low vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhb_3n  hb_low  hb_2 vss    vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* OUTPUT (out = high or stretch)
Nonp1  onpu high    vdd  vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ series pair, falling edge of out only
Nonp2  outb stretch onpu vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nonn1  outb high    vss  vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ inverter.csv lvt-f2-c1, rising edge of out
Nonn2  outb stretch vss  vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Noutp  out  outb    vdd  vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ inverter.csv lvt-f4-c2
Noutn  out  outb    vss  vss nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07

* WIRE LOAD
Cp0b     p0b     vss {0.15f*wire}
Cp1b     p1b     vss {0.15f*wire}
Clpu1    lpu1    vss {0.15f*wire}
Clpd1    lpd1    vss {0.15f*wire}
Clpd2    lpd2    vss {0.15f*wire}
Clow1    low1    vss {0.15f*wire}
Cb0_top  b0_top  vss {0.15f*wire}
Cb0_1    b0_1    vss {0.15f*wire}
Cb0_2    b0_2    vss {0.15f*wire}
Cb0_foot b0_foot vss {0.15f*wire}
Cb0_low  b0_low  vss {0.15f*wire}
Cc0      c0      vss {0.15f*wire}
Cb1_top  b1_top  vss {0.15f*wire}
Cb1_1    b1_1    vss {0.15f*wire}
Cb1_2    b1_2    vss {0.15f*wire}
Cb1_foot b1_foot vss {0.15f*wire}
Cb1_low  b1_low  vss {0.15f*wire}
Cc1      c1      vss {0.15f*wire}
Cb2_top  b2_top  vss {0.15f*wire}
Cb2_1    b2_1    vss {0.15f*wire}
Cb2_2    b2_2    vss {0.15f*wire}
Cb2_foot b2_foot vss {0.15f*wire}
Cb2_low  b2_low  vss {0.15f*wire}
Cc2      c2      vss {0.15f*wire}
Cc0b     c0b     vss {0.15f*wire}
Cc1b     c1b     vss {0.15f*wire}
Cc2b     c2b     vss {0.15f*wire}
Ckb      kb      vss {0.15f*wire}
Ckmid    kmid    vss {0.15f*wire}
Ck       k       vss {0.15f*wire}
Ctcmid   tcmid   vss {0.15f*wire}
Cd0pv    d0pv    vss {0.15f*wire}
Cd0nm    d0nm    vss {0.15f*wire}
Cd0      d0      vss {0.15f*wire}
Cx1pu    x1pu    vss {0.15f*wire}
Cx1m1    x1m1    vss {0.15f*wire}
Cx1m2    x1m2    vss {0.15f*wire}
Cx1      x1      vss {0.15f*wire}
Cd1pv    d1pv    vss {0.15f*wire}
Cd1nm    d1nm    vss {0.15f*wire}
Cd1      d1      vss {0.15f*wire}
Cd2pu    d2pu    vss {0.15f*wire}
Cd2m1    d2m1    vss {0.15f*wire}
Cd2m2    d2m2    vss {0.15f*wire}
Cd2      d2      vss {0.15f*wire}
Cupu     upu     vss {0.15f*wire}
Cu       u       vss {0.15f*wire}
Cwpu     wpu     vss {0.15f*wire}
Cw       w       vss {0.15f*wire}
Cdapu    dapu    vss {0.15f*wire}
Cda      da      vss {0.15f*wire}
Cha_top  ha_top  vss {0.15f*wire}
Cha_1    ha_1    vss {0.15f*wire}
Cha_2    ha_2    vss {0.15f*wire}
Cha_foot ha_foot vss {0.15f*wire}
Cha_low  ha_low  vss {0.15f*wire}
Chigh    high    vss {0.15f*wire}
Cclkb    clkb    vss {0.15f*wire}
Cdb      db      vss {0.15f*wire}
Cdbm     dbm     vss {0.15f*wire}
Chb_top  hb_top  vss {0.15f*wire}
Chb_1    hb_1    vss {0.15f*wire}
Chb_2    hb_2    vss {0.15f*wire}
Chb_foot hb_foot vss {0.15f*wire}
Chb_low  hb_low  vss {0.15f*wire}
Cstretch stretch vss {0.15f*wire}
Conpu    onpu    vss {0.15f*wire}
Coutb    outb    vss {0.15f*wire}
.ends
