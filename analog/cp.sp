.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 trim4 hold tap_lo tap_hi out ib vdd vss

* reference diode, 10 uA in, cascoded
* Seven units set the outputs to about 126 uA DC at trim 16 and typical. The PFD's time gain near balance is
* about 1.2, so the loop sees about 150 uA of charge slope in lock.
xref_cascode ib ib ref_drain vss sg13_lv_nmos w=2u l=0.5u m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref ref_drain ref_drain ref_src vss sg13_lv_nmos w=2u l=4u m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 7 units, 1.43 uA each
xref_dummy ref_src vdd vss vss sg13_lv_nmos w=1u l=0.13u m=7 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copies the trim switch drop

* trim numerator, 41 + code units
xnum_cascode pbias ib num_drain vss sg13_lv_nmos w=2u l=0.5u m=57 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as the reference cascode at code 16
xnum_base num_drain ref_drain num_src vss sg13_lv_nmos w=2u l=4u m=41 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 41 units fixed
xnum_base_dummy num_src vdd vss vss sg13_lv_nmos w=1u l=0.13u m=41 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum0 num_drain ref_drain num_src0 vss sg13_lv_nmos w=2u l=4u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num0 num_src0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum1 num_drain ref_drain num_src1 vss sg13_lv_nmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num1 num_src1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum2 num_drain ref_drain num_src2 vss sg13_lv_nmos w=2u l=4u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num2 num_src2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum3 num_drain ref_drain num_src3 vss sg13_lv_nmos w=2u l=4u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num3 num_src3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum4 num_drain ref_drain num_src4 vss sg13_lv_nmos w=2u l=4u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num4 num_src4 trim4 vss vss sg13_lv_nmos w=1u l=0.13u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* trim denominator, 72 - code units of the up source, cascoded like the output
xden_base_cascode pbias pcas den_drain vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=41
xden_base den_drain pbias den_src vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=41 $ 41 units fixed
xden_base_dummy den_src vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=41 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same drop per unit as the up switch
xden0_cascode pbias pcas den_drain0 vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xden0 den_drain0 pbias den_src0 vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xsw_den0 den_src0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden1_cascode pbias pcas den_drain1 vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xden1 den_drain1 pbias den_src1 vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
xsw_den1 den_src1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden2_cascode pbias pcas den_drain2 vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
xden2 den_drain2 pbias den_src2 vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xsw_den2 den_src2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden3_cascode pbias pcas den_drain3 vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8
xden3 den_drain3 pbias den_src3 vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xsw_den3 den_src3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden4_cascode pbias pcas den_drain4 vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xden4 den_drain4 pbias den_src4 vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xsw_den4 den_src4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* copy to the down side, a quarter of the up source
xcopy_dummy copy_src vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=22 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcopy copy_drain pbias copy_src vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=22
xcopy_cascode nbias pcas copy_drain vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=22
xdn_ref_cascode nbias ncas dn_ref_drain vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xdn_ref dn_ref_drain nbias dn_ref_src vss sg13_lv_nmos w=1u l=0.15u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4 $ a quarter of the down source
xdn_ref_dummy dn_ref_src vdd vss vss sg13_lv_nmos w=3.75u l=0.13u ad=1.275p as=1.275p pd=8.18u ps=8.18u $ a quarter of the down switch

* cascode gates
xncas_feed ncas pbias vdd vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=6 $ 8.6 uA
xncas_diode ncas ncas vss vss sg13_lv_nmos w=0.3556u l=0.3u ad=0.1209p as=0.1209p pd=1.391u ps=1.391u $ six times the cascode current density, about 0.2 V across the source
xpcas_feed pcas nbias vss vss sg13_lv_nmos w=1u l=0.15u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 7.9 uA
xpcas_diode pcas pcas vdd vdd sg13_lv_pmos w=0.9164u l=0.3u ad=0.3116p as=0.3116p pd=2.513u ps=2.513u $ six times the cascode current density, about 0.2 V across the source

* off-state levels of the switched source nodes
* Diodes at an eighth of the output current density sit about 0.1 V past the mirror gates. The raised level
* cuts the backward leak of an off source out of its cascode node after each pulse, which was 0.5 fC at slow.
xup_off_sink up_off nbias vss vss sg13_lv_nmos w=1u l=0.15u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2 $ 16 uA
xup_off_diode up_off up_off up_off_src vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=88 $ takes the up source-node charge
xup_off_dummy up_off_src vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=88 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdn_off_feed dn_off pbias vdd vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=11 $ 16 uA
xdn_off_diode dn_off dn_off dn_off_src vss sg13_lv_nmos w=1u l=0.15u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16 $ gives the down source-node charge
xdn_off_dummy dn_off_src vdd vss vss sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
xc_up_off up_off vss cap_cmim w=30u l=30u
xc_dn_off dn_off vss cap_cmim w=30u l=30u

* gate kick cancellation, from the complement of each source-node swing
xc_kick_up pbias upb cap_cmim w=2.6u l=2.6u
xc_kick_dn nbias dn cap_cmim w=1.6u l=1.6u

* line loads evened near 48 fF, so that matched drive chains give matched edges
xbal_up up vss cap_cmim w=3.6u l=3.6u
xbal_dn dn vss cap_cmim w=3.3u l=3.3u
xbal_dnb dnb vss cap_cmim w=4.4u l=4.4u

* mirror and cascode gates held against switch kickback
xc_pbias pbias vdd cap_cmim w=95u l=95u
xc_nbias nbias vss cap_cmim w=95u l=95u
xc_pcas pcas vdd cap_cmim w=30u l=30u
xc_ncas ncas vss cap_cmim w=30u l=30u

* up output, switched at the source; off, the dummy holds the source node at up_off
xsw_up up_src upb vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=88 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same drop per unit as the trim switches
xdummy_up up_src up up_off vdd sg13_lv_pmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xsrc_up up_drain pbias up_src vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=88 $ 126 uA DC
xcas_up out pcas up_drain vdd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=88

* down output, the same with the dummy to dn_off
xcas_dn out ncas dn_drain vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16
xsrc_dn dn_drain nbias dn_src vss sg13_lv_nmos w=1u l=0.15u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16 $ 126 uA DC
xsw_dn dn_src dn vss vss sg13_lv_nmos w=3.75u l=0.13u m=4 ad=1.275p as=1.275p pd=8.18u ps=8.18u $ four reference switches
xdummy_dn dn_src dnb dn_off vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* hold ladder, taps at 5, 6 and 7 filter units carrying 13/7 x 7/9 of the reference, about 0.5 / 0.6 / 0.7 V
* The copy stays on and the source gate sits behind a 1.2 us filter, so the tap is up within nanoseconds of
* hold, and neither the reference's noise nor its settling after power-up reaches the held node.
xinv_hold_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_hold_n holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_hi_p tap_hi_b tap_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_hi_n tap_hi_b tap_hi vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xladder_cascode ladder_gate ib ladder_copy_drain vss sg13_lv_nmos w=2u l=0.5u m=13 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xladder_copy ladder_copy_drain ref_drain ladder_copy_src vss sg13_lv_nmos w=2u l=4u m=13 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 13 reference units
xladder_copy_dummy ladder_copy_src vdd vss vss sg13_lv_nmos w=1u l=0.13u m=13 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xladder_diode ladder_gate ladder_gate vdd vdd sg13_lv_pmos w=2.3u l=2u m=9 ad=0.782p as=0.782p pd=5.28u ps=5.28u $ 9 units against the source's 7, narrow so that both run near 0.9 uA/um
xr_ladder_filter ladder_gate ladder_bias vss rhigh w=0.5u l=74u $ 240 kohm
xc_ladder_bias ladder_bias vdd cap_cmim w=58u l=58u $ 5 pF
xladder_src ladder_top ladder_bias vdd vdd sg13_lv_pmos w=2.3u l=2u m=7 ad=0.782p as=0.782p pd=5.28u ps=5.28u $ about 14 uA
xsw_ladder tap holdb ladder_top vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ladder off while hold is low
xr_ladder1 tap ladder1 vss rppd w=1u l=27u $ filter unit
xr_ladder2 ladder1 ladder2 vss rppd w=1u l=27u
xr_ladder3 ladder2 ladder3 vss rppd w=1u l=27u
xr_ladder4 ladder3 ladder4 vss rppd w=1u l=27u
xr_ladder5 ladder4 ladder_lo vss rppd w=1u l=27u
xr_step_lo ladder_lo ladder_mid vss rppd w=1u l=27u $ shorted for the low tap
xshort_lo ladder_lo tap_lo ladder_mid vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xr_step_hi ladder_mid ladder_foot vss rppd w=1u l=27u $ shorted except for the high tap
xshort_hi ladder_mid tap_hi_b ladder_foot vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot ladder_foot hold vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xhold_n out hold tap vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhold_p out holdb tap vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_trim0 trim0 vss 2f
cw_trim1 trim1 vss 2f
cw_trim2 trim2 vss 2f
cw_trim3 trim3 vss 2f
cw_trim4 trim4 vss 2f
cw_hold hold vss 2f
cw_tap_lo tap_lo vss 2f
cw_tap_hi tap_hi vss 2f
cw_out out vss 10f
cw_ib ib vss 5f
.ends cp
