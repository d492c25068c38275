.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 trim4 hold tap_lo tap_hi out ib vdd vss

* reference diode, 10 uA in
xref ib ib ref_src vss sg13_lv_nmos w=2u l=4u m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 12 units, 0.83 uA each
xref_dummy ref_src vdd vss vss sg13_lv_nmos w=1u l=0.13u m=12 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copies the trim switch drop

* trim numerator, 41 + code units
xnum_cascode pbias vdd num_drain vss sg13_hv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ holds the leg drains near the reference diode
xnum_base num_drain ib num_src vss sg13_lv_nmos w=2u l=4u m=41 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 41 units fixed
xnum_base_dummy num_src vdd vss vss sg13_lv_nmos w=1u l=0.13u m=41 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum0 num_drain ib num_src0 vss sg13_lv_nmos w=2u l=4u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num0 num_src0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum1 num_drain ib num_src1 vss sg13_lv_nmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num1 num_src1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum2 num_drain ib num_src2 vss sg13_lv_nmos w=2u l=4u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num2 num_src2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum3 num_drain ib num_src3 vss sg13_lv_nmos w=2u l=4u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num3 num_src3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnum4 num_drain ib num_src4 vss sg13_lv_nmos w=2u l=4u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_num4 num_src4 trim4 vss vss sg13_lv_nmos w=1u l=0.13u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* trim denominator, 72 - code units; a set bit removes its segment
xden_base pbias pbias den_src vdd sg13_lv_pmos w=0.5u l=0.5u m=41 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 41 units fixed
xden_base_dummy den_src vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=41 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden0 pbias pbias den_src0 vdd sg13_lv_pmos w=0.5u l=0.5u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsw_den0 den_src0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden1 pbias pbias den_src1 vdd sg13_lv_pmos w=0.5u l=0.5u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsw_den1 den_src1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden2 pbias pbias den_src2 vdd sg13_lv_pmos w=0.5u l=0.5u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsw_den2 den_src2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden3 pbias pbias den_src3 vdd sg13_lv_pmos w=0.5u l=0.5u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsw_den3 den_src3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xden4 pbias pbias den_src4 vdd sg13_lv_pmos w=0.5u l=0.5u m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsw_den4 den_src4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* copy to the down side
xcopy nbias pbias copy_src vdd sg13_lv_pmos w=0.5u l=0.5u m=36 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ a fifth of the up source, one unit over for its lower drain
xcopy_dummy copy_src vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=37 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdn_ref nbias nbias dn_ref_src vss sg13_lv_nmos w=0.5u l=2u m=12 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one fifth of the down source
xdn_ref_dummy dn_ref_src vdd vss vss sg13_lv_nmos w=2u l=0.13u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* mirror gates held against switch kickback
xc_pbias pbias vdd cap_cmim w=30u l=30u $ 1.35 pF
xc_nbias nbias vss cap_cmim w=30u l=30u $ 1.35 pF

* source-switched output
xsrc_up out pbias up_src vdd sg13_lv_pmos w=0.5u l=0.5u m=177 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 150 uA at code 16, 0.2 V saturation
xsw_up up_src upb vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=177 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same drop per unit as the dummies
xcancel_up up_src up up_src vdd sg13_lv_pmos w=0.3u l=0.13u m=88 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half size, takes back switch charge
xsrc_dn out nbias dn_src vss sg13_lv_nmos w=0.5u l=2u m=60 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsw_dn dn_src dn vss vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcancel_dn dn_src dnb dn_src vss sg13_lv_nmos w=5u l=0.13u m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ half size

* hold ladder, 0.5 / 0.6 / 0.7 V taps from vdd
xinv_hold_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_hold_n holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_hi_p tap_hi_b tap_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_hi_n tap_hi_b tap_hi vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr_top_short vdd ladder_hi vss rppd w=1u l=33u $ 8.6 kohm, shorted for the 0.7 V tap
xshort_hi ladder_hi tap_hi_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr_top ladder_hi tap vss rppd w=1u l=83u $ 21.4 kohm, about 20 uA in the ladder
xr_bottom tap ladder_lo vss rppd w=1u l=83u
xr_bottom_short ladder_lo ladder_foot vss rppd w=1u l=33u $ shorted for the 0.5 V tap
xshort_lo ladder_lo tap_lo ladder_foot vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfoot ladder_foot hold vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ladder off while hold is low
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
