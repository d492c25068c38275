`timescale 1ps / 1ps

`ifndef FRAC_WORD
`define FRAC_WORD 13421773
`endif
`ifndef INT_WORD
`define INT_WORD 12
`endif
`ifndef DTC_GAIN
`define DTC_GAIN 1562
`endif
`ifndef TAP_WEIGHT
`define TAP_WEIGHT 50
`endif
`ifndef BAND
`define BAND 8
`endif
`ifndef CP_TRIM
`define CP_TRIM 16
`endif
`ifndef PFD_TRIM
`define PFD_TRIM 64
`endif
`ifndef PFD_EN
`define PFD_EN 1
`endif
`ifndef HOLD
`define HOLD 0
`endif
`ifndef TAP_LO
`define TAP_LO 0
`endif
`ifndef TAP_HI
`define TAP_HI 0
`endif

// The Icarus back-end of d_cosim handles ports of at most 32 bits (a wider one hangs ngspice),
// so the outputs are split into two vectors. ivlng keeps the declaration order of the ports.
module loop_logic (
  input  logic [1:0]  in_i,
  output logic [14:0] loop_o,
  output logic [19:0] preset_o
);

  localparam logic [23:0] FracWord  = `FRAC_WORD;
  localparam logic [3:0]  IntWord   = `INT_WORD;
  localparam logic [13:0] DtcGain   = `DTC_GAIN;
  localparam logic [7:0]  TapWeight = `TAP_WEIGHT;
  localparam logic [3:0]  Band      = `BAND;
  localparam logic [4:0]  CpTrim    = `CP_TRIM;
  localparam logic [6:0]  PfdTrim   = `PFD_TRIM;
  localparam logic        PfdEn     = `PFD_EN;
  localparam logic        Hold      = `HOLD;
  localparam logic        TapLo     = `TAP_LO;
  localparam logic        TapHi     = `TAP_HI;

  logic        clk_fb;
  logic        rst_n;
  logic        rst_fb_n;
  logic        p0, p1, p2;
  logic [23:0] residue;
  logic [11:0] code;

  assign {rst_n, clk_fb} = in_i;

  // reset release synchronised to clk_fb, as in synth_ctrl
  reset_sync u_reset_fb (
    .clk_i  (clk_fb),
    .rst_ni (rst_n),
    .rst_no (rst_fb_n)
  );

  dsm1 u_dsm1 (
    .clk_fb,
    .rst_ni    (rst_fb_n),
    .int_word  (IntWord),
    .frac_word (FracWord),
    .p0,
    .p1,
    .p2,
    .residue,
    .carry     ()
  );

  dtc_coder u_dtc_coder (
    .clk_fb,
    .rst_ni     (rst_fb_n),
    .residue,
    .gain       (DtcGain),
    .tap_weight (TapWeight),
    .code
  );

  assign loop_o   = {p0, p1, p2, code};
  assign preset_o = {Band, CpTrim, PfdTrim, PfdEn, Hold, TapLo, TapHi};

endmodule
