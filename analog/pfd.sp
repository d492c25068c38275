.subckt pfd ref fb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 up upb dn dnb sign win vdd vss

* input buffers, equal paths
xin_ref_a ref_b ref vdd vss sg13g2_inv_1
xin_ref_b ref_clk ref_b vdd vss sg13g2_inv_1
xin_fb_a fb_b fb vdd vss sg13g2_inv_1
xin_fb_b fb_clk fb_b vdd vss sg13g2_inv_1

* phase-frequency flip-flops
xff_up up_q up_qn ref_clk vdd rst_n vdd vss sg13g2_dfrbp_1
xff_dn dn_q dn_qn fb_clk vdd rst_n vdd vss sg13g2_dfrbp_1

* reset, held while en is low
xen_inv en_b en vdd vss sg13g2_inv_1
xrst_gate rst_pre up_q dn_q en_b vdd vss sg13g2_a21oi_1
xrst_delay rst_n rst_pre vdd vss sg13g2_buf_1

* pump drives; the pass gates take up the extra stage of Q against Q_N
xdrv_upb upb up_q vdd vss sg13g2_inv_4
xpass_up_n up_qn vdd up_pass vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_up_p up_qn vss up_pass vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_up up up_pass vdd vss sg13g2_inv_4
xdrv_dnb dnb dn_q vdd vss sg13g2_inv_4
xpass_dn_n dn_qn vdd dn_pass vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_dn_p dn_qn vss dn_pass vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_dn dn dn_pass vdd vss sg13g2_inv_4

* arbiter inputs from the flip-flops, ahead of the unequal pump loads
* offset trim on the up side
xarb_in_up arb_up up_q vdd vss sg13g2_buf_2
xarb_in_dn arb_dn dn_q vdd vss sg13g2_buf_2
xsw_trim0 arb_up trim0 trim_c0 vss sg13_lv_nmos w=0.3u l=0.13u m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim0 trim_c0 vss cap_cmim w=0.6u l=0.6u $ lsb, 0.54 fF
xsw_trim1 arb_up trim1 trim_c1 vss sg13_lv_nmos w=0.3u l=0.13u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim1 trim_c1 vss cap_cmim w=0.85u l=0.85u
xsw_trim2 arb_up trim2 trim_c2 vss sg13_lv_nmos w=0.3u l=0.13u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim2 trim_c2 vss cap_cmim w=1.2u l=1.2u
xsw_trim3 arb_up trim3 trim_c3 vss sg13_lv_nmos w=0.3u l=0.13u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim3 trim_c3 vss cap_cmim w=1.7u l=1.7u
xsw_trim4 arb_up trim4 trim_c4 vss sg13_lv_nmos w=0.3u l=0.13u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim4 trim_c4 vss cap_cmim w=2.4u l=2.4u
xsw_trim5 arb_up trim5 trim_c5 vss sg13_lv_nmos w=0.3u l=0.13u m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim5 trim_c5 vss cap_cmim w=3.4u l=3.4u
xsw_trim6 arb_up trim6 trim_c6 vss sg13_lv_nmos w=0.3u l=0.13u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_trim6 trim_c6 vss cap_cmim w=4.8u l=4.8u
xsw_trim_fixed arb_dn vdd trim_fixed vss sg13_lv_nmos w=0.3u l=0.13u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ balances code 64
xsw_trim_idle arb_dn vss trim_idle vss sg13_lv_nmos w=0.3u l=0.13u m=63 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the off switches
xc_trim_fixed trim_fixed vss cap_cmim w=4.8u l=4.8u

* sign arbiter
xarb_up arb_up_n arb_up arb_dn_n vdd vss sg13g2_nand2_1
xarb_dn arb_dn_n arb_dn arb_up_n vdd vss sg13g2_nand2_1
xarb_load_p arb_load arb_up_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u $ copies the latch input on arb_dn_n
xarb_load_n arb_load arb_up_n vss vss sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u

* window arbiter, delayed OR against AND
xwin_or ud_or up_qn dn_qn vdd vss sg13g2_nand2_1
xwin_and ud_and up_qn dn_qn vdd vss sg13g2_nor2_1
xwin_or_a ud_or_b ud_or vdd vss sg13g2_inv_1
xc_win ud_or_b vss cap_cmim w=6.8u l=6.8u $ sets the 80 ps window
xwin_or_b ud_or_late ud_or_b vdd vss sg13g2_inv_1
xwin_and_a ud_and_b ud_and vdd vss sg13g2_inv_1
xwin_and_b ud_and_late ud_and_b vdd vss sg13g2_inv_1
xwin_early win_early_n ud_or_late win_late_n vdd vss sg13g2_nand2_1
xwin_late win_late_n ud_and_late win_early_n vdd vss sg13g2_nand2_1
xwin_load_p win_load win_early_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u $ copies the latch input on win_late_n
xwin_load_n win_load win_early_n vss vss sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u

* hold latches, open only while up and dn overlap
* Both arbiters return to idle after the reset, and their inputs fall in either order, so their outputs are
* only read through these latches, which close on the falling AND before any arbiter input falls.
xhold_sign sign arb_dn_n ud_and vdd vss sg13g2_dlhq_1
xhold_win win win_late_n ud_and vdd vss sg13g2_dlhq_1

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
