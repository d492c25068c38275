.subckt capbank b0 b1 b2 b3 p n vdd25 vdd vss
* every switch gate sits on vdd25 and the shifter moves its drains instead, 0 v to switch on and vdd25 to
* switch off, which reverse-biases the off-state junctions and needs one shifter device a bit

* bit 0, lsb
xls_b0 bb0 b0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1.2 v gate drive sinks 12 ua
xrls_b0 vdd25 bb0 vss rhigh w=0.5u l=75u $ about 200 kohm
xcap_p0 p dp0 cap_cmim w=7.26u l=7.26u $ one band step, about 1.1%
xcap_n0 n dn0 cap_cmim w=7.26u l=7.26u
xsw_band0 dp0 vdd25 dn0 vss sg13_hv_nmos w=30u l=0.45u ng=6 ad=5.95p as=5.95p pd=35.7u ps=35.7u $ q near 20 with its cap
xpull_p0 dp0 bb0 vss rppd w=0.5u l=190u $ 100 kohm, q above 50 when off
xpull_n0 dn0 bb0 vss rppd w=0.5u l=190u

* bit 1
xls_b1 bb1 b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrls_b1 vdd25 bb1 vss rhigh w=0.5u l=75u
xcap_p1 p dp1 cap_cmim w=10.27u l=10.27u $ twice the lsb
xcap_n1 n dn1 cap_cmim w=10.27u l=10.27u
xsw_band1 dp1 vdd25 dn1 vss sg13_hv_nmos w=60u l=0.45u ng=12 ad=11.05p as=11.05p pd=65.7u ps=65.7u $ scaled with its cap
xpull_p1 dp1 bb1 vss rppd w=0.5u l=190u
xpull_n1 dn1 bb1 vss rppd w=0.5u l=190u

* bit 2
xls_b2 bb2 b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrls_b2 vdd25 bb2 vss rhigh w=0.5u l=75u
xcap_p2 p dp2 cap_cmim w=14.52u l=14.52u $ four times the lsb
xcap_n2 n dn2 cap_cmim w=14.52u l=14.52u
xsw_band2 dp2 vdd25 dn2 vss sg13_hv_nmos w=120u l=0.45u ng=24 ad=21.25p as=21.25p pd=125.7u ps=125.7u $ scaled with its cap
xpull_p2 dp2 bb2 vss rppd w=0.5u l=190u
xpull_n2 dn2 bb2 vss rppd w=0.5u l=190u

* bit 3
xls_b3 bb3 b3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrls_b3 vdd25 bb3 vss rhigh w=0.5u l=75u
xcap_p3 p dp3 cap_cmim w=20.54u l=20.54u $ eight times the lsb
xcap_n3 n dn3 cap_cmim w=20.54u l=20.54u
xsw_band3 dp3 vdd25 dn3 vss sg13_hv_nmos w=240u l=0.45u ng=48 ad=41.65p as=41.65p pd=245.7u ps=245.7u $ scaled with its cap
xpull_p3 dp3 bb3 vss rppd w=0.5u l=190u
xpull_n3 dn3 bb3 vss rppd w=0.5u l=190u

cw_b0 b0 vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2f
cw_p p vss 10f
cw_n n vss 10f
.ends capbank
