Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases
through it by hand and with short numpy models. A second review of the plan later added five cases (S1 to S5).
Each finding below keeps its failing case, its severity, the fix or the reason for none, and the test or run
that covers it. A covering test that is not built yet is marked so, and the finding stays on the pending list
in signoff/pending until it is.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 128-cycle windows a band step is 1.6 counts and the gain between the 0.5 V and 0.7 V taps is
       0.6 count, so the trim lands at either end and the band choice can leave the tuning node at a rail.
     - serious
     - Band windows of 2048 cycles and gain windows of 8192 cycles after 2 us of settling, each started on a
       feedback edge.
     - Logic bench cases band_centre, band_midway, gain_low and gain_high: the chosen band's landing between
       0.35 V and vdd less 0.35 V, and the measured gain within 3% of the model's count of the same windows.
       The controller counts band windows of 2048 cycles and gain windows of 16384 cycles (finding B1).
   * - R2
     - 1.6% of tuning against a 1.25% band step gives 28% overlap at typical and 0 to 15% at the slow corner.
     - serious
     - Bands about 1.1% apart, at least 2.0% of tuning at typical and 1.5 band steps over the slow corner's
       own range, about 105 MHz/V.
     - vco bench, rows vco_low, vco_high, band_overlap and kvco_ratio at every corner over each corner's own
       usable range. The crossings are not yet run.
   * - R3
     - The loop-gain terms multiply. A 3-bit trim, the landing-point gain against the chord and Icp*R1 give a
       product of 0.72 (3.4 us relock) or 1.33 (2.7 MHz).
     - serious
     - 5-bit pump trim in steps of at most 4%, the band whose landing is nearest the middle tap, gain measured
       across the bracketing taps, varactor flat to 1.12:1 over the landing window, Icp*R1 within 5%, N in the
       trim target.
     - The loop bench sets the trim from the corner's measured landing gain and pump current. The model's
       bandwidth, phase-margin and relock rows are not yet built.
   * - R4
     - At 12.8 at the fast corner the code jumps from tap 0 to tap 26 while the same edge is still in the chain,
       so clk_fb falls and rises again and the modulator steps twice.
     - serious
     - The DTC registers all 12 code bits on one edge about 4 ns after each feedback edge, from a kit delay
       chain. P0 and P1 stay on the feedback edge.
     - model bench, row dtc_edges: the DTC on transistors with its code driven by the co-simulated modulator
       and coder through the loop deck's bridges and kit buffers, over the residue sequences of 12.8, 12.99
       and 13.44. Then the count rows.
   * - R5
     - A flip-flop used as the phase-sign detector decides 40 to 190 ps away from the pump's balance point,
       so the gain LMS stalls at 12 to 30% gain error.
     - serious
     - A symmetric NAND-latch arbiter on the rising edges of UP and DN, with a 7-bit offset trim that a servo
       drives to equal early and late decisions.
     - The arbiter and its trim are built in the PFD. The model bench sweeps the feedback offset in 1 ps steps
       across the arbiter's flip at trims 64 and 80 at each corner, with the pump's zero charge from the same
       deck (suisen/arbiter.py), and the model takes every LMS sign through that decision point at the servo's
       trim. The spur row (model.spur_dbc) calibrates from the typical presets, whose gain is 34% high at slow
       and 22% low at fast, and tests calibrate from 20% high and low and from an arbiter 30 ps off
       (tests/test_calibration.py). Logic bench case gain_and_offset: the RTL's servo brings the arbiter from
       40 ps off to within 2 ps of the pump's zero-charge point.
   * - R6
     - The LMS pairs a sign with the wrong cycle's residue when the sign's clock-to-output and the LMS clock's
       insertion delay overlap at the slow corner.
     - serious
     - The sign is captured in the clk_fb domain on the next edge through two flip-flops and paired with the
       residue delayed to match, with the input delay constrained in the flow.
     - Logic bench case sign_timing: the sign changing 0.2 ns before and 1 ns after the clk_fb edge gives the
       same coefficients at every edge; tests/test_lms.py runs both timings against the model. The logic fault
       (lms_late_residue) pairs each sign with the next edge's residue and fails case lms_13p44. The input
       delay in the flow is not yet built.
   * - R7
     - Relock to 1 ppm is never reached near integer words, because the DTC's residual error leaves a steady
       3 to 5 ppm ripple.
     - serious
     - Relock is judged on the step run less a run settled at the new word with the same modulator state, and
       the steady ripple is printed beside it.
     - Model relock at 12.90 to 12.99, 13.10 to 13.01 and 13.00 to 13.005. Not yet built.
   * - R8
     - The loop bench at one corner needed 38 minutes on the critical path and the benches over 240
       core-minutes.
     - serious
     - A 0.8 us run from a 50 ps step, only the comparison's figures in the loop bench, faults aimed at short
       benches, minutes set.
     - The loop bench's CPU time at typical is recorded in the README. The loop bench uses the two-run form,
       and its transistor run and settling run each name their CPU time. The whole transistor loop for 0.8 us
       (make loop-full) has not been run yet. A whole CI run on 8 cores is timed in the README.
   * - R9
     - The fine step scales with cap_cmim and the tap with MOS capacitance, which move apart by 18% from slow
       to fast, so 1.2 taps at slow is 1.0 at fast.
     - serious
     - Fine capacitors of MOS gate capacitance matched to the tap loads, at least 1.25 taps at the fast corner.
     - model bench, row dtc_fine_span at every corner. The crossings are not yet run.

Moderate findings
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A 1% word change stays outside the 80 ps window for about 0.7 us, so loss of lock fires on every retune.
     - moderate
     - See S5, which replaces this fix.
     - Logic bench case word_changes: no loss-of-lock or time-out interrupt after a 0.78% change within a
       band and 1% changes across a band boundary.
   * - M2
     - clk_fb has no clock until the oscillator runs, so P0, P1 and the DTC code are unknown at start-up.
     - moderate
     - Every register has an asynchronous reset, released synchronously in its own domain.
     - The modulator and coder reset in the RTL tests, and the logic bench's reset_outputs case (row reset):
       every output of synth_ctrl is known after reset with clk_fb stopped.
   * - M3
     - Near integer words the residue hardly moves, so LMS gets almost no signal and can drift.
     - moderate
     - Adaptation pauses while the residue spans less than a quarter of its range over 1024 cycles.
     - Logic bench case near_integer: at 13.001 the gain and tap weight do not move over 16384 cycles.
   * - M4
     - The power table understated the divider buffer, dummy and first divider cell.
     - moderate
     - The budget is 60 mW.
     - loop bench, row power.
   * - M5
     - The DTC coder's multiply in one cycle is at risk at the slow Liberty corner.
     - moderate
     - A pipeline stage is allowed, with the residue delayed to match.
     - Row setup_slack. Not yet built (no flow run).
   * - M6
     - P0 and the second cell's modulus signal had no CMOS-to-CML level shift into the first divider cell.
     - moderate
     - Shifters in div23_cml.
     - mmd bench (own row modulus_window) and the count rows.
   * - M7
     - Closed-loop peaking of 2.2 to 3.4 dB cuts the spur allowance near the bandwidth to about 1.35 ps.
     - moderate
     - DTC targets of 0.7 ps INL and 0.15% gain error.
     - Model spur row (model.spur_dbc) over 25 fractional words, among them 12.984, 13.012, 13.016 and 13.02,
       whose spur falls at 1.5 to 2.5 MHz, near the bandwidth.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The NAND-latch arbiter decides while UP and DN are both high, and the PFD reset returns it to idle about
       150 ps later, so the LMS, which samples on the next feedback edge about 8 ns later, reads no sign.
     - serious
     - A second latch holds each decision, and the window flag likewise, until the next comparison.
     - pfd bench (own rows held_sign and held_window): the held sign and window flag sampled 7.5 ns after
       early and late feedback edges of 20 and 150 ps.
   * - S2
     - A cold start at 13.0001 leaves the DTC gain at its default, and at 13.001 the type-II overshoot after each
       residue wrap makes the sign detector drive the gain the wrong way. The failure flag stays clear.
     - serious
     - Calibrate at a fixed word with many residues (such as 13.237) at start-up and between bursts, scale the
       gain to the wanted period, and pause adaptation while the residue repeats below about 5 MHz.
     - Model: the calibration runs at 13.237, and a test retunes to 13.0001 and 13.001 and finds the gain held
       while the carry count says the residue repeats below 5 MHz; the spur row includes 13.0002, 13.001 and
       12.999. Logic bench: every cold start calibrates at 13.237, case near_integer holds the gain at 13.001,
       and cases lms_12p8 and lms_13p44 bring a stored gain 20% off to within 1% with the tap weight held.
   * - S3
     - Starting at 13.25 with 20% gain error and 40 ps of arbiter offset, the offset servo stops 15 ps off
       balance and the gain LMS then stalls with over 6% error, which leaves -32 dBc at 13.01.
     - serious
     - The offset servo keeps running alongside the gain and tap-weight adaptation, all three pause during a
       relock, and a case starts from a wrong gain and offset at 13.25.
     - Model: a test calibrates from a gain 20% high with the arbiter 40 ps off balance and then runs at 13.25
       (tests/test_calibration.py). Logic bench case gain_and_offset: from a preset gain 20% high and the
       arbiter 40 ps off, the gain at 13.25 within 1% and the offset within 2 ps of the pump's zero.
   * - S4
     - The routed logic can move P0 and P1 by 1 ns or more after clk_fb, and differently, so the divider can
       take one old and one new bit and divide by 12 or 15. The count row passes on zero-delay logic.
     - serious
     - The window after the divider's output edge in which P0 and P1 may change is stated with the divider,
       and the divider bench changes them at both ends of it. The flow must constrain both outputs to it, and
       the deck must run with the routed minimum and maximum delays.
     - mmd bench (own row modulus_window) at both ends of the window. The flow constraint and the routed-delay
       deck are not yet built.
   * - S5
     - Lock stays high through a commanded retune, so a converter that polls lock starts its burst on the old
       lock, and the full 256-cycle count lets lock return at once and raise a false loss-of-lock interrupt.
     - moderate
     - Lock and its 256-cycle count clear at every word change. Only the interrupt is masked, until lock
       returns or a time-out raises it.
     - Logic bench case word_changes: lock falls at the write and rises within 3 us, with no loss-of-lock or
       time-out interrupt, within a band and across a band boundary both ways. The lock count is 64 cycles.

Review of the first loop
------------------------

The landed first loop was reviewed once by reading its netlists, benches and RTL and by scratch simulations on
its own blocks at typical.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After the pump's switches open, 90.9 fC (down) and 41.5 fC (up) still reach the output at 0.6 V, some
       more than 2 ns later, so the PFD and pump deliver -29 to -34 fC a cycle at zero phase error and the loop
       settles 223 to 278 ps late.
     - serious
     - The off-state dummy switches take each switched source node to a low-impedance level about 0.1 V past
       its mirror gate, the sources are short and both outputs are cascoded.
     - pfdcp bench, row pfdcp_offset at every corner.
   * - L2
     - The mirror gates kick by -46 mV (down) and +17.5 mV (up) during each pulse, so the on-currents are 117
       and 140 uA against 154 uA at DC and the loop gain is 14% below its preset.
     - serious
     - 13.5 pF on each mirror gate and small capacitors from upb and dn that cancel the kick, which keep the gates
       within 1 mV. Near balance the later flip-flop's chain is still rising when the common reset comes, so
       its switch opens up to 20 ps early and the pair's slope there is about 19% high. Three attempts are in
       the failure notes.
     - pfdcp bench, row pfdcp_icp_r1 at every corner, not met (18.8 / 18.6 / 19.6%) and pending.
   * - L3
     - The down switch, driven from Q_N through a pass gate and an inverter, turns off 48 ps after the up switch,
       about 6 fC or 45 ps of offset.
     - serious
     - Both sides take Q of the same flip-flop through the same chain, an inverter for one line and a pass gate for
       its complement, sized to switch the pump's 50 fF lines fully within the reset pulse.
     - pfdcp bench, rows pfdcp_offset and pfdcp_overlap.
   * - L4
     - The down/up current ratio is 0.96 at 0.3 V, 1.02 at 0.5 V and 1.14 at 0.9 V, so the offset moves 40 ps
       over the tuning range.
     - serious
     - Both outputs cascoded, and the reference legs built as replicas of the output stacks.
     - pfdcp bench, row pfdcp_mismatch over 0.43 to 0.77 V.
   * - L5
     - The reset overlap is 435 ps because the reset waits for the sign arbiter, which multiplies every mismatch
       and about doubles the pump's noise share.
     - serious
     - Flip-flops of the project's own with a fast reset, one sg13g2_a21oi_2 that folds en into the reset, and the
       sign and window arbiters on the buffered edges outside the reset path.
     - pfdcp bench, row pfdcp_overlap (at most 250 ps at every corner), and the pfd bench's held_sign and
       held_window rows on the new detector. The jitter row (model.jitter_ps) takes the pump's noise weighted
       by the measured overlap.
   * - L6
     - The DTC gain preset is 3.8% high: delays for residues 0.8 to 0 span 519 ps against 500 ps in the settling
       run, a +-9.5 ps sawtooth at 12.8.
     - serious
     - The DTC's select is a transmission-gate mux and its fine drivers are scaled with their capacitors (the two
       faults that bent its transfer), and it is characterised with the divider's pulse, the PFD as its load
       and the codes changed after the slowest output edge. Its pattern at 12.8 is 0.42 ps at typical in its own
       bench (python3 -m suisen.dtc at typical, by hand). The loop's preset is the fine steps in one divider
       input period at the word, as the LMS would set it, not in the DTC bench's 625 ps period, which was 4.2%
       high at 13.34.
     - The settling run's pattern at every corner (rows lock_tt and lock), and the model's calibration, which
       scales the gain to each word. The controller scales the calibration's gain by the calibration word over
       each slot's word, and logic bench cases lms_12p8 and lms_13p44 bring a stored gain 20% off to within 1%.
   * - L7
     - The transistor run is not started in lock: the tuning node drifts from 0.50 to 0.70 V during start-up
       and the error grows to 694 ps in 14 cycles, so no correction is shown.
     - serious
     - The tuning node is held at a ladder tap through the pump's hold gate until the loop closes, with the tap,
       band and word chosen from the settled frequencies at the taps measured at the corner, and the filter and
       varactor nodes preset to their settled values, and the pump's mirror and cascode gates with them.
     - loop bench, rows loop_wrong_corrections and loop_start_hold (the tuning node within 5 mV of its preset
       until the loop closes) at every corner, both met in the whole CI run of commit 9e7fddf.
   * - L8
     - The loop bench's trim uses the pump's measured current, which the controller can't know.
     - moderate
     - The trim follows the controller's rule, from the oscillator gain measured on the landing band and the
       nominal 150 uA.
     - loop bench (pump_trim). The model's bandwidth rows are not yet built.
   * - L9
     - The vco bench reads each point 1.5 to 3.5 ns after start, before the varactor bias and the tuning node
       settle, so its readings are high.
     - minor
     - The bench keeps its short reads. ``make vco-settled`` runs bands 0 and 15 at both ends of the usable
       range for 600 ns and compares. At commit 239b26e the short reads were at most 356, 175 and 698 ppm
       high at typical, slow and fast (1.29, 0.60 and 2.62 MHz).
     - The settled runs, stated beside the vco rows in the README.
   * - L10
     - The varactor is inversion-mode sg13_hv_nmos with the control on source and drain, not thick-oxide MOS on
       a shared well, and the bank's switches are off at 0 V of Vgs while the tank swings their drains down
       0.59 V.
     - serious
     - sg13_hv_pmos in a shared n-well on the control voltage, in accumulation with every gate biased above
       it, and a bank drive with the switch gate low and the drains pulled high when off (B2).
     - vco bench, the four vco rows at every corner with the new varactor, in the whole CI run named in the
       README; the drawn array and bank are not built yet (layout_varactor and layout_capbank, pending).
   * - L11
     - One whole CI run takes about 100 of its 120 minutes, with the typical transistor and settling runs one
       after the other.
     - serious
     - A 16-tap DTC, KLU on the transistor run, only the plotted vectors saved, a shorter start-up, the
       transistor and settling runs of a corner side by side, the loop bench started first and its settling
       run at a lower priority than its transistor run.
     - The whole CI run's wall time on 8 cores, recorded in the README: 40.1 minutes for commit 9e7fddf, and
       48.0 minutes for commit f77a933, over the 45-minute aim, since the vco and quad benches with their real
       loads hold the job slots for the first 9 minutes.
   * - L12
     - Quadrature misses 1.5 ps with mismatch at every corner (worst of ten 1.64 / 2.80 / 1.30 ps), from the
       output buffer pair's offset over div2's 7 mV/ps edge.
     - serious
     - div2's edge steepened by a raised clock bias, lower tails and loads and three devices a side, for
       about 13 mW more at typical.
     - quad bench, row quadrature, ten samples at each corner.
   * - L13
     - Benches load blocks with ideal capacitors or stand-ins and feed them from ideal bias: the quad bench's
       divider buffer into 40 fF, the divider into 5 fF, the PFD's flags into 5 fF, the DTC's clock pin into
       5 fF, the tank into two HBT pairs, and div2, the buffers, the oscillator and the divider from ideal
       currents or resistors.
     - serious
     - Each block drives its next stage (the divider's first cell, the DTC and the PFD behind it, the logic's
       kit flip-flops and buffers, div2 with its four buffers) and takes its bias from the bias block.
     - quad, mmd, pfd, vco, model and loop benches.
   * - L14
     - The quad spacing, the PFD's sign and window figures, the DTC characterisation and the loop bench's
       landing and preset have no tests.
     - moderate
     - The quad and PFD figures are computed in Python from the decks' waves, and each of these has tests with
       a known answer, a worst in both orders and garbled input.
     - tests/test_quad.py, tests/test_pfd.py, tests/test_benches.py and tests/test_loop.py in CI.
   * - L15
     - The datasheet gives power locked at 1.6 GHz from a run that was not in lock.
     - minor
     - Power is read over the last four reference cycles of the transistor run, after the loop has closed and
       pulls in, at every corner. It is at the landing word near 13.3 to 13.4, not 12.8, which the datasheet
       says.
     - loop bench, loop.power_mw at every corner, row power at typical.

Review of the changed plan
--------------------------

After L1 to L11 the plan changed (sign detector off the reset path, pump dummies, bank drive, varactor in a
shared n-well, a 16-tap DTC, the transistor run held at a tap) and was reviewed once more by hand and with
short numpy models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A switched source node held 50 mV from its on-state voltage still passes 84 uA at Vov 0.2 V, so a small
       off-state offset does not switch the current off.
     - serious
     - Each dummy takes its source node to a level made by a diode at an eighth of the unit current density,
       about 0.1 V past the mirror gate.
     - pfdcp bench, row pfdcp_offset.
   * - C2
     - With cascodes at 1.14 V the down stack at Vov 0.30 to 0.47 V keeps only 65 to 87% of its current at the
       0.3 V compliance floor, and the loop gain's low end falls to 0.79 to 0.84 against 0.85.
     - serious
     - Sources of L=0.15u keep every pump device's Vov near 0.21 V at code 31 at slow. The currents stay within
       about 4% of their 0.6 V value at 0.3 V and at vdd less 0.3 V, except the down side at code 31 at slow
       (-5.8% at 0.3 V).
     - pfdcp bench, slopes at both ends of the trim range (slope_lo_ua, slope_hi_ua) and row pfdcp_mismatch.
       The model's bandwidth rows are not yet built.
   * - C3
     - The pump's zero-charge point moves up to 6 ps across the landing window, so an offset servo that runs
       only before LMS leaves 6 ps after a retune (1.9% gain error, about -34 dBc) and walks 82 ps through a
       relock.
     - serious
     - The offset servo runs continuously in lock, all three coefficients pause while the window flag is set,
       and each slot stores its offset.
     - Model: the model bench measures the pump's zero-charge offset at 0.43, 0.6 and 0.77 V at each corner and
       the model moves the pump's balance with the tuning voltage. The spur row retunes from the calibration
       word to every word of its sweep, which lands across the window, with the servo running, and a test
       retunes across a 5 ps move of the zero and restores a stored slot's offset. Logic bench case
       landing_window: after retunes between the two ends of band 8's range the offset lies within 2 ps of the
       pump's zero at each.
   * - C4
     - 127 fine steps of 0.4 ps span 51 ps, 0.77 of a 66 ps tap.
     - serious
     - A fine range of about 1.3 taps (about 0.7 ps at typical), one or two taps of margin at fast, the coarse
       code clamped at the last tap.
     - model bench, row dtc_fine_span at every corner.
   * - C5
     - The middle tap is half of vdd (0.571 V at slow, 0.631 V at fast) while the bench assumed 0.6 V, and the
       hold reaches C1 through about 29 kOhm (0.66 us), so a 30 mV miss is 955 ppm and the 50 ps step grows to
       92 ps in ten cycles.
     - serious
     - The tap is measured at the corner, C1, the tuning node and the varactor gates are preset to their settled
       values, and the word is chosen from the settled frequency at the tap with a fractional part between 0.3
       and 0.7.
     - loop bench, rows loop_wrong_corrections and loop_start_hold.

Review of the block benches
---------------------------

After the loop settled at every corner and the block benches were loaded by their next stages, the unbuilt
model, controller and layout were worked through the measured blocks by hand, and the PFD and pump were
measured once more on an independent transfer bench at typical and slow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The PFD's pulse-width difference changes 1.24 ps per ps of offset within about 60 ps of balance, so the
       loop gain in lock is about 1.2 times the gain at large errors and the trim rule's bandwidth lands near
       2.7 to 2.9 MHz. The hold ladder hangs on vdd, so the gain measured across its taps moves 5% with the
       supply.
     - serious
     - The ladder carries a copy of the pump's reference through filter units, so its spacing tracks Icp*R1
       within 0.7% over the corners and a 5% low supply. A detector linear through balance was attempted and
       not taken (the failure notes, attempt 4). The controller aims its trim at the gain in lock instead, 1.03
       of nominal with the pump's charge slope near balance as its nominal, which the re-centred pump now has
       (D6), and the model takes the PFD and pump's measured charge against offset over +-1 ns.
     - model bench, rows bandwidth_low, bandwidth_high, phase_margin and relock_within_band at every corner,
       with the controller's trim at every landing point from 12.8 to 13.44; model.balance_gain_ratio and
       model.tap_spacing_mv beside them. pfdcp_icp_r1 is met since D6; pfdcp_mismatch stays pending at fast. Logic
       bench cases band_centre, band_midway, gain_low and gain_high: the RTL's gain count over 16384-cycle
       windows within 3% of the model's.
   * - B2
     - A band change is not a step. Bank bits turn off through about 300 kOhm in about 0.4 us and on in tens
       of ns, so a 1000 to 0111 change reads 1111 for 0.25 us and the relock is lost.
     - serious
     - Each bit has a thick-oxide level shifter from vdd to vdd25 that drives the switch gate and, in the
       other phase, the drains' rppd pull-ups: gate low and drains pulled up when off, gate high and drains
       emptied by a small clearing device when on. Every bit now reaches 90% of its step within 4.0 ns both
       ways (model.bank_switch_ns 3.63, 3.96 and 3.72 ns). The model applies each bit's measured steps, and band search still waits
       BAND_WINDOW.settle cycles after each band change.
     - model bench, rows bank_switch (at most 20 ns) and bank_skew (at most 10 ns) of the project's own, and
       row relock with the cases 0.4% either side of every band boundary in both directions
       (model.relock_across_band_us), in the whole CI run named in the README. The off-state Q at 0.4 V a side
       is printed as model.bank_off_q. Logic bench case word_changes: relocks across the boundary of bands 8
       and 9 both ways, with the bank's measured steps, raise lock within 3 us.
   * - B3
     - The tap-weight LMS regressed on the residue has no error signal of its own, runs to its rail from the
       slow presets and accepts weights the fine stage can't reach.
     - serious
     - Regress the tap weight on the fine code's distance from its middle, clamp it to the fine span and flag
       the clamp.
     - Model: the tap weight is regressed on twice the fine code less the weight, on taps whose whole fine
       range the period reaches, clamped to 32 to 127 with the clamp counted as a rail, and stored as its mean
       over 16384 edges. The spur row calibrates from the typical presets at slow and fast, and a test finds a
       weight of 100 from the preset 95. Logic bench cases presets_slow and presets_fast: the RTL calibrates
       from the typical presets on the slow and fast fits with no rail and the gain within 1%, and dtc_coder
       takes no tap weight outside 32 to 127 (tests/test_rtl.py).
   * - B4
     - The transistor run is not started in lock: its first error is -77 / -92 / -214 ps against +50, because
       the lead never covers the reference path and the band bits sit on vdd, which is 0 V in the operating
       point.
     - serious
     - Band bits on the bench supply, and a lead of 50 ps plus the reference path measured in each run by a
       short deck of the same bridge, buffers and loads.
     - loop bench, rows loop_first_error (+51.6 and +53.4 ps at typical and slow) and loop_first_error_down
       (-46.6 ps at fast, started early) in the whole CI run of bdc44a0, which close it. Row agreement stays
       pending for the first cycles after the hold (D8).
   * - B5
     - The settling run's 100 ps step limit reads the DTC's tap 2% long, a +-6.5 ps ramp in its settled error.
     - moderate
     - A 10 ps step limit in the settling run.
     - loop bench, loop.dtc_slope_pct beside loop.phase_error_ps, and row agreement.
   * - B6
     - The varactor's 1.18 to 1.42 pF on vtune was not counted, which moves the ripple pole from about 5.3 to
       3.6 MHz and costs about 6 degrees.
     - serious
     - C2 resized so that with the varactor's control capacitance it gives the planned pole, the model's C2
       taken as that sum at the landing point, and a fitted capacitor on vtune in the behavioural oscillator.
       C2 is now 0.75 pF beside the new varactor's 1.22 to 1.26 pF, its well included (D7).
     - model bench, row phase_margin at every corner (57.1, 58.6 and 54.4 degrees), with model.c2_total_pf
       beside it (1.99, 2.05 and 1.94 pF); loop bench, loop.varactor_pf; both in the whole CI run named in the
       README.
   * - B7
     - loop.wrong_corrections judged a 2 ns window mean that carried C2 relaxing into C1, and every first
       error was negative, so the up side was never shown.
     - moderate
     - The tuning node's step across each pump pulse is judged, and the run starts with the feedback late.
     - loop bench, row loop_wrong_corrections at every corner, started late at typical and slow and early at
       fast (row loop_wrong_corrections_down), so both signs are judged in the whole CI run of bdc44a0: 9, 10
       and 0 of 10. The row stays pending, no longer for the pump's settling (loop.gate_drift_mv under 0.3 mV)
       but because the step is read inside the pump's give-back after each pulse (failure notes).
   * - B8
     - clk_fb carries an ideal 5 fF in place of the logic's clock pin. The lock flag rises about 2.75 us after
       a 1% retune, so a converter that polls lock sees a relock near 3 us.
     - minor
     - The logic's clock pin is a kit sg13g2_buf_2 on clk_fb in both loop runs. The model prints the time from
       each word change to lock rising under the controller's rule beside the relock. The controller counts
       64 cycles in a row within 80 ps (register LOCK.count), so that lock rises within 3 us of every 1%
       retune at every corner in the model.
     - loop bench, loop.reference_path_ps (the path includes the clock-pin buffer); model bench,
       model.lock_rise_us.

Review after the model and the controller
-----------------------------------------

Two whole CI runs on clean clones of the landed project were read, and four reviewers each took one part: the
jitter estimate, the transistor run's start, the logic bench's time and the kit's Magic generators. The rows
below are those that the sign-off, bank, varactor and pump work answer. D3 and D4 belong to the jitter work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - .ci/run on a clean clone ended SIGNOFF FAIL after 61.5 minutes, twice: the logic bench, at a lower
       priority beside eight benches each with its own workers (load 24 to 39 on 8 cores), did not finish within
       its 20 minutes. The whole run took about 300 to 350 core-minutes against the plan's 200.
     - serious
     - The logic bench with clk_ref in the simulator and one Python entry a feedback edge through a wrapper of
       its own, the longest cases first; no bench lowers its priority; every bench takes nproc over the benches
       that signoff runs at once as its workers; shorter decks in the model, vco, mmd, quad and pfd benches;
       the filter's fault aimed at a margin bench at fast and the pump's fault at the offset row at typical.
     - The whole CI runs of bdc44a0 and 7e440ec on clean clones, with each bench's wall and CPU time in the
       README (section Cores and CPU time). The logic bench's cases now run on Verilator with clk_ref made in
       the wrapper, in 3.5 CPU minutes against 7.9 and about 14 before this work, every result file equal to
       Icarus's. Not closed: the runs took 225, 255.5, 209.2 and 307.8 core-minutes (the last the whole CI run
       of 51f9199, with div2's clock amplifier), over the 200 of the plan, since the settling run costs 14 to 19 CPU minutes a corner at its
       10 ps step (failure notes, Whole CI run over 200 core-minutes).
   * - D2
     - The transistor run's supply ramp pulled the pump's reference chain 14 to 159 mV off, and its mirror gates
       were still 10 to 103 mV off after the close, so the pump's balance moved within the ten cycles.
     - serious
     - Every inner node of the pump and of its bias leg clamped to its settled share of vdd by a 1 S
       behavioural current, exactly zero from 2.5 ns; the start passes removed.
     - loop bench, loop.gate_drift_mv of 0.28, 0.25 and 0.23 mV at typical, slow and fast in the whole CI run of
       bdc44a0. loop_wrong_corrections stays pending, since its cause was not the pump's settling (failure
       notes, Tuning node read inside the pump's give-back), and loop_start_hold now misses at fast.
   * - D5
     - The varactor ladder's taps were undecoupled and hung on vdd25, 22 to 25 kOhm each with their feeds, so
       the ladder set most of the oscillator's phase noise at 1 MHz and moved every offset with the supply.
     - serious
     - The ladder is filter units fed with 40 uA from the bias block (output ib_var), so every tap is a
       multiple of the filter unit's I x R, and each tap is decoupled by 33.6 pF of thick-oxide gate
       capacitance (a corner near 120 kHz). The vco bench prints the supply pushing.
     - vco bench, vco.pushing_mhz_per_v of -4.5 MHz/V at typical against -61.5 with the first cut's ladder;
       make ladder-noise, the oscillator's phase noise by source at 1 MHz with and without the tap
       capacitors (README, section Jitter and spur); the jitter rows at every corner.
   * - D6
     - The pump's charge slope near balance was 178, 159 and 201 uA at typical, slow and fast against 150, and
       with the oscillator gain above plan the controller's trims landed at 1 to 6 of 31.
     - serious
     - The pump's reference is seven units instead of six, so its slope near balance at trim 16 is the planned
       150 uA over R1's spread; the controller's nominal is that slope, and its trim table follows. The
       varactor is sized for about 112 MHz/V at the landing points, so the trims land near the middle.
     - pfdcp bench, row pfdcp_icp_r1 at every corner; model bench, model.trim_min and trim_max (13 to 21 over
       the corners in the whole CI run named in the README).
   * - D7
     - The phase margin had 1.4 degrees to spare at fast, and the new varactor's control capacitance, its well
       included, was still to come.
     - moderate
     - C2 of 0.75 pF, sized from the new varactor's measured control capacitance (1.22 to 1.26 pF with an
       estimate of the well's junction) for at least 53 degrees at every corner and landing point.
     - model bench, row phase_margin at every corner (54.4 degrees at fast in the whole CI run named in the
       README), with model.c2_total_pf beside it; margin bench at fast.
   * - D8
     - The model was replayed on the vco bench's landing frequency, which the transistor oscillator missed by
       -407 ppm at slow, and the agreement was a share of the peak error, so a model with no loop read about
       35% and one with half the pump's gain about 17%.
     - serious
     - The transistor run's replay on the run's own hold frequency (loop.f0_residual_ppm printed), its agreement
       judged on the error's change from the first cycle, and a test on a recorded run.
     - loop bench, row agreement with loop.f0_residual_ppm beside it (-14.4, -396.2 and +91.0 ppm in the
       whole CI run of bdc44a0); tests on the recorded typical run, where the model with no loop reads 70.4%
       and half the pump's gain 17.1% (a listed miss). The row stays pending at 60.1, 65.4 and 41.8%.
   * - D9
     - The only retune that kept its band was 13.00 to 13.005, a 0.04% step, so relock_within_band and the
       statement about retunes of up to 1% within a band rested on it alone.
     - moderate
     - The model bench takes retunes of up to 1% from the landing points of the lowest and the highest band that
       span at least 0.5%, up and down from both ends of each band, so that they keep their band at the corner
       it runs, beside the named cases and those across every band boundary.
     - model bench, row relock_within_band and row relock, in the whole CI run named in the README.
   * - D10
     - One write of SELECT loaded the slot selected before, since the sequencer read SELECT in the cycle its
       storage loaded.
     - serious
     - The sequencer acts on the write one cycle later.
     - Case word_changes: slot, codes, word and relock after one write.
   * - D11
     - div2 saw 0.7 V a side in its bench against the oscillator's 0.2 to 0.34 V; with mismatch the spacing
       reached 4.3 ps at slow.
     - serious
     - A clock amplifier in div2.
     - Quad bench from the oscillator.
