.subckt div23_cml inp inn mi p0 fo ib vdd25 vdd vss

* bias mirror
xbias ib ib ebias vss npn13G2 Nx=1                 $ 100 uA reference
xrebias ebias vss vss rppd w=1u l=3.7u              $ 0.1 V degeneration

* clock level shift
xef_clkp vdd25 inp clkp vss npn13G2 Nx=1             $ one vbe down keeps the clock pairs out of saturation
xef_clkn vdd25 inn clkn vss npn13G2 Nx=1
xsink_clkp clkp ib esink_clkp vss npn13G2 Nx=2     $ 200 uA for a fast falling clock
xsink_clkn clkn ib esink_clkn vss npn13G2 Nx=2
xresink_clkp esink_clkp vss vss rppd w=2u l=3.7u
xresink_clkn esink_clkn vss vss rppd w=2u l=3.7u

* single-ended threshold, half a swing below vdd25
xtail_ref ref ib etail_ref vss npn13G2 Nx=1        $ half the latch current
xretail_ref etail_ref vss vss rppd w=1u l=3.7u
xrl_ref vdd25 ref vss rppd w=1u l=5.6u               $ same load as a latch

* cmos to cml shifters
* The shifter outputs are inverted (low when the CMOS input is high), which is
* the polarity the swallow gate needs.
xsh_mi mib_cml mi esh_mi vss npn13G2 Nx=1
xresh_mi esh_mi vss vss rppd w=0.5u l=5u            $ about 150 uA from a 1.2 V input
xrlsh_mi vdd25 mib_cml vss rppd w=0.5u l=5.6u       $ 0.45 V swing, above the 0.3 V of the latches
xsh_p0 p0b_cml p0 esh_p0 vss npn13G2 Nx=1
xresh_p0 esh_p0 vss vss rppd w=0.5u l=5u
xrlsh_p0 vdd25 p0b_cml vss rppd w=0.5u l=5.6u

* master of F, next F = nor(F, S)
xtail_mf tmf ib etail_mf vss npn13G2 Nx=2           $ 200 uA
xretail_mf etail_mf vss vss rppd w=2u l=3.7u
xclk_mf_d dmf clkn tmf vss npn13G2 Nx=1
xclk_mf_h hmf clkp tmf vss npn13G2 Nx=1
xd_mf_f a_p f_p dmf vss npn13G2 Nx=1
xd_mf_s a_p s_p dmf vss npn13G2 Nx=1
xd_mf_ref a_n ref dmf vss npn13G2 Nx=1               $ threshold side of a two-input nor
xh_mf_p a_n a_p hmf vss npn13G2 Nx=1
xh_mf_n a_p a_n hmf vss npn13G2 Nx=1
xrl_mf_p vdd25 a_p vss rppd w=1u l=5.6u             $ 1.5 kohm, 0.3 V swing
xrl_mf_n vdd25 a_n vss rppd w=1u l=5.6u

* slave of F
xtail_sf tsf ib etail_sf vss npn13G2 Nx=2
xretail_sf etail_sf vss vss rppd w=2u l=3.7u
xclk_sf_d dsf clkp tsf vss npn13G2 Nx=1
xclk_sf_h hsf clkn tsf vss npn13G2 Nx=1
xd_sf_p f_n a_p dsf vss npn13G2 Nx=1
xd_sf_n f_p a_n dsf vss npn13G2 Nx=1
xh_sf_p f_n f_p hsf vss npn13G2 Nx=1
xh_sf_n f_p f_n hsf vss npn13G2 Nx=1
xrl_sf_p vdd25 f_p vss rppd w=1u l=5.6u
xrl_sf_n vdd25 f_n vss rppd w=1u l=5.6u

* master of S, next S = mi and p0 and F
xtail_ms tms ib etail_ms vss npn13G2 Nx=2
xretail_ms etail_ms vss vss rppd w=2u l=3.7u
xclk_ms_d dms clkn tms vss npn13G2 Nx=1
xclk_ms_h hms clkp tms vss npn13G2 Nx=1
xd_ms_mi b_p mib_cml dms vss npn13G2 Nx=1
xd_ms_p0 b_p p0b_cml dms vss npn13G2 Nx=1
xd_ms_f b_p f_n dms vss npn13G2 Nx=1
xd_ms_ref b_n ref dms vss npn13G2 Nx=1               $ threshold side of a three-input nor
xh_ms_p b_n b_p hms vss npn13G2 Nx=1
xh_ms_n b_p b_n hms vss npn13G2 Nx=1
xrl_ms_p vdd25 b_p vss rppd w=1u l=5.6u
xrl_ms_n vdd25 b_n vss rppd w=1u l=5.6u

* slave of S
xtail_ss tss ib etail_ss vss npn13G2 Nx=2
xretail_ss etail_ss vss vss rppd w=2u l=3.7u
xclk_ss_d dss clkp tss vss npn13G2 Nx=1
xclk_ss_h hss clkn tss vss npn13G2 Nx=1
xd_ss_p s_n b_p dss vss npn13G2 Nx=1
xd_ss_n s_p b_n dss vss npn13G2 Nx=1
xh_ss_p s_n s_p hss vss npn13G2 Nx=1
xh_ss_n s_p s_n hss vss npn13G2 Nx=1
xrl_ss_p vdd25 s_p vss rppd w=1u l=5.6u
xrl_ss_n vdd25 s_n vss rppd w=1u l=5.6u

* cml to cmos converter
xef_cvp vdd25 f_p cvp vss npn13G2 Nx=1               $ lowers the switch bases below the wide swing
xef_cvn vdd25 f_n cvn vss npn13G2 Nx=1
xsink_cvp cvp ib esink_cvp vss npn13G2 Nx=1          $ 100 uA
xsink_cvn cvn ib esink_cvn vss npn13G2 Nx=1
xresink_cvp esink_cvp vss vss rppd w=1u l=3.7u
xresink_cvn esink_cvn vss vss rppd w=1u l=3.7u
xtail_cv tcv ib etail_cv vss npn13G2 Nx=4           $ 400 uA
xretail_cv etail_cv vss vss rppd w=4u l=3.7u
xsw_cvp fb_wide cvp tcv vss npn13G2 Nx=1             $ low fb_wide when F is high
xsw_cvn vdd25 cvn tcv vss npn13G2 Nx=1
xrl_cv vdd25 fb_wide vss rppd w=1u l=9.5u           $ 1 V swing, keeps the switch out of saturation
xef_out vdd25 fb_wide fb_emit vss npn13G2 Nx=1
xrs_out fb_emit fb_low vss rppd w=0.5u l=8.5u       $ halves the swing to 0.35 to 0.85 V
xrd_out fb_low vss vss rppd w=0.5u l=8.5u
xp_fo fo fb_low vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ drives the tspc clock
xn_fo fo fb_low vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
cw_fo fo vss 5f
.ends div23_cml
