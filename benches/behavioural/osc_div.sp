* behavioural oscillator, divide-by-2 and feedback divider for the settling run

.subckt osc_div vtune t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 out vdd vss
+ f0=1.6e9 kv=52.5e6 k2=0 v0=0.6 tdiv=0 cvar=1.3p

* the varactor's control capacitance on the tuning node, measured at the landing band and voltage
cvaractor vtune vss {cvar}

* phase of the divider input, in cycles; it integrates from zero at the first time step
bphase vss phase i='1p*(f0 + kv*(v(vtune, vss) - v0) + k2*(v(vtune, vss) - v0)^2)*(time > 0)'
cphase phase vss 1p
rleak phase vss 1e12

* threshold count, from the divider model that runs in the deck's co-simulated logic on the digital nodes t0 to t12
aweight [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12] [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12] weight
.model weight dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bthreshold threshold vss v='v(w0)+2*v(w1)+4*v(w2)+8*v(w3)+16*v(w4)+32*v(w5)+64*v(w6)+128*v(w7)
+ +256*v(w8)+512*v(w9)+1024*v(w10)+2048*v(w11)+4096*v(w12)'

* edge when the phase reaches the threshold, less the divider's own delay
bedge edge vss v='v(vdd, vss)*0.5*(1 + tanh(60*(v(phase, vss) - v(threshold, vss) + f0*tdiv)))'

* The 20 ps RC gives the step control a charge to follow through the edge. Without it, steps of up to 100 ps
* crossed the 10 ps edge and placed it up to 25 ps off the phase, a random error on every divider period.
redge edge out 1k
cedge out vss 20f
.ends
