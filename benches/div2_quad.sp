div2 quadrature spacing into 150 fF a phase

* supplies, one source a group for the currents
vdiv2 vdd25_div2 0 {vdd25}
vbuf_out vdd25_out 0 {vdd25}
vbuf_aux vdd25_aux 0 {vdd25}
vbias25 vdd25_bias 0 {vdd25}
vmmd25 vdd25_mmd 0 {vdd25}
vsupply vdd 0 {vdd}

* bias, every output loaded as in the core
xbias vdd ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25_bias vdd 0 bias
xload_cp ib_cp ib_cp load_cp 0 npn13G2 Nx=1
xload_vco ib_vco ib_vco load_vco 0 npn13G2 Nx=1
xdegen_cp load_cp 0 0 rppd w=1u l=2u
xdegen_vco load_vco 0 0 rppd w=1u l=2u

* tank drive at 3.2 GHz, 0.7 V peak a side about vdd25, through 50 ohm
vtank_p src_p 0 sin({vdd25} 0.7 3.2g 0 0 0)
vtank_n src_n 0 sin({vdd25} 0.7 3.2g 0 0 180)
xr_src_p src_p tank_p 0 rppd w=4u l=0.5u $ about 50 ohm
xr_src_n src_n tank_n 0 rppd w=4u l=0.5u $ about 50 ohm

* device under test
xdiv2 tank_p tank_n i_p i_n q_p q_n ib_div2 vdd25_div2 0 div2

* output buffers into the 150 fF a phase of the specification
xbuf_i i_p i_n out_i_p out_i_n ib_bufi vdd25_out 0 outbuf
xbuf_q q_p q_n out_q_p out_q_n ib_bufq vdd25_out 0 outbuf
cl_i_p out_i_p 0 150f
cl_i_n out_i_n 0 150f
cl_q_p out_q_p 0 150f
cl_q_n out_q_n 0 150f

* divider buffer into the divider's first cell, dummy buffer into its 10 fF
xbuf_div i_p i_n div_p div_n ib_bufd vdd25_aux 0 outbuf
xbuf_dummy q_p q_n dummy_p dummy_n ib_bufx vdd25_aux 0 outbuf
xdummy_p dummy_p 0 cap_cmim w=2.6u l=2.6u
xdummy_n dummy_n 0 cap_cmim w=2.6u l=2.6u

* first divider cell at a fixed divide by 2
* p0 is held low, so the modulus input from the second cell has no effect and is held high.
xr_mi vdd mi 0 rppd w=0.5u l=10u
xr_p0 p0 0 0 rppd w=0.5u l=10u
xcell1 div_p div_n mi p0 fo1 ib_mmd vdd25_mmd vdd 0 div23_cml
xclk_cell2 fo1 0 cap_cmim w=1.8u l=1.8u $ about 5 fF, the second cell's clock input

* start kick
* The divider starts from its balanced operating point and is kicked by a few mV through a small capacitor.
* The other three outputs get the same capacitor to ground, so the phases stay equally loaded. An .ic on the
* outputs would hold them away from their own level in the operating point, which heats one side and can
* stop the operating point from converging.
vkick kick 0 pwl(0 0 100p 0 130p 0.1)
xc_kick_ip kick i_p cap_cmim w=1.5u l=1.5u $ about 3.6 fF, 0.1 V step gives about 3 mV
xc_kick_in i_n 0 cap_cmim w=1.5u l=1.5u
xc_kick_qp q_p 0 cap_cmim w=1.5u l=1.5u
xc_kick_qn q_n 0 cap_cmim w=1.5u l=1.5u

* The phases are read over four output cycles from 6 ns, where the spacing is within 0.005 ps of its value
* two nanoseconds later.
.control
set num_threads=1
save out_i_p out_i_n out_q_p out_q_n tank_p tank_n i_p i_n vdiv2#branch vbuf_out#branch vbuf_aux#branch
tran 1.5625p 9.25n 0 1.5625p
wrdata quad_waves.txt v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(tank_p) v(tank_n) v(i_p) v(i_n) i(vdiv2) i(vbuf_out) i(vbuf_aux)
.endc

.end
