.subckt vco vtune band0 band1 band2 band3 outp outn ib ib_var vdd25 vdd vss
* tank
xcoil outp outn vdd25 vss coil
xbank band0 band1 band2 band3 outp outn vdd25 vdd vss capbank
xvar vtune outp outn ib_var vdd25 vss varactor
xcfix outp outn cap_cmim w=25.25u l=25.25u $ centres the bands between 3.36 ghz at slow and 3.2 ghz at fast, with div2's clock amplifier on the tank

* cross-coupled pair
xq_p outp bp tail vss npn13G2 Nx=2 $ 4 ma peak within 3 ma a unit
xq_n outn bn tail vss npn13G2 Nx=2
xcc_p outn bp cap_cmim w=11.5u l=11.5u $ 200 ff, well above the base input
xcc_n outp bn cap_cmim w=11.5u l=11.5u

* base bias below the collectors to avoid saturation
xrbias_top vdd25 vbias vss rppd w=0.5u l=17.7u $ 1.95 v keeps vce under 1.6 v at full swing
xrbias_bot vbias vss vss rppd w=0.5u l=71u
xrb_p vbias bp vss rppd w=0.5u l=9.6u $ 5 kohm, above the coupling reactance
xrb_n vbias bn vss rppd w=0.5u l=9.6u

* tail mirror, 40 times the reference
xqref ib ib eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=1u l=11.5u $ 0.3 v degeneration at 100 ua
xtail tail ib etail vss npn13G2 Nx=10
xrtail etail vss vss rppd w=10u l=2.4u $ 66 ohm, 40 times below rref less the vbe offset

cw_vtune vtune vss 5f
cw_band0 band0 vss 2f
cw_band1 band1 vss 2f
cw_band2 band2 vss 2f
cw_band3 band3 vss 2f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_ib ib vss 5f
cw_ib_var ib_var vss 5f
.ends vco
