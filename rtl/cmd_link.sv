module cmd_link (
  input  logic        clk_ref,
  input  logic        rst_ref_ni,
  input  logic        clk_fb,
  input  logic        rst_fb_ni,

  // clk_ref side
  input  logic        req_i,
  input  logic [1:0]  cmd_i,
  input  logic [27:0] word_i,
  input  logic [25:0] gain_acc_i,
  input  logic [18:0] weight_acc_i,
  input  logic [10:0] offset_acc_i,
  output logic        busy_o,
  output logic        done_o,
  output logic [25:0] snap_gain_acc_o,
  output logic [18:0] snap_weight_acc_o,
  output logic [10:0] snap_offset_acc_o,

  // clk_fb side
  output logic        start_o,
  output logic        load_o,
  output logic        average_o,
  output logic [27:0] word_o,
  output logic [25:0] gain_acc_o,
  output logic [18:0] weight_acc_o,
  output logic [10:0] offset_acc_o,
  input  logic [25:0] fb_gain_acc_i,
  input  logic [18:0] fb_weight_acc_i,
  input  logic [10:0] fb_offset_acc_i
);

  localparam logic [1:0] CmdStart   = 2'd0;
  localparam logic [1:0] CmdLoad    = 2'd1;
  localparam logic [1:0] CmdAverage = 2'd2;
  localparam logic [1:0] CmdSnap    = 2'd3;

  logic        req_q, ack_seen_q, ack_ref, req_fb, req_seen_q, ack_fb_q, pulse_fb;
  logic [1:0]  cmd_q;
  logic [27:0] word_q;
  logic [25:0] gain_acc_q, snap_gain_q;
  logic [18:0] weight_acc_q, snap_weight_q;
  logic [10:0] offset_acc_q, snap_offset_q;

  // the command and its data are held until the acknowledgement returns
  always_ff @(posedge clk_ref or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      req_q        <= 1'b0;
      ack_seen_q   <= 1'b0;
      cmd_q        <= CmdStart;
      word_q       <= 28'd0;
      gain_acc_q   <= 26'd0;
      weight_acc_q <= 19'd0;
      offset_acc_q <= 11'd0;
    end else begin
      ack_seen_q <= ack_ref;
      if (req_i && !busy_o) begin
        req_q        <= ~req_q;
        cmd_q        <= cmd_i;
        word_q       <= word_i;
        gain_acc_q   <= gain_acc_i;
        weight_acc_q <= weight_acc_i;
        offset_acc_q <= offset_acc_i;
      end
    end
  end

  assign busy_o = req_q != ack_seen_q;
  assign done_o = ack_ref != ack_seen_q;

  sync_level u_req_sync (
    .clk_i  (clk_fb),
    .rst_ni (rst_fb_ni),
    .d_i    (req_q),
    .q_o    (req_fb)
  );

  assign pulse_fb = req_fb != req_seen_q;

  always_ff @(posedge clk_fb or negedge rst_fb_ni) begin
    if (!rst_fb_ni) begin
      req_seen_q    <= 1'b0;
      ack_fb_q      <= 1'b0;
      snap_gain_q   <= 26'd0;
      snap_weight_q <= 19'd0;
      snap_offset_q <= 11'd0;
    end else begin
      req_seen_q <= req_fb;
      if (pulse_fb) begin
        ack_fb_q <= ~ack_fb_q;
        if (cmd_q == CmdSnap) begin
          snap_gain_q   <= fb_gain_acc_i;
          snap_weight_q <= fb_weight_acc_i;
          snap_offset_q <= fb_offset_acc_i;
        end
      end
    end
  end

  sync_level u_ack_sync (
    .clk_i  (clk_ref),
    .rst_ni (rst_ref_ni),
    .d_i    (ack_fb_q),
    .q_o    (ack_ref)
  );

  // the held data is still while the request is seen in the clk_fb domain
  assign start_o      = pulse_fb && cmd_q == CmdStart;
  assign load_o       = pulse_fb && cmd_q == CmdLoad;
  assign average_o    = pulse_fb && cmd_q == CmdAverage;
  assign word_o       = word_q;
  assign gain_acc_o   = gain_acc_q;
  assign weight_acc_o = weight_acc_q;
  assign offset_acc_o = offset_acc_q;

  assign snap_gain_acc_o   = snap_gain_q;
  assign snap_weight_acc_o = snap_weight_q;
  assign snap_offset_acc_o = snap_offset_q;

endmodule
