.subckt mmd inp inn p0 p1 p2 out ib vdd25 vdd vss

* 2/3 chain
xcell1 inp inn mo2 p0 fo1 ib vdd25 vdd vss div23_cml
xcell2 fo1 mo3 p1 fo2 mo2 vdd vss div23_tspc
xcell3 fo2 vdd p2 fo3 mo3 vdd vss div23_tspc

* output buffer
* The feedback edge is the rising edge of the last cell's fo, not a modulus
* output, so that p0 and p1 are sampled about 4 ns after it.
xp_outb outb fo3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ light load on a dynamic node
xn_outb outb fo3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xp_out out outb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u      $ drives the dtc input and wire
xn_out out outb vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u
cw_out out vss 10f
.ends mmd
