.subckt lpf vtune vss

* zero resistor, two units of the bias resistor in series
xr1_a vtune r1_mid vss rppd w=1u l=27u $ 7 kohm unit, shared with bias
xr1_b r1_mid c1_top vss rppd w=1u l=27u $ 7 kohm unit, shared with bias

* integrating capacitor, four plates of 5.5 pF
xc1_a c1_top vss cap_cmim w=60.5u l=60.5u $ 22 pF in total
xc1_b c1_top vss cap_cmim w=60.5u l=60.5u
xc1_c c1_top vss cap_cmim w=60.5u l=60.5u
xc1_d c1_top vss cap_cmim w=60.5u l=60.5u

* ripple pole
xc2 vtune vss cap_cmim w=22.2u l=22.2u $ 0.75 pF, with the varactor and its well about 2.0 pF on vtune for 54 deg at fast

cw_vtune vtune vss 10f
.ends lpf
