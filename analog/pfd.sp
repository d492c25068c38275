.subckt pfd ref fb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 up upb dn dnb sign win vdd vss

* phase-frequency flip-flops
* The clock pins take ref and fb directly because the flip-flop buffers its own clock.
xff_up up_q up_qn ref vdd rst_n vdd vss sg13g2_dfrbp_1
xff_dn dn_q dn_qn fb vdd rst_n vdd vss sg13g2_dfrbp_1

* overlap and reset, held while en is low
xboth both up_qn dn_qn vdd vss sg13g2_nor2_2
xen_inv en_b en vdd vss sg13g2_inv_1
xrst rst_n both en_b vdd vss sg13g2_nor2_1

* pump drives
* The pass gates stand in for the extra inverter between the flip-flop's Q and Q_N.
xdrv_upb upb up_q vdd vss sg13g2_inv_4
xpass_up_n up_qn vdd up_pass vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_up_p up_qn vss up_pass vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_up up up_pass vdd vss sg13g2_inv_4
xdrv_dnb dnb dn_q vdd vss sg13g2_inv_4
xpass_dn_n dn_qn vdd dn_pass vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_dn_p dn_qn vss dn_pass vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_dn dn dn_pass vdd vss sg13g2_inv_4

* arbiter inputs, offset trim on the up side
* The trim loads a slow ramp that a second inverter squares up, so the arbiter itself sees sharp edges.
xslope_up_p ramp_up up_qn vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ ramp rate sets the trim step
xslope_up_n ramp_up up_qn vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xslope_dn_p ramp_dn dn_qn vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u $ ramp rate sets the trim step
xslope_dn_n ramp_dn dn_qn vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xsw_trim0 ramp_up trim0 trim_c0 vss sg13_lv_nmos w=0.3u l=0.13u m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim0 trim_c0 vss cap_cmim w=0.6u l=0.6u $ lsb, 0.54 fF
xsw_trim1 ramp_up trim1 trim_c1 vss sg13_lv_nmos w=0.3u l=0.13u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim1 trim_c1 vss cap_cmim w=0.85u l=0.85u
xsw_trim2 ramp_up trim2 trim_c2 vss sg13_lv_nmos w=0.3u l=0.13u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim2 trim_c2 vss cap_cmim w=1.2u l=1.2u
xsw_trim3 ramp_up trim3 trim_c3 vss sg13_lv_nmos w=0.3u l=0.13u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim3 trim_c3 vss cap_cmim w=1.7u l=1.7u
xsw_trim4 ramp_up trim4 trim_c4 vss sg13_lv_nmos w=0.3u l=0.13u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim4 trim_c4 vss cap_cmim w=2.4u l=2.4u
xsw_trim5 ramp_up trim5 trim_c5 vss sg13_lv_nmos w=0.3u l=0.13u m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim5 trim_c5 vss cap_cmim w=3.4u l=3.4u
xsw_trim6 ramp_up trim6 trim_c6 vss sg13_lv_nmos w=0.3u l=0.13u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim6 trim_c6 vss cap_cmim w=4.8u l=4.8u
xsw_trim_fixed ramp_dn vdd trim_fixed vss sg13_lv_nmos w=0.3u l=0.13u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ balances code 64
xsw_trim_idle ramp_dn vss trim_idle vss sg13_lv_nmos w=0.3u l=0.13u m=63 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the off switches
xc_trim_fixed trim_fixed vss cap_cmim w=4.8u l=4.8u

* squaring inverters
xsharp_up_p arb_up_n ramp_up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ sharp edge into the arbiter
xsharp_up_n arb_up_n ramp_up vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xsharp_dn_p arb_dn_n ramp_dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ sharp edge into the arbiter
xsharp_dn_n arb_dn_n ramp_dn vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* sign arbiter
xarb_up up_first arb_up_n dn_first vdd vss sg13g2_nor2_1
xarb_dn dn_first arb_dn_n up_first vdd vss sg13g2_nor2_1

* sign hold, written while both flip-flops are set
* Only a risen arbiter output writes the hold, so an undecided arbiter leaves the last sign in place.
* The hold shuts before the arbiter inputs fall, because they fall in either order and the losing output can pulse high.
xhold_set sign_store up_first hold_tail vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ overrides the latch pull-up
xhold_clear sign_keep dn_first hold_tail vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ overrides the latch pull-up
xhold_clock hold_tail both vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhold_store_p sign_store sign_keep vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small nodes flip fast
xhold_store_n sign_store sign_keep vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhold_keep_p sign_keep sign_store vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhold_keep_n sign_keep sign_store vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsign_out_n sign sign_store vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ wire and one kit buffer
xsign_out_p sign sign_store vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u

* window, first edge
xwin_first_p1 first_a up_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xwin_first_p2 first_n dn_q first_a vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xwin_first_n1 first_n up_q vss vss sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, sets the window
xwin_first_n2 first_n dn_q vss vss sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, sets the window

* window sample at the second edge
* The sample node floats only during the overlap, so it needs no keeper.
xwin_sample_p1 sample_a first_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ decides within a gate delay
xwin_sample_p2 wide both sample_a vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ decides within a gate delay
xwin_sample_n2 wide rst_n sample_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwin_sample_n1 sample_b first_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* window hold, open while both flip-flops are set
* The pull-down is clocked by up_q and dn_q rather than by both, because they fall before the sample reopens.
xwin_hold_p1 hold_a wide vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ overrides the keeper
xwin_hold_p2 win_store rst_n hold_a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwin_hold_n3 win_store up_q hold_c vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwin_hold_n2 hold_c dn_q hold_b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwin_hold_n1 hold_b wide vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwin_out_n win win_store vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ wire and one kit buffer
xwin_out_p win win_store vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xwin_keep_n win_store win vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
xwin_keep_p win_store win vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper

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
