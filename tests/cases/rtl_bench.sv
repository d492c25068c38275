`timescale 1ns / 1ps

module rtl_bench;

  logic        clk_fb;
  logic        rst_ni;
  logic [3:0]  int_word;
  logic [23:0] frac_word;
  logic [13:0] gain;
  logic [7:0]  tap_weight;
  logic        p0, p1, p2;
  logic [23:0] residue;
  logic [11:0] code;
  int          cycles;

  dsm1 u_dsm1 (
    .clk_fb,
    .rst_ni,
    .int_word,
    .frac_word,
    .p0,
    .p1,
    .p2,
    .residue
  );

  dtc_coder u_dtc_coder (
    .clk_fb,
    .rst_ni,
    .residue,
    .gain,
    .tap_weight,
    .code
  );

  always #4 clk_fb = ~clk_fb;

  initial begin
    clk_fb = 1'b0;
    rst_ni = 1'b0;
    if (!($value$plusargs("int_word=%d", int_word) && $value$plusargs("frac_word=%d", frac_word)
          && $value$plusargs("gain=%d", gain) && $value$plusargs("tap_weight=%d", tap_weight)
          && $value$plusargs("cycles=%d", cycles))) begin
      $fatal(1, "plusargs int_word, frac_word, gain, tap_weight and cycles are needed");
    end

    // reset held over two rising edges
    repeat (2) @(negedge clk_fb);
    rst_ni = 1'b1;

    // one line a rising edge, read at the falling edge
    repeat (cycles) begin
      @(negedge clk_fb);
      $display("%b %b %b %0d %0d", p2, p1, p0, residue, code);
    end
    $finish;
  end

endmodule
