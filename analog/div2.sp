.subckt div2 inp inn ip in qp qn ib vdd25 vss

* tail reference
xref ib ib eref vss npn13G2 Nx=1 $ 100 uA diode
xr_ref eref vss vss rppd w=1u l=26u $ about 6.8 kohm, lifts the clock bias so the tails conduct at the crossing

* clock coupling
* The tank sits at vdd25, so it is coupled through cap_cmim onto the clock pair bases, which are biased from
* the reference diode. The clock pairs have resistor tails because a third stacked junction does not fit
* under 2.375 V. Their current is least where the clock crosses, which is where the output edge is made, so
* the clock bias is raised to keep that current up. A steep edge is what keeps the pair offsets here and in
* the output buffers within the quadrature budget.
xc_clkp inp clkp cap_cmim w=5.8u l=5.8u $ about 50 fF, passes about half of the tank swing
xc_clkn inn clkn cap_cmim w=5.8u l=5.8u $ about 50 fF, passes about half of the tank swing
xc_shunt_p clkp vss cap_cmim w=3.6u l=3.6u $ about 20 fF, steadies the divider against the base load
xc_shunt_n clkn vss cap_cmim w=3.6u l=3.6u $ about 20 fF, steadies the divider against the base load
xr_biasp ib clkp vss rppd w=1u l=18u $ about 4.7 kohm, wide so the base current drops match
xr_biasn ib clkn vss rppd w=1u l=18u $ about 4.7 kohm, wide so the base current drops match

* load and level shift
* The shared resistor lowers the output levels by 0.2 to 0.3 V, so the output buffer pairs and the clock
* pairs stay out of saturation.
xr_shift vdd25 top vss rppd w=8u l=0.9u $ about 38 ohm
xr_ip top ip vss rppd w=16u l=4.8u $ about 82 ohm, 0.3 to 0.45 V swing over the corners, large for matching
xr_in top in vss rppd w=16u l=4.8u $ about 82 ohm, 0.3 to 0.45 V swing over the corners, large for matching
xr_qp top qp vss rppd w=16u l=4.8u $ about 82 ohm, 0.3 to 0.45 V swing over the corners, large for matching
xr_qn top qn vss rppd w=16u l=4.8u $ about 82 ohm, 0.3 to 0.45 V swing over the corners, large for matching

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
xm_clk_track1 em_track clkp em_tail vss npn13G2 Nx=1 $ one of three a side
xm_clk_track2 em_track clkp em_tail vss npn13G2 Nx=1 $ one of three a side
xm_clk_track3 em_track clkp em_tail vss npn13G2 Nx=1 $ one of three a side
xm_clk_hold1 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of three a side
xm_clk_hold2 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of three a side
xm_clk_hold3 em_hold clkn em_tail vss npn13G2 Nx=1 $ one of three a side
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
xs_clk_track1 es_track clkn es_tail vss npn13G2 Nx=1 $ one of three a side
xs_clk_track2 es_track clkn es_tail vss npn13G2 Nx=1 $ one of three a side
xs_clk_track3 es_track clkn es_tail vss npn13G2 Nx=1 $ one of three a side
xs_clk_hold1 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of three a side
xs_clk_hold2 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of three a side
xs_clk_hold3 es_hold clkp es_tail vss npn13G2 Nx=1 $ one of three a side
xr_s_tail es_tail vss vss rppd w=6u l=3.6u $ about 167 ohm, 3.9 mA mean at typical, large for matching

* wire loads
cw_ip ip vss 8f
cw_in in vss 8f
cw_qp qp vss 8f
cw_qn qn vss 8f
.ends div2
