module band_search (
  input  logic        clk_ref,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [15:0] band_window_i,
  input  logic [11:0] band_settle_i,
  input  logic [15:0] gain_window_i,
  input  logic [11:0] gain_settle_i,
  // feedback edge counter
  output logic        count_start_o,
  output logic        count_stop_o,
  input  logic        count_done_i,
  input  logic [17:0] count_i,
  // results
  output logic [3:0]  band_o,
  output logic [1:0]  tap_o,
  output logic [4:0]  trim_o,
  output logic [17:0] gain_counts_o,
  output logic        busy_o,
  output logic        done_o,
  output logic        fail_o
);

  localparam logic [1:0] TapLow    = 2'd0;
  localparam logic [1:0] TapMiddle = 2'd1;
  localparam logic [1:0] TapHigh   = 2'd2;

  // Trim t+1 is chosen while the count difference between the bracketing taps over 16384 cycles is
  // at most threshold(t): the loop gain aimed at in lock over the pump's slope near balance at trim
  // t + 0.5, rounded down (suisen.model.trim_thresholds makes this table, and tests/test_plant.py
  // compares).
  localparam int unsigned Trims = 31;

  function automatic logic [7:0] threshold(logic [4:0] index);
    unique case (index)
      5'd0: threshold = 8'd97;
      5'd1: threshold = 8'd93;
      5'd2: threshold = 8'd90;
      5'd3: threshold = 8'd86;
      5'd4: threshold = 8'd83;
      5'd5: threshold = 8'd80;
      5'd6: threshold = 8'd77;
      5'd7: threshold = 8'd74;
      5'd8: threshold = 8'd72;
      5'd9: threshold = 8'd69;
      5'd10: threshold = 8'd67;
      5'd11: threshold = 8'd64;
      5'd12: threshold = 8'd62;
      5'd13: threshold = 8'd60;
      5'd14: threshold = 8'd58;
      5'd15: threshold = 8'd56;
      5'd16: threshold = 8'd54;
      5'd17: threshold = 8'd52;
      5'd18: threshold = 8'd50;
      5'd19: threshold = 8'd48;
      5'd20: threshold = 8'd47;
      5'd21: threshold = 8'd45;
      5'd22: threshold = 8'd43;
      5'd23: threshold = 8'd42;
      5'd24: threshold = 8'd40;
      5'd25: threshold = 8'd39;
      5'd26: threshold = 8'd37;
      5'd27: threshold = 8'd36;
      5'd28: threshold = 8'd35;
      5'd29: threshold = 8'd33;
      5'd30: threshold = 8'd32;
      default: threshold = 8'd0;
    endcase
  endfunction

  // no acknowledgement within this many cycles after a stop means clk_fb has stopped
  localparam logic [15:0] StopTimeout = 16'd1024;

  typedef enum logic [3:0] {
    Idle, Settle, Count, Wait, Decide, Trim, Done, Fail
  } state_e;

  typedef enum logic [2:0] {
    StepSearch, StepLower, StepUpper, StepGainLow, StepGainHigh
  } step_e;

  state_e      state_d, state_q;
  step_e       step_d, step_q;
  logic [3:0]  band_d, band_q;
  logic [3:0]  found_d, found_q;
  logic [2:0]  bit_d, bit_q;
  logic [1:0]  tap_d, tap_q;
  logic [1:0]  upper_tap_d, upper_tap_q;
  logic [4:0]  trim_d, trim_q;
  logic [4:0]  index_d, index_q;
  logic [15:0] timer_d, timer_q;
  logic [17:0] lower_count_d, lower_count_q;
  logic [17:0] gain_lo_d, gain_lo_q;
  logic [17:0] delta_d, delta_q;
  logic [15:0] window;
  logic [11:0] settle;
  logic [18:0] over, under;
  logic [33:0] scaled_delta, scaled_threshold;

  assign window = (step_q == StepGainLow || step_q == StepGainHigh) ? gain_window_i : band_window_i;
  assign settle = (step_q == StepGainLow || step_q == StepGainHigh) ? gain_settle_i : band_settle_i;

  // distances of the two candidate bands' counts from the window, the word's own count
  assign over  = {1'b0, lower_count_q} - {3'b000, window};
  assign under = {3'b000, window} - {1'b0, count_i};

  // the thresholds hold for 16384-cycle windows (2^14) and scale with the window
  assign scaled_delta     = {2'b00, delta_q, 14'd0};
  assign scaled_threshold = {26'd0, threshold(index_q)} * {18'd0, gain_window_i};

  always_comb begin
    state_d       = state_q;
    step_d        = step_q;
    band_d        = band_q;
    found_d       = found_q;
    bit_d         = bit_q;
    tap_d         = tap_q;
    upper_tap_d   = upper_tap_q;
    trim_d        = trim_q;
    index_d       = index_q;
    timer_d       = timer_q;
    lower_count_d = lower_count_q;
    gain_lo_d     = gain_lo_q;
    delta_d       = delta_q;
    count_start_o = 1'b0;
    count_stop_o  = 1'b0;

    unique case (state_q)
      Idle: begin
        if (start_i) begin
          state_d = Settle;
          step_d  = StepSearch;
          bit_d   = 3'd3;
          band_d  = 4'b1000;
          found_d = 4'd0;
          tap_d   = TapMiddle;
          timer_d = 16'd0;
        end
      end

      // every window starts only after the bank or the tap has settled
      Settle: begin
        timer_d = timer_q + 16'd1;
        if (timer_q[11:0] >= settle) begin
          count_start_o = 1'b1;
          timer_d       = 16'd0;
          state_d       = Count;
        end
      end

      Count: begin
        timer_d = timer_q + 16'd1;
        if (timer_q + 16'd1 >= window) begin
          count_stop_o = 1'b1;
          timer_d      = 16'd0;
          state_d      = Wait;
        end
      end

      Wait: begin
        timer_d = timer_q + 16'd1;
        if (count_done_i) begin
          timer_d = 16'd0;
          state_d = Decide;
        end else if (timer_q >= StopTimeout) begin
          state_d = Fail;
        end
      end

      Decide: begin
        state_d = Settle;
        if (count_i == 18'd0) begin
          state_d = Fail;
        end else begin
          unique case (step_q)
            // A higher band code is a lower frequency: keep the bit while the band still reaches
            // the word at the middle tap.
            StepSearch: begin
              if (count_i >= {2'b00, window}) begin
                found_d = band_q;
              end
              if (bit_q == 3'd0) begin
                step_d = StepLower;
                band_d = (count_i >= {2'b00, window}) ? band_q : found_q;
              end else begin
                bit_d  = bit_q - 3'd1;
                band_d = ((count_i >= {2'b00, window}) ? band_q : found_q) | (4'd1 << (bit_q - 3'd1));
              end
            end

            // band 0 short of the word lands above the middle tap
            StepLower: begin
              lower_count_d = count_i;
              if (band_q == 4'd15 || count_i < {2'b00, window}) begin
                step_d  = StepGainLow;
                tap_d   = (count_i >= {2'b00, window}) ? TapLow : TapMiddle;
                upper_tap_d = (count_i >= {2'b00, window}) ? TapMiddle : TapHigh;
              end else begin
                step_d = StepUpper;
                band_d = band_q + 4'd1;
              end
            end

            // the band whose landing is nearer the middle tap, and the taps that bracket it
            StepUpper: begin
              step_d = StepGainLow;
              if (lower_count_q >= {2'b00, window} && over <= under) begin
                band_d      = band_q - 4'd1;
                tap_d       = TapLow;
                upper_tap_d = TapMiddle;
              end else begin
                tap_d       = TapMiddle;
                upper_tap_d = TapHigh;
              end
            end

            StepGainLow: begin
              gain_lo_d = count_i;
              step_d    = StepGainHigh;
              tap_d     = upper_tap_q;
            end

            default: begin
              delta_d = count_i - gain_lo_q;
              index_d = 5'd0;
              trim_d  = 5'd0;
              if (count_i <= gain_lo_q) begin
                state_d = Fail;
              end else begin
                state_d = Trim;
              end
            end
          endcase
        end
      end

      // one threshold a cycle
      Trim: begin
        if (scaled_delta <= scaled_threshold) begin
          trim_d = trim_q + 5'd1;
        end
        index_d = index_q + 5'd1;
        if (index_q == 5'(Trims - 1)) begin
          state_d = Done;
        end
      end

      Done: begin
        state_d = Idle;
      end

      Fail: begin
        state_d = Idle;
      end

      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Idle;
      step_q        <= StepSearch;
      band_q        <= 4'd8;
      found_q       <= 4'd0;
      bit_q         <= 3'd3;
      tap_q         <= TapMiddle;
      upper_tap_q   <= TapMiddle;
      trim_q        <= 5'd16;
      index_q       <= 5'd0;
      timer_q       <= 16'd0;
      lower_count_q <= 18'd0;
      gain_lo_q     <= 18'd0;
      delta_q       <= 18'd0;
    end else begin
      state_q       <= state_d;
      step_q        <= step_d;
      band_q        <= band_d;
      found_q       <= found_d;
      bit_q         <= bit_d;
      tap_q         <= tap_d;
      upper_tap_q   <= upper_tap_d;
      trim_q        <= trim_d;
      index_q       <= index_d;
      timer_q       <= timer_d;
      lower_count_q <= lower_count_d;
      gain_lo_q     <= gain_lo_d;
      delta_q       <= delta_d;
    end
  end

  assign band_o        = band_q;
  assign tap_o         = tap_q;
  assign trim_o        = trim_q;
  assign gain_counts_o = delta_q;
  assign busy_o        = state_q != Idle;
  assign done_o        = state_q == Done;
  assign fail_o        = state_q == Fail;

endmodule
