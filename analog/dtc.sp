* one tap of the chain, its output isolated from the select
.subckt dtc_stage in out tap vdd vss
xfirst_n half in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ minimum length for a short tap
xfirst_p half in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xsecond_n out half vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xsecond_p out half vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xtap_n tap out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtap_p tap out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends dtc_stage

.subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 out vdd vss

* delay chain, one stage past the last tap so that every link has the same load
xstage0 in link0 tap0 vdd vss dtc_stage
xstage1 link0 link1 tap1 vdd vss dtc_stage
xstage2 link1 link2 tap2 vdd vss dtc_stage
xstage3 link2 link3 tap3 vdd vss dtc_stage
xstage4 link3 link4 tap4 vdd vss dtc_stage
xstage5 link4 link5 tap5 vdd vss dtc_stage
xstage6 link5 link6 tap6 vdd vss dtc_stage
xstage7 link6 link7 tap7 vdd vss dtc_stage
xstage8 link7 link8 tap8 vdd vss dtc_stage
xstage9 link8 link9 tap9 vdd vss dtc_stage
xstage10 link9 link10 tap10 vdd vss dtc_stage
xstage11 link10 link11 tap11 vdd vss dtc_stage
xstage12 link11 link12 tap12 vdd vss dtc_stage
xstage13 link12 link13 tap13 vdd vss dtc_stage
xstage14 link13 link14 tap14 vdd vss dtc_stage
xstage15 link14 link15 tap15 vdd vss dtc_stage
xstage16 link15 link16 tap16 vdd vss dtc_stage

* tap select, transmission gates so that every select node returns to a full high between edges
xmux1_0a_n sel1_0 cb7 tap0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_0a_p sel1_0 c7 tap0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_0b_n sel1_0 c7 tap1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_0b_p sel1_0 cb7 tap1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_1a_n sel1_1 cb7 tap2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_1a_p sel1_1 c7 tap2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_1b_n sel1_1 c7 tap3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_1b_p sel1_1 cb7 tap3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_2a_n sel1_2 cb7 tap4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_2a_p sel1_2 c7 tap4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_2b_n sel1_2 c7 tap5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_2b_p sel1_2 cb7 tap5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_3a_n sel1_3 cb7 tap6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_3a_p sel1_3 c7 tap6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_3b_n sel1_3 c7 tap7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_3b_p sel1_3 cb7 tap7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_4a_n sel1_4 cb7 tap8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_4a_p sel1_4 c7 tap8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_4b_n sel1_4 c7 tap9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_4b_p sel1_4 cb7 tap9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_5a_n sel1_5 cb7 tap10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_5a_p sel1_5 c7 tap10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_5b_n sel1_5 c7 tap11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_5b_p sel1_5 cb7 tap11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_6a_n sel1_6 cb7 tap12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_6a_p sel1_6 c7 tap12 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_6b_n sel1_6 c7 tap13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_6b_p sel1_6 cb7 tap13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_7a_n sel1_7 cb7 tap14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_7a_p sel1_7 c7 tap14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_7b_n sel1_7 c7 tap15 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_7b_p sel1_7 cb7 tap15 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_0a_n sel2_0 cb8 sel1_0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_0a_p sel2_0 c8 sel1_0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_0b_n sel2_0 c8 sel1_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_0b_p sel2_0 cb8 sel1_1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_1a_n sel2_1 cb8 sel1_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_1a_p sel2_1 c8 sel1_2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_1b_n sel2_1 c8 sel1_3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_1b_p sel2_1 cb8 sel1_3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_2a_n sel2_2 cb8 sel1_4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_2a_p sel2_2 c8 sel1_4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_2b_n sel2_2 c8 sel1_5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_2b_p sel2_2 cb8 sel1_5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_3a_n sel2_3 cb8 sel1_6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_3a_p sel2_3 c8 sel1_6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_3b_n sel2_3 c8 sel1_7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_3b_p sel2_3 cb8 sel1_7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_0a_n sel3_0 cb9 sel2_0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_0a_p sel3_0 c9 sel2_0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_0b_n sel3_0 c9 sel2_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_0b_p sel3_0 cb9 sel2_1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_1a_n sel3_1 cb9 sel2_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_1a_p sel3_1 c9 sel2_2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_1b_n sel3_1 c9 sel2_3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux3_1b_p sel3_1 cb9 sel2_3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux4_0a_n picked cb10 sel3_0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux4_0a_p picked c10 sel3_0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux4_0b_n picked c10 sel3_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux4_0b_p picked cb10 sel3_1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine stage
xrestore_n rise picked vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrestore_p rise picked vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xfine_n fall rise vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets the fine step
xfine_p fall rise vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xfine_cap0 cf0 fall cf0 vss sg13_lv_nmos w=0.16u l=0.25u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u $ gate capacitance tracks the chain, 1.3 to 1.5 taps in all
xfine_cap1 cf1 fall cf1 vss sg13_lv_nmos w=0.16u l=0.25u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u m=2
xfine_cap2 cf2 fall cf2 vss sg13_lv_nmos w=0.16u l=0.25u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u m=4
xfine_cap3 cf3 fall cf3 vss sg13_lv_nmos w=0.16u l=0.25u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u m=8
xfine_cap4 cf4 fall cf4 vss sg13_lv_nmos w=0.16u l=0.25u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u m=16
xfine_cap5 cf5 fall cf5 vss sg13_lv_nmos w=0.16u l=0.25u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u m=32
xfine_cap6 cf6 fall cf6 vss sg13_lv_nmos w=0.16u l=0.25u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u m=64
xdrive_n out fall vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wire and the pfd input
xdrive_p out fall vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u

* code load window, from the trailing edge leaving the chain for one delay cell
* With the divider's 2.5 ns pulse it opens 3.4 ns (fast) to 4.3 ns (slow) after the rising edge.
xdelay late_b tap16 vdd vss sg13g2_dlygate4sd3_1
xslow late_b vss cap_cmim w=7u l=7u $ window 0.4 ns at fast, 0.9 ns at slow
xwindow load in link16 late_b vdd vss sg13g2_nor3_1
xload_invert_n load_b load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_invert_p load_b load vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u

* code latches, dynamic since they are loaded every feedback cycle
* code11 is left open because the coder clamps the coarse code at tap 15
xlatch0_pass_n held0 load code0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch0_pass_p held0 load_b code0 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch0_inv_n cf0 held0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch0_inv_p cf0 held0 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch1_pass_n held1 load code1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch1_pass_p held1 load_b code1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch1_inv_n cf1 held1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch1_inv_p cf1 held1 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch2_pass_n held2 load code2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch2_pass_p held2 load_b code2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch2_inv_n cf2 held2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch2_inv_p cf2 held2 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch3_pass_n held3 load code3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch3_pass_p held3 load_b code3 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch3_inv_n cf3 held3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch3_inv_p cf3 held3 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch4_pass_n held4 load code4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch4_pass_p held4 load_b code4 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch4_inv_n cf4 held4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ scaled with the capacitors on cf4, keeps the fine steps even
xlatch4_inv_p cf4 held4 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u m=2
xlatch5_pass_n held5 load code5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch5_pass_p held5 load_b code5 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch5_inv_n cf5 held5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xlatch5_inv_p cf5 held5 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u m=4
xlatch6_pass_n held6 load code6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch6_pass_p held6 load_b code6 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch6_inv_n cf6 held6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xlatch6_inv_p cf6 held6 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u m=8
xlatch7_pass_n held7 load code7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch7_pass_p held7 load_b code7 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch7_inv_n cb7 held7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch7_inv_p cb7 held7 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch8_pass_n held8 load code8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch8_pass_p held8 load_b code8 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch8_inv_n cb8 held8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch8_inv_p cb8 held8 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch9_pass_n held9 load code9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch9_pass_p held9 load_b code9 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch9_inv_n cb9 held9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch9_inv_p cb9 held9 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch10_pass_n held10 load code10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch10_pass_p held10 load_b code10 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch10_inv_n cb10 held10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch10_inv_p cb10 held10 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xsel7_n c7 cb7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ true select
xsel7_p c7 cb7 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xsel8_n c8 cb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel8_p c8 cb8 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xsel9_n c9 cb9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel9_p c9 cb9 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xsel10_n c10 cb10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel10_p c10 cb10 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u

* wire loads
cw_in in vss 3f
cw_code0 code0 vss 2f
cw_code1 code1 vss 2f
cw_code2 code2 vss 2f
cw_code3 code3 vss 2f
cw_code4 code4 vss 2f
cw_code5 code5 vss 2f
cw_code6 code6 vss 2f
cw_code7 code7 vss 2f
cw_code8 code8 vss 2f
cw_code9 code9 vss 2f
cw_code10 code10 vss 2f
cw_code11 code11 vss 2f
cw_out out vss 5f

* the chain needs a start for its operating point (input low)
.nodeset v(link0)=0 v(link4)=0 v(link8)=0 v(link12)=0 v(link16)=0
.ends dtc
