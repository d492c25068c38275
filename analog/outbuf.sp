.subckt outbuf inp inn outp outn ib vdd25 vss

* tail reference
xref ib ib eref vss npn13G2 Nx=1 $ 100 uA diode
xr_ref eref vss vss rppd w=1u l=10u $ about 2.7 kohm, sets 2.7 mA in the tail

* switching pair
* Each side is eight separate transistors, because the kit's area mismatch does not shrink with Nx, and the
* pair's offset moves the output's crossings against div2's edge, about 0.1 ps a mV.
xpair_p1 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_p2 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_p3 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_p4 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_p5 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_p6 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_p7 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_p8 outn inp tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n1 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n2 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n3 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n4 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n5 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n6 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n7 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xpair_n8 outp inn tail vss npn13G2 Nx=1 $ eighth of 2.7 mA
xtail tail ib etail vss npn13G2 Nx=4 $ 2.7 mA, 27 times the reference
xr_tail etail vss vss rppd w=4u l=0.9u $ about 76 ohm, 0.2 V degeneration

* load
xr_outp vdd25 outp vss rppd w=12u l=6.4u $ about 145 ohm for 0.4 V swing into 150 fF, large for matching
xr_outn vdd25 outn vss rppd w=12u l=6.4u $ about 145 ohm for 0.4 V swing into 150 fF, large for matching

* wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends outbuf
