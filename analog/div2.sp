.subckt div2 inp inn ip in qp qn ib vdd25 vss

* tail reference
xref ib ib eref vss npn13G2 Nx=1 $ 100 uA diode
xr_ref eref vss vss rppd w=1u l=26u $ about 6.8 kohm, lifts the clock bias so the tails conduct at the crossing

* clock amplifier
* The tank swings only 0.2 to 0.34 V a side, so a capacitive divider onto the clock pairs left them 0.17 to
* 0.31 V of clock, and the offsets of the clock pairs, latches and buffers became picoseconds of spacing. This
* pair takes the tank through cap_cmim with little loss, since its bases are light, and gives the clock pairs
* 0.55 to 0.7 V. Its own offset moves the clock's crossings against the tank's slew, about 0.14 ps a mV at
* slow, and the kit's area mismatch does not shrink with Nx, so each side is sixteen separate transistors.
xc_inp inp pa_p cap_cmim w=8.2u l=8.2u $ about 100 fF, passes about 0.9 of the tank swing
xc_inn inn pa_n cap_cmim w=8.2u l=8.2u $ about 100 fF, passes about 0.9 of the tank swing
xr_pa_bp ib pa_p vss rppd w=1u l=18u $ about 4.7 kohm from the reference diode, as the clock pairs
xr_pa_bn ib pa_n vss rppd w=1u l=18u $ about 4.7 kohm from the reference diode, as the clock pairs
xpa_p1 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p2 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p3 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p4 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p5 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p6 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p7 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p8 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p9 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p10 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p11 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p12 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p13 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p14 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p15 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_p16 cb_n pa_p pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n1 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n2 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n3 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n4 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n5 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n6 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n7 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n8 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n9 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n10 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n11 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n12 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n13 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n14 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n15 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xpa_n16 cb_p pa_n pa_tail vss npn13G2 Nx=1 $ one of sixteen a side
xr_pa_tail pa_tail vss vss rppd w=4u l=1.1u $ about 70 ohm, 5 to 7 mA over the corners
xr_pa_lp vdd25 cb_p vss rppd w=2u l=1.1u $ about 150 ohm, a fast edge into the clock pairs' bases
xr_pa_ln vdd25 cb_n vss rppd w=2u l=1.1u $ about 150 ohm, a fast edge into the clock pairs' bases
cw_cb_p cb_p vss 5f
cw_cb_n cb_n vss 5f

* clock coupling
* The amplifier's outputs sit near vdd25, so they are coupled through cap_cmim onto the clock pair bases,
* which are biased from the reference diode. The clock pairs have resistor tails because a third stacked
* junction does not fit under 2.375 V. Their current is least where the clock crosses, which is where the
* output edge is made, so the clock bias is raised to keep that current up.
xc_clkp cb_p clkp cap_cmim w=11.5u l=11.5u $ about 200 fF, passes about 0.8 of the amplifier's swing past the clock bases
xc_clkn cb_n clkn cap_cmim w=11.5u l=11.5u $ about 200 fF, passes about 0.8 of the amplifier's swing past the clock bases
xr_biasp ib clkp vss rppd w=1u l=18u $ about 4.7 kohm, wide so the base current drops match
xr_biasn ib clkn vss rppd w=1u l=18u $ about 4.7 kohm, wide so the base current drops match

* load and level shift
* The shared resistor lowers the output levels by about 0.2 V, so the output buffer pairs and the clock
* pairs stay out of saturation.
xr_shift vdd25 top vss rppd w=8u l=0.6u $ about 25 ohm
xr_ip top ip vss rppd w=16u l=6.4u $ about 110 ohm, 0.4 to 0.8 V swing over the corners, a steep edge into the buffers
xr_in top in vss rppd w=16u l=6.4u $ about 110 ohm, 0.4 to 0.8 V swing over the corners, a steep edge into the buffers
xr_qp top qp vss rppd w=16u l=6.4u $ about 110 ohm, 0.4 to 0.8 V swing over the corners, a steep edge into the buffers
xr_qn top qn vss rppd w=16u l=6.4u $ about 110 ohm, 0.4 to 0.8 V swing over the corners, a steep edge into the buffers

* master latch, tracks while clkp is high
* Every pair is split into separate transistors, because the kit's area mismatch does not shrink with Nx.
xm_track_p1 in qn em_track vss npn13G2 Nx=1 $ one of three a side
xm_track_p2 in qn em_track vss npn13G2 Nx=1 $ one of three a side
xm_track_p3 in qn em_track vss npn13G2 Nx=1 $ one of three a side
xm_track_n1 ip qp em_track vss npn13G2 Nx=1 $ one of three a side
xm_track_n2 ip qp em_track vss npn13G2 Nx=1 $ one of three a side
xm_track_n3 ip qp em_track vss npn13G2 Nx=1 $ one of three a side
xm_hold_p1 in ip em_hold vss npn13G2 Nx=1 $ one of three a side
xm_hold_p2 in ip em_hold vss npn13G2 Nx=1 $ one of three a side
xm_hold_p3 in ip em_hold vss npn13G2 Nx=1 $ one of three a side
xm_hold_n1 ip in em_hold vss npn13G2 Nx=1 $ one of three a side
xm_hold_n2 ip in em_hold vss npn13G2 Nx=1 $ one of three a side
xm_hold_n3 ip in em_hold vss npn13G2 Nx=1 $ one of three a side
xm_clk_track1 em_track clkp em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_track2 em_track clkp em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_track3 em_track clkp em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_track4 em_track clkp em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_track5 em_track clkp em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_track6 em_track clkp em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_hold1 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_hold2 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_hold3 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_hold4 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_hold5 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of six a side
xm_clk_hold6 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of six a side
xr_m_tail em_tail vss vss rppd w=6u l=3.6u $ about 167 ohm, 3.9 mA mean at typical, large for matching

* slave latch, tracks while clkn is high
xs_track_p1 qn ip es_track vss npn13G2 Nx=1 $ one of three a side
xs_track_p2 qn ip es_track vss npn13G2 Nx=1 $ one of three a side
xs_track_p3 qn ip es_track vss npn13G2 Nx=1 $ one of three a side
xs_track_n1 qp in es_track vss npn13G2 Nx=1 $ one of three a side
xs_track_n2 qp in es_track vss npn13G2 Nx=1 $ one of three a side
xs_track_n3 qp in es_track vss npn13G2 Nx=1 $ one of three a side
xs_hold_p1 qn qp es_hold vss npn13G2 Nx=1 $ one of three a side
xs_hold_p2 qn qp es_hold vss npn13G2 Nx=1 $ one of three a side
xs_hold_p3 qn qp es_hold vss npn13G2 Nx=1 $ one of three a side
xs_hold_n1 qp qn es_hold vss npn13G2 Nx=1 $ one of three a side
xs_hold_n2 qp qn es_hold vss npn13G2 Nx=1 $ one of three a side
xs_hold_n3 qp qn es_hold vss npn13G2 Nx=1 $ one of three a side
xs_clk_track1 es_track clkn es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_track2 es_track clkn es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_track3 es_track clkn es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_track4 es_track clkn es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_track5 es_track clkn es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_track6 es_track clkn es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_hold1 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_hold2 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_hold3 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_hold4 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_hold5 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of six a side
xs_clk_hold6 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of six a side
xr_s_tail es_tail vss vss rppd w=6u l=3.6u $ about 167 ohm, 3.9 mA mean at typical, large for matching

* wire loads
cw_ip ip vss 8f
cw_in in vss 8f
cw_qp qp vss 8f
cw_qn qn vss 8f
.ends div2
