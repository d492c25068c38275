.subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 out vdd vss

* input and tap chain
xin_a_n in_b in vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ same as a chain stage
xin_a_p in_b in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xin_b_n head in_b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xin_b_p head in_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xtap0_n tap0 head vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ minimum length for speed
xtap0_p tap0 head vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink0_n link0 tap0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ lighter, drives one stage
xlink0_p link0 tap0 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap1_n tap1 link0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap1_p tap1 link0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink1_n link1 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink1_p link1 tap1 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap2_n tap2 link1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap2_p tap2 link1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink2_n link2 tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink2_p link2 tap2 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap3_n tap3 link2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap3_p tap3 link2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink3_n link3 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink3_p link3 tap3 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap4_n tap4 link3 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap4_p tap4 link3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink4_n link4 tap4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink4_p link4 tap4 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap5_n tap5 link4 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap5_p tap5 link4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink5_n link5 tap5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink5_p link5 tap5 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap6_n tap6 link5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap6_p tap6 link5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink6_n link6 tap6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink6_p link6 tap6 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap7_n tap7 link6 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap7_p tap7 link6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink7_n link7 tap7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink7_p link7 tap7 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap8_n tap8 link7 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap8_p tap8 link7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink8_n link8 tap8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink8_p link8 tap8 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap9_n tap9 link8 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap9_p tap9 link8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink9_n link9 tap9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink9_p link9 tap9 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap10_n tap10 link9 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap10_p tap10 link9 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink10_n link10 tap10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink10_p link10 tap10 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap11_n tap11 link10 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap11_p tap11 link10 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink11_n link11 tap11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink11_p link11 tap11 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap12_n tap12 link11 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap12_p tap12 link11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink12_n link12 tap12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink12_p link12 tap12 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap13_n tap13 link12 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap13_p tap13 link12 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink13_n link13 tap13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink13_p link13 tap13 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap14_n tap14 link13 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap14_p tap14 link13 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink14_n link14 tap14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink14_p link14 tap14 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap15_n tap15 link14 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap15_p tap15 link14 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink15_n link15 tap15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink15_p link15 tap15 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap16_n tap16 link15 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap16_p tap16 link15 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink16_n link16 tap16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink16_p link16 tap16 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap17_n tap17 link16 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap17_p tap17 link16 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink17_n link17 tap17 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink17_p link17 tap17 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap18_n tap18 link17 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap18_p tap18 link17 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink18_n link18 tap18 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink18_p link18 tap18 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap19_n tap19 link18 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap19_p tap19 link18 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink19_n link19 tap19 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink19_p link19 tap19 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap20_n tap20 link19 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap20_p tap20 link19 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink20_n link20 tap20 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink20_p link20 tap20 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap21_n tap21 link20 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap21_p tap21 link20 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink21_n link21 tap21 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink21_p link21 tap21 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap22_n tap22 link21 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap22_p tap22 link21 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink22_n link22 tap22 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink22_p link22 tap22 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap23_n tap23 link22 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap23_p tap23 link22 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink23_n link23 tap23 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink23_p link23 tap23 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap24_n tap24 link23 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap24_p tap24 link23 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink24_n link24 tap24 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink24_p link24 tap24 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap25_n tap25 link24 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap25_p tap25 link24 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink25_n link25 tap25 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink25_p link25 tap25 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap26_n tap26 link25 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap26_p tap26 link25 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink26_n link26 tap26 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink26_p link26 tap26 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap27_n tap27 link26 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap27_p tap27 link26 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink27_n link27 tap27 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink27_p link27 tap27 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap28_n tap28 link27 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap28_p tap28 link27 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink28_n link28 tap28 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink28_p link28 tap28 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap29_n tap29 link28 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap29_p tap29 link28 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink29_n link29 tap29 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink29_p link29 tap29 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap30_n tap30 link29 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap30_p tap30 link29 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink30_n link30 tap30 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink30_p link30 tap30 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xtap31_n tap31 link30 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xtap31_p tap31 link30 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xlink31_n link31 tap31 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlink31_p link31 tap31 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xwait0_n wait0 link19 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ small, loads link19 lightly
xwait0_p wait0 link19 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xwait1_n wait1 wait0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xwait1_p wait1 wait0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xwait2_n wait2 wait1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xwait2_p wait2 wait1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* tap select tree
xmux1_0a_n sel1_0 cb7 tap0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ small, loads every tap
xmux1_0a_p sel1_0 c7 tap0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_0b_n sel1_0 c7 tap1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_0b_p sel1_0 cb7 tap1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_1a_n sel1_1 cb7 tap2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_1a_p sel1_1 c7 tap2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_1b_n sel1_1 c7 tap3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_1b_p sel1_1 cb7 tap3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_2a_n sel1_2 cb7 tap4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_2a_p sel1_2 c7 tap4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_2b_n sel1_2 c7 tap5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_2b_p sel1_2 cb7 tap5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_3a_n sel1_3 cb7 tap6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_3a_p sel1_3 c7 tap6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_3b_n sel1_3 c7 tap7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_3b_p sel1_3 cb7 tap7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_4a_n sel1_4 cb7 tap8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_4a_p sel1_4 c7 tap8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_4b_n sel1_4 c7 tap9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_4b_p sel1_4 cb7 tap9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_5a_n sel1_5 cb7 tap10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_5a_p sel1_5 c7 tap10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_5b_n sel1_5 c7 tap11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_5b_p sel1_5 cb7 tap11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_6a_n sel1_6 cb7 tap12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_6a_p sel1_6 c7 tap12 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_6b_n sel1_6 c7 tap13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_6b_p sel1_6 cb7 tap13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_7a_n sel1_7 cb7 tap14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_7a_p sel1_7 c7 tap14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_7b_n sel1_7 c7 tap15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_7b_p sel1_7 cb7 tap15 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_8a_n sel1_8 cb7 tap16 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_8a_p sel1_8 c7 tap16 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_8b_n sel1_8 c7 tap17 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_8b_p sel1_8 cb7 tap17 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_9a_n sel1_9 cb7 tap18 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_9a_p sel1_9 c7 tap18 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_9b_n sel1_9 c7 tap19 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_9b_p sel1_9 cb7 tap19 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_10a_n sel1_10 cb7 tap20 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_10a_p sel1_10 c7 tap20 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_10b_n sel1_10 c7 tap21 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_10b_p sel1_10 cb7 tap21 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_11a_n sel1_11 cb7 tap22 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_11a_p sel1_11 c7 tap22 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_11b_n sel1_11 c7 tap23 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_11b_p sel1_11 cb7 tap23 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_12a_n sel1_12 cb7 tap24 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_12a_p sel1_12 c7 tap24 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_12b_n sel1_12 c7 tap25 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_12b_p sel1_12 cb7 tap25 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_13a_n sel1_13 cb7 tap26 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_13a_p sel1_13 c7 tap26 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_13b_n sel1_13 c7 tap27 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_13b_p sel1_13 cb7 tap27 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_14a_n sel1_14 cb7 tap28 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_14a_p sel1_14 c7 tap28 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_14b_n sel1_14 c7 tap29 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_14b_p sel1_14 cb7 tap29 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_15a_n sel1_15 cb7 tap30 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_15a_p sel1_15 c7 tap30 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux1_15b_n sel1_15 c7 tap31 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmux1_15b_p sel1_15 cb7 tap31 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmux2_0a_n sel2_0 cb8 sel1_0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ lower series resistance
xmux2_0a_p sel2_0 c8 sel1_0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_0b_n sel2_0 c8 sel1_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_0b_p sel2_0 cb8 sel1_1 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_1a_n sel2_1 cb8 sel1_2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_1a_p sel2_1 c8 sel1_2 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_1b_n sel2_1 c8 sel1_3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_1b_p sel2_1 cb8 sel1_3 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_2a_n sel2_2 cb8 sel1_4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_2a_p sel2_2 c8 sel1_4 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_2b_n sel2_2 c8 sel1_5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_2b_p sel2_2 cb8 sel1_5 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_3a_n sel2_3 cb8 sel1_6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_3a_p sel2_3 c8 sel1_6 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_3b_n sel2_3 c8 sel1_7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_3b_p sel2_3 cb8 sel1_7 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_4a_n sel2_4 cb8 sel1_8 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_4a_p sel2_4 c8 sel1_8 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_4b_n sel2_4 c8 sel1_9 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_4b_p sel2_4 cb8 sel1_9 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_5a_n sel2_5 cb8 sel1_10 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_5a_p sel2_5 c8 sel1_10 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_5b_n sel2_5 c8 sel1_11 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_5b_p sel2_5 cb8 sel1_11 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_6a_n sel2_6 cb8 sel1_12 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_6a_p sel2_6 c8 sel1_12 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_6b_n sel2_6 c8 sel1_13 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_6b_p sel2_6 cb8 sel1_13 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_7a_n sel2_7 cb8 sel1_14 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_7a_p sel2_7 c8 sel1_14 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux2_7b_n sel2_7 c8 sel1_15 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux2_7b_p sel2_7 cb8 sel1_15 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_0a_n sel3_0 cb9 sel2_0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ lower series resistance
xmux3_0a_p sel3_0 c9 sel2_0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_0b_n sel3_0 c9 sel2_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux3_0b_p sel3_0 cb9 sel2_1 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_1a_n sel3_1 cb9 sel2_2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux3_1a_p sel3_1 c9 sel2_2 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_1b_n sel3_1 c9 sel2_3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux3_1b_p sel3_1 cb9 sel2_3 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_2a_n sel3_2 cb9 sel2_4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux3_2a_p sel3_2 c9 sel2_4 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_2b_n sel3_2 c9 sel2_5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux3_2b_p sel3_2 cb9 sel2_5 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_3a_n sel3_3 cb9 sel2_6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux3_3a_p sel3_3 c9 sel2_6 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux3_3b_n sel3_3 c9 sel2_7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux3_3b_p sel3_3 cb9 sel2_7 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux4_0a_n sel4_0 cb10 sel3_0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ lower series resistance
xmux4_0a_p sel4_0 c10 sel3_0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux4_0b_n sel4_0 c10 sel3_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux4_0b_p sel4_0 cb10 sel3_1 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux4_1a_n sel4_1 cb10 sel3_2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux4_1a_p sel4_1 c10 sel3_2 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux4_1b_n sel4_1 c10 sel3_3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux4_1b_p sel4_1 cb10 sel3_3 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux5_0a_n picked cb11 sel4_0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ lower series resistance
xmux5_0a_p picked c11 sel4_0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmux5_0b_n picked c11 sel4_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmux5_0b_p picked cb11 sel4_1 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* fine stage
xrestore_n rise picked vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sharpens the tree output
xrestore_p rise picked vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xfine_n fall rise vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets the fine step
xfine_p fall rise vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xvar0 cf0 fall cf0 vss sg13_lv_nmos w=0.15u l=0.28u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate capacitance tracks the taps
xvar1 cf1 fall cf1 vss sg13_lv_nmos w=0.15u l=0.28u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
xvar2 cf2 fall cf2 vss sg13_lv_nmos w=0.15u l=0.28u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
xvar3 cf3 fall cf3 vss sg13_lv_nmos w=0.15u l=0.28u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
xvar4 cf4 fall cf4 vss sg13_lv_nmos w=0.15u l=0.28u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
xvar5 cf5 fall cf5 vss sg13_lv_nmos w=0.15u l=0.28u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
xvar6 cf6 fall cf6 vss sg13_lv_nmos w=0.15u l=0.28u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64
xdrive_n out fall vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 10 fF and a kit inverter
xdrive_p out fall vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u

* register clock about 4 ns after the feedback edge
xdelay1 late1 head vdd vss sg13g2_dlygate4sd3_1
xslow1 late1 vss cap_cmim w=13u l=13u $ slows each cell to about 1.2 ns
xdelay2 late2 late1 vdd vss sg13g2_dlygate4sd3_1
xslow2 late2 vss cap_cmim w=13u l=13u
xdelay3 late3 late2 vdd vss sg13g2_dlygate4sd3_1
xslow3 late3 vss cap_cmim w=13u l=13u
* the clock also waits for the trailing edge to pass tap 19, the last tap in use at fast, to keep wide input pulses safe
xclock_gate clock wait2 late3 vdd vss sg13g2_and2_1
xclock_delay clock_late clock vdd vss sg13g2_dlygate4sd3_1
xpulse load clock_late clock vdd vss sg13g2_nor2b_1
xload_invert_n load_b load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_invert_p load_b load vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u

* code latches, open for the load pulse only
xlatch0_pass_n held0 load code0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ overrides the keeper
xlatch0_pass_p held0 load_b code0 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch0_inv_n cf0 held0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the selects
xlatch0_inv_p cf0 held0 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch0_keep_n held0 cf0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
xlatch0_keep_p held0 cf0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch1_pass_n held1 load code1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch1_pass_p held1 load_b code1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch1_inv_n cf1 held1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch1_inv_p cf1 held1 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch1_keep_n held1 cf1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch1_keep_p held1 cf1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch2_pass_n held2 load code2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch2_pass_p held2 load_b code2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch2_inv_n cf2 held2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch2_inv_p cf2 held2 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch2_keep_n held2 cf2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch2_keep_p held2 cf2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch3_pass_n held3 load code3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch3_pass_p held3 load_b code3 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch3_inv_n cf3 held3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch3_inv_p cf3 held3 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch3_keep_n held3 cf3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch3_keep_p held3 cf3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch4_pass_n held4 load code4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch4_pass_p held4 load_b code4 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch4_inv_n cf4 held4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch4_inv_p cf4 held4 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch4_keep_n held4 cf4 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch4_keep_p held4 cf4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch5_pass_n held5 load code5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch5_pass_p held5 load_b code5 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch5_inv_n cf5 held5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch5_inv_p cf5 held5 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch5_keep_n held5 cf5 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch5_keep_p held5 cf5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch6_pass_n held6 load code6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch6_pass_p held6 load_b code6 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch6_inv_n cf6 held6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch6_inv_p cf6 held6 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch6_keep_n held6 cf6 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch6_keep_p held6 cf6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch7_pass_n held7 load code7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch7_pass_p held7 load_b code7 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch7_inv_n cb7 held7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch7_inv_p cb7 held7 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch7_keep_n held7 cb7 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch7_keep_p held7 cb7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsel7_n c7 cb7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ true select
xsel7_p c7 cb7 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch8_pass_n held8 load code8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch8_pass_p held8 load_b code8 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch8_inv_n cb8 held8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch8_inv_p cb8 held8 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch8_keep_n held8 cb8 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch8_keep_p held8 cb8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsel8_n c8 cb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel8_p c8 cb8 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch9_pass_n held9 load code9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch9_pass_p held9 load_b code9 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch9_inv_n cb9 held9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch9_inv_p cb9 held9 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch9_keep_n held9 cb9 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch9_keep_p held9 cb9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsel9_n c9 cb9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel9_p c9 cb9 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch10_pass_n held10 load code10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch10_pass_p held10 load_b code10 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch10_inv_n cb10 held10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch10_inv_p cb10 held10 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch10_keep_n held10 cb10 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch10_keep_p held10 cb10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsel10_n c10 cb10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel10_p c10 cb10 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch11_pass_n held11 load code11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlatch11_pass_p held11 load_b code11 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xlatch11_inv_n cb11 held11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlatch11_inv_p cb11 held11 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xlatch11_keep_n held11 cb11 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch11_keep_p held11 cb11 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsel11_n c11 cb11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel11_p c11 cb11 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u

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

* the operating point of the long chain fails without these (input low)
.nodeset v(tap0)={vdd} v(link0)=0 v(tap4)={vdd} v(link4)=0 v(tap8)={vdd} v(link8)=0 v(tap12)={vdd} v(link12)=0 v(tap16)={vdd} v(link16)=0 v(tap20)={vdd} v(link20)=0 v(tap24)={vdd} v(link24)=0 v(tap28)={vdd} v(link28)=0
.ends dtc
