.subckt bias en ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd vss

* beta multiplier, resistor of filter units
xbm_p1 bm_p bm_p vdd25 vdd25 sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbm_p2 bm_n bm_p vdd25 vdd25 sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbm_n1 bm_n bm_n bm_foot vss sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xbm_n2 bm_p bm_n bm_deg vss sg13_hv_nmos w=6u l=2u m=4 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ k = 4
xr_bm_a bm_deg bm_mid vss rppd w=1u l=27u $ filter unit
xr_bm_b bm_mid bm_rfoot vss rppd w=1u l=27u $ filter unit
xen_bm bm_foot en vss vss sg13_hv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries the diode and the injection
xen_deg bm_rfoot en vss vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* start-up, released once bm_n rises
xsu_load su bm_n vdd25 vdd25 sg13_hv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, about 1 uA
xsu_sense su bm_n vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsu_kick bm_p su vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vbe over filter units, beta-multiplier share injected at the mirror
xinject mix bm_n bm_foot vss sg13_hv_nmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ about a third of the mix
xmix mix mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 20 uA, two units
xfeed vbe_c mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xq_vbe vbe_c vbe_b vss vss npn13G2 Nx=1
xq_follow mix vbe_c vbe_b vss npn13G2 Nx=1
xr_vbe1 vbe_b vbe_r1 vss rppd w=1u l=27u
xr_vbe2 vbe_r1 vbe_r2 vss rppd w=1u l=27u
xr_vbe3 vbe_r2 vbe_r3 vss rppd w=1u l=27u
xr_vbe4 vbe_r3 vbe_r4 vss rppd w=1u l=27u
xr_vbe5 vbe_r4 vbe_r5 vss rppd w=1u l=27u
xr_vbe6 vbe_r5 vbe_r6 vss rppd w=1u l=27u
xr_vbe7 vbe_r6 vbe_r7 vss rppd w=1u l=27u
xr_vbe8 vbe_r7 vbe_rfoot vss rppd w=1u l=27u
xen_vbe vbe_rfoot en vss vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc_vbe vbe_c vss cap_cmim w=20u l=20u $ loop compensation

* start-up of the vbe loop, released once vbe_c rises
xsu_vbe_load su_vbe vss vdd25 vdd25 sg13_hv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, about 1 uA
xsu_vbe_sense su_vbe vbe_c vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsu_vbe_kick mix su_vbe vss vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ tens of uA, charges xc_vbe within the start-up

* 100 uA outputs to the hbt blocks
xout_vco ib_vco mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=10 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xout_div2 ib_div2 mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=10 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xout_bufi ib_bufi mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=10 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xout_bufq ib_bufq mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=10 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xout_bufd ib_bufd mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=10 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xout_bufx ib_bufx mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=10 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xout_mmd ib_mmd mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=10 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* 40 uA to the varactor's ladder, whose taps are then a multiple of the filter unit's i x r
xout_var ib_var mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* 10 uA to the pump, moved down to the 1.2 V supply
xcp_leg cp_n mix vdd25 vdd25 sg13_hv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcp_n_diode cp_n cp_n vss vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcp_n_mirror cp_p cp_n vss vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcp_p_diode cp_p cp_p vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcp_out ib_cp cp_p vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u

cw_en en vss 2f
cw_ib_cp ib_cp vss 10f
cw_ib_vco ib_vco vss 20f
cw_ib_div2 ib_div2 vss 20f
cw_ib_bufi ib_bufi vss 20f
cw_ib_bufq ib_bufq vss 20f
cw_ib_bufd ib_bufd vss 20f
cw_ib_bufx ib_bufx vss 20f
cw_ib_mmd ib_mmd vss 20f
cw_ib_var ib_var vss 10f
.ends bias
