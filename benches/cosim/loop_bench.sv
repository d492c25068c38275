`timescale 1ps / 1ps

`ifndef LEAD_PS
`define LEAD_PS 50
`endif
`ifndef ALIGN_EDGE
`define ALIGN_EDGE 7
`endif

// the transistor run's logic: the loop's own logic and the reference drive
module loop_bench (
  input  logic [1:0]  in_i,  // {rst_n, clk_fb}
  output logic [14:0] loop_o,
  output logic [19:0] preset_o,
  output logic [2:0]  bench_o  // {ref_clk, pfd_en, hold}
);

  loop_logic u_loop_logic (
    .in_i,
    .loop_o,
    .preset_o
  );

  reference #(
    .AlignEdge (`ALIGN_EDGE),
    .LeadPs    (`LEAD_PS)
  ) u_reference (
    .clk_fb  (in_i[0]),
    .rst_n   (in_i[1]),
    .ref_clk (bench_o[2]),
    .pfd_en  (bench_o[1]),
    .hold    (bench_o[0])
  );

endmodule
