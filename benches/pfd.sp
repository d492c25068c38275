pfd held sign and window flag, reset overlap at the pump switch gates

* comparisons at 2, 10, 18, 26 and 34 ns: feedback 150 ps late, 20 ps early, 20 ps late, 150 ps early, aligned
* Each of the first four flips the held sign, and the second and fourth flip the window flag.
vsrc_ref ref_src 0 pwl(0 0 1.985n 0 2.015n {vdd} 5.985n {vdd} 6.015n 0
+ 9.985n 0 10.015n {vdd} 13.985n {vdd} 14.015n 0
+ 17.985n 0 18.015n {vdd} 21.985n {vdd} 22.015n 0
+ 25.985n 0 26.015n {vdd} 29.985n {vdd} 30.015n 0
+ 33.985n 0 34.015n {vdd} 37.985n {vdd} 38.015n 0)
vsrc_fb fb_src 0 pwl(0 0 2.135n 0 2.165n {vdd} 6.135n {vdd} 6.165n 0
+ 9.965n 0 9.995n {vdd} 13.965n {vdd} 13.995n 0
+ 18.005n 0 18.035n {vdd} 22.005n {vdd} 22.035n 0
+ 25.835n 0 25.865n {vdd} 29.835n {vdd} 29.865n 0
+ 33.985n 0 34.015n {vdd} 37.985n {vdd} 38.015n 0)
vsrc_en en_src 0 pwl(0 0 0.985n 0 1.015n {vdd})
vsupply vdd 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}
vsupply25 vdd25 0 {vdd25}
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* drivers with real edges
xdrive_ref ref ref_src vdd 0 sg13g2_buf_2
xdrive_fb fb fb_src vdd 0 sg13g2_buf_2
xdrive_en en en_src vdd 0 sg13g2_buf_2

* trim code 64
xdut ref fb en code_lo code_lo code_lo code_lo code_lo code_lo code_hi up upb dn dnb sign win vdd_pfd 0 pfd

* the logic's first synchroniser stages: sign into the feedback domain, the window flag into both
xclock_ref clk_ref ref_src vdd 0 sg13g2_buf_2
xclock_fb clk_fb fb_src vdd 0 sg13g2_buf_2
xsync_sign sync_sign sync_sign_n clk_fb sign vdd vdd 0 sg13g2_dfrbp_1
xsync_win_fb sync_win_fb sync_win_fb_n clk_fb win vdd vdd 0 sg13g2_dfrbp_1
xsync_win_ref sync_win_ref sync_win_ref_n clk_ref win vdd vdd 0 sg13g2_dfrbp_1

* pump at trim 16, hold off, output held near 0.6 V
xbias vdd ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd 0 bias
xcp up upb dn dnb code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo out ib_cp vdd 0 cp
xlpf out 0 lpf
xr_held out held 0 rppd w=1u l=27u
vheld held 0 0.6

* bias outputs into diode loads
xload_vco ib_vco ib_vco load_vco 0 npn13G2 Nx=1
xload_div2 ib_div2 ib_div2 load_div2 0 npn13G2 Nx=1
xload_bufi ib_bufi ib_bufi load_bufi 0 npn13G2 Nx=1
xload_bufq ib_bufq ib_bufq load_bufq 0 npn13G2 Nx=1
xload_bufd ib_bufd ib_bufd load_bufd 0 npn13G2 Nx=1
xload_bufx ib_bufx ib_bufx load_bufx 0 npn13G2 Nx=1
xload_mmd ib_mmd ib_mmd load_mmd 0 npn13G2 Nx=1
xdegen_vco load_vco 0 0 rppd w=1u l=2u
xdegen_div2 load_div2 0 0 rppd w=1u l=2u
xdegen_bufi load_bufi 0 0 rppd w=1u l=2u
xdegen_bufq load_bufq 0 0 rppd w=1u l=2u
xdegen_bufd load_bufd 0 0 rppd w=1u l=2u
xdegen_bufx load_bufx 0 0 rppd w=1u l=2u
xdegen_mmd load_mmd 0 0 rppd w=1u l=2u

* The run ends 1 ns after the aligned comparison, which is read for the overlap alone. A 3 ps step limit
* holds the overlap and skews within 0.05 ps of a 2 ps limit, and the supply current within 1%.
.tran 3p 35n 0 3p
.control
set num_threads=1
save v(vdd) v(ref) v(fb) v(sign) v(win) v(upb) v(dn) i(vsupply_pfd)
run
wrdata pfd_waves.txt v(vdd) v(ref) v(fb) v(sign) v(win) v(upb) v(dn) i(vsupply_pfd)
.endc
.end
