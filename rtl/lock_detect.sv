module lock_detect (
  input  logic       clk_ref,
  input  logic       rst_ni,
  input  logic       win_i,
  input  logic       enable_i,
  input  logic       clear_i,
  input  logic [9:0] count_i,
  output logic       lock_o,
  output logic       lost_o
);

  localparam logic [5:0] FrameLast   = 6'd63;
  localparam logic [3:0] LostOutside = 4'd8;

  logic       win;
  logic       lock_q;
  logic [9:0] run_q;
  logic [5:0] frame_q;
  logic [3:0] outside_q;
  logic       frame_end, too_many;

  sync_level u_win_sync (
    .clk_i  (clk_ref),
    .rst_ni (rst_ni),
    .d_i    (win_i),
    .q_o    (win)
  );

  // loss counts the cycles outside the window in frames of 64
  assign frame_end = frame_q == FrameLast;
  assign too_many  = outside_q + {3'b000, win} >= LostOutside;

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_q    <= 1'b0;
      run_q     <= 10'd0;
      frame_q   <= 6'd0;
      outside_q <= 4'd0;
      lost_o    <= 1'b0;
    end else if (clear_i || !enable_i) begin
      lock_q    <= 1'b0;
      run_q     <= 10'd0;
      frame_q   <= 6'd0;
      outside_q <= 4'd0;
      lost_o    <= 1'b0;
    end else begin
      lost_o <= 1'b0;
      if (win) begin
        run_q <= 10'd0;
      end else if (run_q != 10'h3ff) begin
        run_q <= run_q + 10'd1;
      end

      if (!lock_q) begin
        lock_q    <= !win && run_q + 10'd1 >= count_i;
        frame_q   <= 6'd0;
        outside_q <= 4'd0;
      end else if (too_many) begin
        lock_q    <= 1'b0;
        lost_o    <= 1'b1;
        run_q     <= 10'd0;
        frame_q   <= 6'd0;
        outside_q <= 4'd0;
      end else begin
        frame_q   <= frame_q + 6'd1;
        outside_q <= frame_end ? 4'd0 : outside_q + {3'b000, win};
      end
    end
  end

  assign lock_o = lock_q;

endmodule
