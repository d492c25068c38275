Design failures
===============

Each failure met while the first cut was designed, with its cause and its fix. Figures are from the schematic
unless a note says otherwise.

Oscillator and bank
-------------------

Varactor device
   The kit's thick-oxide varactor (sg13_hv_svaricap) stops a transient above 50 C, so it can't serve the
   125 C corner. The varactor pairs are sg13_hv_nmos with rfmode=1 used in inversion, with source and drain
   tied to vtune and the bulk on vss. The device ran every transient at the three corners, so the thin-oxide
   fallback (sg13_lv_nmos with rfmode=1) was not needed. Its fingers are given as m= on the kit device, because
   ng= on this model lowers the varactor's Q at 3.2 GHz from about 35 to about 8.

First C-V run wrong
   The gate was wired to the drain pin. The kit's port order is d g s b.

Start-up kick too large
   The operating point holds an initial condition across the 1.55 Ohm coil halves, so a 0.1 V kick put 64 mA
   in the coil, and 0.25 V ended in a time step too small. A 20 mV kick starts the tank near its final swing.

Bank Q of 8
   The 20 kOhm pull-ups shunted the off-state junctions, and the switches were narrow. With 100 kOhm pull-ups and
   switches three times wider the bank's Q is 99 off and 24 on (13.5 at the slow corner).

Collector-emitter voltage over 1.6 V
   The base bias of 1.8 V was too low. At 1.95 V the peak collector-emitter voltage is 1.55 V or less at every
   corner.

Gain ratio up to 1.58 at the fast corner
   The outer varactor pairs lacked gain at the ends of the range. Larger outer pairs, taps 0.33 V apart and the
   ladder 20 mV lower bring the worst case to 1.40.

Bank drive
   The bank's switch gates sit on vdd25 and a one-transistor level shifter switches the drains (0 V on, vdd25
   off), which keeps 2.5 V of gate drive and the rppd pull-up on the off-state drains with four fewer MOS
   devices than a gate shifter.

Bank drains pulled down through resistors alone
   With the gate shifted and the drains pulled to the opposite phase through rppd, a bit turns on only once its
   drains have fallen a threshold below the gate, so its turn-on time is the drains' RC. Pulls of 6 kOhm on bit
   3 (scaled up for the smaller bits) turned every bit on within 8.5 ns at the slow corner, but they shunt the
   drains' junction capacitance and the bank's off-state Q at full swing fell to 11 to 14, against 117 with the
   first cut's pull-ups (Q is about the drains' time constant times omega times their junction capacitance
   over the cmim's). A small thick-oxide nmos on each drain, gated with the switch, now clears the drains in ns
   as the bit turns on, so the pull-ups only hold the off state and stay at 50 to 100 kOhm. Every bit reaches
   90% of its step within 4.1 ns either way at every corner, and the off-state Q is 70 to 86.

Oscillator bench loaded by a stand-in
   The vco bench loaded the tank with two HBT pairs whose bases sat on the tank, in place of div2's capacitive
   clock coupling, and fed the core from a resistor in place of the bias block. Against the tank loaded by
   div2 and its four buffers and fed by the bias block it read 0.13 and 0.16% low (band 8 at 0.6 and 0.9 V,
   typical, by hand), near the 0.15% by which the transistor run's oscillator ran above the bench's curve.
   The bench now loads the tank and takes its bias as the loop does, for about 2.6 times the simulation time,
   and the loop bench runs its landing's sixteen bands two at a time. In the fast loop bench on commit 239b26e
   (signoff sim) the phase error after the close turns back within four cycles (-209 ps to -171 ps over ten
   cycles) where it grew before, but the first error at the PFD is still about -210 ps, so the stand-in was
   not the whole cause of that error.

Landing gain of 130 MHz/V
   The lowest band must still tune 2.0%, which forces about 121 MHz/V or more at 3.2 GHz. The pump trim absorbs
   the higher gain, so the loop bench sets the trim from the corner's measured gain.

Supply pushing through the varactor ladder
   With the first cut's ladder on vdd25 the oscillator moved by -61.5 MHz/V with vdd25 (band 7 at 0.6 V,
   typical, vdd25 at 2.375 and 2.625 V), because every tap, and with it every pair's gate bias, followed the
   supply. The ladder now takes 40 uA from the bias block through filter units, so each tap is a multiple of
   the filter unit's I x R, and the vco bench reads -4.1 MHz/V at typical.

Band overlap of 31% with the first cut's bank
   The accumulation-mode varactor, sized for about 105 MHz/V, leaves a band 1.6 to 2.2% of tuning at typical,
   against about 2.7% with the first cut. The first cut's bank stepped 0.9 to 1.4%, with the bits weighted
   1 : 2.1 : 4.3 : 8.8 because the switches' off-state capacitance is a larger share of the small bits, so
   bands 7 and 8 overlapped by 31% of a step at typical in a short run of the vco deck, and less at slow.
   The bank's capacitors were re-sized to binary weights and steps of 0.8 to 1.0%, and xcfix re-centres the
   range between the slow and fast corners.

Trims at the top of their middle half at slow
   With pairs of 22, 19 and 22 fingers the oscillator gain at the landing points was 93 to 108 MHz/V at slow
   (the model bench, commit 9812227), and the controller's trims landed at 20 to 24 there, one past the middle
   half of the range, while typical took 17 to 20 and fast 15 to 19. The pairs are now 24, 21 and 24 fingers,
   about 9% more gain, which moves every trim down by about two codes: 15 to 18, 18 to 21 and 13 to 17 at
   typical, slow and fast. xcfix shrank from 25.8 to 25.5 um to keep the range centred between 3.36 GHz at
   slow and 3.2 GHz at fast, and C2 fell from 1.1 to 0.75 pF, since the larger varactor and its well added
   about 0.1 pF on vtune and the phase margin at fast was 53.2 degrees.

Divide-by-2 and buffers
-----------------------

Three-level latch does not fit
   A tail source, clock pair and data pair need about 2.75 V, more than 2.375 V. Each latch's clock pair is
   now the mirror output, biased from the reference diode, with a 320 Ohm rppd tail, and the tank drives it
   through a 36 fF and 30 fF capacitive divider.

Saturated hold pairs
   With a 40 fF coupling capacitor and no shunt the clock reached 0.5 V at the base and the hold pairs were
   forward-biased by 0.46 V. The capacitive divider and a lower load resistor fixed it.

Slow settling from self-heating
   A 300 mV start kick heats one side in the operating point, and the transistors' thermal time constant is
   about 5 ns, so the spacing error read 0.2 to 0.54 ps at 8 ns. A 2 mV kick gives 0.06 ps.

Quadrature with mismatch
   The kit gives every npn13G2 instance a 10% area mismatch whatever its Nx. Splitting the switching devices
   into parallel instances and replacing split tails with the clock pair took div2's own share from 1.13 ps to
   0.49 ps mean, but the output buffer pair's offset then dominated: in the whole CI run of commit 9e7fddf the
   worst of ten samples was 1.64 ps at typical, 2.80 ps at slow and 1.30 ps at fast. That offset is read against
   div2's edge, 6.9 mV/ps at typical and 4.95 mV/ps at slow, and ten slow samples with mismatch on one group
   of devices at a time gave 0.35 ps of offset from the buffer pairs alone. Halving the buffer pairs' device
   count made div2's edge steeper in the same proportion, so more buffer devices do not help. The resistor
   tails carry the least current where the clock crosses, which is where div2's edge is made, so the clock
   bias was raised (6.8 kOhm under the reference diode), the tails lowered to 167 Ohm, the loads to 82 Ohm,
   the coupling set to 50 fF over 20 fF, and each pair split into three devices a side. The worst of ten
   samples is now 0.73, 1.39 and 0.48 ps at typical, slow and fast (quad bench, signoff sim with ten samples at
   each corner, commit 5130e05 without the neutralisation below), and div2 draws 7.8 mA against 2.6 mA at
   typical. Three tries fell short: a lower clock bias (4.25 mA at slow) gave 1.75 ps at slow, four devices a
   side with halved resistors slowed the edge to 5.8 mV/ps because the added capacitance outweighed the
   current, and more current through a lower load without the raised bias did not steepen the edge.
   Neutralising each buffer input with 6 fF to its own output steepened div2's edge to 20.4 mV/ps at typical
   and 11.2 mV/ps at slow and gave 0.53, 0.89 and 0.40 ps (commit 5130e05), but the loop bench's second start
   pass at fast then stopped on a time step too small in the divider buffer's pair during the supply ramp.
   The same deck ran without the neutralising capacitors, so they were taken out.

Quadrature with the oscillator's own swing
   The quad bench drove the tank nodes with 0.7 V a side through about 50 Ohm, but the oscillator swings 0.27,
   0.20 and 0.34 V a side at typical, slow and fast, and behind the 50 fF and 20 fF divider div2's clock pairs
   saw 0.23, 0.17 and 0.31 V differential. With div2 driven by the oscillator and its bias block, as synth_top
   joins them, the worst of ten mismatch samples was 2.37 ps at typical, 4.25 ps at slow and 1.40 ps at fast
   (signoff sim, the quad bench of commit a40d393). The kit gives each npn13G2 a 10% area mismatch whatever its
   Nx, about 3.3 mV of Vbe at 125 C, and a nominal run with a deliberate offset gave the sensitivities at slow:
   0.14 ps a mV at the input of a clock amplifier, 0.08 ps a mV at the clock pairs' bias and 0.1 ps a mV at an
   output buffer's pair. div2 now takes the tank through 100 fF onto a clock amplifier of sixteen transistors a
   side with 150 Ohm loads, whose outputs give the clock pairs 0.55 to 0.7 V through 200 fF; the clock pairs
   are six transistors a side, div2's loads 110 Ohm, and the buffers' pairs eight a side. A changed device
   count draws new mismatch for every device after it, so each try below is a new set of ten samples. At slow:
   one transistor a side at 1 mA gave 0.41 to 1.82 ps, two a side at 2.5 mA 0.32 to 2.43 ps, eight a side 0.37
   to 1.15 ps, twelve a side with eight in the buffers 0.32 to 1.56 ps, then 110 Ohm loads 0.37 to 1.54 ps, a
   6 mA amplifier 0.36 to 1.52 ps, six-transistor clock pairs 0.34 to 1.77 ps, and sixteen in the amplifier
   0.31 to 1.15 ps. That design gave 0.21 to 0.69, 0.21 to 1.19 and 0.08 to 0.46 ps at typical, slow and fast,
   0.15 to 0.72 ps with slow transistors at -40 C and 0.17 to 0.72 ps with fast transistors at 125 C and low
   supplies (signoff sim by hand on commit d8803c7 with the bench of commit a40d393 read from 12 ns). The
   amplifier loads the tank, which moved every band down by about 0.75% (vco bench: f_high 3.380 GHz at slow,
   f_low 3.138 GHz at fast), so xcfix is now 25.25 um a side. div2 draws 14.2 to 15.0 mA at typical against
   7.8 mA.

   The bench's reading from 6 ns, as in the old deck, was not settled: three slow samples run to 25 ns moved by
   up to 0.17 ps between the read from 6 ns and the read from 21 ns, and stayed within 0.01 ps of the latter from
   12 ns on, so the bench reads from 12 ns. With the kit's mismatch the operating point of some samples failed
   in the first divider cell, whose latches sit balanced with no clock, and whether one converged moved with
   the netlist in no pattern that was found, so the bench tries a first guess of each latch with 1 TOhm, 10
   GOhm and 1 GOhm to ground in turn, and then 10 GOhm alone.

Logic fits regenerated with the clock amplifier
   make logic-fit on commit d8803c7, with div2's clock amplifier and the re-centred xcfix, gave fits on which the
   logic bench's gain_and_offset case stopped with a bench error: the plant planned a feedback edge 59 ps before
   the present, which the bench raises when the phase error steps by about a whole reference period from one
   edge to the next, as in a cycle slip that its pairing of edges does not cover. Every other case passed, and
   word_changes gave relocks of 1.85 to 1.93 us. Not analysed yet, so the logic bench still reads the fits of
   commit 960a0ed.

Start kick held div2's outputs off their level
   The quad bench started div2 with an .ic on its outputs at the first design's levels, about 0.1 V from the
   new design's operating point. That heated one side in the operating point, which gave a nominal spacing
   error of 0.14 ps, and at one slow sample the transient's operating point failed. The bench now kicks i_p
   by about 3 mV through 3.6 fF, with the same capacitor to ground on the other three outputs, so the phases
   stay equally loaded (a first try on the I side alone gave 0.26 ps nominal). The nominal error is now 0.007,
   0.020 and 0.008 ps.

Divider
-------

Operating point of the TSPC cells
   Their dynamic nodes float at DC. The benches that hold the divider set rshunt=1e10, and the loop's
   transistor deck holds the divider's output low with a nodeset, because the DTC's chain is set up for a low
   input.

Divide by 9 at the fast corner
   The clocked PMOS sat at the supply end of the first stage, so charge left in the stack raised a storage node
   when the modulus fell while the clock was high, and the last cell lost its swallow. The clocked PMOS now sits
   next to the storage node in both flip-flops.

Modulus sampled too early
   With a modulus output as the feedback edge, p0 would be sampled about 0.35 ns after the edge, inside the
   logic's change window. The feedback edge is the last cell's output, so p0 is sampled about 3.9 ns and p1
   about 5 ns after it. p0 and p1 may change from 0 to 3 ns after the rising edge of the divider output.

Divider bench with the DTC as its load
   With the DTC, the PFD behind it and a kit buffer for the logic's clock pin in place of an ideal 5 fF, the
   divider bench took 11.6 to 13.5 minutes a corner against about 2. Its ratio sequence of eight ratios,
   changed alternately at the early and late end of the window, was run three times, and the third pass
   repeated the second exactly, so it is run twice.

Phase detector, pump and bias
-----------------------------

Down current rose 11 to 14% over the compliance range
   Thin-oxide NMOS have a high output conductance even at 4 um length. The down mirror is sg13_hv_nmos, which
   gives about 4%.

Pump gain 13% off and moving with the corner
   Mirror transistors of the reference chain were out of saturation. The chain was resized and a cascode was
   added in the pump.

Icp*R1 outside 5% at the corners
   The bias core's current times R1 tracks within 2% over the three corners, but the pump's reference mirror
   and its PMOS mirror, whose output sits at a fixed voltage while vdd moves, add -4% to +4%. At typical Icp*R1
   is 2.119 V, at slow 2.005 V (-5.4%) and at fast 2.316 V (+9.3%). Cascoding those mirrors is the fix; the
   temperature compensation is not skewed to pass the two corners, because that would break the crossings.

Pump charge on every pulse
   The up current source was 177 units of 1 um by 2 um, so its switched source node carried about 2 pF and
   kept driving the tuning node after its switch opened, while the thick-oxide down side had quite different
   parasitics. The loop saw about 0.6 pC of net up charge every reference cycle whatever the phase, so the
   tuning voltage ran away. The up mirror units are now 0.5 um by 0.5 um and the down side uses thin-oxide
   units with a similar tail, which takes the net charge of two equal 440 ps pulses from about 100 fC to about
   9 fC a cycle in the pump's own bench. The up and down currents now match only within about 9% over 0.3 to
   0.9 V, against about 5% before, which is still open.

Bias stuck at zero current after power-up
   The operating point found the right state, but with the supplies ramped up from zero the Vbe/R loop of the
   bias block stayed in its zero-current state, so nothing on the 2.5 V supply ran. The beta multiplier's
   injection into that loop was too weak to start it. A start-up branch now pulls the loop's mirror diode down
   until the Vbe transistor's collector rises, and then turns itself off. The loop still takes over 100 ns to
   settle from the kick.

Held decision lost
   The arbiter's decision returned to idle with the PFD reset, about 150 ps after it was made. A set/reset
   hold that only a risen arbiter output can write keeps the sign until the next comparison, and a clocked
   sample and hold keeps the window flag.

Arbiter too slow behind the trim
   The trim capacitors made the arbiter's input a 250 ps ramp, so it decided after the hold had closed. The
   capacitors load a slope node and a squaring inverter drives the arbiter.

Window flag at the slow corner
   Its delay was a capacitor on an inverter while the other path was gates, so it opened past 150 ps at slow.
   It is now built of gate stages and opens near 80 ps at typical, 120 ps at slow and 40 to 60 ps at fast.

Reset overlap of 435 ps
   The kit flip-flop takes about 270 ps from reset to its output, and the arbiter needs about 250 ps to decide
   a 20 ps error with the trim on its input, so about 150 ps is not reachable with this flip-flop and trim.

Operating point with the trim switches
   NMOS trim switches on a node that idles high left the capacitor nodes floating and the operating point gave
   NaN. The trim node now idles low.

Late charge from the switched source nodes
   In the first pump the switched source nodes kept driving the output after the switches opened (91 fC down
   and 42 fC up at 0.6 V, some over 2 ns later), so the PFD and pump delivered -29 to -34 fC a cycle at zero
   phase error and the loop settled 223 to 278 ps late. The dummy switches now take each source node, while its
   side is off, to a low-impedance level about 0.1 V past its mirror gate, made by a diode at an eighth of the
   unit current density, so the node's charge comes from that level and not from the output. The sources are
   short (L=0.15u), both outputs are cascoded, and the four line loads are evened to about 48 fF.

Numerator mirror 4% low
   After the reference unit current was doubled, the thick-oxide cascode with its gate at vdd held the numerator
   drains at 0.23 V against 0.35 V on the diode. The input diode is now cascoded and its cascode gate also
   drives the numerator cascode.

Down current 1.7% high from the switch drop
   The down reference's copy of the switch was not a unit of the output switch, so its drop differed by 0.7 mV,
   about 2.5% a millivolt in weak inversion. The output switch is now four units of the reference switch.

Up side 2 fC short at zero offset
   An 88-unit, L=0.3u up source node was too slow to reach its on-level through a 13 um switch. L=0.15u sources
   and a 26 um switch fixed it.

Charge lost at the slow corner
   With the off-level at a copy of the mirror gate, the source leaked backwards out of its cascode node after
   each pulse (0.5 fC at slow). Both off-levels now sit about 0.1 V past the gates.

Mirror gate kickback
   The down gate dropped 46 mV and the up gate rose 17.5 mV during each pulse, so the pump gave 0.86 of its DC
   current. 13.5 pF on each gate and small capacitors from upb and dn that cancel the kick keep both within
   1 mV.

Flip-flop reset of 242 to 521 ps
   The kit's sg13g2_dfrbp_1 alone takes 242 to 328 ps from RESET_B to Q at typical and 379 to 521 ps at slow,
   and the reset also waited for the sign arbiter, so the overlap was 435 ps. The PFD now has flip-flops of its
   own (a clocked set stack cut by the reset, a strong reset pull-up and weak keepers), one sg13g2_a21oi_2 that
   folds en into the reset, and the arbiter off the reset path. The overlap at the pump gates is 146 ps at
   typical and 198 ps at slow in the pfd bench.

Unequal switch drive
   The down switch was driven from Q_N through a pass gate and an inverter and the up switch from Q through one
   inverter, so the down switch turned off 48 ps late. Both sides now take Q through the same chain, an inverter
   for one line and a pass gate for its complement, with a weak cross-coupled pair that aligns the two. A
   stronger aligning pair made the complement lead by up to 70 ps, so it stays weak.

Operating point with floating trim capacitors
   Trim capacitors behind open switches floated while the slope node sat high, and the operating point gave
   NaN. Each cleared bit now grounds its capacitor.

Held sign wrong at the fast corner
   A NAND arbiter flips when its first input falls while the second is still high, and the inputs fall in the
   order they rose, so the hold followed the flip in the 150 ps cases. The hold is now written only through
   NAND3 gates that also take the arbiter's own inputs.

Window flag past 150 ps at slow
   Four kit inverters gave 191 ps at slow. Two give 84, 114 and 60 ps at typical, slow and fast.

Trim range too wide
   With the first cut's 0.74 um slope device the trim moved the sign's 50% point by over 100 ps each way. A
   1.48 um device gives -78 to +67 ps over codes 0 to 127 at typical, 1.14 ps a step, still over 1 ps.

Runt pulses at the pump gates
   The first drive chains of the new PFD were too weak for the pump's 50 fF lines, so near balance the switch
   gates swung only to 0.23 V (upb) and 1.02 V (dn of 1.14 V) at slow, and the pulses grew in height as well as
   width with the offset. The charge slope near balance read 230 to 243 uA, 62 to 72% over 150 uA times 14 kOhm,
   although it was right beyond 150 ps. Wider pre-drivers and pass gates, 5/2.5 um output inverters and a
   stronger flip-flop output inverter give full-swing pulses. A wider reset pull-up added more drain load on the
   flip-flop's storage node than drive and lengthened the overlap to 286 ps at slow, so it stays at 3 um (237 ps).

Slope near balance 19% high
   With full-swing pulses the slope within 15 ps of balance is still about 19% above the pump's current (178 uA
   at typical against 150 uA from the pump alone). Probes at typical and 0.6 V found the cause. The pump is
   linear in the width at its switch gates (145.8 uA for every up pulse from 138 to 461 ps) and each switch
   turns on within 3 ps of the same delay at every offset, but the up switch turns off 30 ps before the down
   switch at -300 ps offset, 7.7 ps before at 0 and 11.3 ps after at +300 ps. The later flip-flop's chain is
   still rising when the common reset comes (its edges take 140 to 200 ps), so its switch opens early, and the
   +-3 fC that does not cancel makes the S shape. It is not mended. Three attempts are recorded:

   1. Drive chains sized for full swing (the note above) took the slope from 230 to 178 uA at typical.
   2. Wider devices in the same structure: the slope follows the later pulse at zero offset (203, 178, 164 and
      156 uA for 141, 171, 200 and 213 ps), so 5% needs a reset overlap over 250 ps at slow.
   3. All four switch-gate drivers gated by one common off edge, with the flip-flops reset two stages later:
      the turn-off skew moves 3 ps over +-300 ps and the error is 1.9, 2.3 and 6.6% at typical, slow and fast,
      but the mismatch rises to 4.2, 3.2 and 4.2%, the overlap at slow to 276 ps, the offset at slow to
      +10.6 ps and the detector's supply current by half. It was not taken.

   4. The reset taken from the pump lines through a matched NAND of two swapped stacks, with each drive chain
      one stage shorter: the reset waits for both lines, but the flip-flop that set more recently still resets
      about 6 ps sooner, because its storage, pass-gate and pre-driver nodes are still settling (time constants
      near 40 ps). The error again falls only as the overlap grows (7.9, 6.7, 5.5 and 4.0% at 183, 194, 191 and
      219 ps). The best try met the slope row at typical (4.7%, time gain near balance 1.12 against 1.27) with
      an offset of +8.9 ps, but its mismatch was 3.6% at typical and its 220 ps overlap at typical scales to
      about 300 ps at slow. The switch gates' pulse-width difference was nearly linear (1.04 within 15 ps of
      balance) while the charge slope was not, so part of the remaining error lies in the pump near balance or
      in the timing of the dummy lines. It was run with the pfdcp and pfd benches at typical only, and was not
      taken.

   The first three attempts were run with the pfdcp bench by hand (python3 -m suisen.pfdcp) at the three
   corners, the fourth with `signoff sim signoff/synth.toml pfdcp --corner tt` on a copy of the project. The
   pfdcp_icp_r1 and pfdcp_mismatch rows stay pending with the present detector's figures. The loop takes the
   detector as it is: the controller aims its trim at the gain in lock (see Loop bandwidth 2.7 MHz below).

Pump re-centred on its slope near balance
   The charge slope within 15 ps of balance is about 1.2 times the pump's DC current, so with 150 uA DC at trim
   16 the pfdcp_icp_r1 error was 18.6 to 19.6%. A first re-centring cut the up output from 88 to 74 units, with
   its switch, dummy, off-state diode and kick capacitor, and fed the unchanged 16-unit down output from a
   37-unit copy into an 8-unit reference. The error fell to 0.95, 0.95 and 0.75% at typical, slow and fast, but
   the zero-charge offset rose from +3.0 to +6.3 ps at typical and to +11.9 ps at slow, because the down side's
   switches and source nodes kept their size while their current fell, so the charge they leave behind grew
   against it. One of its sweeps also lost its operating point (NaN in the bias block's HBTs through gmin and
   source stepping) until the up dummy was changed by 0.2 um. The reference is now seven units instead of six,
   so every current of the pump falls by 6/7 (126 uA DC at typical) while every switch, node and line load
   keeps its size. The hold ladder's copy keeps its 13 units and its mirror is 9 to 7 in 2.3 um units, which
   keeps the old current density. The taps are within 0.2% of their old voltages, where the same mirror in the
   old 8 um units read 1% high. The pfdcp bench gives an error of 2.1, 2.0 and 2.8% and an offset of +3.1, +5.2
   and -1.3 ps at typical, slow and fast, and the mismatch at fast rises from 3.79 to 4.18%.

Hold ladder on vdd
   The hold ladder hung on vdd, so its taps were fractions of vdd and their spacing, and with it the oscillator
   gain that the controller measures across them, moved 4.3% with a 5% low supply. The ladder now carries 1.44
   times the pump's reference through filter units, so the spacing tracks Icp*R1 within 0.7% over the corners
   and a 5% low supply. A first copy without a cascode ran 7% high and only halved the supply sensitivity,
   because its drain sat at 0.64 V against the reference's 0.35 V. Fed straight from the pump's reference, the
   tap sagged 30 to 40 mV during the bench's supply ramp while the reference diode settled, so the source gate
   sits behind 240 kOhm and 5 pF, and the loop bench starts that gate from its settled value. Initial
   conditions on the reference's own diode nodes do not hold with vdd at zero, and the start-value correction
   diverged (388 mV).

Ripple pole at 3.6 MHz
   The varactor presents 1.2 to 1.4 pF on vtune at 10 MHz, which the filter's 2.4 pF C2 did not count, so the
   ripple pole fell from about 5.3 to 3.6 MHz. C2 is now 1.1 pF of cap_cmim, 2.42 pF with the varactor at 0.6 V
   at typical, and the model takes C2 as that sum at the landing point.

DTC
---

Taps of 66 ps
   A minimum inverter loaded by a mux gate takes 36 to 40 ps at typical, so a two-inverter tap is about 66 ps
   and 20 ps a tap is out of reach. One-inverter taps with a polarity fix glitched on the lowest coarse bit and
   left odd and even taps about 100 ps apart, so the taps stay two inverters. The chain spans well over one
   input period, and the coder uses the measured tap weight.

Register load pulse too short
   With sg13g2_dlygate4sd1_1 the pulse peaked at 0.58 V and the latches never loaded. The delay uses
   sg13g2_dlygate4sd3_1.

Operating point of the chain
   A 64-inverter chain defeated gmin and source stepping. Nodesets on every fourth tap, for a low input, fixed
   it.

Register clock late for wide input pulses
   Gating the register clock on the end of the chain made it about 7.4 ns late for a 4 ns pulse, against a
   7.5 ns shortest period. It is gated on tap 19.

Pass mux remembered the previous code
   Nodes passed high through NMOS reach only vdd less a threshold and the weak pull-ups took nanoseconds, so a
   tap's delay depended on the code before it by up to 7 ps and the slow corner's tap steps zigzagged between 87
   and 97 ps, which gave the fine span of 0.934 there. The select is now a transmission-gate mux.

Fine capacitors not binary
   The large fine capacitors' channel charge lifted their control node through an unscaled latch inverter, so
   code 64 gave 37.7 ps against 49.1 ps for code 63, a +-5.4 ps pattern and a 1.25% gain error at 12.8. The
   inverters that drive bits 4 to 6 are scaled with their capacitors. With the pass mux above, this is the
   likely cause of the 3.8% gain error seen in the first loop's settling run.

Codes changed before the slowest edge
   At slow an output edge came 2.36 ns after its input, after the bench changed the code at 2.1 ns. The bench
   now changes codes 2.6 ns after each input edge and fails when an output edge comes later.

Time step too small with the co-simulated logic
   With a 10 ps step limit ngspice stopped at an input edge of the pattern run (57.25 ns at typical), and ran
   with 9 ps. The DTC benches retry once each at 9 and 11 ps.

Gain preset for the wrong period
   The loop bench took the DTC bench's gain, fine steps in its own 625 ps input period, as the coder's preset.
   At 13.34 the divider's input period is 600 ps, so the preset was 4.2% high, and in the settling run at
   typical the DTC's delay rose 6.0% faster than the residue called for, a pattern of about +-12 ps that
   repeated every third cycle. The preset is now the period at the word over the fine step, as the LMS would
   set it. In the whole CI run of commit 9e7fddf the DTC's delay in the typical settling run still rises 2.3%
   faster than the residue calls for, which leaves a pattern of about +-7 ps. The behavioural divider's output
   stays high for 4.04 ns there, where the transistor divider and the DTC bench give 2.45 to 2.5 ns. A first try
   at a 2.4 ns pulse (the threshold raised by 8 at 2.4 ns and by the rest at 4 ns) stopped on a co-simulation
   step back of 89.7 ps, over the runner's 50 ps, so the cause is not confirmed and the bench is unchanged.

Calibration in the model
------------------------

Tap weight toggling between two codes
   The coder's tap weight is a whole number of fine steps, and the true weight lies between two codes (95.14
   with the test loop's 66.6 ps taps on 0.7 ps steps), so the LMS sits on the boundary and the weight toggles
   between 95 and 96. A calibration started 19% low ended at 96, and the gain had moved to match it, which left
   a 4.9 ps pattern over the residue and -43.2 dBc at 13.001. The controller now stores the weight's mean over
   16384 edges, rounded, and holds it, and the gain then adapts to the held weight. Over 16384 edges the mean
   was 95.18 to 95.27 from starts 19% low, on and 22% high, and 13.001 gave -56.6 dBc.

Tap weight drifting at words with few residues
   At 13.3, whose residue takes ten values, the weight moved from 96 to 97 and the gain to 851 against 859 after
   a retune from the calibration word, and the spur reached -47.6 dBc. The tap weight is a property of the DTC
   alone, so it adapts only while the controller calibrates at the calibration word, and a burst word keeps the
   stored weight while the gain and the servo adapt.

Tap weight dragged by a biased sign
   With the gain 20% high and the arbiter 40 ps off balance, a calibration run at 13.25 took the weight from 95
   to 70 and the gain from 1032 to 744 against 862, because the residue there takes four values, and the
   servo, which centres on the median of the errors outside the window flag, stopped 10 ps above their mean.
   The weight's regressor is now twice the fine code less the weight, taken only on taps whose whole fine
   range the period reaches, so that its mean is zero when the residues are many, and the calibration runs at
   13.237. From the same start, calibrated at 13.237 and then run at 13.25, the gain came within 3 codes of the
   true one and the weight to 95 (tests/test_calibration.py).

Controller
----------

Calibration held off by the lock wait
   The first LMS treated a cold start as a word change and waited for 128 entries in a row inside the window
   before any update. From the typical presets the gain is 34% high on the slow fit and 22% low on the fast
   one, so the errors at large residues stay past 80 ps, the run never came, and the calibration timed out
   with the gain still at 861. A fresh calibration now adapts at once, with the window flag alone holding
   off its large errors, as the model's calibration does; a word change still waits for the run. The logic
   bench then calibrated to 639 and 1098 against the DTC's 643.3 and 1101.7.

Calibration at a word with few residues
   Logic bench cases that calibrated at 12.8 or 13.25 from a gain 20% high ended with the gain at 367 to 382
   and the tap weight at 42 against 890 and 95, and the model itself does the same (model.calibrate at 12.8
   from 20% high: 369 and 42). With five or four residue values the gain and the tap weight can't be told
   apart and drift together along a line on which the coarse taps carry the period. The controller calibrates
   only at the calibration word, as the model does, and the cases now calibrate there and bring a slot's gain
   20% off to within 1% at 12.8, 13.25 and 13.44 with the tap weight held.

Recalibration stored half the gain
   Between bursts the controller rescales each slot's gain as the division's last quotient bit is shifted in,
   and the first cut stored the quotient from before that shift, half the gain (440 against 877.7 at band 8's
   middle word), so the loop did not lock again after CTRL.recal. The store now takes the finished quotient. A
   slot after an invalid one also took its rounding from the wrong slot's word. The logic bench's
   recalibration case, on slot 1 with slot 0 left invalid, found the first and covers both.

Second run of a case not a replica
   The sign_timing case runs two cold starts in one simulation and compares them edge by edge. With clk_ref
   from the simulator's clock, the two runs differed from the loop's close on, whatever the sign's timing: the
   second run's oscillator started before its reset, because the bias was still on from the first run, so its
   feedback edges kept another phase against clk_ref and the crossings took their commands on other edges. The
   bench now starts the oscillator only on a rise of the bias after the drive begins, and counts the plant's
   time from the clock's start.

Register block that Icarus can't read
   PeakRDL-regblock writes its hardware interface as unpacked structs, which Icarus 13 rejects, and a rewrite
   to packed structs crashed it; regblock has no option for plain output. The logic bench simulates
   synth_ctrl after Yosys has read it and written it out as Verilog. Yosys's read_slang flattens the design
   by default, which left the cases nothing to probe inside, so it runs with --keep-hierarchy.

Lock rising after 3.2 us
   With the planned count of 128 cycles in a row inside the window, lock rose 3.20 us after the worst retune at
   typical in the model (the whole CI run of 8c68764). The count is now 64 (register LOCK.count), and the
   model's lock_rise_us uses the same rule.

Whole CI run at 47 minutes with the controller
   The whole CI run of commit 6a66a4b took 47.4 minutes: the specification's benches 30.9 and the faults about
   15.4. signoff shares the cores among the faults, and with the logic fault as the third the phase margin's
   fault reran the model bench two corners at a time, 8.8 and 8.2 minutes and then 7.2 more. The model bench now
   measures with five workers instead of three, and starts its noise runs as soon as the bands and hold taps
   are in and the DTC's edge count once the DTC is, each on threads of its own beside the other blocks. By hand
   two corners side by side took 6.2 and 6.7 minutes, against 6.8 and 7.2 with five workers and the noise after
   the blocks, with the same figures. The whole CI run of commit 296f3b6 then took 45.6 minutes, the faults
   12.6, but the specification's part grew from 30.9 to 32.0 minutes, since the loop bench at slow, which ends
   that part, took 30.0 minutes beside the busier model bench. Still 0.6 minutes over the aim; the loop
   bench's own time is the next to cut.

Logic bench over its time-out
   Two whole CI runs of ba98634 on clean clones ended SIGNOFF FAIL after 61.5 minutes, because the logic bench
   did not finish within its 20 minutes: it ran at a lower priority beside eight benches, each with its own
   workers, and simulated about 2.75 million reference cycles at about 365 us of CPU each, with clk_ref a
   Python coroutine and Python entered 10 to 11 times a cycle. clk_ref now comes from the simulator
   (Clock with impl="gpi"), Python is entered once a feedback edge through a wrapper of the bench's own
   (benches/logic/synth_ctrl_bench.sv) that makes the clk_fb pulse and applies the sign and window flag at the
   times Python gives, an unchanged held sign costs nothing, and the longest cases start first. Every check
   detail and figure of the 17 cases and all 18 result files are the same as before. Run side by side with the
   old bench on one core each, word_changes took 43.9 s of CPU against 71.8, band_centre 24.3 against 41.2 and
   lms_13p44 38.3 against 76.6, about 0.56 of before, not the third that was asked. Icarus alone costs 30 to
   75 us a reference cycle to evaluate the controller, about half of what is left. Yosys's opt and flatten
   passes on the netlist did not speed Icarus. Verilator took 0.55 to 0.65 of Icarus's time a case, but
   presets_fast reached run after 103330 reference cycles instead of 103332, because Verilator applies the
   simulator's clk_ref edge before the wrapper's clk_fb edge when both fall on one picosecond, so it was not
   used then.

   The wrapper now makes clk_ref itself, started and stopped by a port that the bench sets where it started the
   simulator's clock, and its edges and those of clk_fb are blocking assignments in the active region, so at a
   tie the flops of both clocks sample the values from before both edges on either simulator. Two more
   differences had to go before Verilator matched. Icarus wakes the bench on an edge before that edge's flops
   update and Verilator after them, so Verilator took one more cycle for each register transfer (presets_fast
   reached run one cycle earlier) and saw lock fall at once after a SELECT write, where Icarus saw it still
   high (landing_window, lms_13p44 and word_changes moved). The register transfers now wait for each clk_ref
   edge by time, which wakes the bench before the edge's flops on both simulators, and the wrapper samples the
   codes as sample_o rises. The cases run on Verilator, built once with only the wrapper and the probed
   controller state public, since with the runner's default of every signal public presets_fast took 1.4 times
   the CPU and the build 1.6 times, and the reset test stays on Icarus. OpenBLAS's idle threads had spun for about a tenth of each case's CPU, so
   each case keeps it to one thread. Every check detail and figure of all 18 result files, cycle counts
   included, equals that of the bench before these changes, on Verilator and with every case on Icarus
   (--icarus). Run alone with SUISEN_JOBS=4 through signoff sim at typical, the bench took 3.32 CPU minutes and
   1.7 minutes of wall time against 8.79 and 4.4 before, of which the Verilator build is about 0.4 CPU
   minutes. Python now takes about four fifths of a case. The logic fault, run by hand on a patched copy,
   still fails (gain 501 from 674 against 847.7).

Divider bench stopped at fast with the DTC's output open
   To save CPU the divider bench left the DTC load's output open, without the PFD and clock pin behind it, which
   no figure reads. At typical and slow every figure was unchanged, but in the whole CI run of 060e41b the
   start-up run's operating point failed at fast (time step too small), so modulus_window gave no value and the
   run ended SIGNOFF FAIL. The PFD and clock pin are back on the DTC's output; the bench's other cuts (the runs
   save only what the figures read, and the start-up run ends two periods after the latest reference edge) stay.

Whole CI run over 200 core-minutes
   The whole CI run of 060e41b took 39.4 minutes of wall time on 8 cores and 227 CPU minutes against the plan's
   200, from about 300 to 350 before, and that of bdc44a0 36.9 minutes and 225 CPU minutes. The loop bench takes 28 to 41 CPU minutes a corner (its settling run 15
   to 18 and its transistor run 7 to 17), the model bench 18 to 20, and these two are 60% of the run. The
   shorter decks of the model, vco, mmd, quad and pfd benches and the faults aimed at one corner took about 100
   CPU minutes off; the settling run's 100 cycles at a 10 ps step and the fast transistor run are the next to
   cut. The whole CI run of 830dc4f took 38.0 minutes and 209.2 CPU minutes, on a machine that ran the unchanged
   benches 15 to 28% faster than in the run of 7e440ec (255.5), with the transistor runs at 7.4 to 8.9 CPU
   minutes on the sparse solver.

   Both were measured with ngspice's own counts (rusage all) on the decks of the bdc44a0 run. The settling run
   at typical put all 20,851 of its time points in 200 ns at the 10 ps limit, with 2.8 Newton iterations each,
   and spent 190 of its 215 s loading its about 650 MOS devices, so its cost is the step limit times the
   devices. Three ways round it were tried on the first 200 ns at typical and none was taken. A 20 ps limit
   took 35% less CPU, but the DTC's slope read +0.99% against -0.16% and the first error 48.1 ps against 56.2;
   30 and 100 ps limits with trtol=1 took 36 and 42% less, but the slope read 1.78 and 1.69% and the errors
   scattered by about 5 ps from cycle to cycle. KLU needs a shunt on every node for the deck's .ic, and with
   rshunt=1e9 it took 187 and 214 s against 215 and moved the first error to 48.5 ps, with the behavioural
   oscillator's phase integrator moved onto 1 F as well. The fast transistor run puts 51,588 time points in
   its 144 ns (3.2 ps each, set by the truncation error at the trtol of 1 that d_cosim forces) with 7,111
   rejected and 4.1 iterations each, against 34,822, 2,655 and 3.5 at typical, so it costs what its faster
   edges ask. The cuts taken instead: the logic bench's cases on Verilator (3.3 CPU minutes against 8.8 run
   alone), OpenBLAS kept to one thread in every process, whose idle threads spun between numpy calls (pytest
   64 CPU seconds against 71), and the tank's fits as plain floats in the plant.
   The whole CI run of 7e440ec, the first with the bank's level shifters, then took 45.2 minutes of wall time and
   255.5 CPU minutes. Its benches that had not changed (quad, pfd, mmd, pfdcp and the settling runs) took up to a
   third more CPU than in the run of bdc44a0, most of them 10 to 20% more, so the same work reads differently from
   one run to the next on this machine; the fast transistor run, which now holds the shifters, took 20.4 CPU
   minutes against 15.7. The budget stays missed, and the settling run (16.3 to 19.4 CPU minutes a corner there)
   is still the largest single cost.
   The whole CI run of 51f9199, the first with div2's clock amplifier, took 57.9 minutes of wall time and 307.8
   CPU minutes: the clock amplifier and the wider pairs of div2 and the buffers sit in every deck that carries
   the oscillator chain, and the loop bench rose to 35.5 to 40.7 CPU minutes a corner, the model bench to 25.8
   to 28.9 and the vco bench to 7.9 to 9.6, while the quad bench, now driven by the oscillator, took 7.0 to 7.9.
   Not cut yet.

Block figures of 1.1 MB
   The model bench's block figures, written for the logic bench, held each bank bit's switching step at every
   point of its transient (up to 4262), 1.1 MB a corner. The written steps keep 200 evenly spaced points,
   about 100 kB a corner.

Loop benches
------------

Co-simulated logic never left reset
   The reset input was tied to the supply, and d_cosim passes an input to the logic only when it changes, so
   the logic never saw the release. The bench now releases reset through a kit buffer after 1 ns.

Kit buffers on a floating ground
   The co-simulation glue ties its buffers to a node named vss unless told otherwise, and the loop decks' ground
   is 0, so every control floated with the supply. The loop decks now name their ground.

Steps back in the co-simulation
   ngspice can reject a time step after the logic has run to its end, and the Icarus run can't be rolled back,
   so the logic takes that step's input a few picoseconds late. The runner allows a step back of up to 50 ps,
   counts them in the log and fails a run with a larger one.

Operating point of the whole deck
   The self-heating HBT models received NaN during gmin and source stepping, and the operating point failed
   until the divider's output was held low by a nodeset, which matches the DTC chain's own nodesets.

Static phase offset and slow settling
   In the settling run at typical the loop settles with the feedback about 300 ps late, and the tuning node
   shows a 25 mV spike every reference cycle, so the pump still delivers a net charge each cycle that the loop
   cancels with a phase offset. From a first error of -77 ps the phase swings out to about +350 ps, and over the
   last 32 cycles of 0.8 us it is still drifting back on the filter's 300 ns zero, with a residual pattern of
   about +-12 ps on top. The settled phase error is 51 ps against 15 ps. The pump's per-cycle charge in the
   loop and the up and down matching are the next things to fix.

Transistor run aborted at the slow and fast corners
   With the supplies ramped up and the start-up kick, ngspice stopped on a time step too small in an output
   buffer's input pair at 27 ns at the slow corner, and in the oscillator's core pair at 37 ns at the fast
   corner, just after the kick. The transistor run at those corners is not closed yet.

Tuning node drifting before the loop closed
   The transistor run's tuning node drifted from 0.50 to 0.70 V during start-up, so the loop closed far from
   lock. The pump's hold gate now holds it at a ladder tap until the loop closes, the band and word are chosen
   to land on that tap, and the filter and varactor nodes start from values that an operating point and two
   short runs of the transistor deck correct for the supply ramp.

Start-up stopped at slow and fast
   The bias block started from zero under the supply ramp and overshot (mirror node 0.6 V low at 20 ns, output
   currents several times nominal for about 100 ns), and the ramp lifted the varactor gates about 2 V, so the
   run stopped with a time step too small in the divider's first cell at slow. The operating point is now taken
   with vdd25 up and vdd at 0 and the bias enabled from a bench supply, then vdd ramps over 1 ns. Presetting
   the bias nodes under the ramp instead stopped at 0.1 ps in the bias block and was dropped.

No band at the middle tap
   A word of 12.8 to 13.44 with a fractional part of 0.3 to 0.7 is only 13.30 to 13.44, about one band step, so
   at typical and slow no band lands on the middle tap. The bench tries the middle, high and low taps in turn.

Tuning node read on its ripple
   The tuning node carries about 4 mV of ripple at the oscillator's harmonics, so single samples gave random
   signs of change. Each cycle's voltage is the mean over 2 ns ending 1 ns before the reference edge.

Pump unbiased in the transistor run
   The transistor run takes its operating point with vdd at 0, and the repaired pump's mirror and cascode gates
   sit on 13.5 pF and 1.35 pF, which its 10 uA reference needs hundreds of nanoseconds to charge. In the whole CI
   run the tuning node's mean moved 0.7 mV in the ten cycles after the loop closed, where the up and down pulse
   widths at the pump's gates call for about 11 mV, so 5 of 10 cycles at typical (4 at slow, 5 at fast) counted
   as wrong corrections on the ripple alone. Presetting those six gates with the held nodes, from an operating
   point at the loop's trim code, first left the held nodes 2.3 to 7.6 mV off their settled values after five
   start passes. Two things stopped the passes from converging. The gates decoupled to vdd (pbias, pcas) started
   at their settled values and rode up with the supply by 1.2 V, and the off levels (up_off, dn_off) end about
   10 mV from their settled values after the ramp whatever they start from, so each correction of them moved
   the tuning node. The gates decoupled to vdd now start one supply below their settled values, the off levels
   start at theirs and settle in the run, and six passes bring the held nodes within 0.1 to 0.44 mV and the
   pump's gates within 8 to 16 mV. With the pump biased, the tuning node moved 2.0 to 4.7 mV the right way in
   every one of the ten cycles at typical and slow (loop bench by hand, signoff sim).

Divider edges placed on the time step
   The settling run's behavioural divider makes each edge from a tanh of the phase that rises in about 10 ps,
   and the run's step limit is 100 ps. Nothing in the edge held charge, so ngspice stepped across it and the
   edge landed wherever the step did: the phase at each output edge varied by +-0.02 cycles, a random +-12 ps on
   every divider period, which set most of the +-20 ps that was left of the settled phase error once the DTC
   gain was right. An RC of 20 ps after the tanh gives the step control a charge to follow, and the phase at the
   edges now holds within 0.002 cycles for 9% more CPU time (240 ns of the typical settling run by hand, with
   and without it). A 10 ps step limit gave the same result for 86% more.

Start check on levels it does not correct
   The start passes' check held the pump's off levels (up_off, dn_off) to the 20 mV tolerance of the corrected
   gates, though the passes leave them at their settled values and they settle in the run. With the oscillator
   bench's real loads the slow corner landed on the middle tap at trim 8, where up_off ends 21.5 mV and dn_off
   13.0 mV from its settled value after the ramp while every corrected node is within 0.7 mV, and the loop
   bench stopped there. The check now judges the corrected gates and logs the off levels with their misses.
   Their effect on the loop is what loop_start_hold and loop_wrong_corrections judge in the transistor run.

Operating point at slow with the new divide-by-2
   With the steeper divide-by-2 the transistor run's operating point (vdd at 0, vdd25 up) failed at slow: gmin
   and source stepping stopped on the divider's first cell and the bias block. The same deck converged with the
   first divide-by-2, and with the new one once the shunts that every node needs for the TSPC cells were
   1 GOhm in place of 10 GOhm. Nodesets on div2's outputs (balanced or latched), a lower gmin, and more gmin
   and source steps did not help (op-only decks by hand, commit e7d495a). At the tuning node the shunt passes
   about 0.6 nA, under 5 aC a reference cycle, which the loop does not see.

Operating point at slow under KLU with the new varactor
   With the varactor's ladder on the bias block's new output and the pump's seven-unit reference, the transistor
   run's operating point at slow (vdd at zero, every other node as before) ended in NaN under KLU, while typical
   and fast ran (loop bench on commit 960a0ed). The same deck's operating point passed under the sparse solver
   at all three corners (by hand, 6 ps of transient each), and a .nodeset on the ladder's feed did not help
   under KLU. The transistor run now uses the sparse solver, as the settling run does, for about a fifth more
   CPU time.

Logic case with a 1% change within one band
   The word_changes case chose a 1% change centred in the widest middle band. With the varactor sized for about
   112 MHz/V the bands are 0.8 to 1.0% apart at the landing points, so under the nearest-landing rule no 1%
   change keeps its band, and the case's check that it does failed (bands 6 and 4) with the controller choosing
   as the model does. The case now takes 80% of that band's own range, centred in it.

A single write of SELECT kept the old word
   The sequencer took the new slot from SELECT's value in the clk_ref cycle in which the register block raised
   the field's write strobe, the cycle in which the field's storage loads, so it read the slot held before the
   write. One write of SELECT relocked on the previous slot's band, trim and word, and lock still rose within 3 us
   on that word, which was all that the logic bench's word_changes case checked. The case now checks the slot,
   the codes at the core, the word in the clk_fb domain and the frequency after the write; on the old RTL every
   change failed, the loop still 0.77 to 1.0% from the word asked for 12 us after the write. The sequencer now
   acts on the write one cycle later, when SELECT's value holds the slot written; the other read of SELECT,
   after the slot searches, comes long after any write. The case's three changes then relocked to within 1 ppm
   in 1.85 to 1.94 us at typical (logic bench, by hand on the mended tree).

Transistor run not started in lock
   The band bits were strapped to vdd, which is 0 V in the operating point, so the bank switched 25 to 40 ns
   into the run and the oscillator still chirped at the close, and the wrapper's lead never covered the
   reference's 187 ps path through its bridge, kit buffers and the logic's clock-pin buffer. The band bits sit
   on the bench supply, and the lead is 50 ps plus the path, measured in each run of the bench by a short deck.

Settling run's DTC 2% slow
   Steps of up to 100 ps crossed the DTC's edges, so its tap read 2.3% long in the settling run. A 10 ps step
   limit brings the slope to -0.19% against -0.18% from the presets' rounding (tap weight 94.81 set to 95). 15 ps
   gave +0.40% and a sensor RC on each DTC link -0.27% at more CPU. The settling run costs about 5 CPU minutes
   more at typical.

Wrong corrections read on relaxation
   The tuning node's 2 ns means before each reference edge carried C2 relaxing into C1, so counted over 13
   cycles the same runs gave wrong corrections with the loop working. The step across each pump pulse is now
   judged, over two divider input periods 0.2 ns clear of each side of the pulse, and the run starts late.

Hold ladder drifting in the transistor run
   The new ladder's 5 pF bias node was not preset, so the tap drifted about -3.5 mV/ns during the hold and the
   tuning node was 97 mV low when the loop closed (hold error 98.4 mV). The node is preset with the pump's gates.

Pump still settling in the transistor run
   With the step across each pump pulse judged and the feedback 53 ps late at the close, the tuning node stepped
   down across nine of the ten pulses at typical (make loop). Over whole cycles it rose 1.3 mV at first, but the
   rise fell to nothing by the eighth cycle with the feedback still 38 ps late, so the pump's balance moved about
   35 ps within the ten cycles. The transistor run starts from an operating point with vdd at zero, where the
   bias's 10 uA leg to the pump is off, so the pump's reference chain (about 5 pF of mirror gates on its diode,
   fed with 10 uA) starts away from its settled state (its diode 0.5 V low at fast, 1.5 ns after the ramp
   0.2 V low) and takes 100 to 250 ns to settle, and the pump's mirror gates follow it. On the hold deck (bias, pump, filter and tank, the pump's gates started at their settled
   values and corrected at 5 ns, run by hand at band 8) the mirror gates were 9 and 5 mV off at 50 ns at typical,
   35 and 19 mV at slow and 59 and 33 mV at fast, and within 3 mV only after about 250 ns. The loop bench now
   prints the mirror gates' largest distance from their settled values after the close (loop.gate_drift_mv):
   17.6, 45.4 and 6.2 mV at typical, slow and fast in the whole CI run of commit bc6f155, where the wrong
   corrections were 9, 8 and 3 of 10 and the agreement with the transistor run 24.6, 58.1 and 10.2%.

   Attempts, none taken (loop_wrong_corrections and agreement stay pending):

   1. The reference diode's node started at its settled value, as the pump's gates are: it was 262 mV off after
      the ramp and the start values failed their check.
   2. The pump's four mirror and cascode gates' start values fitted by least squares to hold them at their
      settled values from 35 to 140 ns (the closed window), each gate's response measured by a 5 mV step on the
      hold deck: 1.4 mV at most at typical, but at slow and fast the fit diverged, since the gates follow the
      reference chain there, not their own start values. The operating point taken with vdd at half its value
      took the drift down to 10 mV at most before any fit and 0.1 to 1.6 mV after it on the hold deck, but the
      whole deck's operating point at half the supply failed at typical and slow.
   3. The transistor run started from the powered operating point, found from a guess of every node (the state
      of the run from the ramp at 2.5 or 3.5 ns, with the bias's and the pump's nodes from the hold deck's
      operating point, and the pump's and the varactor's gates set by .ic): where ngspice found it, the mirror
      gates sat within 0.1 mV of their settled values. But the search failed on about half the decks, at every
      corner, and flipped with start values a millivolt apart (the second start pass at slow failed after the
      first passed), whichever of KLU, gmin, rshunt or the iteration limits was changed; with every node set by
      .ic the run stopped at its first time point in the bias's HBT.

   A later kick would let the reference settle in the run, but the deck costs about 3 s of CPU time a
   nanosecond before the oscillator starts (30 ns at slow, by hand), 8 to 13 CPU minutes a corner for 150 to
   250 ns, and the tuning node, held through the ladder, drifted 12 mV over 250 ns at fast on the hold deck.

   The loop bench now clamps every inner node of the pump and of the bias leg that feeds it (ib_cp, the
   reference diode, the mirror and cascode gates, the off levels) through the operating point and the supply
   ramp, each by a behavioural current of 1 S times its distance from its settled value, exactly zero from
   2.5 ns (attempt 4, taken). The start passes are gone. In single-corner runs of the loop bench at 5e95f34
   (typical) and 91867ec (slow, fast) the mirror gates stayed within 0.28, 0.25 and 0.23 mV of their settled
   values after the close, but the wrong corrections stayed at 9 and 10 of 10 at typical and slow (0 at fast,
   started early), so the pump's settling was not their cause (next note).

   Two departures from a share of vdd were needed. The tuning node and the pump's output side (tap, up_drain,
   dn_drain) are clamped at fixed settled voltages, because with shares of vdd the hold switch and the output
   cascodes drained the tuning node by 71 to 128 mV during the ramp, and left free the ramp's coupling pushed it
   up 48 mV. Those fixed clamps start at 10 ps, since the operating point did not converge with them on.

Tuning node read inside the pump's give-back
   With the pump settled, a probe of the typical transistor run showed the tuning node dipping about 1 mV after
   every pump pulse and recovering over 3 to 4 ns, as the pump's switched-source and cascode nodes give their
   charge back. The step across the pulse is read 0.2 ns after the pulse, inside that dip, and the dip is
   always downward, so a positive error reads wrong and a negative one right (the 0 at fast comes from this, not
   from the pump). The filter's net charge over each cycle, (C2 plus the varactor) times the tuning node's step
   plus C1 times its own node's step from one pulse to the next, is now printed beside the row
   (loop.wrong_cycles): it goes the wrong way in one cycle of ten at typical and slow, the first after the hold
   (-2.75 and -2.70 fC against +3.8 to +6.1 fC in the others). In hold the pump's output drains sit at 0.71 and
   0.53 V, while pumping at 0.85 to 0.90 and 0.34 to 0.38 V, and the first pulse spends about 8 fC moving them;
   at fast the same effect makes the first charge -10.4 fC against about -5.5. This follows any real hold, so
   it is a matter for the pump's hold switch and output stage, which are re-centred with the varactor and bank
   repairs. loop_wrong_corrections stays pending with its step across the pulse as its figure.

Model compared on another oscillator
   The model's landing frequency came from the vco bench's short reads, 1.5 to 3.5 ns into a run, and the
   transistor oscillator ran about -407 ppm from it at slow during the hold, so the run stayed near 55 ps while
   the model fell to 20. The transistor run's replay now takes the landing frequency from the run's own hold
   window (14 ns to the close, less the gain times the tuning node's mean offset from the preset), printed as
   loop.f0_residual_ppm: -14.4, -396.2 and +90.8 ppm at typical, slow and fast. The transistor run's agreement
   is judged on the error's change from its first cycle, as a share of the run's largest change, so that a model
   with no loop reads 70.4% on the recorded typical run (tests/cases/loop_replay_tt.json). Half the pump's gain
   reads 17.1% on the same record, within the row, which the test keeps as a listed miss: the recorded run's
   error changes little over its ten cycles, so its change does not tell half the gain from the whole.

   Attempts (agreement stays pending):

   1. The run's own hold frequency and the change judge: 61.9% at typical and 64.4% at slow, the charge curve
      at 0.6 V.
   2. The model's charge curve measured at the preset tuning voltage (0.69 V at typical): 60.1, 65.4 and 39.3%
      at typical, slow and fast. From the third cycle on the run delivers 4.1 to 6.1 fC a cycle and the model's
      curve about 5.2 fC at +50 ps, which match. The miss is the first one or two cycles after the hold, which
      the model does not have (note above).
   3. The earlier three attempts at a settled pump start (Pump still settling in the transistor run), which the
      clamp has since made unneeded.

Tuning node pushed by the fast oscillator's start
   Without the start passes the fast corner's tuning node left its preset by 6.24 mV before the close (row
   loop_start_hold, 5 mV), against 2.83 mV with them. The fast oscillator starts by itself at about 3 ns,
   before its kick, and the varactor then pushes the tuning node up 5 to 6 mV between 4 and 8 ns, which the tap
   pulls back over about 30 ns. The old start pass ran the transistor deck to 3.5 ns, after that start, and
   lowered the tuning node's start value by the miss it read. A kick at 1.2 ns still peaked at +5.4 mV. The row
   stays pending at fast (typical 3.88 mV, slow 2.26 mV).

Model replay 142 ppm fast
   The loop bench's model first took the landing band's quadratic fit over the usable range, which put band 6 at
   the tap 142 ppm above the frequency that the bench reads at the tap and gives the behavioural oscillator, so
   the replay pulled in too fast (32.6% against the settling run at typical). The model's tank now takes the
   behavioural oscillator's own law about the frequency read at the tap, which gave 10.0% on the same records.

Loop bandwidth 2.7 MHz
   With the trim aimed at 1.03 of the nominal loop gain, the model gave 2.62 to 2.76 MHz over the output range
   at typical against 2.6 MHz, because the PFD and pump's gain in lock is 1.27 times their gain at large errors
   (finding B1). The detector was not made linear (attempt 4 above), so the controller aims at 1.03 / 1.27 of
   nominal at large errors, which puts the gain in lock at 1.03. On the model bench's blocks at
   each corner that gave 2.07 to 2.25 MHz, 51.4 to 55.9 degrees and relocks within a band of 1.2 to 1.6 us.
   The trims then land at 1 to 6, near the bottom of the 5-bit range, because the oscillator gain is about 70
   MHz/V at the divider input against the planned 52.5.

Bank turns off 10 to 18 times slower than on
   A released bit's drains charge through 200 kOhm and then 100 kOhm, and the switch stays on until they come
   within about a threshold of vdd25, so bit 3 holds its capacitance for about 0.43 us and then falls within
   about 0.17 us, while it turns on in 40 ns (t50 at typical). A band change across bit 3 passes through far
   codes, and in the model such a relock takes 2.9 to 3.4 us. The bank's drive is not mended yet (finding B2).

Whole CI run over 45 minutes
   With the benches loaded by their next stages the whole CI run of commit f77a933 took 48.0 minutes against
   40.1 for commit 9e7fddf. signoff starts the vco and quad benches and the model bench before the loop bench,
   the vco bench now takes 8 to 10 minutes a corner and each quad sample about a minute, so the fast loop bench
   started 9 minutes into the run, and its 33-minute transistor run ended the sign-off at 48 minutes. Not fixed
   yet. A landing that measures only the bands near the word range, and a shorter vco read, would cut the
   loop bench's preset and the vco bench's time.

   The transistor run started in lock (finding B4) took 14.7 CPU minutes at fast where it took 33, and the
   model bench now measures its longest blocks first, the DTC and the charge curves (4.7 minutes at typical by
   hand beside one other simulation; no run of the old order was timed on the same load). The whole CI run of
   commit bc6f155 took 36.3 minutes, the longest bench being the loop bench at slow (27.2 minutes).

