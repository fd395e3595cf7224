.subckt band_driver vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 wire=1

* LINES
* Each line is a weak inverter into the gate of a wide one, so a band unit switches about 110 ps after
* its input at tt. A stage starved from a copy of the ring current kept its delay nearly flat over the
* corners, while the DAC's step slows with heat and low supply much as a logic gate does.
Nslowp0 m0 t0 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ one fin at l=42n, the weakest in the tables: about 105 ps into the next gate
Nslown0 m0 t0 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep0 g0 m0 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06 $ its gate is the delay's load; the 64 switch fins and wire follow in a few ps
Nlinen0 g0 m0 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp1 m1 t1 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown1 m1 t1 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep1 g1 m1 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen1 g1 m1 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp2 m2 t2 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown2 m2 t2 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep2 g2 m2 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen2 g2 m2 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp3 m3 t3 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown3 m3 t3 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep3 g3 m3 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen3 g3 m3 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp4 m4 t4 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown4 m4 t4 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep4 g4 m4 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen4 g4 m4 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp5 m5 t5 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown5 m5 t5 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep5 g5 m5 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen5 g5 m5 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp6 m6 t6 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown6 m6 t6 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep6 g6 m6 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen6 g6 m6 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp7 m7 t7 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown7 m7 t7 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep7 g7 m7 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen7 g7 m7 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp8 m8 t8 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown8 m8 t8 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep8 g8 m8 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen8 g8 m8 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp9 m9 t9 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown9 m9 t9 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep9 g9 m9 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen9 g9 m9 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp10 m10 t10 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown10 m10 t10 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep10 g10 m10 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen10 g10 m10 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp11 m11 t11 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown11 m11 t11 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep11 g11 m11 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen11 g11 m11 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp12 m12 t12 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown12 m12 t12 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep12 g12 m12 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen12 g12 m12 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp13 m13 t13 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown13 m13 t13 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep13 g13 m13 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen13 g13 m13 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp14 m14 t14 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown14 m14 t14 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep14 g14 m14 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen14 g14 m14 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp15 m15 t15 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown15 m15 t15 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep15 g15 m15 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen15 g15 m15 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp16 m16 t16 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown16 m16 t16 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep16 g16 m16 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen16 g16 m16 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp17 m17 t17 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown17 m17 t17 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep17 g17 m17 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen17 g17 m17 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp18 m18 t18 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown18 m18 t18 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep18 g18 m18 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen18 g18 m18 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp19 m19 t19 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown19 m19 t19 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep19 g19 m19 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen19 g19 m19 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp20 m20 t20 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown20 m20 t20 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep20 g20 m20 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen20 g20 m20 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp21 m21 t21 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown21 m21 t21 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep21 g21 m21 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen21 g21 m21 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp22 m22 t22 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown22 m22 t22 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep22 g22 m22 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen22 g22 m22 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp23 m23 t23 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown23 m23 t23 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep23 g23 m23 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen23 g23 m23 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp24 m24 t24 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown24 m24 t24 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep24 g24 m24 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen24 g24 m24 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp25 m25 t25 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown25 m25 t25 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep25 g25 m25 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen25 g25 m25 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp26 m26 t26 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown26 m26 t26 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep26 g26 m26 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen26 g26 m26 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp27 m27 t27 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown27 m27 t27 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep27 g27 m27 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen27 g27 m27 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp28 m28 t28 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown28 m28 t28 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep28 g28 m28 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen28 g28 m28 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp29 m29 t29 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown29 m29 t29 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep29 g29 m29 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen29 g29 m29 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

Nslowp30 m30 t30 vdd vdd pmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nslown30 m30 t30 vss vss nmos_lvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nlinep30 g30 m30 vdd vdd pmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06
Nlinen30 g30 m30 vss vss nmos_lvt nfin=56 l=21n asej=6.006e-15 adej=6.006e-15 psej=1.848e-06 pdej=1.848e-06

* WIRE LOADS
Cwm0 m0 vss {0.15f*wire}
Cwg0 g0 vss {0.15f*wire}
Cwm1 m1 vss {0.15f*wire}
Cwg1 g1 vss {0.15f*wire}
Cwm2 m2 vss {0.15f*wire}
Cwg2 g2 vss {0.15f*wire}
Cwm3 m3 vss {0.15f*wire}
Cwg3 g3 vss {0.15f*wire}
Cwm4 m4 vss {0.15f*wire}
Cwg4 g4 vss {0.15f*wire}
Cwm5 m5 vss {0.15f*wire}
Cwg5 g5 vss {0.15f*wire}
Cwm6 m6 vss {0.15f*wire}
Cwg6 g6 vss {0.15f*wire}
Cwm7 m7 vss {0.15f*wire}
Cwg7 g7 vss {0.15f*wire}
Cwm8 m8 vss {0.15f*wire}
Cwg8 g8 vss {0.15f*wire}
Cwm9 m9 vss {0.15f*wire}
Cwg9 g9 vss {0.15f*wire}
Cwm10 m10 vss {0.15f*wire}
Cwg10 g10 vss {0.15f*wire}
Cwm11 m11 vss {0.15f*wire}
Cwg11 g11 vss {0.15f*wire}
Cwm12 m12 vss {0.15f*wire}
Cwg12 g12 vss {0.15f*wire}
Cwm13 m13 vss {0.15f*wire}
Cwg13 g13 vss {0.15f*wire}
Cwm14 m14 vss {0.15f*wire}
Cwg14 g14 vss {0.15f*wire}
Cwm15 m15 vss {0.15f*wire}
Cwg15 g15 vss {0.15f*wire}
Cwm16 m16 vss {0.15f*wire}
Cwg16 g16 vss {0.15f*wire}
Cwm17 m17 vss {0.15f*wire}
Cwg17 g17 vss {0.15f*wire}
Cwm18 m18 vss {0.15f*wire}
Cwg18 g18 vss {0.15f*wire}
Cwm19 m19 vss {0.15f*wire}
Cwg19 g19 vss {0.15f*wire}
Cwm20 m20 vss {0.15f*wire}
Cwg20 g20 vss {0.15f*wire}
Cwm21 m21 vss {0.15f*wire}
Cwg21 g21 vss {0.15f*wire}
Cwm22 m22 vss {0.15f*wire}
Cwg22 g22 vss {0.15f*wire}
Cwm23 m23 vss {0.15f*wire}
Cwg23 g23 vss {0.15f*wire}
Cwm24 m24 vss {0.15f*wire}
Cwg24 g24 vss {0.15f*wire}
Cwm25 m25 vss {0.15f*wire}
Cwg25 g25 vss {0.15f*wire}
Cwm26 m26 vss {0.15f*wire}
Cwg26 g26 vss {0.15f*wire}
Cwm27 m27 vss {0.15f*wire}
Cwg27 g27 vss {0.15f*wire}
Cwm28 m28 vss {0.15f*wire}
Cwg28 g28 vss {0.15f*wire}
Cwm29 m29 vss {0.15f*wire}
Cwg29 g29 vss {0.15f*wire}
Cwm30 m30 vss {0.15f*wire}
Cwg30 g30 vss {0.15f*wire}

.ends
