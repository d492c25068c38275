div2 quadrature spacing into 150 fF a phase

* supplies, one source a group for the currents
vdiv2 vdd25_div2 0 {vdd25}
vbuf_out vdd25_out 0 {vdd25}
vbuf_aux vdd25_aux 0 {vdd25}

* bias block stand-ins, 100 uA into each ib
iref_div2 vdd25_div2 ib_div2 dc 100u
iref_bufi vdd25_out ib_bufi dc 100u
iref_bufq vdd25_out ib_bufq dc 100u
iref_bufd vdd25_aux ib_bufd dc 100u
iref_bufx vdd25_aux ib_bufx dc 100u

* tank drive at 3.2 GHz, 0.7 V peak a side about vdd25, through 50 ohm
vtank_p src_p 0 sin({vdd25} 0.7 3.2g 0 0 0)
vtank_n src_n 0 sin({vdd25} 0.7 3.2g 0 0 180)
xr_src_p src_p tank_p 0 rppd w=4u l=0.5u $ about 50 ohm
xr_src_n src_n tank_n 0 rppd w=4u l=0.5u $ about 50 ohm

* device under test
xdiv2 tank_p tank_n i_p i_n q_p q_n ib_div2 vdd25_div2 0 div2

* output buffers into 150 fF
xbuf_i i_p i_n out_i_p out_i_n ib_bufi vdd25_out 0 outbuf
xbuf_q q_p q_n out_q_p out_q_n ib_bufq vdd25_out 0 outbuf
cl_i_p out_i_p 0 150f
cl_i_n out_i_n 0 150f
cl_q_p out_q_p 0 150f
cl_q_n out_q_n 0 150f

* divider buffer and dummy, each into an estimated cml clock input
xbuf_d i_p i_n mmd_p mmd_n ib_bufd vdd25_aux 0 outbuf
xbuf_x q_p q_n dummy_p dummy_n ib_bufx vdd25_aux 0 outbuf
cl_mmd_p mmd_p 0 40f
cl_mmd_n mmd_n 0 40f
cl_dummy_p dummy_p 0 40f
cl_dummy_n dummy_n 0 40f

* Kick the divider by 2 mV only. A larger offset heats one side in the operating point, and the 5 ns thermal
* time constant of the transistors then skews the phases for several cycles.
.ic v(i_p)=2.257 v(i_n)=2.255

.control
set num_threads=1
tran 1.5625p 14n 0 1.5625p

let v_tank = v(tank_p) - v(tank_n)
let v_i = v(i_p) - v(i_n)
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)

* spacing over four output cycles after 8 ns
let worst = 0
let t_start = 8n
meas tran t_first when out_i=0 rise=1 td=$&t_start
let t_last = t_first
repeat 4
  meas tran t_q when out_q=0 rise=1 td=$&t_last
  meas tran t_ibar when out_i=0 fall=1 td=$&t_q
  meas tran t_qbar when out_q=0 fall=1 td=$&t_ibar
  meas tran t_next when out_i=0 rise=1 td=$&t_qbar
  let worst = max(worst, abs(t_q - t_last - 156.25p))
  let worst = max(worst, abs(t_ibar - t_q - 156.25p))
  let worst = max(worst, abs(t_qbar - t_ibar - 156.25p))
  let worst = max(worst, abs(t_next - t_qbar - 156.25p))
  let t_last = t_next
end
let spacing_error_ps = worst * 1e12
let period_ps = (t_last - t_first) * 1e12 / 4

* rising tank edge to I edge
meas tran t_div2_i when v_i=0 rise=1 td=$&t_first
let t_search = t_div2_i - 312.5p
meas tran t_tank when v_tank=0 rise=1 td=$&t_search
let delay_ps = (t_div2_i - t_tank) * 1e12

* currents and power over the same cycles
meas tran i_div2 avg i(vdiv2) from=$&t_first to=$&t_last
meas tran i_out avg i(vbuf_out) from=$&t_first to=$&t_last
meas tran i_aux avg i(vbuf_aux) from=$&t_first to=$&t_last
meas tran v_supply avg v(vdd25_div2) from=$&t_first to=$&t_last
let div2_ma = -i_div2 * 1e3
let outbuf_ma = -(i_out + i_aux) * 1e3 / 4
let power_mw = -(i_div2 + i_out + i_aux) * v_supply * 1e3

* swings and common modes
meas tran div2_max max v(i_p) from=$&t_first to=$&t_last
meas tran div2_min min v(i_p) from=$&t_first to=$&t_last
meas tran out_max max v(out_i_p) from=$&t_first to=$&t_last
meas tran out_min min v(out_i_p) from=$&t_first to=$&t_last
meas tran mmd_max max v(mmd_p) from=$&t_first to=$&t_last
meas tran mmd_min min v(mmd_p) from=$&t_first to=$&t_last

print spacing_error_ps period_ps delay_ps power_mw div2_ma outbuf_ma
print div2_max div2_min out_max out_min mmd_max mmd_min
.endc

.end
