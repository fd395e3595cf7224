.subckt pfd vdd vss ref div up upb dn dnb wire=1

* UP FLIP-FLOP
* ua is set while ref is low and cleared by rst; ub falls on ref's rising edge while ua is
* high and holds until rst. Both are static gates with feedback, so nothing floats for the
* half cycle that ref stays high.
Nua_pr ua_p rst vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nua_pa ua uab ua_p vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nua_pf ua ref ua_p vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nua_nr ua rst vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nua_na ua uab ua_n vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nua_nf ua_n ref vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nuab_p uab ua vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ inverter.csv lvt-f1-c1: 11.4 ps
Nuab_n uab ua vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nub_pa ub ua vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nub_pf ub_p ref vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nub_pm ub um ub_p vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nub_na ub ua ub_n vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nub_nf ub_n ref vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nub_nm ub_n um vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Num_p um ub vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08 $ inverter.csv lvt-f2-c2: 11.4 ps
Num_n um ub vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* DOWN FLIP-FLOP
Nda_pr da_p rst vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nda_pa da dab da_p vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nda_pf da div da_p vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nda_nr da rst vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nda_na da dab da_n vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nda_nf da_n div vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Ndab_p dab da vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndab_n dab da vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndb_pa db da vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndb_pf db_p div vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Ndb_pm db dm db_p vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndb_na db da db_n vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndb_nf db_n div vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndb_nm db_n dm vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndm_p dm db vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndm_n dm db vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* RESET
* The and gate has its own input inverters, so its Miller kick stays off ub and db, and its
* nand is two mirrored stacks, so the delay does not depend on which edge came last. Without
* both the gain near zero offset was 13% above the gain at 100 ps.
Nux_p ux ub vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nux_n ux ub vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndx_p dx db vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Ndx_n dx db vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr1_pu r1 ux vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr1_pd r1 dx vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr1_na r1 ux r1_na vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr1_nb r1_na dx vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08
Nr1_nc r1 dx r1_nc vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr1_nd r1_nc ux vss vss nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=1.073e-16 psej=3.3e-08 pdej=3.3e-08

* RESET DELAY
* Slow stages on purpose: both pulses last about 70 ps at tt, so the pump's switch nodes
* settle before the pulse ends.
Nr2_p r2 r1 vdd vdd pmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08 $ inverter.csv rvt-f1-c1: 13.8 ps at l = 21n
Nr2_n r2 r1 vss vss nmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr3_p r3 r2 vdd vdd pmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr3_n r3 r2 vss vss nmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr4_p r4 r3 vdd vdd pmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr4_n r4 r3 vss vss nmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr5_p r5 r4 vdd vdd pmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nr5_n r5 r4 vss vss nmos_rvt nfin=1 l=42n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nrst_p rst r5 vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nrst_n rst r5 vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* OUTPUTS
* The always-on pass gate matches the delay of the inverter beside it, so up and upb cross
* together.
Nupt_n um vdd up vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nupt_p um vss up vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nupb_p upb um vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nupb_n upb um vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndnt_n dm vdd dn vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndnt_p dm vss dn vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndnb_p dnb dm vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndnb_n dnb dm vss vss nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* WIRE LOAD
Cw_ua ua vss {0.15f*wire}
Cw_ua_p ua_p vss {0.15f*wire}
Cw_ua_n ua_n vss {0.15f*wire}
Cw_uab uab vss {0.15f*wire}
Cw_ub ub vss {0.15f*wire}
Cw_ub_p ub_p vss {0.15f*wire}
Cw_ub_n ub_n vss {0.15f*wire}
Cw_um um vss {0.15f*wire}
Cw_da da vss {0.15f*wire}
Cw_da_p da_p vss {0.15f*wire}
Cw_da_n da_n vss {0.15f*wire}
Cw_dab dab vss {0.15f*wire}
Cw_db db vss {0.15f*wire}
Cw_db_p db_p vss {0.15f*wire}
Cw_db_n db_n vss {0.15f*wire}
Cw_dm dm vss {0.15f*wire}
Cw_ux ux vss {0.15f*wire}
Cw_dx dx vss {0.15f*wire}
Cw_r1 r1 vss {0.15f*wire}
Cw_r1_na r1_na vss {0.15f*wire}
Cw_r1_nc r1_nc vss {0.15f*wire}
Cw_r2 r2 vss {0.15f*wire}
Cw_r3 r3 vss {0.15f*wire}
Cw_r4 r4 vss {0.15f*wire}
Cw_r5 r5 vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
.ends
