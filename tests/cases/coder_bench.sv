`timescale 1ns / 1ps

module coder_bench;

  logic        clk_fb;
  logic        rst_ni;
  logic [23:0] residue;
  logic [13:0] gain;
  logic [7:0]  tap_weight;
  logic [11:0] code;
  string       path;
  int          file;

  dtc_coder u_dtc_coder (
    .clk_fb,
    .rst_ni,
    .residue,
    .gain,
    .tap_weight,
    .code
  );

  always #4 clk_fb = ~clk_fb;

  // each stimulus line (residue gain tap_weight) held over both register stages, then its code printed
  initial begin
    clk_fb     = 1'b0;
    rst_ni     = 1'b0;
    residue    = 24'd0;
    gain       = 14'd0;
    tap_weight = 8'd0;
    if (!$value$plusargs("stimulus=%s", path)) begin
      $fatal(1, "plusarg stimulus is needed");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open %s", path);
    end

    @(negedge clk_fb);
    rst_ni = 1'b1;
    while ($fscanf(file, "%d %d %d\n", residue, gain, tap_weight) == 3) begin
      repeat (2) @(negedge clk_fb);
      $display("%0d %0d %0d %0d", residue, gain, tap_weight, code);
    end
    $finish;
  end

endmodule
