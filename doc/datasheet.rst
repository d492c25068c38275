suisen-synth datasheet
======================

suisen-synth is a fractional-N clock synthesizer on IHP SG13G2 that gives quadrature clocks at 1.6 to 1.68 GHz
from a 125 MHz reference. An LC oscillator at 3.2 to 3.36 GHz is divided by two into four phases. A first-order
delta-sigma modulator dithers the feedback divider between ratios 12 to 14, and a segmented DTC delays each
divider edge by the modulator's residue. This sheet describes the schematic design, in which every analog block is a transistor-level schematic and the
controller's modulator and DTC coder run in the loop, and the loop model fitted to it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - HBT supply (vdd25)
     - 2.5 V, 5% either way
   * - CMOS supply (vdd)
     - 1.2 V, 5% either way
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 125 MHz CMOS
   * - Output frequency
     - 1.6 to 1.68 GHz, four phases into 150 fF each
   * - Divider ratio
     - 12.8 to 13.44, 24-bit fractional word

Ports of the analog core
------------------------

synth_top joins the analog blocks. In the product the controller drives its control inputs.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - input
     - 125 MHz reference, 1.2 V CMOS
   * - p0, p1, p2
     - input
     - divider ratio 8 + 4 p2 + 2 p1 + p0, which may change from 0 to 3 ns after the divider's output edge
   * - code0 to code11
     - input
     - DTC code, coarse tap in code10 to code7 (16 taps, code11 unused, the coder clamps the coarse code at
       tap 15) and fine step in code6 to code0, loaded inside the DTC once the divider pulse has left its chain
   * - band0 to band3
     - input
     - oscillator band, 0 the highest frequency
   * - cptrim0 to cptrim4
     - input
     - pump current, 150 uA x (41 + code)/(72 - code) x 56/57, 1.0 at code 16
   * - pfdtrim0 to pfdtrim6
     - input
     - arbiter offset trim, centred at code 64
   * - pfd_en, hold, tap_lo, tap_hi, bias_en
     - input
     - loop close, tuning-node hold at a ladder tap (0.500, 0.597 or 0.693 V at typical; the ladder carries a
       copy of the pump's reference through filter units, so the taps' spacing tracks the pump current times
       R1), bias enable
   * - clk_fb
     - output
     - DTC output, the feedback edge and the controller's clk_fb
   * - sign, win
     - output
     - held phase sign (1 for feedback late) and window flag (error wider than about 80 ps)
   * - out_i_p, out_i_n, out_q_p, out_q_n
     - output
     - quadrature clocks, CML
   * - vtune
     - analog
     - tuning node, brought out for test
   * - vdd25, vdd, vss
     - supply
     - 2.5 V, 1.2 V, ground

Controller
----------

synth_ctrl holds the start-up sequencer, the band search and gain measurement, the modulator, the DTC coder, the
LMS calibration and the lock detector, with the register block. Its registers are in doc/registers.md and its C
header in regs/regs.h. The register port is APB, synchronous to clk_ref. Every register resets asynchronously
and is released synchronously in its own clock's domain, so the outputs are known while clk_fb is stopped.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - clk_ref, clk_fb
     - input
     - buffered reference, and the DTC's output, which clocks the modulator, the coder and the LMS
   * - rst_ni
     - input
     - asynchronous reset, active low
   * - psel_i, penable_i, pwrite_i, paddr_i[7:0], pwdata_i[31:0]
     - input
     - register port (APB)
   * - pready_o, prdata_o[31:0], pslverr_o
     - output
     - register port (APB)
   * - sign_i, win_i
     - input
     - the arbiter's held phase sign (1 when the feedback was late) and window flag
   * - bias_en_o, pfd_en_o, hold_o, tap_lo_o, tap_hi_o
     - output
     - bias enable, loop close, tuning-node hold and the hold's tap (middle when neither tap is set)
   * - band_o[3:0], cp_trim_o[4:0], pfd_trim_o[6:0]
     - output
     - bank code, pump trim and arbiter offset trim
   * - p0_o, p1_o, p2_o, dtc_code_o[11:0]
     - output
     - divider ratio and DTC code, changed just after each clk_fb edge
   * - lock_o, irq_o
     - output
     - lock, and the interrupt (INTR_STATE and INTR_ENABLE)

A write of CTRL with start and lms_en set (0x5) runs the cold start: bias, oscillator start, band search and gain measurement at the
calibration word (13.237), loop close and calibration of the DTC gain, tap weight and arbiter trim, then a
search of every slot whose WORD.valid is set, and lock on the slot that SELECT names. A write of SELECT is a word
change: lock falls at once and rises after LOCK.count cycles in a row within the 80 ps window (64 by default),
and the loss-of-lock interrupt is masked until then or until LOCK.timeout cycles have passed, which raises
INTR_STATE.timeout. A failed search, a lock wait that times out, or a calibration coefficient held at a clamp
for 4096 updates sets STATUS.cal_fail and INTR_STATE.cal_fail, and lock is then never claimed. A write of CTRL
with recal and lms_en set (0x6) recalibrates at the calibration word between bursts and rescales every slot. Every
write of CTRL also writes lms_en, so a write that clears it stops the adaptation of the DTC gain and tap weight.

Performance
-----------

Every figure below comes from the whole CI run on a clean clone of commit 51f9199 (`signoff run
signoff/synth.toml`), by the bench named beside it, except the oscillator's phase noise, which `make
ladder-noise` gave on commit 00196b3, before div2's clock amplifier and the re-centred xcfix: from the schematic with estimated wire loads, or from the
loop model fitted at the same corner to the schematic's block benches, where the source says model. The figures
of the specification's rows that are not met, or not built, are listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt / slow / fast
     - Limit
     - Bench, source
   * - Lowest band at 0.3 V
     - 3.022 / 2.908 / 3.154 GHz
     - at most 3.2 GHz
     - vco, schematic
   * - Highest band at vdd - 0.3 V
     - 3.543 / 3.405 / 3.698 GHz
     - at least 3.36 GHz
     - vco, schematic
   * - Least band overlap
     - 114.4 / 63.9 / 164.2 % of a band step
     - at least 30 %
     - vco, schematic
   * - Gain ratio within a band
     - 1.126 / 1.144 / 1.193
     - at most 1.6
     - vco, schematic
   * - Supply pushing, the band nearest 3.28 GHz at the middle control voltage, vdd25 5% either way
     - -5.45 / -6.74 / -6.92 MHz/V
     - none
     - vco, schematic
   * - Oscillator phase noise at 1 MHz from 3.2 GHz, free running, band 9 at 0.5 V (without the ladder's tap
       capacitors)
     - -114.0 dBc/Hz (-96.1) at typical
     - none
     - make ladder-noise, schematic, estimate
   * - Quadrature spacing error, worst of 10 mismatch samples
     - 0.69 / 1.19 / 0.48 ps
     - at most 1.5 ps
     - quad, schematic
   * - DTC range at full code
     - 1087 / 1522 / 787 ps
     - at least 625 ps
     - model bench, schematic
   * - DTC fine span over the largest tap
     - 1.331 / 1.268 / 1.447
     - at least 1.1
     - model bench, schematic
   * - DTC extra edges (12.8, 12.99, 13.44)
     - 0 / 0 / 0
     - 0
     - model bench, schematic
   * - Closed-loop bandwidth over 12.8 to 13.44, the controller's band and trim at each word
     - 2.27 to 2.38 / 2.27 to 2.49 / 2.22 to 2.34 MHz
     - 1.4 to 2.6 MHz
     - model bench, model
   * - Phase margin, worst over the output range
     - 57.2 / 58.6 / 54.4 deg
     - at least 50 deg
     - model bench, model
   * - Pump trim that the controller chooses over 12.8 to 13.44
     - 15 to 18 / 18 to 21 / 13 to 17 of 0 to 31
     - none (the middle half, 8 to 23, by design)
     - model bench, model
   * - Integrated jitter of the 1.6 GHz clock, 10 kHz to 50 MHz, an estimate from .noise and the oscillator's
       impulse sensitivity, DTC quantisation and an assumed reference profile included
     - 0.81 / 1.34 / 0.57 ps, stretch not met at slow
     - at most 1.5 ps (stretch 1.2 ps)
     - model bench, model
   * - Worst fractional spur over 25 words from 12.8 to 13.44, after calibration from the typical presets
     - -59.6 / -57.1 / -57.5 dBc
     - at most -40 dBc
     - model bench, model
   * - Relock to 1 ppm after a retune of up to 1% within a band, stored codes
     - 2.04 / 2.10 / 2.23 us
     - at most 3 us (own row)
     - model bench, model
   * - Relock to 1 ppm after a retune across a band boundary, stored codes
     - 1.75 / 1.82 / 2.14 us
     - at most 3 us (stretch 1.5 us)
     - model bench, model
   * - Bank switching, the slowest bit from its code to 90% of its step, on or off
     - 3.63 / 3.96 / 3.72 ns
     - at most 20 ns (own row)
     - model bench, schematic
   * - Bank skew, the largest difference between one bit's on time and any bit's off time
     - 1.35 / 0.94 / 2.09 ns
     - at most 10 ns (own row)
     - model bench, schematic
   * - Bank quality at 0.4 V a side and 3.3 GHz, every bit off (every bit on)
     - 79.2 (26.5) / 87.5 (15.1) / 71.9 (42.1)
     - none
     - model bench, schematic
   * - Time from a word change to lock rising (64 cycles within 80 ps), worst retune
     - 1.26 / 1.40 / 1.14 us
     - none
     - model bench, model
   * - PFD and pump static offset (feedback late at zero charge)
     - +3.1 / +5.2 / -1.3 ps
     - -10 to 10 ps
     - pfdcp, schematic
   * - PFD and pump slope at trim 16 times R1, error against 2.1 V
     - 2.1 / 2.0 / 2.8 %
     - at most 5 %
     - pfdcp, schematic
   * - Up against down current, 0.43 to 0.77 V
     - 2.36 / 0.64 / 4.18 %, not met at fast
     - at most 3 %
     - pfdcp, schematic
   * - Reset overlap at the pump gates
     - 171 / 236 / 130 ps
     - at most 250 ps
     - pfdcp, schematic
   * - Held sign and window errors, the pump and the logic's flip-flops as loads
     - 0 / 0 / 0
     - 0
     - pfd, schematic
   * - Divider ratio change window after the output edge
     - 0 to 3 ns, count errors 0 / 0 / 0 at both ends
     - no count error
     - mmd, schematic
   * - Settled phase error, settling run
     - 2.68 / 3.30 / 3.32 ps
     - at most 15 ps
     - loop, schematic with behavioural oscillator and dividers
   * - Tuning node before the loop closes, distance from its preset
     - 3.72 / 1.89 / 6.16 mV, not met at fast
     - at most 5 mV
     - loop, transistor run, schematic
   * - First phase error at the PFD after the loop closes, the feedback started early at fast
     - +50.7 / +50.3 / -46.0 ps
     - 40 to 60 ps, fast -60 to -40 ps (own rows)
     - loop, transistor run, schematic
   * - Cycles whose tuning step across the pump pulse opposes the phase error
     - 5 / 10 / 0 of 10, not met at tt and slow
     - 0
     - loop, transistor run, schematic
   * - Divider count errors, transistor run
     - 0 / 0 / 0 over 14 / 13 / 14 periods
     - 0
     - loop, transistor run, schematic
   * - Model against transistors on the response to a phase step
     - 53.8 / 44.0 / 16.9 %, not met at tt and slow
     - at most 20 %
     - loop, model against schematic
   * - Power from both supplies, in the loop after it closes, at 1.665 / 1.669 / 1.676 GHz
     - 78.1 / 51.7 / 107.5 mW
     - at most 90 mW at typical
     - loop, transistor run, last four reference cycles, schematic
   * - Failed checks of the controller's self-checking bench, 17 cases
     - 0
     - 0
     - logic, RTL against the model fitted at typical (slow and fast fits in two cases)
   * - Controller outputs unknown after reset, clk_fb stopped
     - 0
     - 0
     - logic, RTL

The vco bench's short reads are high against 600 ns runs by at most 356, 175 and 698 ppm at typical, slow and
fast (`make vco-settled` at commit 239b26e, bands 0 and 15 at both ends of the usable range, before the steeper
divide-by-2). Power is read at the landing word, not at 12.8 (1.6 GHz), where the divider and DTC would draw a
little less. The transistor run's wrong corrections are read inside a 1 mV dip that the pump gives back after each pulse,
and its disagreement with the model comes from the first cycles after the hold, which the model does not have
(the README).
The largest part of the jitter is the DTC's timing noise (0.76 of 0.80 ps at typical, 1.29 of 1.34 ps at slow),
an upper estimate that holds each of its stages at the switching threshold; the README gives every source.

Not yet reported
----------------

The cold-start time from the model and the controller's windows, and the area, which needs the drawn varactor
array and bank, are not reported yet.
