module dtc_coder (
  input  logic        clk_fb,
  input  logic        rst_ni,
  input  logic [23:0] residue,
  input  logic [13:0] gain,
  input  logic [7:0]  tap_weight,
  output logic [11:0] code
);

  localparam int unsigned Taps = 16;
  localparam logic [7:0] WeightMin = 8'd32;
  localparam logic [7:0] WeightMax = 8'd127;

  logic [37:0] product;
  logic [13:0] delay_d, delay_q;
  logic [12:0] threshold [Taps];
  logic [Taps:0] reached;
  logic [3:0]  tap;
  logic [13:0] rest;
  logic [6:0]  fine;
  logic [11:0] code_d, code_q;
  logic [7:0]  weight;

  // the fine stage reaches 127 steps, so a longer tap weight is never taken
  assign weight = (tap_weight < WeightMin) ? WeightMin :
                  (tap_weight > WeightMax) ? WeightMax : tap_weight;

  // delay in fine steps, rounded
  assign product = residue * gain;
  assign delay_d = 14'((product + 38'd8388608) >> 24);

  // Every tap threshold is compared at once, because a serial division does not fit
  // one clk_fb cycle at the slow corner.
  always_comb begin
    for (int k = 0; k < Taps; k++) begin
      threshold[k] = 13'(k) * {5'b00000, weight};
      reached[k]   = delay_q >= {1'b0, threshold[k]};
    end
    reached[Taps] = 1'b0;
  end

  // thermometer to binary, saturating at the last tap
  always_comb begin
    tap = 4'd0;
    // bit b is set from each position with bit b set and the bits below it clear
    for (int b = 0; b < 4; b++) begin
      for (int p = 1; p < Taps; p++) begin
        if (p % (2 << b) == (1 << b)) begin
          tap[b] = tap[b] | (reached[p] & ~reached[p + (1 << b)]);
        end
      end
    end
  end

  // The fine stage spans more than one tap and takes the rest, clipped. The top
  // coarse bit stays low because the chain has 16 taps.
  assign rest   = delay_q - {1'b0, threshold[tap]};
  assign fine   = (rest > 14'd127) ? 7'd127 : rest[6:0];
  assign code_d = {1'b0, tap, fine};

  // The multiply and the tap split take one clk_fb cycle each, because together they
  // do not fit one cycle at the slow corner. dsm1 looks ahead by the same two edges.
  always_ff @(posedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) begin
      delay_q <= 14'd0;
      code_q  <= 12'd0;
    end else begin
      delay_q <= delay_d;
      code_q  <= code_d;
    end
  end

  assign code = code_q;

endmodule
