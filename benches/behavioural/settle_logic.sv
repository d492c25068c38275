`timescale 1ps / 1ps

`ifndef LEAD_PS
`define LEAD_PS 50
`endif

// The settling run's logic: the loop's own logic, the reference drive and the behavioural divider's threshold
// count in one module, because the Icarus back-end of d_cosim can be loaded once in a run.
module settle_logic (
  input  logic [5:0]  in_i,  // {rst_n, clk_fb, p2, p1, p0, fire}, p bits as the divider sees them
  output logic [14:0] loop_o,
  output logic [19:0] preset_o,
  output logic [1:0]  bench_o,  // {ref_clk, pfd_en}
  output logic [12:0] threshold_o
);

  loop_logic u_loop_logic (
    .in_i     (in_i[5:4]),
    .loop_o,
    .preset_o
  );

  reference #(
    .LeadPs (`LEAD_PS)
  ) u_reference (
    .clk_fb  (in_i[4]),
    .rst_n   (in_i[5]),
    .ref_clk (bench_o[1]),
    .pfd_en  (bench_o[0]),
    .hold    ()
  );

  bdiv #(
    .FirstRatio (`INT_WORD)
  ) u_bdiv (
    .in  (in_i[3:0]),
    .out (threshold_o)
  );

endmodule
