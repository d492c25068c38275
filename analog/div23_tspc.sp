.subckt div23_tspc fi mi p fo mo vdd vss

* next fo = nor(fo, mo and p)
* The clocked device sits next to xf so that charge left in the stack cannot
* reach xf while fi is high.
xp_clk_f xf fi nf1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp_fo_f nf2 fo vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp_mo_f nf1 mo nf2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp_p_f nf1 p nf2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xn_fo_f xf fo vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn_mo_f xf mo nf3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn_p_f nf3 p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xp_pre_f yf fi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xn_x_f yf xf nf4 vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xn_clk2_f nf4 fi vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp_y_f fo yf vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ drives the next clock
xn_clk3_f fo fi nf5 vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xn_y_f nf5 yf vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* next mob = nand(mi, fo)
* Stage two must discharge ym before fo rises at the end of a cycle, while mi
* is still high, so its devices are wider than those of the output stage.
xp_clk_m xm fi nm1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp_mi_m nm1 mi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp_fo_m nm1 fo vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xn_mi_m xm mi nm2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn_fo_m nm2 fo vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xp_pre_m ym fi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xn_x_m ym xm nm3 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u   $ wins the race against fo
xn_clk2_m nm3 fi vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u
xp_y_m mob ym vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xn_clk3_m mob fi nm4 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ small, limits the hold glitch
xn_y_m nm4 ym vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* modulus out
xp_mo mo mob vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u
xn_mo mo mob vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.22p as=0.22p pd=2.1u ps=2.1u
cw_fo fo vss 2f
cw_mo mo vss 3f
.ends div23_tspc
