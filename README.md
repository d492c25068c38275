# suisen-synth

suisen-synth is a fractional-N clock synthesizer IP on IHP SG13G2. It multiplies a 125 MHz reference to an LC
oscillator at 3.2 to 3.36 GHz and divides it by two into quadrature clocks at 1.6 to 1.68 GHz, the sampling clock
of a four-way time-interleaved ADC that retunes between bursts. The loop is a type-II charge-pump PLL. A
first-order delta-sigma modulator dithers a three-cell multi-modulus divider between ratios 12 to 14, and a
segmented DTC delays each divider edge by the modulator's residue, so the phase detector sees an almost constant
phase and the loop can keep a wide 2 MHz bandwidth for fast relock. The oscillator's varactor is the
tuning-curve-compensated array of the GNSS synthesizer paper (Section 3.2), which keeps the gain flat within
each of sixteen bands. Circuits are hand-written SPICE on the kit's devices, the logic is SystemVerilog, and the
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
extracted layout. Nothing is drawn yet, so every transistor figure is from the schematic.

| Figure | Value (tt / slow / fast) | Limit | Run | Source |
|---|---|---|---|---|
| vco.f_low_ghz | 2.996 / 2.887 / 3.123 GHz | at most 3.2 | `signoff sim signoff/synth.toml vco --corner tt,slow,fast` | schematic |
| vco.f_high_ghz | 3.618 / 3.491 / 3.759 GHz | at least 3.36 | same run | schematic |
| vco.overlap_min_pct | 95.7 / 64.8 / 120.1 % | at least 30 | same run | schematic |
| vco.kvco_ratio | 1.256 / 1.264 / 1.397 | at most 1.6 | same run | schematic |
| quad.spacing_error_ps | 0.22 to 1.61 ps over 10 samples at tt, not met; slow and fast not run with mismatch | at most 1.5 | `signoff sim signoff/synth.toml quad --corner tt` | schematic |
| model.dtc_range_ps | 2192 / 3090 / 1578 ps | at least 625 | `signoff sim signoff/synth.toml model --corner tt,slow,fast` | schematic |
| model.dtc_fine_span | 1.416 / 0.934 / 1.390, not met at slow | at least 1.1 | same run | schematic |
| model.dtc_extra_edges | 0 / 0 / 0 | 0 | same run | schematic |
| pfd.sign_errors (own row held_sign) | 0 / 0 / 0 | 0 | `signoff sim signoff/synth.toml pfd --corner tt,slow,fast` | schematic |
| pfd.win_errors (own row held_window) | 0 / 0 / 0 | 0 | same run | schematic |
| mmd.count_errors (own row modulus_window) | 0 / 0 / 0 | 0 | `signoff sim signoff/synth.toml mmd --corner tt,slow,fast` | schematic |
| loop.phase_error_ps | 41.9 ps at typical, not met (first error -67 ps, settling about 300 ps off balance) | at most 15 | settling run of the loop bench in the whole CI run, 34.2 CPU minutes; 51.3 ps in an earlier settling run by hand (`python3 -m suisen.loop settle`), whose plot is doc/lock_transient.png | schematic with behavioural oscillator and dividers |
| loop.count_errors | 0 over 15 divider periods at typical | 0 | transistor run of the loop bench in the whole CI run (`signoff run signoff/synth.toml`), 42.6 CPU minutes | schematic |
| loop.power_mw | 59.8 mW at typical | at most 90 | same transistor run, last four reference cycles | schematic |

The model rows (relock, bandwidth, phase margin, jitter, spur) and the model's agreement with the transistors
need the loop model, which is not built yet. They stand in signoff/pending with the controller's rows.

CPU time of the transistor loop. The whole transistor loop for 0.8 us (`make loop-full`) has not been run, because the
transistor deck took 42.6 CPU minutes for its 184 ns at typical on one thread (transistor run of the loop bench in
the whole CI run), which puts 0.8 us near three hours, far over 30 minutes a corner. The loop bench therefore uses the two-run form below. The settling run took 25.7 CPU minutes
at typical. At the slow and fast corners the transistor run stops with a time step too small during start-up
(see doc/failures.rst).


## How the loop is verified

The loop bench (`python3 -m suisen.loop loop`, bench loop in signoff/synth.toml) measures at the corner what the
preset needs: the tuning curves of the bands near the landing point, the pump current from the transistor bias
and pump, the filter's R1, C1 and C2, and the DTC's tap delays and fine step. From them it picks the band whose
landing voltage is nearest the middle tap, the tuning voltage, the pump trim that sets Icp*Kvco/N to 1.03 of
nominal, and the DTC gain and tap weight. The transistor loop at 50 steps an oscillator cycle is too slow for
a 0.8 us run in CI, so the bench uses two runs, as the specification allows:

- the settling run, with a behavioural oscillator, divide-by-2 and divider (a phase integrator fitted to the
  landing band's measured curve, and the divider's threshold count in the co-simulated logic), and every
  other block on transistors, for about 0.8 us from a 50 ps phase error; it gives loop.phase_error_ps;
- the transistor run, with every analog block on transistors, for ten reference cycles after the loop closes;
  it gives loop.count_errors, loop.power_mw and the sign of the first correction (step_start_ps and
  step_end_ps).

In both runs the modulator and the DTC coder run as RTL in ngspice through d_cosim on Icarus, and their
outputs reach the blocks through kit buffers (sg13g2_buf_2). The bench's own wrapper around the logic starts
the 125 MHz reference one period after the seventh feedback edge, 50 ps ahead of the next one, and closes the
loop 2 ns after that edge, so the phase step is known whatever the start-up took. The preset band and trim
codes, which are constant in these runs, are strapped to the rails to save the simulation time of their
drivers. The transistor run brings the supplies up over 1 ns and kicks the oscillator's tank once with a 0.5 mA,
50 ps current pulse at 30 ns, which stands in for the noise that starts a real oscillator. ngspice can reject a
time step after the co-simulated logic has run to its end, and the logic then takes that step's input a few
picoseconds late; the runner counts such steps back and fails a run with one over 50 ps.

## Tools

The project needs ngspice 45 with the Icarus back-end of d_cosim, Icarus Verilog, the IHP SG13G2 kit under
$PDK_ROOT, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on
the machine. `signoff run signoff/synth.toml` judges every row of the specification at its corners, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
in signoff/pending, which CI prints.

## Commands

On a fresh machine each of these two commands does its own set-up (a Python environment in .venv):

In that transistor run the tuning node had drifted from its preset 0.50 V to 0.70 V during start-up, before the
loop closed. The loop closed with the feedback 14 ps early, and the error grew to 694 ps late over the next 14
cycles. The tuning voltage fell from 0.67 V to 0.57 V over the first seven cycles, against the late feedback,
and turned upward only after about 130 ns. This is the same net pump charge per cycle that holds the settling
run off balance, so the correction's sign is not shown yet.

| Command | What it does |
|---|---|
| `make loop` | the locked loop at typical: preset from the blocks measured at the corner, then the loop runs, printing the lock figures and writing doc/lock_transient.png |
| `make test` | builds the logic, runs the unit tests and the whole sign-off (`signoff run signoff/synth.toml`), then prints signoff/pending; .ci/run calls this |

Single benches run at one corner with `make vco`, `make model`, `make quad`, `make pfd` (through
`signoff sim`), or `make mmd`, `make dtc`, `make pump` (by hand), each with `CORNER=tt|slow|fast`.
`make loop-full` runs the whole transistor loop for 0.8 us to measure its CPU time, and `make plots` redraws
the tuning curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written subcircuit a block, and synth_top, which joins them |
| rtl/ | the modulator (dsm1) and the DTC coder (dtc_coder) |
| benches/ | plain ngspice decks, the co-simulation wrapper, and the behavioural oscillator and divider of the settling run |
| suisen/ | the command benches, the measurements and the ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with project-written inputs in tests/cases/ and outside files in tests/fixtures/ |
| doc/ | design review, failures, datasheet and plots |
