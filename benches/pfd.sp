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
cload_sign sign 0 5f
cload_win win 0 5f

* pump at trim 16, hold off, output held near 0.6 V
xbias vdd ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd vdd25 vdd 0 bias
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

.tran 2p 42n
.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran sign0 find v(sign) at=9.5n
meas tran sign1 find v(sign) at=17.5n
meas tran sign2 find v(sign) at=25.5n
meas tran sign3 find v(sign) at=33.5n
meas tran win0 find v(win) at=9.5n
meas tran win1 find v(win) at=17.5n
meas tran win2 find v(win) at=25.5n
meas tran win3 find v(win) at=33.5n
meas tran up_on when v(upb)=$&half fall=1 from=33.9n
meas tran dn_on when v(dn)=$&half rise=1 from=33.9n
meas tran up_off when v(upb)=$&half rise=1 from=33.9n
meas tran dn_off when v(dn)=$&half fall=1 from=33.9n
meas tran ipfd avg i(vsupply_pfd) from=2n to=34n
let sign_errors = (sign0 lt half) + (sign1 gt half) + (sign2 lt half) + (sign3 gt half)
let win_errors = (win0 lt half) + (win1 gt half) + (win2 gt half) + (win3 lt half)
let both_on = (up_on gt dn_on)*up_on + (up_on le dn_on)*dn_on
let first_off = (up_off lt dn_off)*up_off + (up_off ge dn_off)*dn_off
let reset_ps = (first_off - both_on)*1e12
let on_skew_ps = (up_on - dn_on)*1e12
let off_skew_ps = (up_off - dn_off)*1e12
let pfd_supply_ua = -ipfd*1e6
print sign_errors win_errors reset_ps on_skew_ps off_skew_ps pfd_supply_ua
.endc
.end
