.subckt capbank b0 b1 b2 b3 p n vdd25 vdd vss

* bit 3, msb
xin_n3 bn3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin_p3 bn3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_n3 shift3 b3 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wins over the pmos at 1.14 v and 125 c
xls_nb3 shiftb3 bn3 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_p3 shift3 shiftb3 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xls_pb3 shiftb3 shift3 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkeep3 vdd25 shift3 vss rhigh w=0.5u l=75u $ 200 kohm, off while vdd is down
xbuf_n3 on3 shift3 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf_p3 on3 shift3 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull_drive_n3 pull3 on3 vss vss sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sinks the drains' 1 ma
xpull_drive_p3 pull3 on3 vdd25 vdd25 sg13_hv_pmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xgate_n3 gate3 pull3 vss vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.7u ps=16.7u $ switch gate in about 1 ns
xgate_p3 gate3 pull3 vdd25 vdd25 sg13_hv_pmos w=16u l=0.45u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xcap_p3 p dp3 cap_cmim w=18.82u l=18.82u $ band steps of 0.8 to 1.0%, the same at every bit, so the bands overlap by half a step at slow
xcap_n3 n dn3 cap_cmim w=18.82u l=18.82u
xsw_band3 dp3 gate3 dn3 vss sg13_hv_nmos w=240u l=0.45u ng=48 ad=41.65p as=41.65p pd=245.7u ps=245.7u
xpull_p3 dp3 pull3 vss rppd w=0.5u l=95u $ 50 kohm, holds the drains up for q near 80 when off
xpull_n3 dn3 pull3 vss rppd w=0.5u l=95u
xclear_p3 dp3 gate3 vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ empties the drains in ns as the bit turns on
xclear_n3 dn3 gate3 vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bit 2
xin_n2 bn2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin_p2 bn2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_n2 shift2 b2 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_nb2 shiftb2 bn2 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_p2 shift2 shiftb2 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xls_pb2 shiftb2 shift2 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkeep2 vdd25 shift2 vss rhigh w=0.5u l=75u
xbuf_n2 on2 shift2 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf_p2 on2 shift2 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull_drive_n2 pull2 on2 vss vss sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpull_drive_p2 pull2 on2 vdd25 vdd25 sg13_hv_pmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xgate_n2 gate2 pull2 vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgate_p2 gate2 pull2 vdd25 vdd25 sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xcap_p2 p dp2 cap_cmim w=13.41u l=13.41u
xcap_n2 n dn2 cap_cmim w=13.41u l=13.41u
xsw_band2 dp2 gate2 dn2 vss sg13_hv_nmos w=120u l=0.45u ng=24 ad=21.25p as=21.25p pd=125.7u ps=125.7u
xpull_p2 dp2 pull2 vss rppd w=0.5u l=190u
xpull_n2 dn2 pull2 vss rppd w=0.5u l=190u
xclear_p2 dp2 gate2 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xclear_n2 dn2 gate2 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 1
xin_n1 bn1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin_p1 bn1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_n1 shift1 b1 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_nb1 shiftb1 bn1 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_p1 shift1 shiftb1 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xls_pb1 shiftb1 shift1 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkeep1 vdd25 shift1 vss rhigh w=0.5u l=75u
xbuf_n1 on1 shift1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf_p1 on1 shift1 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull_drive_n1 pull1 on1 vss vss sg13_hv_nmos w=0.75u l=0.45u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xpull_drive_p1 pull1 on1 vdd25 vdd25 sg13_hv_pmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgate_n1 gate1 pull1 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgate_p1 gate1 pull1 vdd25 vdd25 sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcap_p1 p dp1 cap_cmim w=9.62u l=9.62u
xcap_n1 n dn1 cap_cmim w=9.62u l=9.62u
xsw_band1 dp1 gate1 dn1 vss sg13_hv_nmos w=60u l=0.45u ng=12 ad=11.05p as=11.05p pd=65.7u ps=65.7u
xpull_p1 dp1 pull1 vss rppd w=0.5u l=190u
xpull_n1 dn1 pull1 vss rppd w=0.5u l=190u
xclear_p1 dp1 gate1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclear_n1 dn1 gate1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 0, lsb
xin_n0 bn0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin_p0 bn0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_n0 shift0 b0 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_nb0 shiftb0 bn0 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xls_p0 shift0 shiftb0 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xls_pb0 shiftb0 shift0 vdd25 vdd25 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkeep0 vdd25 shift0 vss rhigh w=0.5u l=75u
xbuf_n0 on0 shift0 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf_p0 on0 shift0 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull_drive_n0 pull0 on0 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpull_drive_p0 pull0 on0 vdd25 vdd25 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate_n0 gate0 pull0 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate_p0 gate0 pull0 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcap_p0 p dp0 cap_cmim w=6.93u l=6.93u $ over half of bit 1's area, because the switch's off-state capacitance is a larger share here
xcap_n0 n dn0 cap_cmim w=6.93u l=6.93u
xsw_band0 dp0 gate0 dn0 vss sg13_hv_nmos w=30u l=0.45u ng=6 ad=5.95p as=5.95p pd=35.7u ps=35.7u
xpull_p0 dp0 pull0 vss rppd w=0.5u l=190u
xpull_n0 dn0 pull0 vss rppd w=0.5u l=190u
xclear_p0 dp0 gate0 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclear_n0 dn0 gate0 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

cw_b0 b0 vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2f
cw_p p vss 10f
cw_n n vss 10f
.ends capbank
