.subckt div2 inp inn ip in qp qn ib vdd25 vss

* tail reference
xref ib ib eref vss npn13G2 Nx=1 $ 100 uA diode
xr_ref eref vss vss rppd w=1u l=12.3u $ about 3.3 kohm, 0.33 V at 100 uA

* clock coupling
* The tank sits at vdd25, so it is coupled through cap_cmim onto the clock pair bases, which are biased from
* the reference diode. The clock pairs have resistor tails because a third stacked junction does not fit
* under 2.375 V. Their mean current rises by about two thirds with the clock swing.
xc_clkp inp clkp cap_cmim w=4.9u l=4.9u $ about 36 fF, passes about 0.4 of the tank swing
xc_clkn inn clkn cap_cmim w=4.9u l=4.9u $ about 36 fF, passes about 0.4 of the tank swing
xc_shunt_p clkp vss cap_cmim w=4.5u l=4.5u $ about 30 fF, steadies the divider against the base load
xc_shunt_n clkn vss cap_cmim w=4.5u l=4.5u $ about 30 fF, steadies the divider against the base load
xr_biasp ib clkp vss rppd w=0.5u l=9u $ about 4.8 kohm, well above the 3.2 GHz reactance
xr_biasn ib clkn vss rppd w=0.5u l=9u $ about 4.8 kohm, well above the 3.2 GHz reactance

* load and level shift
* The shared resistor lowers the output levels by about 0.17 V, so the output buffer pairs and the clock
* pairs stay out of saturation.
xr_shift vdd25 top vss rppd w=6u l=0.9u $ about 50 ohm, 0.17 V at 2.7 mA
xr_ip top ip vss rppd w=6u l=3.7u $ about 180 ohm for 0.3 V swing, wide for matching
xr_in top in vss rppd w=6u l=3.7u $ about 180 ohm for 0.3 V swing, wide for matching
xr_qp top qp vss rppd w=6u l=3.7u $ about 180 ohm for 0.3 V swing, wide for matching
xr_qn top qn vss rppd w=6u l=3.7u $ about 180 ohm for 0.3 V swing, wide for matching

* master latch, tracks while clkp is high
* Every switching device is two separate transistors, because the kit's area mismatch does not shrink with Nx.
xm_track_p1 in qn em_track vss npn13G2 Nx=1 $ half of the track pair
xm_track_p2 in qn em_track vss npn13G2 Nx=1 $ half of the track pair
xm_track_n1 ip qp em_track vss npn13G2 Nx=1 $ half of the track pair
xm_track_n2 ip qp em_track vss npn13G2 Nx=1 $ half of the track pair
xm_hold_p1 in ip em_hold vss npn13G2 Nx=1 $ half of the hold pair
xm_hold_p2 in ip em_hold vss npn13G2 Nx=1 $ half of the hold pair
xm_hold_n1 ip in em_hold vss npn13G2 Nx=1 $ half of the hold pair
xm_hold_n2 ip in em_hold vss npn13G2 Nx=1 $ half of the hold pair
xm_clk_track1 em_track clkp em_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xm_clk_track2 em_track clkp em_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xm_clk_hold1 em_hold clkn em_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xm_clk_hold2 em_hold clkn em_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xr_m_tail em_tail vss vss rppd w=2u l=2.2u $ about 320 ohm, 0.3 V without clock, 1.3 mA mean with it

* slave latch, tracks while clkn is high
xs_track_p1 qn ip es_track vss npn13G2 Nx=1 $ half of the track pair
xs_track_p2 qn ip es_track vss npn13G2 Nx=1 $ half of the track pair
xs_track_n1 qp in es_track vss npn13G2 Nx=1 $ half of the track pair
xs_track_n2 qp in es_track vss npn13G2 Nx=1 $ half of the track pair
xs_hold_p1 qn qp es_hold vss npn13G2 Nx=1 $ half of the hold pair
xs_hold_p2 qn qp es_hold vss npn13G2 Nx=1 $ half of the hold pair
xs_hold_n1 qp qn es_hold vss npn13G2 Nx=1 $ half of the hold pair
xs_hold_n2 qp qn es_hold vss npn13G2 Nx=1 $ half of the hold pair
xs_clk_track1 es_track clkn es_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xs_clk_track2 es_track clkn es_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xs_clk_hold1 es_hold clkp es_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xs_clk_hold2 es_hold clkp es_tail vss npn13G2 Nx=1 $ quarter of the clock pair
xr_s_tail es_tail vss vss rppd w=2u l=2.2u $ about 320 ohm, 0.3 V without clock, 1.3 mA mean with it

* wire loads
cw_ip ip vss 8f
cw_in in vss 8f
cw_qp qp vss 8f
cw_qn qn vss 8f
.ends div2
