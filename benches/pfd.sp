pfd held sign and window flag, reset pulse width

* comparisons at 2, 10, 18 and 26 ns: feedback 150 ps late, 20 ps early, 20 ps late, 150 ps early
* Each comparison flips the held sign, and the second and fourth flip the window flag.
vsrc_ref ref_src 0 pwl(0 0 1.985n 0 2.015n {vdd} 5.985n {vdd} 6.015n 0
+ 9.985n 0 10.015n {vdd} 13.985n {vdd} 14.015n 0
+ 17.985n 0 18.015n {vdd} 21.985n {vdd} 22.015n 0
+ 25.985n 0 26.015n {vdd} 29.985n {vdd} 30.015n 0)
vsrc_fb fb_src 0 pwl(0 0 2.135n 0 2.165n {vdd} 6.135n {vdd} 6.165n 0
+ 9.965n 0 9.995n {vdd} 13.965n {vdd} 13.995n 0
+ 18.005n 0 18.035n {vdd} 22.005n {vdd} 22.035n 0
+ 25.835n 0 25.865n {vdd} 29.835n {vdd} 29.865n 0)
vsrc_en en_src 0 pwl(0 0 0.985n 0 1.015n {vdd})
vsupply vdd 0 {vdd}
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* drivers with real edges
xdrive_ref ref ref_src vdd 0 sg13g2_buf_2
xdrive_fb fb fb_src vdd 0 sg13g2_buf_2
xdrive_en en en_src vdd 0 sg13g2_buf_2

* trim code 64
xdut ref fb en code_lo code_lo code_lo code_lo code_lo code_lo code_hi up upb dn dnb sign win vdd 0 pfd

* pump switch gates
cload_up up 0 65f
cload_upb upb 0 130f
cload_dn dn 0 25f
cload_dnb dnb 0 13f
cload_sign sign 0 5f
cload_win win 0 5f

.tran 2p 34n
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
meas tran up_rise when v(up)=$&half rise=1
meas tran dn_rise when v(dn)=$&half rise=1
meas tran up_fall when v(up)=$&half fall=1
meas tran dn_fall when v(dn)=$&half fall=1
let sign_errors = (sign0 lt half) + (sign1 gt half) + (sign2 lt half) + (sign3 gt half)
let win_errors = (win0 lt half) + (win1 gt half) + (win2 gt half) + (win3 lt half)
let both_on = (up_rise gt dn_rise)*up_rise + (up_rise le dn_rise)*dn_rise
let first_off = (up_fall lt dn_fall)*up_fall + (up_fall ge dn_fall)*dn_fall
let reset_ps = (first_off - both_on)*1e12
print sign_errors win_errors reset_ps
.endc
.end
