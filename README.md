# suisen-synth

suisen-synth is a fractional-N clock synthesizer IP on IHP SG13G2. It multiplies a 125 MHz reference to an LC
oscillator at 3.2 to 3.36 GHz and divides it by two into quadrature clocks at 1.6 to 1.68 GHz, the sampling clock
of a four-way time-interleaved ADC that retunes between bursts. The loop is a type-II charge-pump PLL. A
first-order delta-sigma modulator dithers a three-cell multi-modulus divider between ratios 12 to 14, and a
segmented DTC delays each divider edge by the modulator's residue, so the phase detector sees an almost constant
phase and the loop can keep a wide 2 MHz bandwidth for fast relock. The oscillator's varactor is the
tuning-curve-compensated array of the GNSS synthesizer paper (Section 3.2), which keeps the gain flat within
each of sixteen bands: three pairs of thick-oxide MOS in accumulation on one shared n-well on the control
voltage, each gate AC-coupled to the tank and biased from its own tap of a decoupled ladder that the bias block
feeds. Circuits are hand-written SPICE on the kit's devices, the logic is SystemVerilog, and the
benches and measurements are Python around ngspice.

## Block diagram

```
             +-----+   up/dn  +----+        +-----+  vtune  +-----------------+  tank  +------+  I,Q  +----------+
ref_in ----->| PFD |--------->| CP |------->| LPF |-------->| VCO             |------->| div2 |------>| outbuf x2|--> out_i, out_q
  125 MHz    |     |<--+      +----+   ^    +-----+         | coil, capbank,  |        +------+       +----------+    150 fF each
             +-----+   |        ^      |                    | varactor        |            |  I
              sign,win |     trim,hold |                    +-----------------+            v
                       |               |                         ^ band              +----------+   +-----+ 12..14
                       |            bias (beta multiplier, Vbe/R) ---------------------> | outbuf   |-->| mmd |---+
                       |                                                                +----------+   +-----+   |
                       |   clk_fb  +-----+   code[11:0]   +-------------------------+      p0,p1,p2 ^            |
                       +-----------| DTC |<---------------| dsm1 -> dtc_coder (RTL)  |--------------+            |
                                   +-----+<---------------+-------------------------+                          |
                                      ^  clk_fb clocks the logic                                                |
                                      +-------------------------------------------------------------------------+
```

## Results

Every figure below names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so every transistor figure is from the schematic, and every model figure
comes from the model fitted to schematic block benches at the same corner. "The whole CI run" is .ci/run on a
clean clone of commit 51f9199 (`signoff run signoff/synth.toml`, then the faults), with an empty HOME, on 8
cores, the first with div2's clock amplifier and the quad bench driven by the oscillator (section Cores and CPU
time).

| Figure | Value (tt / slow / fast) | Limit | Run | Source |
|---|---|---|---|---|
| vco.f_low_ghz | 3.022 / 2.908 / 3.154 GHz | at most 3.2 | the whole CI run, vco bench (div2, its buffers and the bias block as in the core) | schematic |
| vco.f_high_ghz | 3.543 / 3.405 / 3.698 GHz | at least 3.36 | same run | schematic |
| vco.overlap_min_pct | 114.4 / 63.9 / 164.2 % | at least 30 | same run | schematic |
| vco.kvco_ratio | 1.126 / 1.144 / 1.193 | at most 1.6 | same run | schematic |
| vco.pushing_mhz_per_v (no row) | -5.45 / -6.74 / -6.92 MHz/V | | same run, the band nearest 3.28 GHz at the middle control voltage with vdd25 5% either way (-61.5 MHz/V with the first cut's ladder on vdd25, band 7 at 0.6 V, typical, one short run by hand) | schematic |
| quad.spacing_error_ps | worst of 10 mismatch samples 0.69 / 1.19 / 0.48 ps | at most 1.5 | the whole CI run, quad bench | schematic |
| model.dtc_range_ps | 1087 / 1522 / 787 ps | at least 625 | the whole CI run, model bench | schematic |
| model.dtc_fine_span | 1.331 / 1.268 / 1.447 | at least 1.1 | same run | schematic |
| model.dtc_extra_edges | 0 / 0 / 0 | 0 | same run | schematic |
| model.bandwidth_min_mhz | 2.266 / 2.266 / 2.218 MHz | at least 1.4 | same run, every word from 12.8 to 13.44 in steps of 0.01 with the controller's band and trim | model |
| model.bandwidth_max_mhz | 2.377 / 2.487 / 2.344 MHz | at most 2.6 | same run | model |
| model.phase_margin_deg | 57.2 / 58.6 / 54.4 deg | at least 50 | same run | model |
| margin.phase_margin_deg (own row margin_fast) | 54.4 deg at fast | at least 50 | the whole CI run, margin bench (the linear loop's blocks alone) | model |
| model.jitter_ps (rows jitter and jitter_stretch) | 0.806 / 1.342 / 0.572 ps, stretch not met at slow | at most 1.5 (stretch 1.2) | the whole CI run, model bench, by source in section Jitter and spur | model, estimate from .noise and impulse sensitivity of the schematic |
| model.spur_dbc | -59.6 / -57.1 / -57.5 dBc, worst of 25 words | at most -40 | same run | model, with the DTC, arbiter and pump from their schematic benches |
| model.peaking_max_db (no row) | 2.16 / 1.85 / 2.60 dB | | same run | model |
| model.trim_min, trim_max (no row) | 15 to 18 / 18 to 21 / 13 to 17 | | same run, the trims that the controller chooses over the landing points | model |
| model.bandwidth_trim0_mhz, trim31 (no row) | 1.35 and 3.68 / 1.26 and 3.52 / 1.47 and 3.82 MHz | | same run, middle word with the trim at either end | model |
| model.relock_us | 2.040 / 2.104 / 2.232 us, stretch not met | at most 3 (stretch 1.5) | same run, the worst retune, which keeps its band | model |
| logic.word_change_relock_us (no row) | 1.936 us at typical (the change within band 5; 1.848 and 1.872 us across the boundary of bands 8 and 9, with the fits of commit 960a0ed) | at most 3 | the whole CI run, logic bench, case word_changes: the RTL controller after one write of SELECT, until the 32-period mean of the frequency that the plant's integrating capacitor gives stays within 1 ppm of the new word | model, stepped by the RTL |
| model.relock_within_band_us (own row relock_within_band) | 2.040 / 2.104 / 2.232 us | at most 3 | same run, the retunes that keep their band | model |
| model.relock_across_band_us (no row) | 1.752 / 1.824 / 2.136 us | | same run, 0.4% either side of each band boundary, both ways | model |
| model.lock_rise_us (no row) | 1.256 / 1.400 / 1.144 us | | same run, lock under the controller's rule (64 cycles in a row within 80 ps), worst retune | model |
| model.relock_ripple_ppm (no row) | 8.9 / 14.3 / 10.0 ppm | | same run, 32-cycle mean frequency of the settled runs | model |
| model.bank_switch_ns (own row bank_switch) | 3.63 / 3.96 / 3.72 ns | at most 20 | same run, the slowest bank bit's time from its code to 90% of its step, on or off | schematic |
| model.bank_skew_ns (own row bank_skew) | 1.35 / 0.94 / 2.09 ns | at most 10 | same run, the largest difference between one bit's on time and any bit's off time | schematic |
| model.bank_off_q, bank_on_q (no row) | 79.2 and 26.5 / 87.5 and 15.1 / 71.9 and 42.1 | | same run, the whole bank with every bit off and every bit on at 0.4 V a side, 3.3 GHz | schematic |
| model.balance_gain_ratio (no row) | 1.274 / 1.292 / 1.220 | | same run, charge slope within 15 ps of balance over 150 to 300 ps, trim 24 | schematic |
| model.c2_total_pf (no row) | 1.992 / 2.053 / 1.944 pF (varactor 1.236 / 1.223 / 1.262 pF) | | same run | schematic |
| model.tap_spacing_mv (no row) | 96.5 / 92.8 / 101.5 mV (Icp*R1 tracking, see the failure notes) | | same run | schematic |
| pfd.sign_errors (own row held_sign) | 0 / 0 / 0 | 0 | the whole CI run, pfd bench, the pump and the logic's flip-flops as loads | schematic |
| pfd.win_errors (own row held_window) | 0 / 0 / 0 | 0 | same run | schematic |
| pfdcp.offset_ps (own rows pfdcp_offset and, at tt, pfdcp_offset_tt) | +3.1 / +5.2 / -1.3 ps | -10 to 10 | the whole CI run, pfdcp bench | schematic |
| pfdcp.icp_r1_error_pct (own row pfdcp_icp_r1) | 2.1 / 2.0 / 2.8 % (slope 153 / 136 / 172 uA near balance, R1 14.01 / 15.70 / 12.51 kOhm) | at most 5 | same run | schematic |
| pfdcp.mismatch_pct (own row pfdcp_mismatch) | 2.36 / 0.64 / 4.18 %, not met at fast | at most 3 | same run | schematic |
| pfdcp.overlap_ps (own row pfdcp_overlap) | 171 / 236 / 130 ps | at most 250 | same run | schematic |
| pfdcp.slope_lo_ua, slope_hi_ua (trim 0 and 31, no row) | 86 and 262 / 77 and 232 / 98 and 294 uA | | same run | schematic |
| mmd.count_errors (own row modulus_window) | 0 / 0 / 0 | 0 | the whole CI run, mmd bench, the DTC with the PFD and clock pin behind it as load | schematic |
| loop.phase_error_ps | 2.68 / 3.30 / 3.32 ps (first error +52.8 / +51.1 / -50.4 ps) | at most 15 | the whole CI run, settling run of the loop bench | schematic with behavioural oscillator and dividers |
| loop.dtc_slope_pct (no row) | -0.22 / -0.31 / +0.32 % | | same run | schematic with behavioural oscillator and dividers |
| loop.first_error_ps (own rows loop_first_error at tt and slow, loop_first_error_down at fast) | +50.7 / +50.3 / -46.0 ps | 40 to 60 (fast -60 to -40) | the whole CI run, transistor run of the loop bench | schematic |
| loop.hold_error_mv (own row loop_start_hold) | 3.72 / 1.89 / 6.16 mV, not met at fast | at most 5 | same run | schematic |
| loop.gate_drift_mv (no row) | 0.34 / 0.29 / 0.28 mV | | same run, the pump's mirror gates' largest distance from their settled values after the close, in 1 ns means | schematic |
| loop.wrong_corrections (own rows loop_wrong_corrections, and loop_wrong_corrections_down at fast) | 5 / 10 / 0 of 10, not met at tt and slow | 0 | same run | schematic |
| loop.wrong_cycles (no row) | 1 / 1 / 0 of 10 | | same run, the filter's net charge from one pulse to the next | schematic |
| loop.count_errors | 0 / 0 / 0 over 14 / 13 / 14 divider periods | 0 | same run | schematic |
| loop.power_mw | 78.1 / 51.7 / 107.5 mW, the row at typical (58.5 / 40.9 / 77.4 before div2's clock amplifier) | at most 90 at typical | same run, last four reference cycles, at words 13.323 / 13.352 / 13.408 (1.665 / 1.669 / 1.676 GHz out) | schematic |
| loop.f0_residual_ppm (no row) | -129.7 / -129.8 / -212.2 ppm | | same run, the transistor oscillator's frequency in the hold against the vco bench's read | schematic |
| loop.agreement_pct | 53.8 / 44.0 / 16.9 %, not met at tt and slow (settling run 12.0 / 12.0 / 8.8, transistor run 53.8 / 44.0 / 16.9) | at most 20 | the whole CI run, loop bench, the model fitted to its own block figures and replayed from each run's start | model against schematic |
| logic.failures (row logic_bench) | 0 of the checks of 17 cases | 0 | the whole CI run, logic bench (section The controller) | RTL against the model fitted to schematic block benches |
| logic.cases (row logic_cases) | 17 | at least 7 | same run | RTL against the model |
| logic.unknown_outputs (row reset) | 0 | 0 | same run, case reset_outputs | RTL |

Power is read in the transistor run over its last four reference cycles after the loop has closed, at the
landing word, not at 12.8. The divider and DTC are the
only parts whose current scales with frequency, so 1.6 GHz would read slightly lower. The steeper
divide-by-2 that brought quadrature within its limit drew 7.8 mA against 2.6 mA at typical, which took the
synthesizer from 46.9 to 58.5 mW. Its clock amplifier, which gives the clock pairs 0.55 to 0.7 V from the
oscillator's own swing (finding D11), and its wider pairs take div2 to 14.2 to 15.0 mA at typical (quad bench)
and the synthesizer to 78.1 mW.

The vco bench reads each point 1.2 to 2.7 ns after its run starts, and the loop and model benches' band curves
1.5 to 3.5 ns after it, before the varactor bias and the tuning node settle; the two reads agreed within 85 ppm
at typical and 35 ppm at slow (by hand at commit 48af725). `make vco-settled` runs bands 0 and 15 at 0.3 V and vdd less 0.3 V for 600 ns and reads the last 20 ns.
At commit 239b26e (before the steeper divide-by-2, which that run does not include) the short reads were high
by at most 356, 175 and 698 ppm at typical, slow and fast (1.29, 0.60 and 2.62 MHz, band 0 at the top of the
range at typical and fast, at the bottom at slow), and by at least 92 ppm. Band 0's gain between the two points
reads 1.5% high at fast and 0.35% high at typical. The vco bench's 5 ps step also reads the frequency low from
the trapezoidal rule's dispersion: band 9 at 0.5 V at typical gives 3.2004 GHz there and 3.2029 GHz at 200 steps a
cycle in the oscillator noise bench's run, 780 ppm apart. All four vco rows keep their margins against these
errors.
doc/tuning_curves.png is drawn by `make plots` (the vco bench at typical, schematic) on commit 26ea105, before
div2's clock amplifier and the re-centred xcfix, which moved the typical vco figures by 0.2% or less (f_low
3.027 against 3.022 GHz in the whole CI run).

Every bench loads its block with the next stage and takes its bias from the bias block as the core does. The
oscillator drives div2 and its four buffers, the divide-by-2's divider buffer drives the divider's first cell,
the divider drives the DTC with the PFD behind it, the DTC's output drives the PFD and a kit buffer for the
logic's clock pin, and the PFD's flags drive the controller's first kit flip-flops. The quad bench runs the
oscillator chain as synth_top joins it (bias block, oscillator, div2, its four buffers, the first divider cell),
with the tuning node held through the filter's resistor at a band and control voltage near 3.2 GHz at each
corner (band 9 at 0.5 V, band 5 at 0.6 V, band 14 at 0.47 V), and fails unless the output period is within 1% of
625 ps; it reads the spacing from 12 ns, once div2's coupling networks have settled. The quad and PFD figures
are computed in Python from the waves that their decks write (suisen/quad.py and suisen/pfd.py, with tests).

On the model, the loop's bandwidth stays within 2.22 to 2.49 MHz and its phase margin at or above 54.4 degrees
over every landing point at every corner, and every retune relocks within 2.24 us. The retunes that keep their
band (the named cases that do, and retunes of up to 1% from both ends of the lowest and the highest band) take
2.04 to 2.24 us, and those across a band
boundary 1.75 to 2.14 us, because every bank bit reaches 90% of its step within 4.0 ns of its code either way
(model.bank_switch_ns 3.63 / 3.96 / 3.72 ns, model.bank_skew_ns 1.35 / 0.95 / 2.09 ns). Each bit's thick-oxide
level shifter drives its switch gate low and its drains' pull-ups high to turn it off, and the gate high with a
small device emptying the drains to turn it on (finding B2). With every bit off the bank's quality at 0.4 V a
side is 79.2 / 87.5 / 71.9 at typical, slow and fast (26.5 / 15.1 / 42.1 with every bit on).
The controller's trims land at 15 to 18, 18 to 21 and 13 to 17 at typical, slow and fast, within the middle half
of the 5-bit range (finding D6): the pump's charge slope near balance at trim 16 is the planned 150 uA within
2.8% over R1's spread, the controller takes that slope as its nominal, and the varactor gives 104 to 124, 96 to
113 and 104 to 124 MHz/V at the landing points (52 to 62, 48 to 57 and 52 to 62 at the divider input). C2 is
0.75 pF beside the varactor's 1.22 to 1.26 pF on vtune, its well included, which holds the phase margin at
54.4 degrees at fast (finding D7). The jitter and spur rows are met at every corner on the model (section
Jitter and spur below).

The settling run settles within 3.4 ps at every corner. In the transistor run the pump's mirror gates stay within
0.34 mV of their settled values after the close at every corner, the first phase error at the PFD is +50.7 and
+50.3 ps at typical and slow and -46.0 ps at fast, and the divider counts right. Each bank bit's level shifter
starts at the state of its strapped band bit (a .nodeset, since with vdd at zero in the operating point a clear
bit's latch has no pull on one side). The varactor's ladder taps start at their settled values through the
operating point, since the bias block is on from the bench supply. The tuning node holds within 3.8 mV of its
preset until the loop closes at typical and slow, but 6.16 mV at fast, where the oscillator starts before its
kick and the varactor pushes the tuning node up as the swing grows (loop_start_hold, pending). The tuning node's
step across the pump pulses does not follow the phase error in 5 and 10 of the ten cycles at typical and slow
(0 at fast; 1, 8 and 0 in the whole CI run of 830dc4f, before div2's clock amplifier): after every pulse the tuning node dips about
1 mV for 3 to 4 ns as the pump's switched-source and cascode nodes give charge back, and the step is read inside
that dip. The filter's net charge over each cycle goes the wrong way only in the first cycle after the hold at
typical and slow (loop.wrong_cycles). The transistor run's change from its first cycle agrees with the model's
within 16.9% at fast, which meets the row there, but not at typical and slow (53.8 and 44.0%, against 154.5 and
117.8% in the whole CI run of 830dc4f, where the run's error first rose from +54.2 ps at the close to about +61 ps
while the model's replay fell to about +43 ps; in this run the error at typical holds near +51 ps for three
cycles and falls to about +36 ps after 13 while the replay falls to about +28 ps, doc/lock_transient.png); the run's hold
frequency is 130, 130 and 212 ppm below the vco bench's read at typical, slow and fast. Why the run at typical and slow falls
more slowly than the model's replay is not analysed yet. Both rows stay pending with their attempts in doc/failures.rst (Tuning node read inside
the pump's give-back, Model compared on another oscillator).

doc/lock_transient.png is drawn by `python3 -m suisen.loop plot --folder FOLDER --plot doc/lock_transient.png`
from the typical loop bench's run folder of the whole CI run; it shows both runs' phase errors with the model's
replay and the settling run's tuning voltage. `make loop` runs the bench at one corner and draws the same plot.

The PFD and pump's charge slope within 15 ps of balance is 1.22 to 1.29 times their slope at large errors,
because the later flip-flop's chain is still rising when the common reset comes and its switch opens up to
20 ps early. The pump's reference is therefore seven units, not six, so the slope near balance at trim 16 is
the planned 150 uA (126 uA of DC current at typical), and pfdcp_icp_r1 is met within 2.8% at every corner. The
same early switch-off takes the up/down mismatch to 4.18% at fast (pending, four attempts in doc/failures.rst).
The model uses the measured charge curve over +-1 ns.

The CPU time of every bench in the whole CI run is in section Cores and CPU time.

## The loop model

suisen/model.py is a sampled loop with one state update a reference cycle. At each reference edge the feedback
edge's error is the divider input's phase, counted against the ratios the modulator set, plus the DTC's delay
for the code the coder set at the previous edge. The pump then puts the charge that the PFD and pump's measured
curve gives for that error on C2, the filter relaxes exactly over the cycle (R1 in series with C1, beside C2),
and the divider input's phase integrates the landing band's measured curve along the relaxing tuning voltage.
C2 is the filter's own plus the varactor's control capacitance at the landing point. A band change moves the
tank's 1/f^2 by each bank bit's measured switching step, turning on and off. The modulator and the DTC coder
are the RTL's arithmetic and pipeline, register for register, so the controller's bench can close its loops
around the same model.

The model bench (`python3 -m suisen.model_bench`, bench model) measures at the corner what the model needs
(suisen/blocks.py): the bands that cover 3.2 to 3.36 GHz over the corner's usable range, the varactor's control
capacitance at 10 MHz, each bank bit's switching step with the tank swinging (printed as model.bank_switch_ns,
the slowest bit's time to 90% of its step either way, and model.bank_skew_ns, the largest difference between one
bit's on time and any bit's off time), the bank's quality with every bit off and on at 0.4 V a side (model.bank_off_q
and bank_on_q), the PFD and pump's net charge a
cycle against offset over +-1 ns at trims 0, 16, 24 and 31, the hold ladder's taps, R1, C1 and C2, and the DTC's tap
delays, fine step and extra edges. It then works out, at every landing point from 12.8 to 13.44 in steps of
0.01, the band and the trim that the controller chooses (the band whose landing is nearest the middle tap, the
gain counted over 16384 reference cycles at the two taps that bracket the landing point, the nominal 150 uA of
charge slope near balance and the 5-bit trim), and the linearised loop's closed-loop -3 dB bandwidth and phase
margin there. The trim aims at 1.03 of the nominal loop gain in lock. The PFD and pump's charge slope within
15 ps of balance is 1.22 to 1.29 times their slope at 150 to 300 ps (finding B1; the bench prints it as
model.balance_gain_ratio), so the pump's DC current is below 150 uA by that ratio. Relock is run in the time domain for the retunes 12.90 to 12.99, 13.10
to 13.01, 13.00 to 13.005, 12.8 up 1% and 13.44 down 1%, retunes of up to 1% that keep their band (up and down
from both ends of the lowest and the highest band that span at least 0.5% at the corner), and 0.4% either side of
every band boundary in both directions, each from the settled loop with the stored codes of the new word. It is judged on the 32-cycle mean
frequency of the step run less a run settled at the new word whose modulator reaches the same residue at the
change, and the bench prints the settled run's ripple and the time until lock rises under the controller's rule (64
cycles in a row within 80 ps) beside it. model.relock_within_band_us gathers the retunes that keep their band,
and model.relock_across_band_us those that the bank's switching time holds up.

## Jitter and spur

Jitter is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise analysis and
its devices are silent in a transient, so no noiseless run is read as random jitter. The model bench measures,
at the band, landing voltage and trim that the controller chooses for 12.8 (1.6 GHz):

- the oscillator's impulse sensitivity from one transient of the oscillator with its loads, 200 steps a cycle,
  with 24 charge kicks of 5 fC spread over one cycle (suisen/oscnoise.py), and .noise at 16 bias points across
  the cycle with the tank held at each by sources and 23 other nodes held at their points through 1 kH
  inductors, which leave them free above 1 kHz, grouped into tail, pair, bias, coil, varactor ladder, bank and
  loads.
  The ladder's noise modulates the varactor's capacitance, so its path is the frequency's measured
  sensitivity to each ladder tap. Each group's free-running phase noise is white / f^2 + flicker / f^3, from
  the effective impulse sensitivity's rms and mean value (Hajimiri and Lee);
- the pump with both switches on and the bias block, weighted by the measured reset overlap (white by the
  duty, flicker by its square), R1, the kit buffer that drives the PFD's reference input, and the DTC at tap 8
  and fine 64 (suisen/loopnoise.py). The reference buffer's and the DTC's timing noise holds each stage at its
  switching threshold, with nodes held by sources to reach that operating point, and divides the integrated
  noise by the edge's slew, so these two are upper estimates: a stage held at threshold keeps its full gain
  and bandwidth for longer than a real edge takes to pass.

suisen/jitter.py shapes each source with the model's loop, linearised at the landing point: noise entering at
the PFD as time (the reference, its buffer, the DTC, its quantisation to the fine step as white noise of
step^2 / 12 at the reference rate, and the pump's current over the detector's gain) through G / (1 + G), and
the oscillator's and R1's through 1 / (1 + G). The reference's own phase noise is an input of the IP, taken as
an assumed crystal profile of -120 dBc/Hz at 1 kHz falling 20 dB a decade to -150 dBc/Hz, and listed as its own
line. model.jitter_ps integrates the sum from 10 kHz to 50 MHz.

The controller's calibration runs in the model (suisen/model.py, Lms and Arbiter) in the arithmetic that its
RTL must match: a sign-data LMS on the DTC gain regressed on the residue, the tap weight regressed on twice the
fine code less the weight on taps whose whole fine range the period reaches, and the arbiter's offset servo,
each sign taken through the arbiter's measured decision point (1 ps sweeps at arbiter trims 64 and 80,
suisen/arbiter.py) and reaching the update two edges after the edge that made it. The servo runs first and then
with the others, all three pause while the window flag is set and until lock returns after a word change, and
the gain and weight pause while the modulator's carries say the residue repeats below 5 MHz. The weight is
stored as its mean over 16384 edges and held, since it toggles between the two codes either side of the true
weight. The pump's zero-charge offset is measured at 0.43, 0.6 and 0.77 V and moves the model's balance with
the tuning voltage, and the DTC's fine stage is taken code by code from 17 measured codes on tap 8, fitted with a
weight for each bit and a square term (largest misfit 0.03 to 0.05 ps). model.spur_dbc calibrates the loop from
the typical presets at 13.237 and then retunes to each of 25 fractional words from 12.8 to 13.44, among them
12.999, 13.0002 and 13.001 and the words whose spur falls at 1.5 to 2.5 MHz near the bandwidth, with the servo
running, and reads the largest line of the output's phase over 16384 cycles after 4096 (flat-top window), as
20 log10(pi A) with A the line's amplitude in output cycles.

Figures from the model bench of the whole CI run, model fitted to the schematic's block benches, estimates. The
oscillator's bias group carries the beta multiplier's noise through the varactor's ladder as an upper bound
(the phase noise by source below):

| Source, integrated 10 kHz to 50 MHz at 1.6 GHz | tt | slow | fast |
|---|---|---|---|
| DTC (upper estimate) | 0.759 | 1.295 | 0.519 ps |
| pump | 0.131 | 0.170 | 0.104 ps |
| reference (assumed profile) | 0.106 | 0.105 | 0.107 ps |
| oscillator, bias (its ladder path included) | 0.111 | 0.135 | 0.120 ps |
| oscillator, pair | 0.081 | 0.132 | 0.067 ps |
| R1 | 0.080 | 0.088 | 0.069 ps |
| reference buffer (upper estimate) | 0.075 | 0.121 | 0.051 ps |
| pump bias | 0.059 | 0.062 | 0.054 ps |
| oscillator, coil | 0.057 | 0.092 | 0.041 ps |
| oscillator, varactor | 0.049 | 0.060 | 0.043 ps |
| oscillator, tail | 0.047 | 0.060 | 0.038 ps |
| DTC quantisation | 0.047 | 0.062 | 0.037 ps |
| oscillator, bank and loads | 0.017 | 0.029 | 0.011 ps |
| total (model.jitter_ps) | 0.806 | 1.342 | 0.572 ps |

The limit is 1.5 ps and the stretch row's 1.2 ps, missed at slow. The DTC's upper estimate is most of the
total, mainly its mux output and fine-stage nodes, which slew at 2.7 to 6 V/ns. In the whole CI run of commit
6a66a4b, whose model takes each sign three feedback edges after its comparison as the RTL does, the worst spur
was -59.4, -56.8 and -58.9 dBc (at 12.999, 13.001 and 13.208), against -40. The calibration from the typical
presets found gains of 862, 646 and 1099 at 13.237 against the DTC bench's 860.7, 643.3 and 1101.7 and tap
weights of 95, 100 and 87 against 95, 100 and 87, and reached no rail. (In the run of 8c68764, with the signs
two edges late, the spur was -59.4, -57.0 and -58.0 dBc.) The oscillator's free-running phase noise at 1 MHz from its 3.2 GHz
tank, by source group, is below (schematic, estimates of the same method, band 9, typical). The first cut's
column is `python3 -m suisen.oscnoise --band 9 --vtune 0.468` on commit 38a8c02, whose varactor was
inversion-mode sg13_hv_nmos on an undecoupled ladder from vdd25. The other two are `make ladder-noise` (band 9
at 0.5 V) on commit 00196b3, before div2's clock amplifier and the re-centred xcfix (not rerun since): the
varactor as built, and a copy of the leaf cells without the three tap capacitors.

| Group, L(1 MHz) in dBc/Hz | first cut | ladder without its capacitors | as built |
|---|---|---|---|
| tail | -125.3 | -125.1 | -125.1 |
| pair | -120.6 | -120.4 | -120.4 |
| bias | -122.2 | -96.2 | -117.3 |
| coil | -123.7 | -123.5 | -123.5 |
| varactor (its ladder, feeds and devices) | -115.7 | -116.8 | -124.5 |
| bank | -133.4 | -134.4 | -134.4 |
| loads | -143.6 | -143.4 | -143.4 |
| total | -113.1 | -96.1 | -114.0 |

Each group includes the frequency modulation that its devices give through the varactor's ladder and gates.
The ladder now carries 40 uA from the bias block, so the beta multiplier's flicker reaches every tap: without
the tap capacitors it would set the oscillator's noise (-96.2 dBc/Hz through the ladder), and with them it
falls to -118.7 dBc/Hz. That figure is an upper bound, because the fit of the frequency noise as white plus
flicker over 1 kHz to 1 MHz does not carry the taps' pole near 120 kHz; the simulated frequency noise at 1 MHz,
1.2 Hz/rtHz, gives about -121 dBc/Hz. The ladder's own resistors and the gates' feeds fell from -115.7 to
-124.5 dBc/Hz. Inside the loop's 2.2 to 2.5 MHz bandwidth the loop suppresses all of these, and
model.jitter_ps carries each group through the loop at every corner. doc/phase_noise.png is the
phase noise by source at typical, drawn by the model bench of the whole CI run into its run folder;
`make phase-noise` runs the model bench at one corner and redraws it. The bench runs every block deck, the
oscillator's kicked transient and bias points, the loop blocks' .noise and the DTC's edge count within its share
of the cores (section Cores and CPU time), each started as soon as the blocks it needs are in. It took 11.0 to
11.0 minutes a corner with two workers in the whole CI run.

## The controller

synth_ctrl (rtl/) is the controller. It runs on two clocks at the reference rate: clk_ref, the buffered
reference, and clk_fb, the DTC's output. clk_fb does not run until the oscillator does, so every register has an
asynchronous reset released synchronously in its own domain (reset_sync). Levels cross between the domains
through two flip-flops (sync_level), and every multi-bit transfer is held still behind a toggle handshake.

| Module | Clock | Function |
|---|---|---|
| sequencer | clk_ref | start-up, calibration, slot searches, word changes and recalibration, each wait a counter with a time-out that raises the calibration failure |
| band_search | clk_ref | binary search of the bank code at the middle tap, the band whose landing is nearest the middle tap, the gain between the bracketing taps and the pump trim |
| edge_counter | both | feedback edges over a count window; the window's start and stop cross with the same latency, so the count is within one edge |
| cmd_link | both | the word and the three LMS accumulators to clk_fb (start, load, average), and a snapshot of the accumulators back |
| lock_detect | clk_ref | lock after LOCK.count cycles in a row inside the window, loss after 8 cycles outside it in a frame of 64 |
| regs | clk_ref | the register block that PeakRDL generates from regs/synth.rdl, with an APB port |
| dsm1, dtc_coder | clk_fb | the modulator and the DTC coder; the coder takes no tap weight outside 32 to 127, which the fine stage can't reach |
| lms | clk_fb | the sign-data LMS on the DTC gain, the tap weight and the arbiter trim, bit for bit as the loop model's Lms |

A write of CTRL.start enables the bias, waits 2 us for the oscillator and loads the calibration word (CAL_WORD,
13.237, whose residue takes many values) with the cold-start presets. Band search holds the tuning node at the
middle tap and tries the four bank bits from the top, keeping each bit while the band still reaches the word,
which a count of at least BAND_WINDOW.cycles feedback edges in as many reference cycles shows. It then counts
the band it found and the next lower one and keeps the one whose count is nearer the window, which is the one
whose landing is nearer the middle tap. Each window starts BAND_WINDOW.settle cycles (1 us) after the last band
change, which leaves the bank (whose bits switch within a few ns) and the tuning node time to settle. The gain is then counted over 16384 cycles at
each of the two taps that bracket the landing, after 2 us at each, and the trim is the number of entries of a
31-entry table (the model's rounding edges of its trim rule, suisen.model.trim_thresholds) that the count
difference does not exceed. The loop closes, and the LMS runs for CAL_EDGES.adapt cycles: the offset servo
first, then the gain and the tap weight as well. The tap weight's mean over 16384 edges is stored and held, the
gain settles for CAL_EDGES.settle more cycles, and the lock wait ends the calibration.

Each slot whose WORD.valid is set is then searched with the loop open, and the controller stores its band and
trim, the calibration's gain scaled by the calibration word over the slot's word (a 54-step restoring
division), and the calibration's tap weight and offset. The loop then closes on the slot that SELECT names.
Every write of SELECT is a word change: the present coefficients go back to their slot, lock and its count
clear at once, the new slot's band and trim reach the core on the next clk_ref edge and its word and
coefficients reach clk_fb through the link. Only the loss-of-lock interrupt is masked, until lock returns or
LOCK.timeout cycles pass, which raises INTR_STATE.timeout (S5). CTRL.recal returns to the calibration word with
its band and trim, runs the LMS, and rescales every slot's gain and tap weight from the result, each slot
keeping its own offset (C3).

The LMS's arithmetic is the loop model's. The sign and window flag of each comparison are taken on the falling
clk_fb edge after it and again on the next rising edge, and the update is made on the rising edge after that,
paired with the residue and fine code of the edge that made the comparison, so the sign may change anywhere
from before the clk_fb edge at the flip-flops to well after it (R6). The gain is regressed on the residue, the
tap weight on the fine code's distance from the middle of its range, on full taps only and clamped to 32 to 127,
and the servo moves the trim toward equal early and late decisions. All three pause while the entry's window
flag is set and after a word change until 128 entries in a row are inside the window; a fresh calibration
adapts at once, with only the window flag holding off its large errors. The gain and the tap weight also pause
while the carries over 1024 edges say that the residue repeats below 5 MHz (S2, M3), and the tap weight adapts
only at the calibration. A coefficient at a clamp for 4096 updates sets the calibration failure.
tests/test_lms.py runs rtl/lms.sv in Icarus against model.Lms over five streams of 16000 to 28500 edges, with
the sign changing 0.2 ns before and 1 ns after the clock, and compares every output at every edge.

The lock count is 64 cycles, not the 128 of the first plan, so that lock rises within 3 us of a 1% retune in the
model, whose model.lock_rise_us uses the same count: 2.69, 1.88 and 2.04 us after the worst retune at typical,
slow and fast in the whole CI run of commit 6a66a4b, against 3.20, 2.38 and 2.55 us with 128 cycles in that of
8c68764. doc/registers.md is the register table, regs/regs.h the C
header and rtl/regs.sv with rtl/regs_pkg.sv the register block; `make regs` regenerates all four from
regs/synth.rdl, and the [[rebuilt]] entries in signoff/synth.toml compare the committed files with fresh ones.
PeakRDL-markdown prints the slot's register file once for each of the four slots, each with the base offset
0x40; the absolute addresses it gives (0x40, 0x60, 0x80 and 0xA0) are right.

### Logic bench

The logic bench (`python3 -m suisen.logic`, bench logic in signoff/synth.toml) drives synth_ctrl in cocotb on
Verilator against the analog side of the loop model (suisen/plant.py with benches/logic/bench.py): the reference
and clk_fb as edges, the divider's count from the controller's p0 to p2 at the held or closed-loop frequency, the
DTC's delay of the controller's code, the pump's charge into the filter at each comparison, and the arbiter's
held sign and window flag at the controller's trim. In closed loop each cycle is stepped as model.Loop steps it
(tests/test_plant.py checks 300 cycles against it). Its blocks are the model bench's fit, read from
tests/cases/model_fit_tt.json, model_fit_slow.json and model_fit_fast.json, which `make -j3 logic-fit` writes
(the model bench with --fit, on the tree of commit 960a0ed, before div2's clock amplifier and the re-centred
xcfix, so about 0.75% of band frequency and 0.6% of xcfix behind the circuits of the whole CI run; fits of
the present circuits stopped one case, failure notes, Logic fits regenerated with the clock amplifier). The
fits hold the bands that cover the word range at their corner (4 to 10 at typical, 0 to 6 at slow, 8 to 15 at
fast), and
word_changes takes its band within a band among those whose neighbours the fit holds; the search's trials of the other bands use the
nearest measured band moved by the bank bits' fitted steps, which keeps their order but not their spacing.

Icarus 13 can't compile the register block that PeakRDL-regblock writes (its hardware interface is an unpacked
struct), so the bench simulates synth_ctrl after Yosys has read it (`read_slang --keep-hierarchy`, `proc`,
`write_verilog`), with every instance kept as a module of its own so that the cases can probe the sequencer and
the LMS. A wrapper used by the bench alone (benches/logic/synth_ctrl_bench.sv) makes clk_ref, each clk_fb pulse
and the arbiter's sign and window flag at the times that Python gives it, so Python is entered once a feedback
edge, and a held sign that does not change costs nothing. The plant counts time from the clock's start, so
that the two runs of the sign_timing case in one simulation see the same numbers. The cases run on one
Verilator build of the wrapper, in which only the wrapper's ports and the probed state are public
(benches/logic/synth_ctrl_bench.vlt), and give the same checks and figures on Icarus (`python3 -m suisen.logic
--icarus`). The reset test runs on synth_ctrl alone on Icarus, since Verilator has no unknown values.
Every case is self-checking and writes its checks; the bench prints logic.failures (failed checks and cases that
gave no result), logic.cases, logic.unknown_outputs and logic.word_change_relock_us, the slowest relock of
word_changes. That relock reads the frequency that the plant's integrating capacitor (C1, behind R1) gives,
because the 32-period mean of the plant's own cycle count still ripples by up to 1.6 ppm once settled; the model
bench takes that ripple out by comparing against a settled run, which the logic bench can't run beside the
controller. The cases run side by side in their own simulators, on
the bench's share of the cores, the longest first. A planted capture of the sign on the rising clk_fb edge instead of the falling one made sign_timing fail (by hand
on the tree of commit 513f4f4, first difference at edge 46700 of 77103).

| Case | Covers | Checks |
|---|---|---|
| band_centre, band_midway | R1, B1 | cold start with slot 0 at band 8's middle and midway between bands 8 and 9: the chosen band lands between 0.35 V and vdd less 0.35 V on the curve, and the measured gain is within 3% of the model's count of the same windows |
| gain_low, gain_high | R1, B1 | the same with the oscillator's gain scaled by 0.8 and 1.28 (a 1.6:1 range) |
| presets_slow, presets_fast | B3 | cold start on the slow and fast fits from the typical presets: no calibration failure, the gain within 1% of the DTC's period over its fine step, the tap weight off its clamps |
| word_changes | S5, M1, B2 | a change within a band of 80% of that band's range (13.29417 to 13.39728, 0.78%, at typical in the whole CI run) and 1% changes across the boundary of bands 8 and 9 both ways, with stored codes, each by one write of SELECT: lock falls at the write and rises within 3 us, neither the loss-of-lock nor the time-out interrupt is raised, the sequencer's slot, the band and trim at the core and the word in the clk_fb domain are the slot written, and the frequency stays within 1 ppm of the new word from at most 3 us after the write |
| near_integer | M3, S2 | a slot at 13.001: the gain and tap weight do not move over 16384 cycles |
| sign_timing | R6 | two cold starts with the sign changing 0.2 ns before and 1 ns after the clk_fb edge: the same coefficients at every edge |
| gain_and_offset | S3, R5 | cold start with the preset gain 20% high and the arbiter 40 ps off balance, then 13.25: the gain within 1% and the offset within 2 ps of the pump's zero-charge point |
| landing_window | C3 | retunes between the two ends of band 8's range (0.51 and 0.73 V at typical): the offset within 2 ps of the pump's zero at each |
| lms_12p8, lms_13p44 | S2 | a stored slot's gain written 20% high at 12.8 and 20% low at 13.44: the gain within 1% after 30000 cycles |
| recalibration | S2, C3 | slot 1 after an invalid slot 0: the slot's stored gain equals the calibration's scaled by the words, and after CTRL.recal the controller returns to the slot, locks, and its gain lies within 1% |
| calibration_fails | | a DTC a quarter as long, which needs a gain of 3443 and a tap weight past the fine stage's 127 steps: the calibration failure and its interrupt rise, and lock is never claimed (the lock wait that ends the calibration times out) |
| loss_of_lock | | a 2 ns step of the reference's phase in lock (the plant steps the divider's phase by as much, since only the difference reaches the PFD): lock falls and the loss-of-lock interrupt is raised |
| registers | | reset values and the slots' stride as the host reads them |
| reset_outputs | M2 | every output of synth_ctrl after reset, with clk_fb not running, is 0 or 1 (logic.unknown_outputs) |

The logic fault (tests/faults/lms_late_residue.patch) pairs each sign with the residue of the next feedback
edge. Its [[fault]] runs the logic bench's 13.44 case alone and expects it to fail; by hand on the tree of
commit 74be8f0, with the new fits, the gain went from 674 to 502 against 847.7.

## How the loop is verified

The loop bench (`python3 -m suisen.loop loop`, bench loop in signoff/synth.toml) measures at the corner what the
preset needs: the ladder taps of the pump's hold, the tuning curves of the bands near each tap, the varactor's
control capacitance at the landing point, the filter's R1, C1 and C2, the DTC's tap delays and fine step, and
the reference's path from the logic's bridge to the PFD. The whole transistor loop at 50 steps an oscillator
cycle is too slow for a 0.8 us run in CI, so the bench uses two runs, as the specification allows, and runs
them side by side:

- the settling run, with a behavioural oscillator, divide-by-2 and divider (a phase integrator fitted to the
  landing band's measured curve, with a capacitor of the varactor's measured control capacitance on vtune, and
  the divider's threshold count in the co-simulated logic), and every other block on transistors, for 0.8 us
  from the loop's closing at a 10 ps step limit; it gives loop.phase_error_ps, the peak deviation of the phase
  error from its mean over the last 32 reference cycles, and loop.dtc_slope_pct, how much faster than the
  residue the DTC's delay rises in that run;
- the transistor run, with every analog block on transistors, started in lock and run for ten reference cycles
  after the loop closes; it gives loop.hold_error_mv, loop.first_error_ps, loop.wrong_corrections,
  loop.count_errors, loop.power_mw and loop.gate_drift_mv, and keeps its phase errors in
  transistor_phase_error.txt in the run folder.

The bench also measures the PFD and pump's charge curve at the loop's trim and the preset tuning voltage beside
the runs, fits the same model to its own block figures, and replays it from each run's first error, tuning
voltage and modulator residue over that run's cycles. For the settling run the model takes the behavioural
oscillator's own law, and loop.agreement_settle_pct is the largest difference as a share of the run's peak
error. For the transistor run the model takes the landing band's frequency from the run's own hold (the
oscillator's mean frequency from 14 ns to the close, less the gain times the tuning node's mean offset from the
preset), and loop.f0_residual_ppm gives that frequency's distance from the vco bench's read. Its
loop.agreement_transistor_pct is judged on the error's change from its first cycle: the largest difference of
model and run, each taken as its change from the first cycle, as a share of the run's largest change, so that a
model with no loop reads near 100% (70.4% on the recorded typical run in tests/cases/loop_replay_tt.json).
loop.agreement_pct is the worse of the two.

The preset follows the controller's rules. The pump's hold gate holds the tuning node at a ladder tap (about
0.5, 0.6 and 0.7 V at typical, five, six and seven filter units carrying a copy of the pump's reference, so the
spacing tracks Icp*R1). The bench takes the first tap, in the order middle, high, low, at which a band's settled
frequency gives a word of 12.8 to 13.44 whose fractional part lies between 0.3 and 0.7, so that the DTC works,
and within that tap the band whose fractional part is nearest 0.5. The pump trim follows the model's controller
rule from the oscillator gain measured on the landing band and the nominal 150 uA, never from the pump's
measured current, which the controller can't know. The DTC's tap weight comes from its own characterisation at
the corner, and its gain is the number of fine steps in one divider input period at the word, the value that
the LMS settles to.

The transistor run takes its operating point with vdd25 up, vdd at 0 and the bias enabled from a bench supply,
because the whole deck's operating point fails with both supplies up, then ramps vdd over 1 ns and kicks the
tank with a 0.5 mA, 50 ps current pulse at 4 ns, which stands in for the noise that starts a real oscillator.
The band bits sit on the bench supply, so the bank is in its band from the start. The pump's gates sit on 1.35
to 13.5 pF, which its 10 uA reference would take about 0.6 us to charge (cold start is about 0.25 ms), so the
bench clamps every inner node of the pump and of the bias leg that feeds it (ib_cp, the reference diode, the
mirror and cascode gates, the off levels) to its settled share of vdd through the operating point and the
ramp, by a behavioural current of 1 S times the node's distance from it, scaled to exactly zero from 2.5 ns. The
settled values come from the powered operating point of the hold deck (bias, pump with the hold on at the
landing tap and trim, filter and tank). The tuning node and the pump's output side (tap, up_drain, dn_drain) are
clamped at their fixed settled voltages from 10 ps to 2.5 ns, because shares of vdd there drained the tuning node
through the hold switch during the ramp. The filter's inner node and the varactor's gate nodes start at their
settled values by .ic. The hold is released as the loop closes. The bench's own wrapper around the logic starts
the 125 MHz reference one period after the fifth feedback edge, ahead of the next one at the logic's bridge by
the reference's measured path plus 50 ps at typical and slow, so that the feedback reaches the PFD 50 ps late,
or less 50 ps at fast, so that it arrives 50 ps early and a downward correction is judged too (rows
loop_first_error_down and loop_wrong_corrections_down). The loop closes 2 ns after that edge. loop.hold_error_mv is the largest distance of the tuning node's 1 ns mean from its preset before the
loop closes. loop.wrong_corrections counts the ten cycles after the loop closes whose step of the tuning node
across the pump pulse (the mean over two divider input periods after the pulse less the mean over two before
it, each 0.2 ns clear of the pulse) opposes the phase error. loop.wrong_cycles, printed beside it, counts the
cycles whose net charge on the filter from one pulse to the next opposes the error.

In both runs the modulator and the DTC coder run as RTL in ngspice through d_cosim on Icarus, and their outputs
reach the blocks through kit buffers (sg13g2_buf_2). The co-simulated logic is synth_ctrl's own rtl/dsm1.sv,
rtl/dtc_coder.sv and rtl/reset_sync.sv in a wrapper that holds the presets; the sequencer, band search and
LMS do not act in these runs, whose codes are preset. The logic's clock pin is a kit buffer on clk_fb. The preset
band and trim codes, which are constant in these runs, are strapped to supplies to save the simulation time of
their drivers. Both runs use ngspice's sparse solver, since KLU ran out of memory on the settling deck and lost
the transistor run's operating point at slow with the varactor's ladder on the bias block, and both runs save only
the vectors that the figures use. ngspice can reject a time step after the
co-simulated logic has run to its end, and the logic then takes that step's input a few picoseconds late; the
runner counts such steps back and fails a run with one over 50 ps.

## Cores and CPU time

signoff starts JOBS benches at once, and each bench runs at most nproc / JOBS simulations of its own at a time
(`suisen.spice.cores`, from SUISEN_JOBS), so the processes of a whole run never exceed the machine's cores. The
Makefile sets JOBS to half of nproc on four cores or more and to 1 below that, and passes it to `signoff run -j`
and to every bench as SUISEN_JOBS. A bench's parts that it can run side by side (the loop bench's transistor
and settling runs and its charge curve, the model bench's block decks, the logic bench's cases, the vco
bench's bands) take turns within that share, and none lowers its own priority. A bench run by hand with no
SUISEN_JOBS has every core. Every bench's time-out in signoff/synth.toml is at least twice its wall time in the
whole CI run below, and a bench gets the same two workers on a 2-core machine as on 8, so the time-outs hold
there too.

The whole CI run of commit 51f9199 (.ci/run on a clean clone, with an empty HOME, on 8 cores, JOBS 4) took 57.9 minutes of wall time and 307.8 CPU minutes (306.4 user, 1.4 system) by bash's times in .ci/run, against 38.0 and 209.2 for the run of 830dc4f, and over the plan's 200 core-minutes by half. The benches below add up to 288 CPU minutes and the faults to 17; the rest is the set-up, the unit tests and signoff's own work. A bench's wall time runs from its command's start to the end of its log in the run folder. div2's clock amplifier and the wider pairs of div2 and the buffers (56 more transistors in div2 and 32 more in the four buffers) sit in every deck that carries the oscillator chain, so the loop bench took 35.5 to 40.7 CPU minutes a corner against 26.7 to 28.4, the model bench 25.8 to 28.9 against 18.5 to 19.7, and the vco bench 7.9 to 9.6 against 4.3 to 4.8. The margin bench and its fault took 12.0 and 12.4 against 7.2 and 7.5, which was not traced to a deck. The quad bench, now with the oscillator, took 7.0 to 7.9 against 2.4 to 2.7. The pfd and mmd benches, which did not change, took 0 to 20% more than there. The settling run is still the largest single cost (the failure notes, Whole CI run over 200 core-minutes).

| Bench | Corner | Wall (min) | CPU (min) | CPU from | Time-out (min) |
|---|---|---|---|---|---|
| loop | tt | 24.1 | 38.9 | printed cpu_min | 110 |
| loop | slow | 21.8 | 35.5 | printed cpu_min | 110 |
| loop | fast | 22.3 | 40.7 | printed cpu_min | 110 |
| model | tt | 15.4 | 26.8 | printed cpu_min | 60 |
| model | slow | 15.1 | 25.8 | printed cpu_min | 60 |
| model | fast | 16.7 | 28.9 | printed cpu_min | 60 |
| margin | fast | 8.9 | 12.0 | printed cpu_min | 30 |
| vco | tt | 4.4 | 8.5 | printed cpu_min | 20 |
| vco | slow | 4.0 | 7.9 | printed cpu_min | 20 |
| vco | fast | 4.9 | 9.6 | printed cpu_min | 20 |
| quad | tt | 5.8 | 7.9 | 10 samples, each its printed cpu_min; wall from the first sample's start to the last one's end | 20 a sample |
| quad | slow | 2.2 | 7.0 | as at tt | 20 a sample |
| quad | fast | 2.5 | 7.2 | as at tt | 20 a sample |
| pfd | tt | 0.9 | 0.9 | one ngspice; CPU taken as wall | 10 |
| pfd | slow | 1.0 | 1.0 | one ngspice; CPU taken as wall | 10 |
| pfd | fast | 1.1 | 1.1 | one ngspice; CPU taken as wall | 10 |
| mmd | tt | 4.0 | 4.0 | printed cpu_min | 20 |
| mmd | slow | 4.0 | 4.0 | printed cpu_min | 20 |
| mmd | fast | 4.3 | 4.3 | printed cpu_min | 20 |
| pfdcp | tt | 2.3 | 4.2 | sum of its ngspice runs' wall times | 15 |
| pfdcp | slow | 2.0 | 3.7 | sum of its ngspice runs' wall times | 15 |
| pfdcp | fast | 2.3 | 4.3 | sum of its ngspice runs' wall times | 15 |
| logic | tt | 1.8 | 3.5 | printed cpu_min | 20 |
| fault cp_down_cascode (pfdcp at tt) | | 2.2 | 4.1 | as the bench | |
| fault lms_late_residue (logic, case lms_13p44) | | 0.4 | 0.6 | as the bench | |
| fault lpf_single_unit (margin at fast) | | 9.3 | 12.4 | as the bench | |

## Tools

The project needs ngspice 45 with the Icarus back-end of d_cosim, Icarus Verilog 13, Verilator 5.046 (for the
logic bench's cases), Yosys with read_slang (for the logic bench, since Icarus can't read the generated register
block), the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with the packages in requirements.txt (among them cocotb,
PeakRDL with its regblock, C-header and Markdown exporters), and `signoff`, the sign-off command installed on
the machine. `signoff run
signoff/synth.toml` judges every row of the specification at its corners, and only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which CI
prints.

## Commands

On a fresh machine each of these two commands does its own set-up (a Python environment in .venv):

| Command | What it does |
|---|---|
| `make loop` | the locked loop at typical: preset from the blocks measured at the corner, then the loop runs, printing the lock figures and writing doc/lock_transient.png |
| `make test` | builds the logic, runs the unit tests and the whole sign-off (`signoff run signoff/synth.toml`), then prints signoff/pending; .ci/run calls this |

Single benches run at one corner with `make vco`, `make model` (the loop model's bench), `make quad`,
`make pfdcp`, `make pfd` (through `signoff sim`), or `make mmd`, `make dtc`, `make pump` (by hand), each with `CORNER=tt|slow|fast`.
`make logic` runs the logic bench and the reset test, `make regs` regenerates the register block, its C header and
doc/registers.md from regs/synth.rdl, and `make -j3 logic-fit` rewrites the logic bench's block figures from the
model bench at the three corners (about 13 minutes side by side on one worker each). `make loop-full` runs the whole transistor loop
for 0.8 us to measure its CPU time, `make vco-settled` compares
the vco bench's short reads with 600 ns runs (about 50 minutes a corner, not in CI), `make plots` redraws
the tuning curves, `make phase-noise` runs the model bench and redraws the phase noise by source, and
`make ladder-noise` runs the oscillator's phase noise by source at typical with and without the varactor
ladder's tap capacitors (about 7 CPU minutes, not in CI).

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written subcircuit a block, and synth_top, which joins them |
| rtl/ | the controller, synth_ctrl, one module a file, with the register block that PeakRDL generates |
| regs/ | the register map's SystemRDL source and the generated C header |
| benches/ | plain ngspice decks, the co-simulation wrapper, the behavioural oscillator and divider of the settling run, and the logic bench's cocotb cases (benches/logic) |
| suisen/ | the loop model (model.py), the command benches, the block measurements, the other measurements and the ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with project-written inputs in tests/cases/, outside files in tests/fixtures/ and the deliberate test bugs of the [[fault]] entries in tests/faults/ |
| doc/ | design review, failures, datasheet and plots |
