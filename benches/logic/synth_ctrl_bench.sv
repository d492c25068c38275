`timescale 1ps / 1ps

module synth_ctrl_bench #(
  parameter int unsigned FeedbackHighPs = 2400,
  parameter int unsigned ReferenceHalfPs = 4000
) (
  input  logic         clk_ref_en_i,
  output logic         clk_ref_o,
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
  // the codes as sampled when sample_o rises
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
  logic [35:0] controls;

  initial begin
    clk_fb   = 1'b0;
    sign     = 1'b0;
    win      = 1'b1;
    sample_o = 1'b0;
  end

  // reference clock
  // clk_ref starts high once clk_ref_en_i is set and keeps its level after it clears. Its edges and those of
  // clk_fb are blocking assignments in the active region, so at a tie the flops of both clocks sample the
  // values from before both edges.
  always begin
    wait (clk_ref_en_i);
    clk_ref_o = 1'b1;
    while (clk_ref_en_i) begin
      #(ReferenceHalfPs);
      if (clk_ref_en_i) clk_ref_o = ~clk_ref_o;
    end
  end

  // edges from the plan
  // Each edge runs in a thread of its own, so that a decision still pending from the last plan is kept.
  // At a tie with clk_ref, the bench wakes on sample_o before the clk_ref flops update on Icarus but after
  // them on Verilator, so the codes are sampled here as sample_o rises.
  task automatic feedback_pulse(input logic [63:0] wait_ps);
    #(wait_ps) clk_fb = 1'b1;
    #1 controls_o = controls;
    sample_o = 1'b1;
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

  assign controls = {p2_o, p1_o, p0_o, dtc_code_o, hold_o, pfd_en_o, bias_en_o, tap_lo_o, tap_hi_o, band_o,
                     cp_trim_o, pfd_trim_o};

  synth_ctrl u_ctrl (
    .clk_ref (clk_ref_o),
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
