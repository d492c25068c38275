module sequencer (
  input  logic              clk_ref,
  input  logic              rst_ni,

  // commands and settings
  input  logic              start_i,
  input  logic              recal_i,
  input  logic              select_i,
  input  logic [1:0]        slot_i,
  input  logic [27:0]       cal_word_i,
  input  logic [13:0]       preset_gain_i,
  input  logic [6:0]        preset_weight_i,
  input  logic [6:0]        preset_offset_i,
  input  logic [15:0]       cal_adapt_i,
  input  logic [15:0]       cal_settle_i,
  input  logic [15:0]       lock_timeout_i,

  // stored slots
  input  logic [3:0]        slot_valid_i,
  input  logic [3:0][27:0]  slot_word_i,
  input  logic [3:0][3:0]   slot_band_i,
  input  logic [3:0][4:0]   slot_trim_i,
  input  logic [3:0][25:0]  slot_gain_i,
  input  logic [3:0][18:0]  slot_weight_i,
  input  logic [3:0][10:0]  slot_offset_i,
  output logic              slot_we_o,
  output logic              slot_codes_we_o,
  output logic              slot_offset_we_o,
  output logic [1:0]        slot_index_o,
  output logic [3:0]        slot_band_o,
  output logic [4:0]        slot_trim_o,
  output logic [25:0]       slot_gain_o,
  output logic [18:0]       slot_weight_o,
  output logic [10:0]       slot_offset_o,

  // band search
  output logic              search_start_o,
  input  logic              search_done_i,
  input  logic              search_fail_i,
  input  logic [3:0]        search_band_i,
  input  logic [1:0]        search_tap_i,
  input  logic [4:0]        search_trim_i,

  // commands to the clk_fb domain
  output logic              link_req_o,
  output logic [1:0]        link_cmd_o,
  output logic [27:0]       link_word_o,
  output logic [25:0]       link_gain_acc_o,
  output logic [18:0]       link_weight_acc_o,
  output logic [10:0]       link_offset_acc_o,
  input  logic              link_busy_i,
  input  logic              link_done_i,
  input  logic [25:0]       snap_gain_acc_i,
  input  logic [18:0]       snap_weight_acc_i,
  input  logic [10:0]       snap_offset_acc_i,
  input  logic              lms_failed_i,
  input  logic              lms_held_i,

  // lock
  input  logic              lock_i,
  input  logic              lost_i,
  output logic              lock_enable_o,
  output logic              lock_clear_o,

  // analog controls
  output logic              bias_en_o,
  output logic              pfd_en_o,
  output logic              hold_o,
  output logic [1:0]        tap_o,
  output logic [3:0]        band_o,
  output logic [4:0]        trim_o,
  output logic              run_o,

  // status
  output logic              lock_o,
  output logic              busy_o,
  output logic              relocking_o,
  output logic              cal_fail_o,
  output logic [3:0]        state_o,
  output logic              intr_lost_o,
  output logic              intr_cal_fail_o,
  output logic              intr_timeout_o
);

  localparam logic [1:0] CmdStart   = 2'd0;
  localparam logic [1:0] CmdLoad    = 2'd1;
  localparam logic [1:0] CmdAverage = 2'd2;
  localparam logic [1:0] CmdSnap    = 2'd3;
  localparam logic [1:0] TapMiddle  = 2'd1;

  localparam logic [15:0] BiasWait = 16'd64;
  // 2 us for the oscillator to start before the first window
  localparam logic [15:0] OscWait = 16'd256;
  // the average takes 16384 feedback edges
  localparam logic [15:0] AverageTimeout = 16'd20000;
  localparam logic [15:0] LinkTimeout = 16'd1024;
  localparam int unsigned DivideSteps = 54;

  typedef enum logic [4:0] {
    Idle, Bias, Osc, CalLoad, CalSearch, CalClose, CalAverage, CalSettle, CalSnap,
    SlotNext, SlotDivide, SlotLoad, SlotSearch, SelectSnap, SelectLoad, Run, RecalLoad, Fail
  } state_e;

  state_e      state_d, state_q;
  logic [15:0] timer_d, timer_q;
  logic        issued_d, issued_q;
  logic        recal_d, recal_q;
  logic [1:0]  index_d, index_q;
  logic [1:0]  current_d, current_q;
  logic        on_slot_d, on_slot_q;
  logic [1:0]  next_slot_d, next_slot_q;
  // The register block raises select_i in the cycle in which it loads SELECT, so slot_i still holds the slot
  // before the write; the write is acted on one cycle later, when slot_i holds the slot written.
  logic        select_q;
  logic [3:0]  band_d, band_q, cal_band_d, cal_band_q;
  logic [4:0]  trim_d, trim_q, cal_trim_d, cal_trim_q;
  logic [25:0] cal_gain_d, cal_gain_q;
  logic [18:0] cal_weight_d, cal_weight_q;
  logic [10:0] cal_offset_d, cal_offset_q;
  logic        relocking_d, relocking_q;
  logic        cal_fail_d, cal_fail_q;
  logic        slots_done;

  // scaled gain: the calibration's gain times its word over the slot's word, rounded
  logic [53:0] dividend_d, dividend_q;
  logic [28:0] remainder_d, remainder_q;
  logic [5:0]  step_d, step_q;
  logic [28:0] trial;
  logic [27:0] divisor;
  logic [53:0] rounded_product;

  assign divisor         = slot_word_i[index_q];
  assign trial           = {remainder_q[27:0], dividend_q[53]} - {1'b0, divisor};

  // first valid slot at or after the index, in order
  logic       found_valid;
  logic [1:0] found_index;
  always_comb begin
    found_valid = 1'b0;
    found_index = index_q;
    for (int k = 3; k >= 0; k--) begin
      if (slot_valid_i[k] && 2'(k) >= index_q) begin
        found_valid = 1'b1;
        found_index = 2'(k);
      end
    end
  end

  assign rounded_product = 54'(cal_gain_q) * 54'(cal_word_i) + 54'(slot_word_i[found_index] >> 1);

  always_comb begin
    state_d      = state_q;
    timer_d      = timer_q + 16'd1;
    issued_d     = issued_q;
    recal_d      = recal_q;
    index_d      = index_q;
    current_d    = current_q;
    on_slot_d    = on_slot_q;
    next_slot_d  = next_slot_q;
    band_d       = band_q;
    trim_d       = trim_q;
    cal_band_d   = cal_band_q;
    cal_trim_d   = cal_trim_q;
    cal_gain_d   = cal_gain_q;
    cal_weight_d = cal_weight_q;
    cal_offset_d = cal_offset_q;
    relocking_d  = relocking_q;
    cal_fail_d   = cal_fail_q;
    dividend_d   = dividend_q;
    remainder_d  = remainder_q;
    step_d       = step_q;

    link_req_o        = 1'b0;
    link_cmd_o        = CmdLoad;
    link_word_o       = cal_word_i;
    link_gain_acc_o   = cal_gain_q;
    link_weight_acc_o = cal_weight_q;
    link_offset_acc_o = cal_offset_q;
    search_start_o    = 1'b0;
    lock_clear_o      = 1'b0;
    slot_we_o         = 1'b0;
    slot_codes_we_o   = 1'b0;
    slot_offset_we_o  = 1'b0;
    slot_index_o      = index_q;
    slot_band_o       = search_band_i;
    slot_trim_o       = search_trim_i;
    slot_gain_o       = dividend_q[25:0];
    slot_weight_o     = cal_weight_q;
    slot_offset_o     = cal_offset_q;
    intr_lost_o       = 1'b0;
    intr_cal_fail_o   = 1'b0;
    intr_timeout_o    = 1'b0;
    slots_done        = 1'b0;

    unique case (state_q)
      Idle: begin
        timer_d = 16'd0;
      end

      Bias: begin
        if (timer_q >= BiasWait) begin
          timer_d = 16'd0;
          state_d = Osc;
        end
      end

      Osc: begin
        if (timer_q >= OscWait) begin
          timer_d  = 16'd0;
          issued_d = 1'b0;
          state_d  = CalLoad;
        end
      end

      // calibration word and presets, with the LMS's counts and flags cleared
      CalLoad: begin
        link_cmd_o        = CmdStart;
        link_gain_acc_o   = {preset_gain_i, 12'd0};
        link_weight_acc_o = {preset_weight_i, 12'd0};
        link_offset_acc_o = {preset_offset_i, 4'd0};
        link_req_o        = !issued_q;
        if (!issued_q && !link_busy_i) begin
          issued_d = 1'b1;
        end
        if (issued_q && link_done_i) begin
          search_start_o = 1'b1;
          timer_d        = 16'd0;
          state_d        = CalSearch;
        end else if (timer_q >= LinkTimeout) begin
          state_d = Fail;
        end
      end

      CalSearch: begin
        if (search_fail_i) begin
          state_d = Fail;
        end else if (search_done_i) begin
          band_d     = search_band_i;
          trim_d     = search_trim_i;
          cal_band_d = search_band_i;
          cal_trim_d = search_trim_i;
          timer_d    = 16'd0;
          state_d    = CalClose;
        end
      end

      // loop closed: the servo, then the gain and tap weight
      CalClose: begin
        if (lms_failed_i) begin
          state_d = Fail;
        end else if (timer_q >= cal_adapt_i && !recal_q) begin
          link_cmd_o = CmdAverage;
          link_req_o = 1'b1;
          if (!link_busy_i) begin
            timer_d = 16'd0;
            state_d = CalAverage;
          end
        end else if (timer_q >= cal_adapt_i) begin
          timer_d = 16'd0;
          state_d = CalSettle;
        end
      end

      CalAverage: begin
        if (lms_failed_i || timer_q >= AverageTimeout) begin
          state_d = Fail;
        end else if (lms_held_i && !link_busy_i) begin
          timer_d = 16'd0;
          state_d = CalSettle;
        end
      end

      // the lock wait ends the calibration
      CalSettle: begin
        if (lms_failed_i) begin
          state_d = Fail;
        end else if (timer_q >= cal_settle_i) begin
          if (lock_i) begin
            timer_d  = 16'd0;
            issued_d = 1'b0;
            state_d  = CalSnap;
          end else begin
            state_d = Fail;
          end
        end
      end

      CalSnap: begin
        link_cmd_o = CmdSnap;
        link_req_o = !issued_q;
        if (!issued_q && !link_busy_i) begin
          issued_d = 1'b1;
        end
        if (issued_q && link_done_i) begin
          cal_gain_d   = snap_gain_acc_i;
          cal_weight_d = snap_weight_acc_i;
          cal_offset_d = snap_offset_acc_i;
          index_d      = 2'd0;
          state_d      = SlotNext;
        end else if (timer_q >= LinkTimeout) begin
          state_d = Fail;
        end
      end

      SlotNext: begin
        if (found_valid) begin
          index_d     = found_index;
          dividend_d  = rounded_product;
          remainder_d = 29'd0;
          step_d      = 6'd0;
          state_d     = SlotDivide;
        end else begin
          slots_done = 1'b1;
        end
      end

      // restoring division, one quotient bit a cycle, left in dividend_q
      SlotDivide: begin
        if (!trial[28]) begin
          remainder_d = trial;
          dividend_d  = {dividend_q[52:0], 1'b1};
        end else begin
          remainder_d = {remainder_q[27:0], dividend_q[53]};
          dividend_d  = {dividend_q[52:0], 1'b0};
        end
        step_d = step_q + 6'd1;
        if (step_q == 6'(DivideSteps - 1)) begin
          issued_d = 1'b0;
          timer_d  = 16'd0;
          // the last quotient bit is the one being shifted in now
          if (recal_q) begin
            slot_we_o   = 1'b1;
            slot_gain_o = dividend_d[25:0];
            state_d     = SlotNext;
            index_d     = index_q + 2'd1;
            slots_done  = index_q == 2'd3;
          end else begin
            state_d = SlotLoad;
          end
        end
      end

      // the slot's word with the loop open and the tuning node held
      SlotLoad: begin
        link_word_o     = slot_word_i[index_q];
        link_gain_acc_o = dividend_q[25:0];
        link_req_o      = !issued_q;
        if (!issued_q && !link_busy_i) begin
          issued_d = 1'b1;
        end
        if (issued_q && link_done_i) begin
          search_start_o = 1'b1;
          state_d        = SlotSearch;
        end else if (timer_q >= LinkTimeout) begin
          state_d = Fail;
        end
      end

      SlotSearch: begin
        if (search_fail_i) begin
          state_d = Fail;
        end else if (search_done_i) begin
          slot_we_o        = 1'b1;
          slot_codes_we_o  = 1'b1;
          slot_offset_we_o = 1'b1;
          index_d          = index_q + 2'd1;
          state_d          = SlotNext;
          slots_done       = index_q == 2'd3;
        end
      end

      // the present coefficients go back to their slot before the word changes
      SelectSnap: begin
        link_cmd_o = CmdSnap;
        link_req_o = !issued_q;
        if (!issued_q && !link_busy_i) begin
          issued_d = 1'b1;
        end
        if (issued_q && link_done_i) begin
          slot_index_o     = current_q;
          slot_gain_o      = snap_gain_acc_i;
          slot_weight_o    = snap_weight_acc_i;
          slot_offset_o    = snap_offset_acc_i;
          slot_we_o        = 1'b1;
          slot_offset_we_o = 1'b1;
          issued_d         = 1'b0;
          timer_d          = 16'd0;
          state_d          = SelectLoad;
        end else if (timer_q >= LinkTimeout) begin
          state_d = Fail;
        end
      end

      // a word change: the slot's codes at once, its word and coefficients through the link
      SelectLoad: begin
        link_word_o       = slot_word_i[next_slot_q];
        link_gain_acc_o   = slot_gain_i[next_slot_q];
        link_weight_acc_o = slot_weight_i[next_slot_q];
        link_offset_acc_o = slot_offset_i[next_slot_q];
        link_req_o        = !issued_q;
        if (!issued_q && !link_busy_i) begin
          issued_d     = 1'b1;
          band_d       = slot_band_i[next_slot_q];
          trim_d       = slot_trim_i[next_slot_q];
          current_d    = next_slot_q;
          on_slot_d    = 1'b1;
          lock_clear_o = 1'b1;
          relocking_d  = 1'b1;
          timer_d      = 16'd0;
        end
        if (issued_q && link_done_i) begin
          state_d = Run;
        end else if (issued_q && timer_q >= LinkTimeout) begin
          state_d = Fail;
        end
      end

      Run: begin
        if (relocking_q) begin
          if (lock_i) begin
            relocking_d = 1'b0;
          end else if (timer_q >= lock_timeout_i) begin
            relocking_d    = 1'b0;
            intr_timeout_o = 1'b1;
          end
        end else if (lost_i) begin
          intr_lost_o = 1'b1;
        end
        if (lms_failed_i) begin
          state_d = Fail;
        end else if (select_q) begin
          issued_d    = 1'b0;
          timer_d     = 16'd0;
          next_slot_d = slot_i;
          lock_clear_o = 1'b1;
          state_d     = state_e'(on_slot_q ? SelectSnap : SelectLoad);
        end else if (recal_i) begin
          issued_d = 1'b0;
          timer_d  = 16'd0;
          state_d  = RecalLoad;
        end
      end

      // between bursts: back to the calibration word with its codes, then every slot's gain rescaled
      RecalLoad: begin
        link_req_o = !issued_q;
        if (!issued_q && !link_busy_i) begin
          issued_d     = 1'b1;
          band_d       = cal_band_q;
          trim_d       = cal_trim_q;
          on_slot_d    = 1'b0;
          lock_clear_o = 1'b1;
          recal_d      = 1'b1;
          timer_d      = 16'd0;
        end
        if (issued_q && link_done_i) begin
          timer_d = 16'd0;
          state_d = CalClose;
        end else if (issued_q && timer_q >= LinkTimeout) begin
          state_d = Fail;
        end
      end

      Fail: begin
        timer_d = 16'd0;
      end

      default: state_d = Fail;
    endcase

    // after the last slot, the loop closes on the selected one (or runs on as it is if that one is unused)
    if (slots_done) begin
      issued_d    = 1'b0;
      timer_d     = 16'd0;
      next_slot_d = slot_i;
      recal_d     = 1'b0;
      state_d     = state_e'(slot_valid_i[slot_i] ? SelectLoad : Run);
    end

    // a failure is flagged once, and a new start clears it
    if (state_d == Fail && state_q != Fail) begin
      cal_fail_d      = 1'b1;
      intr_cal_fail_o = 1'b1;
    end
    if (start_i && (state_q == Idle || state_q == Fail || state_q == Run)) begin
      state_d     = Bias;
      timer_d     = 16'd0;
      cal_fail_d  = 1'b0;
      on_slot_d   = 1'b0;
      relocking_d = 1'b0;
      recal_d     = 1'b0;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      select_q     <= 1'b0;
      state_q      <= Idle;
      timer_q      <= 16'd0;
      issued_q     <= 1'b0;
      recal_q      <= 1'b0;
      index_q      <= 2'd0;
      current_q    <= 2'd0;
      on_slot_q    <= 1'b0;
      next_slot_q  <= 2'd0;
      band_q       <= 4'd8;
      trim_q       <= 5'd16;
      cal_band_q   <= 4'd8;
      cal_trim_q   <= 5'd16;
      cal_gain_q   <= 26'd0;
      cal_weight_q <= 19'd0;
      cal_offset_q <= 11'd0;
      relocking_q  <= 1'b0;
      cal_fail_q   <= 1'b0;
      dividend_q   <= 54'd0;
      remainder_q  <= 29'd0;
      step_q       <= 6'd0;
    end else begin
      select_q     <= select_i;
      state_q      <= state_d;
      timer_q      <= timer_d;
      issued_q     <= issued_d;
      recal_q      <= recal_d;
      index_q      <= index_d;
      current_q    <= current_d;
      on_slot_q    <= on_slot_d;
      next_slot_q  <= next_slot_d;
      band_q       <= band_d;
      trim_q       <= trim_d;
      cal_band_q   <= cal_band_d;
      cal_trim_q   <= cal_trim_d;
      cal_gain_q   <= cal_gain_d;
      cal_weight_q <= cal_weight_d;
      cal_offset_q <= cal_offset_d;
      relocking_q  <= relocking_d;
      cal_fail_q   <= cal_fail_d;
      dividend_q   <= dividend_d;
      remainder_q  <= remainder_d;
      step_q       <= step_d;
    end
  end

  // analog controls by state
  logic searching, open_loop, closed_loop;
  assign searching   = state_q == CalSearch || state_q == SlotSearch;
  assign open_loop   = state_q == Osc || state_q == CalLoad || searching || state_q == SlotNext
                       || state_q == SlotDivide || state_q == SlotLoad;
  assign closed_loop = state_q == CalClose || state_q == CalAverage || state_q == CalSettle
                       || state_q == CalSnap || state_q == SelectSnap || state_q == SelectLoad
                       || state_q == Run || state_q == RecalLoad
                       || (recal_q && (state_q == SlotNext || state_q == SlotDivide));

  assign bias_en_o     = state_q != Idle && state_q != Fail;
  assign hold_o        = open_loop;
  assign tap_o         = searching ? search_tap_i : TapMiddle;
  assign pfd_en_o      = closed_loop;
  assign run_o         = closed_loop;
  assign lock_enable_o = closed_loop;
  assign band_o        = searching ? search_band_i : band_q;
  assign trim_o        = searching ? search_trim_i : trim_q;

  assign lock_o      = lock_i && state_q == Run;
  assign busy_o      = state_q != Idle && state_q != Run && state_q != Fail;
  assign relocking_o = relocking_q;
  assign cal_fail_o  = cal_fail_q;
  assign state_o     = state_q[3:0];

endmodule
