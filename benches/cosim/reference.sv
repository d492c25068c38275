`timescale 1ps / 1ps

// Reference, loop-close and hold drives of the loop benches. The reference starts one period after an aligning
// feedback edge, LeadPs ahead of where the next feedback edge is due, so the loop closes with a known phase
// error whatever the oscillator's start-up took. The pump holds the tuning node at its tap until the loop closes.
module reference #(
  parameter int unsigned AlignEdge     = 7,
  parameter int unsigned PeriodPs      = 8000,
  parameter int unsigned LeadPs        = 50,
  parameter int unsigned EnableDelayPs = 2000
) (
  input  logic clk_fb,
  input  logic rst_n,
  output logic ref_clk,
  output logic pfd_en,
  output logic hold
);

  int unsigned edges = 0;

  initial begin
    ref_clk = 1'b0;
    pfd_en  = 1'b0;
    hold    = 1'b1;
  end

  always @(posedge clk_fb) begin
    if (rst_n) begin
      edges <= edges + 1;
    end
  end

  initial begin
    wait (edges == AlignEdge);
    fork
      begin
        #(EnableDelayPs);
        pfd_en = 1'b1;
        hold   = 1'b0;
      end
    join_none
    #(PeriodPs - LeadPs);
    forever begin
      ref_clk = 1'b1;
      #(PeriodPs / 2);
      ref_clk = 1'b0;
      #(PeriodPs - PeriodPs / 2);
    end
  end

endmodule
