module lms #(
  // presets at the calibration word, as the coder's register defaults
  parameter logic [13:0] GainReset      = 14'd861,
  parameter logic [6:0]  TapWeightReset = 7'd95,
  parameter logic [6:0]  OffsetReset    = 7'd64
) (
  input  logic        clk_fb,
  input  logic        rst_ni,
  input  logic        sign_i,
  input  logic        win_i,
  input  logic [23:0] residue_i,
  input  logic [11:0] code_i,
  input  logic        carry_i,
  input  logic        run_i,
  input  logic        start_i,
  input  logic        load_i,
  input  logic [25:0] load_gain_acc_i,
  input  logic [18:0] load_weight_acc_i,
  input  logic [10:0] load_offset_acc_i,
  input  logic        gain_en_i,
  input  logic        weight_en_i,
  input  logic        average_i,
  output logic [13:0] gain_o,
  output logic [7:0]  tap_weight_o,
  output logic [6:0]  offset_o,
  output logic [25:0] gain_acc_o,
  output logic [18:0] weight_acc_o,
  output logic [10:0] offset_acc_o,
  output logic        locked_o,
  output logic        averaging_o,
  output logic        held_o,
  output logic        failed_o
);

  localparam logic [7:0]  LockCycles    = 8'd128;
  localparam logic [9:0]  WindowLast    = 10'd1023;
  localparam logic [10:0] RepeatCarries = 11'd41;
  localparam logic [14:0] WeightEdges   = 15'd16384;

  localparam logic signed [27:0] GainLow    = 28'sd0;
  localparam logic signed [27:0] GainHigh   = 28'sd67108863;
  localparam logic signed [27:0] WeightLow  = 28'sd131072;
  localparam logic signed [27:0] WeightHigh = 28'sd524287;
  localparam logic signed [27:0] OffsetLow  = 28'sd0;
  localparam logic signed [27:0] OffsetHigh = 28'sd2047;

  typedef struct packed {
    logic       valid;
    logic [7:0] residue;
    logic [3:0] tap;
    logic [6:0] fine;
  } entry_t;

  function automatic logic at_rail(logic signed [27:0] value, logic signed [27:0] low,
                                   logic signed [27:0] high);
    return (value <= low) || (value >= high);
  endfunction

  function automatic logic [27:0] clamp(logic signed [27:0] value, logic signed [27:0] low,
                                        logic signed [27:0] high);
    if (value < low) begin
      return low;
    end else if (value > high) begin
      return high;
    end
    return value;
  endfunction

  logic        sign_fall_q, win_fall_q;
  logic        sign_q, win_q;
  logic        run_q;
  logic [7:0]  residue_first_q, residue_second_q;
  entry_t      entry_d, entry_q;
  entry_t      pending_d, pending_q;
  logic [7:0]  lock_run_d, lock_run_q;
  logic        locked_d, locked_q;
  logic [11:0] servo_d, servo_q;
  logic [9:0]  window_edges_d, window_edges_q;
  logic [10:0] window_carries_d, window_carries_q;
  logic        slow_repeat_d, slow_repeat_q;
  logic [25:0] gain_acc_d, gain_acc_q;
  logic [18:0] weight_acc_d, weight_acc_q;
  logic [10:0] offset_acc_d, offset_acc_q;
  logic [12:0] gain_rail_d, gain_rail_q;
  logic [12:0] weight_rail_d, weight_rail_q;
  logic [12:0] offset_rail_d, offset_rail_q;
  logic [14:0] average_left_d, average_left_q;
  logic [20:0] average_sum_d, average_sum_q;
  logic        held_d, held_q;

  logic        restart, keep, pop, adapt, servo_done, tune;
  logic [18:0] weight_adapted;
  logic [14:0] average_left;
  logic [20:0] average_base, average_total;
  logic        averaging, store;
  logic        gain_rail_hit, weight_rail_hit, offset_rail_hit;
  logic        gain_step, weight_step;
  logic [7:0]  lock_run_next;
  logic        locked_next;
  logic [10:0] carries_total;
  logic        window_end, slow_window, slow_now;
  logic signed [27:0] data, distance;
  logic signed [27:0] gain_sum, weight_sum, offset_sum;
  logic [11:0] reach;
  logic [21:0] rounded;
  logic        unused_inputs;

  assign unused_inputs = ^{residue_i[15:0], code_i[11]};

  // The sign and window flag settle a few hundred ps after each comparison, which can be on either side
  // of the rising edge at these flops, so they are taken on the falling edge. The rising stage behind
  // gives a late sample half a period to resolve.
  always_ff @(negedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) begin
      sign_fall_q <= 1'b0;
      win_fall_q  <= 1'b0;
    end else begin
      sign_fall_q <= sign_i;
      win_fall_q  <= win_i;
    end
  end

  // entry pipeline
  assign restart = start_i | load_i;
  assign keep    = run_i & ~restart;
  assign pop     = pending_q.valid & keep;

  assign entry_d   = {keep & run_q, residue_second_q, code_i[10:0]};
  assign pending_d = {entry_q.valid & keep, entry_q.residue, entry_q.tap, entry_q.fine};

  // lock run, judged on each entry as it is used
  assign lock_run_next = win_q ? 8'd0 : (lock_run_q == LockCycles) ? lock_run_q : lock_run_q + 8'd1;
  assign locked_next   = locked_q | (lock_run_next == LockCycles);
  assign adapt         = pop & ~win_q & locked_next;

  always_comb begin
    lock_run_d = lock_run_q;
    locked_d   = locked_q;
    // A fresh calibration may adapt at once, its large errors held off by the window flag alone; a
    // word change waits for lock.
    if (restart) begin
      lock_run_d = 8'd0;
      locked_d   = start_i;
    end else if (!run_i) begin
      lock_run_d = 8'd0;
    end else if (pop) begin
      lock_run_d = lock_run_next;
      locked_d   = locked_next;
    end
  end

  // repeat detector, whose flag at the end of a window already gates this edge's update
  assign window_end    = window_edges_q == WindowLast;
  assign carries_total = window_carries_q + {10'd0, carry_i};
  assign slow_window   = (carries_total < RepeatCarries) || (carries_total > 11'd1024 - RepeatCarries);
  assign slow_now      = window_end ? slow_window : slow_repeat_q;

  always_comb begin
    if (restart) begin
      window_edges_d   = 10'd0;
      window_carries_d = 11'd0;
      slow_repeat_d    = 1'b1;
    end else if (window_end) begin
      window_edges_d   = 10'd0;
      window_carries_d = 11'd0;
      slow_repeat_d    = slow_window;
    end else begin
      window_edges_d   = window_edges_q + 10'd1;
      window_carries_d = carries_total;
      slow_repeat_d    = slow_repeat_q;
    end
  end

  // the gain and the tap weight wait for the servo's first 2048 updates
  assign servo_done = servo_q[11];
  assign tune       = adapt & servo_done & ~slow_now;

  always_comb begin
    servo_d = servo_q;
    if (start_i) begin
      servo_d = 12'd0;
    end else if (adapt && !servo_done) begin
      servo_d = servo_q + 12'd1;
    end
  end

  // regressors and sums
  assign data       = {{21{~pending_q.residue[7]}}, pending_q.residue[6:0]};
  assign distance   = $signed({20'd0, pending_q.fine, 1'b1}) - $signed({21'd0, weight_acc_q[18:12]});
  assign offset_sum = $signed({17'd0, offset_acc_q}) + (sign_q ? 28'sd1 : -28'sd1);
  assign gain_sum   = sign_q ? $signed({2'd0, gain_acc_q}) - data : $signed({2'd0, gain_acc_q}) + data;
  assign weight_sum = sign_q ? $signed({9'd0, weight_acc_q}) - distance
                             : $signed({9'd0, weight_acc_q}) + distance;

  // The weight only moves on taps whose whole fine range the period reaches, judged against the gain
  // as this same edge leaves it.
  assign gain_step   = tune & gain_en_i;
  assign reach       = 12'(pending_q.tap + 5'd1) * 12'(weight_acc_q[18:12]);
  assign weight_step = tune & weight_en_i & ~held_q & ({2'b00, reach} <= gain_acc_d[25:12]);

  always_comb begin
    gain_acc_d = gain_acc_q;
    if (restart) begin
      gain_acc_d = load_gain_acc_i;
    end else if (gain_step) begin
      gain_acc_d = 26'(clamp(gain_sum, GainLow, GainHigh));
    end
  end

  always_comb begin
    weight_adapted = weight_acc_q;
    offset_acc_d   = offset_acc_q;
    if (restart) begin
      weight_adapted = load_weight_acc_i;
      offset_acc_d   = load_offset_acc_i;
    end
    if (adapt) begin
      offset_acc_d = 11'(clamp(offset_sum, OffsetLow, OffsetHigh));
    end
    if (weight_step) begin
      weight_adapted = 19'(clamp(weight_sum, WeightLow, WeightHigh));
    end
  end

  // Each edge adds the weight as it leaves it, and the rounded mean replaces that edge's own update.
  assign average_left   = average_i ? WeightEdges : start_i ? 15'd0 : average_left_q;
  assign average_base   = (average_i | start_i) ? 21'd0 : average_sum_q;
  assign averaging      = run_i & (average_left != 15'd0);
  assign average_total  = average_base + {14'd0, weight_adapted[18:12]};
  assign rounded        = {1'b0, average_total} + 22'd8192;
  assign store          = averaging & (average_left == 15'd1);
  assign average_left_d = averaging ? average_left - 15'd1 : average_left;
  assign average_sum_d  = averaging ? average_total : average_base;
  assign weight_acc_d   = store ? {rounded[20:14], 12'd0} : weight_adapted;
  assign held_d         = store | (held_q & ~start_i);

  // rail counts, saturating at the failure count
  assign gain_rail_hit   = gain_step & at_rail(gain_sum, GainLow, GainHigh) & ~gain_rail_q[12];
  assign weight_rail_hit = weight_step & at_rail(weight_sum, WeightLow, WeightHigh) & ~weight_rail_q[12];
  assign offset_rail_hit = adapt & at_rail(offset_sum, OffsetLow, OffsetHigh) & ~offset_rail_q[12];
  assign gain_rail_d     = start_i ? 13'd0 : gain_rail_q + {12'd0, gain_rail_hit};
  assign weight_rail_d   = start_i ? 13'd0 : weight_rail_q + {12'd0, weight_rail_hit};
  assign offset_rail_d   = start_i ? 13'd0 : offset_rail_q + {12'd0, offset_rail_hit};

  always_ff @(posedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) begin
      sign_q           <= 1'b0;
      win_q            <= 1'b0;
      run_q            <= 1'b0;
      residue_first_q  <= 8'd0;
      residue_second_q <= 8'd0;
      entry_q          <= '0;
      pending_q        <= '0;
      lock_run_q       <= 8'd0;
      locked_q         <= 1'b0;
      servo_q          <= 12'd0;
      window_edges_q   <= 10'd0;
      window_carries_q <= 11'd0;
      slow_repeat_q    <= 1'b1;
      gain_acc_q       <= {GainReset, 12'd0};
      weight_acc_q     <= {TapWeightReset, 12'd0};
      offset_acc_q     <= {OffsetReset, 4'd0};
      gain_rail_q      <= 13'd0;
      weight_rail_q    <= 13'd0;
      offset_rail_q    <= 13'd0;
      average_left_q   <= 15'd0;
      average_sum_q    <= 21'd0;
      held_q           <= 1'b0;
    end else begin
      sign_q           <= sign_fall_q;
      win_q            <= win_fall_q;
      run_q            <= run_i;
      residue_first_q  <= residue_i[23:16];
      residue_second_q <= residue_first_q;
      entry_q          <= entry_d;
      pending_q        <= pending_d;
      lock_run_q       <= lock_run_d;
      locked_q         <= locked_d;
      servo_q          <= servo_d;
      window_edges_q   <= window_edges_d;
      window_carries_q <= window_carries_d;
      slow_repeat_q    <= slow_repeat_d;
      gain_acc_q       <= gain_acc_d;
      weight_acc_q     <= weight_acc_d;
      offset_acc_q     <= offset_acc_d;
      gain_rail_q      <= gain_rail_d;
      weight_rail_q    <= weight_rail_d;
      offset_rail_q    <= offset_rail_d;
      average_left_q   <= average_left_d;
      average_sum_q    <= average_sum_d;
      held_q           <= held_d;
    end
  end

  assign gain_o       = gain_acc_q[25:12];
  assign tap_weight_o = {1'b0, weight_acc_q[18:12]};
  assign offset_o     = offset_acc_q[10:4];
  assign gain_acc_o   = gain_acc_q;
  assign weight_acc_o = weight_acc_q;
  assign offset_acc_o = offset_acc_q;
  assign locked_o     = locked_q;
  assign averaging_o  = average_left_q != 15'd0;
  assign held_o       = held_q;
  assign failed_o     = gain_rail_q[12] | weight_rail_q[12] | offset_rail_q[12];

endmodule
