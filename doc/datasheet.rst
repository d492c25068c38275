suisen-synth datasheet
======================

suisen-synth is a fractional-N clock synthesizer on IHP SG13G2 that gives quadrature clocks at 1.6 to 1.68 GHz
from a 125 MHz reference. An LC oscillator at 3.2 to 3.36 GHz is divided by two into four phases. A first-order
delta-sigma modulator dithers the feedback divider between ratios 12 to 14, and a segmented DTC delays each
divider edge by the modulator's residue. This sheet describes the schematic design, in which every analog block is a transistor-level schematic and the
controller's modulator and DTC coder run in the loop.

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
     - loop close, tuning-node hold at a ladder tap (about 0.5, 0.6 or 0.7 V at typical, the middle tap half
       of vdd), bias enable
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

Performance
-----------

Every figure below comes from the schematic, with estimated wire loads, in the whole CI run on a clean clone of
commit f77a933 (`signoff run signoff/synth.toml`), by the bench named beside it. The figures of the
specification's rows that are not met, or not built, are listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt / slow / fast
     - Limit
     - Bench
   * - Lowest band at 0.3 V
     - 2.996 / 2.888 / 3.121 GHz
     - at most 3.2 GHz
     - vco
   * - Highest band at vdd - 0.3 V
     - 3.622 / 3.495 / 3.760 GHz
     - at least 3.36 GHz
     - vco
   * - Least band overlap
     - 99.4 / 65.6 / 129.8 % of a band step
     - at least 30 %
     - vco
   * - Gain ratio within a band
     - 1.227 / 1.227 / 1.359
     - at most 1.6
     - vco
   * - Quadrature spacing error, worst of 10 mismatch samples
     - 0.73 / 1.39 / 0.48 ps
     - at most 1.5 ps
     - quad
   * - DTC range at full code
     - 1087 / 1522 / 787 ps
     - at least 625 ps
     - model
   * - DTC fine span over the largest tap
     - 1.331 / 1.268 / 1.447
     - at least 1.1
     - model
   * - DTC extra edges (12.8, 12.99, 13.44)
     - 0 / 0 / 0
     - 0
     - model
   * - PFD and pump static offset (feedback late at zero charge)
     - +3.0 / +5.8 / -1.2 ps
     - -10 to 10 ps
     - pfdcp
   * - PFD and pump slope at trim 16 times R1, error against 2.1 V
     - 18.8 / 18.6 / 19.6 %, not met
     - at most 5 %
     - pfdcp
   * - Up against down current, 0.43 to 0.77 V
     - 2.04 / 0.95 / 3.76 %, not met at fast
     - at most 3 %
     - pfdcp
   * - Reset overlap at the pump gates
     - 171 / 237 / 130 ps
     - at most 250 ps
     - pfdcp
   * - Held sign and window errors, the pump and the logic's flip-flops as loads
     - 0 / 0 / 0
     - 0
     - pfd
   * - Divider ratio change window after the output edge
     - 0 to 3 ns, count errors 0 / 0 / 0 at both ends
     - no count error
     - mmd
   * - Settled phase error, settling run
     - 10.0 / 10.5 / 7.3 ps
     - at most 15 ps
     - loop, settling run
   * - Tuning node before the loop closes, distance from its preset
     - 3.66 / 3.00 / 2.67 mV
     - at most 5 mV
     - loop, transistor run
   * - Cycles whose tuning change opposes the phase error
     - 0 / 0 / 0 of 10
     - 0
     - loop, transistor run
   * - Divider count errors, transistor run
     - 0 / 0 / 0 over 14 / 13 / 14 periods
     - 0
     - loop, transistor run
   * - Power from both supplies, in the loop after it closes, at 1.668 / 1.663 / 1.672 GHz
     - 58.5 / 40.9 / 77.4 mW
     - at most 90 mW at typical
     - loop, transistor run, last four reference cycles

The vco bench's short reads are high against 600 ns runs by at most 356, 175 and 698 ppm at typical, slow and
fast (`make vco-settled` at commit 239b26e, bands 0 and 15 at both ends of the usable range, before the steeper
divide-by-2). Power is read at the landing word, not at 12.8 (1.6 GHz), where the divider and DTC would draw a
little less.

Not yet reported
----------------

The cold-start time needs the controller's band search and the model, and the area needs the drawn varactor
array and bank, so neither is reported yet. The loop's bandwidth, phase margin, relock time, jitter and spurs
need the loop model, which is not built yet.
