.subckt coil p n ct vss
* ideal inductors are allowed here only, because the kit has no inductor model and the coil stays a pi model outside the drawn area
lhalf_p p sp 0.75n $ half of 1.5 nh differential
rloss_p sp ct 1.55 $ q of 10 at 3.3 ghz
lhalf_n n sn 0.75n
rloss_n sn ct 1.55

* winding capacitance
cshunt_p p vss 40f $ self resonance near 20 ghz
cshunt_n n vss 40f
cshunt_ct ct vss 20f

cw_p p vss 5f
cw_n n vss 5f
.ends coil
