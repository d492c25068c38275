.subckt pfd ref fb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 up upb dn dnb sign win vdd vss

* input buffers
xref_in ref_n ref vdd vss sg13g2_inv_1
xref_buf ref_buf ref_n vdd vss sg13g2_inv_2
xfb_in fb_n fb vdd vss sg13g2_inv_1
xfb_buf fb_buf fb_n vdd vss sg13g2_inv_2

* up flip-flop
xff_up_arm_clk up_arm_a ref_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xff_up_arm_rst up_arm rst up_arm_a vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xff_up_clear up_arm rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xff_up_set_clk up_qb ref_buf up_set_a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xff_up_set_arm up_set_a up_arm up_set_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xff_up_set_rst up_set_b rst_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ opens the set path during reset
xff_up_reset up_qb rst_b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wider adds more drain load than drive
xff_up_keep_p up_qb up_q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xff_up_keep_n up_qb up_q vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xff_up_out_p up_q up_qb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xff_up_out_n up_q up_qb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dn flip-flop
xff_dn_arm_clk dn_arm_a fb_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xff_dn_arm_rst dn_arm rst dn_arm_a vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xff_dn_clear dn_arm rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xff_dn_set_clk dn_qb fb_buf dn_set_a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xff_dn_set_arm dn_set_a dn_arm dn_set_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xff_dn_set_rst dn_set_b rst_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ opens the set path during reset
xff_dn_reset dn_qb rst_b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wider adds more drain load than drive
xff_dn_keep_p dn_qb dn_q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xff_dn_keep_n dn_qb dn_q vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xff_dn_out_p dn_q dn_qb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xff_dn_out_n dn_q dn_qb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset, held while en is low
xen_inv en_b en vdd vss sg13g2_inv_1
xrst_both rst_b up_q dn_q en_b vdd vss sg13g2_a21oi_2
xrst_inv rst rst_b vdd vss sg13g2_inv_2

* up/upb drive
xdrv_up_pre_p up_pre_t up_q vdd vdd sg13_lv_pmos w=2.6u l=0.13u ad=0.884p as=0.884p pd=5.88u ps=5.88u
xdrv_up_pre_n up_pre_t up_q vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xdrv_up_pass_n up_q vdd up_pre_c vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches the inverter delay
xdrv_up_pass_p up_q vss up_pre_c vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdrv_up_align_tp up_pre_t up_pre_c vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ weak pair aligns the crossing
xdrv_up_align_tn up_pre_t up_pre_c vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdrv_up_align_cp up_pre_c up_pre_t vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdrv_up_align_cn up_pre_c up_pre_t vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdrv_up_p up up_pre_t vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ full swing into 50 fF within the reset pulse
xdrv_up_n up up_pre_t vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdrv_upb_p upb up_pre_c vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xdrv_upb_n upb up_pre_c vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u

* dn/dnb drive
xdrv_dn_pre_p dn_pre_t dn_q vdd vdd sg13_lv_pmos w=2.6u l=0.13u ad=0.884p as=0.884p pd=5.88u ps=5.88u
xdrv_dn_pre_n dn_pre_t dn_q vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xdrv_dn_pass_n dn_q vdd dn_pre_c vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches the inverter delay
xdrv_dn_pass_p dn_q vss dn_pre_c vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdrv_dn_align_tp dn_pre_t dn_pre_c vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ weak pair aligns the crossing
xdrv_dn_align_tn dn_pre_t dn_pre_c vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdrv_dn_align_cp dn_pre_c dn_pre_t vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdrv_dn_align_cn dn_pre_c dn_pre_t vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdrv_dn_p dn dn_pre_t vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ full swing into 50 fF within the reset pulse
xdrv_dn_n dn dn_pre_t vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdrv_dnb_p dnb dn_pre_c vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xdrv_dnb_n dnb dn_pre_c vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u

* arbiter inputs, offset trim on the reference side
* The trim loads a slow edge that a second inverter squares up, so the arbiter itself sees sharp edges.
xslope_ref_p slope_ref ref_buf vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xslope_ref_n slope_ref ref_buf vss vss sg13_lv_nmos w=1.48u l=0.13u ad=0.5032p as=0.5032p pd=3.64u ps=3.64u $ edge rate sets the trim step
xslope_fb_p slope_fb fb_buf vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xslope_fb_n slope_fb fb_buf vss vss sg13_lv_nmos w=1.48u l=0.13u ad=0.5032p as=0.5032p pd=3.64u ps=3.64u $ edge rate sets the trim step
* A cleared bit grounds its capacitor, so that no node floats behind an open switch.
xtrim_inv0 trim_b0 trim0 vdd vss sg13g2_inv_1
xsw_trim0 slope_ref trim0 trim_c0 vss sg13_lv_nmos w=0.3u l=0.13u m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ lsb
xpark_trim0 trim_c0 trim_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim0 trim_c0 vss cap_cmim w=0.6u l=0.6u
xtrim_inv1 trim_b1 trim1 vdd vss sg13g2_inv_1
xsw_trim1 slope_ref trim1 trim_c1 vss sg13_lv_nmos w=0.3u l=0.13u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_trim1 trim_c1 trim_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim1 trim_c1 vss cap_cmim w=0.85u l=0.85u
xtrim_inv2 trim_b2 trim2 vdd vss sg13g2_inv_1
xsw_trim2 slope_ref trim2 trim_c2 vss sg13_lv_nmos w=0.3u l=0.13u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_trim2 trim_c2 trim_b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim2 trim_c2 vss cap_cmim w=1.2u l=1.2u
xtrim_inv3 trim_b3 trim3 vdd vss sg13g2_inv_1
xsw_trim3 slope_ref trim3 trim_c3 vss sg13_lv_nmos w=0.3u l=0.13u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_trim3 trim_c3 trim_b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim3 trim_c3 vss cap_cmim w=1.7u l=1.7u
xtrim_inv4 trim_b4 trim4 vdd vss sg13g2_inv_1
xsw_trim4 slope_ref trim4 trim_c4 vss sg13_lv_nmos w=0.3u l=0.13u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_trim4 trim_c4 trim_b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim4 trim_c4 vss cap_cmim w=2.4u l=2.4u
xtrim_inv5 trim_b5 trim5 vdd vss sg13g2_inv_1
xsw_trim5 slope_ref trim5 trim_c5 vss sg13_lv_nmos w=0.3u l=0.13u m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_trim5 trim_c5 trim_b5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim5 trim_c5 vss cap_cmim w=3.4u l=3.4u
xtrim_inv6 trim_b6 trim6 vdd vss sg13g2_inv_1
xsw_trim6 slope_ref trim6 trim_c6 vss sg13_lv_nmos w=0.3u l=0.13u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_trim6 trim_c6 trim_b6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim6 trim_c6 vss cap_cmim w=4.8u l=4.8u
xsw_trim_fixed slope_fb vdd trim_fixed vss sg13_lv_nmos w=0.3u l=0.13u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ code 64
xpark_trim_fixed trim_fixed vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsw_trim_idle slope_fb vss vss vss sg13_lv_nmos w=0.3u l=0.13u m=63 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the open switches
xc_trim_fixed trim_fixed vss cap_cmim w=4.8u l=4.8u
xsharp_ref_p arb_ref slope_ref vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xsharp_ref_n arb_ref slope_ref vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xsharp_fb_p arb_fb slope_fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xsharp_fb_n arb_fb slope_fb vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* sign arbiter, a nand latch that holds while both inputs are high
xarb_ref ref_first_n arb_ref fb_first_n vdd vss sg13g2_nand2_1
xarb_fb fb_first_n arb_fb ref_first_n vdd vss sg13g2_nand2_1

* sign hold, written only while both arbiter inputs are high
* An arbiter flips when its first input falls while the second is still high, so each write gate takes
* the arbiter's own inputs and closes before that flip can reach it.
xsign_set_gate sign_set_n fb_first_n arb_ref arb_fb vdd vss sg13g2_nand3_1
xsign_clear_gate sign_clear_n ref_first_n arb_ref arb_fb vdd vss sg13g2_nand3_1
xsign_set sign_q sign_set_n sign_qb vdd vss sg13g2_nand2_1
xsign_clear sign_qb sign_clear_n sign_q vdd vss sg13g2_nand2_1
xsign_out sign sign_qb vdd vss sg13g2_inv_1
xsign_dummy sign_dummy sign_q vdd vss sg13g2_inv_1
* window, one arbiter each way with one input delayed
xwin_ref_a ref_w1 ref_buf vdd vss sg13g2_inv_1
xwin_ref_b ref_w ref_w1 vdd vss sg13g2_inv_1
xwin_ref_delay0 ref_d0 ref_w vdd vss sg13g2_inv_1
xwin_ref_delay1 ref_late ref_d0 vdd vss sg13g2_inv_1
xwin_fb_a fb_w1 fb_buf vdd vss sg13g2_inv_1
xwin_fb_b fb_w fb_w1 vdd vss sg13g2_inv_1
xwin_fb_delay0 fb_d0 fb_w vdd vss sg13g2_inv_1
xwin_fb_delay1 fb_late fb_d0 vdd vss sg13g2_inv_1
xwin_fb_late fb_wide_n ref_late fb_near_n vdd vss sg13g2_nand2_1
xwin_fb_near fb_near_n fb_w fb_wide_n vdd vss sg13g2_nand2_1
xwin_ref_late ref_wide_n fb_late ref_near_n vdd vss sg13g2_nand2_1
xwin_ref_near ref_near_n ref_w ref_wide_n vdd vss sg13g2_nand2_1
xwin_fb_wide_gate fb_wide_set_n fb_near_n ref_late fb_w vdd vss sg13g2_nand3_1
xwin_fb_near_gate fb_near_set_n fb_wide_n ref_late fb_w vdd vss sg13g2_nand3_1
xwin_ref_wide_gate ref_wide_set_n ref_near_n fb_late ref_w vdd vss sg13g2_nand3_1
xwin_ref_near_gate ref_near_set_n ref_wide_n fb_late ref_w vdd vss sg13g2_nand3_1
xwin_any_wide wide_n fb_wide_set_n ref_wide_set_n vdd vss sg13g2_and2_1
xwin_both_near near_n fb_near_set_n ref_near_set_n vdd vss sg13g2_or2_1

* window hold
xwin_set win_q wide_n win_qb vdd vss sg13g2_nand2_1
xwin_clear win_qb near_n win_q vdd vss sg13g2_nand2_1
xwin_out win win_qb vdd vss sg13g2_inv_1

cw_ref ref vss 5f
cw_fb fb vss 5f
cw_en en vss 2f
cw_trim0 trim0 vss 2f
cw_trim1 trim1 vss 2f
cw_trim2 trim2 vss 2f
cw_trim3 trim3 vss 2f
cw_trim4 trim4 vss 2f
cw_trim5 trim5 vss 2f
cw_trim6 trim6 vss 2f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_sign sign vss 5f
cw_win win vss 5f
.ends pfd
