* synthesizer core: every analog block, joined as in the loop

.subckt synth_top ref_in p0 p1 p2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ band0 band1 band2 band3 cptrim0 cptrim1 cptrim2 cptrim3 cptrim4 pfdtrim0 pfdtrim1 pfdtrim2 pfdtrim3 pfdtrim4
+ pfdtrim5 pfdtrim6 pfd_en hold tap_lo tap_hi bias_en clk_fb sign win out_i_p out_i_n out_q_p out_q_n vtune
+ vdd25 vdd vss

* bias
xbias bias_en ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd vss bias

* phase detector, pump and filter
xpfd ref_in clk_fb pfd_en pfdtrim0 pfdtrim1 pfdtrim2 pfdtrim3 pfdtrim4 pfdtrim5 pfdtrim6 up upb dn dnb sign win
+ vdd vss pfd
xcp up upb dn dnb cptrim0 cptrim1 cptrim2 cptrim3 cptrim4 hold tap_lo tap_hi vtune ib_cp vdd vss cp
xlpf vtune vss lpf

* oscillator and quadrature outputs
xvco vtune band0 band1 band2 band3 tank_p tank_n ib_vco ib_var vdd25 vdd vss vco
xdiv2 tank_p tank_n i_p i_n q_p q_n ib_div2 vdd25 vss div2
xbuf_i i_p i_n out_i_p out_i_n ib_bufi vdd25 vss outbuf
xbuf_q q_p q_n out_q_p out_q_n ib_bufq vdd25 vss outbuf

* feedback path, with the dummy on q matching the divider's load on i
xbuf_div i_p i_n div_p div_n ib_bufd vdd25 vss outbuf
xbuf_dummy q_p q_n dummy_p dummy_n ib_bufx vdd25 vss outbuf
xdummy_p dummy_p vss cap_cmim w=2.6u l=2.6u $ 10 fF, the first divider cell's input on i
xdummy_n dummy_n vss cap_cmim w=2.6u l=2.6u
xmmd div_p div_n p0 p1 p2 mmd_out ib_mmd vdd25 vdd vss mmd
xdtc mmd_out code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 clk_fb vdd vss dtc
.ends
