.subckt varactor vtune p n vdd25 vss
* sg13_hv_nmos (rfmode=1) in inversion mode, because the kit's sg13_hv_svaricap stops a transient above 50 c

* offset bias ladder, taps 0.33 v apart
xrtop vdd25 vb3 vss rppd w=1u l=126.2u $ 25 ua ladder
xr32 vb3 vb2 vss rppd w=1u l=50.8u $ 0.33 v offset
xr21 vb2 vb1 vss rppd w=1u l=50.8u
xrbot vb1 vss vss rppd w=1u l=156.9u $ lowest tap near 1.02 v

* pair 1, lowest offset
* fingers are given as m= because ng= on this model drops the varactor q from about 35 to 8
xcc_p1 p gp1 cap_cmim w=24.7u l=24.7u $ over three times the varactor maximum
xcc_n1 n gn1 cap_cmim w=24.7u l=24.7u
xrg_p1 vb1 gp1 vss rppd w=0.5u l=38u $ 20 kohm, gate settles in about 25 ns
xrg_n1 vb1 gn1 vss rppd w=0.5u l=38u
xvar_p1 vtune gp1 vtune vss sg13_hv_nmos w=5.7u l=0.45u ng=1 m=16 rfmode=1 ad=1.94p as=1.94p pd=12.1u ps=12.1u $ outer pairs larger to hold the gain at the range ends
xvar_n1 vtune gn1 vtune vss sg13_hv_nmos w=5.7u l=0.45u ng=1 m=16 rfmode=1 ad=1.94p as=1.94p pd=12.1u ps=12.1u

* pair 2
xcc_p2 p gp2 cap_cmim w=23.9u l=23.9u
xcc_n2 n gn2 cap_cmim w=23.9u l=23.9u
xrg_p2 vb2 gp2 vss rppd w=0.5u l=38u
xrg_n2 vb2 gn2 vss rppd w=0.5u l=38u
xvar_p2 vtune gp2 vtune vss sg13_hv_nmos w=5.7u l=0.45u ng=1 m=15 rfmode=1 ad=1.94p as=1.94p pd=12.1u ps=12.1u $ smaller, two neighbours overlap it
xvar_n2 vtune gn2 vtune vss sg13_hv_nmos w=5.7u l=0.45u ng=1 m=15 rfmode=1 ad=1.94p as=1.94p pd=12.1u ps=12.1u

* pair 3, highest offset
xcc_p3 p gp3 cap_cmim w=24.7u l=24.7u
xcc_n3 n gn3 cap_cmim w=24.7u l=24.7u
xrg_p3 vb3 gp3 vss rppd w=0.5u l=38u
xrg_n3 vb3 gn3 vss rppd w=0.5u l=38u
xvar_p3 vtune gp3 vtune vss sg13_hv_nmos w=5.7u l=0.45u ng=1 m=16 rfmode=1 ad=1.94p as=1.94p pd=12.1u ps=12.1u
xvar_n3 vtune gn3 vtune vss sg13_hv_nmos w=5.7u l=0.45u ng=1 m=16 rfmode=1 ad=1.94p as=1.94p pd=12.1u ps=12.1u

cw_vtune vtune vss 5f
cw_p p vss 5f
cw_n n vss 5f
.ends varactor
