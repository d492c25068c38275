.subckt varactor vtune p n ib vdd25 vss
* sg13_hv_pmos in accumulation on one shared n-well, because the kit's sg13_hv_svaricap stops a transient above 50 c
* Every gate sits above vtune, so the capacitance falls as vtune rises. The inversion side has the opposite sign.

* ladder of filter units from the bias block's 40 ua, taps 0.28 v apart
xr_feed ib vb3 vss rppd w=1u l=2u $ keeps the top tap off the port
xr_32 vb3 vb2 vss rppd w=1u l=27u $ filter unit
xr_21 vb2 vb1 vss rppd w=1u l=27u
xr_10 vb1 lad1 vss rppd w=1u l=27u $ lowest tap near 1.24 v at typical
xr_11 lad1 lad2 vss rppd w=1u l=27u
xr_12 lad2 lad3 vss rppd w=1u l=27u
xr_13 lad3 lad4 vss rppd w=1u l=27u
xr_14 lad4 vss vss rppd w=2u l=27u $ half unit

* tap decoupling, thick-oxide gate capacitance at about three times the density of cap_cmim
xdec_vb1 vss vb1 vss vss sg13_hv_nmos w=10u l=10u m=80 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ 33 pf, corner near 150 khz
xdec_vb2 vss vb2 vss vss sg13_hv_nmos w=10u l=10u m=80 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdec_vb3 vss vb3 vss vss sg13_hv_nmos w=10u l=10u m=80 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* pair 1, lowest offset
* fingers are given as m=, as on the first cut
xcc_p1 p gp1 cap_cmim w=24.7u l=24.7u $ over three times the device's largest capacitance
xcc_n1 n gn1 cap_cmim w=24.7u l=24.7u
xrg_p1 vb1 gp1 vss rppd w=0.5u l=38u $ 20 kohm, gate settles in about 25 ns
xrg_n1 vb1 gn1 vss rppd w=0.5u l=38u
xvar_p1 vtune gp1 vtune vtune sg13_hv_pmos w=5.7u l=0.45u m=24 ad=1.94p as=1.94p pd=12.1u ps=12.1u $ outer pairs larger to hold the gain at the range ends
xvar_n1 vtune gn1 vtune vtune sg13_hv_pmos w=5.7u l=0.45u m=24 ad=1.94p as=1.94p pd=12.1u ps=12.1u

* pair 2
xcc_p2 p gp2 cap_cmim w=24.7u l=24.7u
xcc_n2 n gn2 cap_cmim w=24.7u l=24.7u
xrg_p2 vb2 gp2 vss rppd w=0.5u l=38u
xrg_n2 vb2 gn2 vss rppd w=0.5u l=38u
xvar_p2 vtune gp2 vtune vtune sg13_hv_pmos w=5.7u l=0.45u m=21 ad=1.94p as=1.94p pd=12.1u ps=12.1u $ about 112 mhz/v at 3.28 ghz, so that the trims land near the middle at every corner
xvar_n2 vtune gn2 vtune vtune sg13_hv_pmos w=5.7u l=0.45u m=21 ad=1.94p as=1.94p pd=12.1u ps=12.1u

* pair 3, highest offset
xcc_p3 p gp3 cap_cmim w=24.7u l=24.7u
xcc_n3 n gn3 cap_cmim w=24.7u l=24.7u
xrg_p3 vb3 gp3 vss rppd w=0.5u l=38u
xrg_n3 vb3 gn3 vss rppd w=0.5u l=38u
xvar_p3 vtune gp3 vtune vtune sg13_hv_pmos w=5.7u l=0.45u m=24 ad=1.94p as=1.94p pd=12.1u ps=12.1u
xvar_n3 vtune gn3 vtune vtune sg13_hv_pmos w=5.7u l=0.45u m=24 ad=1.94p as=1.94p pd=12.1u ps=12.1u

* shared n-well on vtune, 138 fingers at about 0.9 um pitch in one well 10 um by 124 um
* The kit's ddnwpsub of that size gives 186 to 155 ff over 0.3 to 0.9 v at typical. It stands here as a fixed
* capacitor, because signoff's schematic reader does not take ddnwpsub as a kit device.
cwell vtune vss 168f

cw_vtune vtune vss 5f
cw_p p vss 5f
cw_n n vss 5f
cw_ib ib vss 5f
.ends varactor
