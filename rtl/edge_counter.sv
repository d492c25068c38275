module edge_counter (
  input  logic        clk_ref,
  input  logic        rst_ref_ni,
  input  logic        clk_fb,
  input  logic        rst_fb_ni,
  input  logic        start_i,
  input  logic        stop_i,
  output logic        done_o,
  output logic [17:0] count_o
);

  logic        req_q, ack_q, ack_seen_q;
  logic        req_fb, ack_ref;
  logic        req_seen_q, counting_q, ack_fb_q;
  logic [17:0] edges_q, result_q;

  // request toggles at every start and stop
  always_ff @(posedge clk_ref or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      req_q      <= 1'b0;
      ack_seen_q <= 1'b0;
    end else begin
      if (start_i || stop_i) begin
        req_q <= ~req_q;
      end
      ack_seen_q <= ack_ref;
    end
  end

  sync_level u_req_sync (
    .clk_i  (clk_fb),
    .rst_ni (rst_fb_ni),
    .d_i    (req_q),
    .q_o    (req_fb)
  );

  // Both ends of a window cross with the same latency, so the count is within one edge of the
  // feedback edges in the window.
  always_ff @(posedge clk_fb or negedge rst_fb_ni) begin
    if (!rst_fb_ni) begin
      req_seen_q <= 1'b0;
      counting_q <= 1'b0;
      edges_q    <= 18'd0;
      result_q   <= 18'd0;
      ack_fb_q   <= 1'b0;
    end else begin
      req_seen_q <= req_fb;
      if (req_fb != req_seen_q) begin
        counting_q <= ~counting_q;
        if (counting_q) begin
          result_q <= edges_q + 18'd1;
          ack_fb_q <= ~ack_fb_q;
        end
        edges_q <= 18'd0;
      end else if (counting_q && edges_q != 18'h3ffff) begin
        edges_q <= edges_q + 18'd1;
      end
    end
  end

  sync_level u_ack_sync (
    .clk_i  (clk_ref),
    .rst_ni (rst_ref_ni),
    .d_i    (ack_fb_q),
    .q_o    (ack_ref)
  );

  // result_q is still when the acknowledgement arrives
  assign done_o  = ack_ref != ack_seen_q;
  assign count_o = result_q;

endmodule
