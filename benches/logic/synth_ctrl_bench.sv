`timescale 1ps / 1ps

module synth_ctrl_bench #(
  parameter int unsigned FeedbackHighPs = 2400
) (
  input  logic         clk_ref,
  input  logic         rst_ni,

  input  logic         psel_i,
  input  logic         penable_i,
  input  logic         pwrite_i,
  input  logic [7:0]   paddr_i,
  input  logic [31:0]  pwdata_i,
  output logic         pready_o,
  output logic [31:0]  prdata_o,
  output logic         pslverr_o,

  // {toggle, decision valid, feedback valid, window, sign, decision time, feedback time}, times in ps
  input  logic [132:0] plan_i,
  output logic         sample_o,
  output logic [35:0]  controls_o,

  output logic         bias_en_o,
  output logic         pfd_en_o,
  output logic         hold_o,
  output logic         tap_lo_o,
  output logic         tap_hi_o,
  output logic [3:0]   band_o,
  output logic [4:0]   cp_trim_o,
  output logic [6:0]   pfd_trim_o,
  output logic         p0_o,
  output logic         p1_o,
  output logic         p2_o,
  output logic [11:0]  dtc_code_o,

  output logic         lock_o,
  output logic         irq_o
);

  logic clk_fb;
  logic sign, win;

  initial begin
    clk_fb   = 1'b0;
    sign     = 1'b0;
    win      = 1'b1;
    sample_o = 1'b0;
  end

  // edges from the plan
  // Each edge is a blocking assignment in a thread of its own, so that it lands in the active region beside
  // clk_ref, as the bench's own writes did, and a decision still pending from the last plan is kept.
  task automatic feedback_pulse(input logic [63:0] wait_ps);
    #(wait_ps) clk_fb = 1'b1;
    #1 sample_o = 1'b1;
    #1 sample_o = 1'b0;
    #(FeedbackHighPs - 2) clk_fb = 1'b0;
  endtask

  task automatic decide(input logic [63:0] wait_ps, input logic [1:0] levels);
    #(wait_ps) {win, sign} = levels;
  endtask

  always @(posedge plan_i[132] or negedge plan_i[132]) begin
    if (plan_i[130]) begin
      fork
        feedback_pulse(plan_i[63:0] - $time);
      join_none
    end
    if (plan_i[131]) begin
      fork
        decide(plan_i[127:64] - $time, plan_i[129:128]);
      join_none
    end
  end

  assign controls_o = {p2_o, p1_o, p0_o, dtc_code_o, hold_o, pfd_en_o, bias_en_o, tap_lo_o, tap_hi_o, band_o,
                       cp_trim_o, pfd_trim_o};

  synth_ctrl u_ctrl (
    .clk_ref,
    .clk_fb,
    .rst_ni,
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .pready_o,
    .prdata_o,
    .pslverr_o,
    .sign_i (sign),
    .win_i  (win),
    .bias_en_o,
    .pfd_en_o,
    .hold_o,
    .tap_lo_o,
    .tap_hi_o,
    .band_o,
    .cp_trim_o,
    .pfd_trim_o,
    .p0_o,
    .p1_o,
    .p2_o,
    .dtc_code_o,
    .lock_o,
    .irq_o
  );

endmodule
