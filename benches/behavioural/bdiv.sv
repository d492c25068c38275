`timescale 1ps / 1fs

// threshold of the behavioural divider, in divider input cycles
module bdiv #(
  parameter int unsigned FirstRatio = 12,
  parameter int unsigned SampleDelayPs = 4000
) (
  input  logic [3:0]  in,  // {p2, p1, p0, fire}
  output logic [12:0] out
);

  logic [12:0] threshold_q = 13'(FirstRatio);

  // the ratio is sampled late in the cycle, as the chain's last cell does, after the logic has moved p0 and p1
  always @(posedge in[0]) begin
    #(SampleDelayPs);
    threshold_q <= threshold_q + 13'd8 + {11'd0, in[3], 2'd0} + {11'd0, in[2], 1'd0} + {12'd0, in[1]};
  end

  assign out = threshold_q;

endmodule
