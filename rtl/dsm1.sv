module dsm1 (
  input  logic        clk_fb,
  input  logic        rst_ni,
  input  logic [3:0]  int_word,
  input  logic [23:0] frac_word,
  output logic        p0,
  output logic        p1,
  output logic        p2,
  output logic [23:0] residue,
  output logic        carry
);

  logic [23:0] acc_d, acc_q;
  logic [2:0]  ratio_ahead_d, ratio_ahead_q;
  logic [2:0]  ratio_next_q;
  logic [2:0]  ratio_q;
  logic        unused_int_word;

  // accumulator step
  assign {carry, acc_d} = {1'b0, acc_q} + {1'b0, frac_word};
  assign ratio_ahead_d  = int_word[2:0] + {2'b00, carry};

  // the divider adds the 8 itself
  assign unused_int_word = int_word[3];

  // The accumulator runs two steps ahead of the ratio to match the two register stages of
  // dtc_coder, so that a divider cycle's ratio and code change on the same clk_fb edge.
  always_ff @(posedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q         <= 24'd0;
      ratio_ahead_q <= 3'b100;
      ratio_next_q  <= 3'b100;
      ratio_q       <= 3'b100;
    end else begin
      acc_q         <= acc_d;
      ratio_ahead_q <= ratio_ahead_d;
      ratio_next_q  <= ratio_ahead_q;
      ratio_q       <= ratio_next_q;
    end
  end

  // ratio = 8 + 4*p2 + 2*p1 + p0
  assign p0 = ratio_q[0];
  assign p1 = ratio_q[1];
  assign p2 = ratio_q[2];

  assign residue = acc_q;

endmodule
