module synth_ctrl (
  input  logic        clk_ref,
  input  logic        clk_fb,
  input  logic        rst_ni,

  // register interface, synchronous to clk_ref
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic        pready_o,
  output logic [31:0] prdata_o,
  output logic        pslverr_o,

  // held phase sign and window flag of the arbiter
  input  logic        sign_i,
  input  logic        win_i,

  // analog controls
  output logic        bias_en_o,
  output logic        pfd_en_o,
  output logic        hold_o,
  output logic        tap_lo_o,
  output logic        tap_hi_o,
  output logic [3:0]  band_o,
  output logic [4:0]  cp_trim_o,
  output logic [6:0]  pfd_trim_o,
  output logic        p0_o,
  output logic        p1_o,
  output logic        p2_o,
  output logic [11:0] dtc_code_o,

  output logic        lock_o,
  output logic        irq_o
);

  import regs_pkg::*;

  logic rst_ref_n, rst_fb_n;

  regs__in_t  hwif_in;
  regs__out_t hwif_out;

  // clk_ref domain
  logic              search_start, search_done, search_fail, search_busy;
  logic [3:0]        search_band;
  logic [1:0]        search_tap, tap;
  logic [4:0]        search_trim;
  logic [17:0]       search_counts;
  logic              count_start, count_stop, count_done;
  logic [17:0]       count;
  logic              link_req, link_busy, link_done;
  logic [1:0]        link_cmd;
  logic [27:0]       link_word;
  logic [25:0]       link_gain_acc, snap_gain_acc;
  logic [18:0]       link_weight_acc, snap_weight_acc;
  logic [10:0]       link_offset_acc, snap_offset_acc;
  logic              lock_enable, lock_clear, lock_raw, lost;
  logic              run, status_lock, busy, relocking, cal_fail;
  logic [3:0]        state;
  logic              intr_lost, intr_cal_fail, intr_timeout;
  logic              slot_we, slot_codes_we, slot_offset_we;
  logic [1:0]        slot_index;
  logic [3:0]        slot_band;
  logic [4:0]        slot_trim;
  logic [25:0]       slot_gain;
  logic [18:0]       slot_weight;
  logic [10:0]       slot_offset;
  logic [3:0]        slot_valid;
  logic [3:0][27:0]  slot_word;
  logic [3:0][3:0]   slot_band_q;
  logic [3:0][4:0]   slot_trim_q;
  logic [3:0][25:0]  slot_gain_q;
  logic [3:0][18:0]  slot_weight_q;
  logic [3:0][10:0]  slot_offset_q;
  logic [1:0]        lms_status;

  // clk_fb domain
  logic        fb_start, fb_load, fb_average;
  logic [27:0] fb_word;
  logic [25:0] fb_gain_acc, lms_gain_acc;
  logic [18:0] fb_weight_acc, lms_weight_acc;
  logic [10:0] fb_offset_acc, lms_offset_acc;
  logic [3:0]  int_word_q;
  logic [23:0] frac_word_q;
  logic [23:0] residue;
  logic        carry;
  logic [13:0] gain;
  logic [7:0]  tap_weight;
  logic [2:0]  fb_controls;
  logic        lms_failed, lms_held, lms_locked, lms_averaging;

  // resets
  reset_sync u_reset_ref (
    .clk_i  (clk_ref),
    .rst_ni,
    .rst_no (rst_ref_n)
  );

  reset_sync u_reset_fb (
    .clk_i  (clk_fb),
    .rst_ni,
    .rst_no (rst_fb_n)
  );

  // registers
  regs u_regs (
    .clk            (clk_ref),
    .arst_n         (rst_ref_n),
    .s_apb_psel     (psel_i),
    .s_apb_penable  (penable_i),
    .s_apb_pwrite   (pwrite_i),
    .s_apb_pprot    (3'b000),
    .s_apb_paddr    (paddr_i),
    .s_apb_pwdata   (pwdata_i),
    .s_apb_pstrb    (4'hf),
    .s_apb_pready   (pready_o),
    .s_apb_prdata   (prdata_o),
    .s_apb_pslverr  (pslverr_o),
    .hwif_in,
    .hwif_out
  );

  for (genvar k = 0; k < 4; k++) begin : gen_slots
    assign slot_valid[k]    = hwif_out.SLOT[k].WORD.valid.value;
    assign slot_word[k]     = {hwif_out.SLOT[k].WORD.int_.value, hwif_out.SLOT[k].WORD.frac.value};
    assign slot_band_q[k]   = hwif_out.SLOT[k].CODES.band.value;
    assign slot_trim_q[k]   = hwif_out.SLOT[k].CODES.trim.value;
    assign slot_gain_q[k]   = hwif_out.SLOT[k].GAIN.acc.value;
    assign slot_weight_q[k] = hwif_out.SLOT[k].WEIGHT.acc.value;
    assign slot_offset_q[k] = hwif_out.SLOT[k].OFFSET.acc.value;

    assign hwif_in.SLOT[k].CODES.band.next  = slot_band;
    assign hwif_in.SLOT[k].CODES.band.we    = slot_codes_we && slot_index == 2'(k);
    assign hwif_in.SLOT[k].CODES.trim.next  = slot_trim;
    assign hwif_in.SLOT[k].CODES.trim.we    = slot_codes_we && slot_index == 2'(k);
    assign hwif_in.SLOT[k].GAIN.acc.next    = slot_gain;
    assign hwif_in.SLOT[k].GAIN.acc.we      = slot_we && slot_index == 2'(k);
    assign hwif_in.SLOT[k].WEIGHT.acc.next  = slot_weight;
    assign hwif_in.SLOT[k].WEIGHT.acc.we    = slot_we && slot_index == 2'(k);
    assign hwif_in.SLOT[k].OFFSET.acc.next  = slot_offset;
    assign hwif_in.SLOT[k].OFFSET.acc.we    = slot_offset_we && slot_index == 2'(k);
  end

  assign hwif_in.STATUS.lock.next      = status_lock;
  assign hwif_in.STATUS.cal_fail.next  = cal_fail;
  assign hwif_in.STATUS.busy.next      = busy;
  assign hwif_in.STATUS.relocking.next = relocking;
  assign hwif_in.STATUS.state.next     = state;
  assign hwif_in.INTR_STATE.lost.hwset     = intr_lost;
  assign hwif_in.INTR_STATE.cal_fail.hwset = intr_cal_fail;
  assign hwif_in.INTR_STATE.timeout.hwset  = intr_timeout;

  assign irq_o = (hwif_out.INTR_STATE.lost.value && hwif_out.INTR_ENABLE.lost.value)
                 || (hwif_out.INTR_STATE.cal_fail.value && hwif_out.INTR_ENABLE.cal_fail.value)
                 || (hwif_out.INTR_STATE.timeout.value && hwif_out.INTR_ENABLE.timeout.value);

  sequencer u_sequencer (
    .clk_ref,
    .rst_ni            (rst_ref_n),
    .start_i           (hwif_out.CTRL.start.value),
    .recal_i           (hwif_out.CTRL.recal.value),
    .select_i          (hwif_out.SELECT.slot.swmod),
    .slot_i            (hwif_out.SELECT.slot.value),
    .cal_word_i        ({hwif_out.CAL_WORD.int_.value, hwif_out.CAL_WORD.frac.value}),
    .preset_gain_i     (hwif_out.PRESET.gain.value),
    .preset_weight_i   (hwif_out.PRESET.tap_weight.value),
    .preset_offset_i   (hwif_out.PRESET.offset.value),
    .cal_adapt_i       (hwif_out.CAL_EDGES.adapt.value),
    .cal_settle_i      (hwif_out.CAL_EDGES.settle.value),
    .lock_timeout_i    (hwif_out.LOCK.timeout.value),
    .slot_valid_i      (slot_valid),
    .slot_word_i       (slot_word),
    .slot_band_i       (slot_band_q),
    .slot_trim_i       (slot_trim_q),
    .slot_gain_i       (slot_gain_q),
    .slot_weight_i     (slot_weight_q),
    .slot_offset_i     (slot_offset_q),
    .slot_we_o         (slot_we),
    .slot_codes_we_o   (slot_codes_we),
    .slot_offset_we_o  (slot_offset_we),
    .slot_index_o      (slot_index),
    .slot_band_o       (slot_band),
    .slot_trim_o       (slot_trim),
    .slot_gain_o       (slot_gain),
    .slot_weight_o     (slot_weight),
    .slot_offset_o     (slot_offset),
    .search_start_o    (search_start),
    .search_done_i     (search_done),
    .search_fail_i     (search_fail),
    .search_band_i     (search_band),
    .search_tap_i      (search_tap),
    .search_trim_i     (search_trim),
    .link_req_o        (link_req),
    .link_cmd_o        (link_cmd),
    .link_word_o       (link_word),
    .link_gain_acc_o   (link_gain_acc),
    .link_weight_acc_o (link_weight_acc),
    .link_offset_acc_o (link_offset_acc),
    .link_busy_i       (link_busy),
    .link_done_i       (link_done),
    .snap_gain_acc_i   (snap_gain_acc),
    .snap_weight_acc_i (snap_weight_acc),
    .snap_offset_acc_i (snap_offset_acc),
    .lms_failed_i      (lms_status[0]),
    .lms_held_i        (lms_status[1]),
    .lock_i            (lock_raw),
    .lost_i            (lost),
    .lock_enable_o     (lock_enable),
    .lock_clear_o      (lock_clear),
    .bias_en_o,
    .pfd_en_o,
    .hold_o,
    .tap_o             (tap),
    .band_o,
    .trim_o            (cp_trim_o),
    .run_o             (run),
    .lock_o            (status_lock),
    .busy_o            (busy),
    .relocking_o       (relocking),
    .cal_fail_o        (cal_fail),
    .state_o           (state),
    .intr_lost_o       (intr_lost),
    .intr_cal_fail_o   (intr_cal_fail),
    .intr_timeout_o    (intr_timeout)
  );

  assign tap_lo_o = tap == 2'd0;
  assign tap_hi_o = tap == 2'd2;
  assign lock_o   = status_lock;

  band_search u_band_search (
    .clk_ref,
    .rst_ni          (rst_ref_n),
    .start_i         (search_start),
    .band_window_i   (hwif_out.BAND_WINDOW.cycles.value),
    .band_settle_i   (hwif_out.BAND_WINDOW.settle.value),
    .gain_window_i   (hwif_out.GAIN_WINDOW.cycles.value),
    .gain_settle_i   (hwif_out.GAIN_WINDOW.settle.value),
    .count_start_o   (count_start),
    .count_stop_o    (count_stop),
    .count_done_i    (count_done),
    .count_i         (count),
    .band_o          (search_band),
    .tap_o           (search_tap),
    .trim_o          (search_trim),
    .gain_counts_o   (search_counts),
    .busy_o          (search_busy),
    .done_o          (search_done),
    .fail_o          (search_fail)
  );

  lock_detect u_lock_detect (
    .clk_ref,
    .rst_ni   (rst_ref_n),
    .win_i,
    .enable_i (lock_enable),
    .clear_i  (lock_clear),
    .count_i  (hwif_out.LOCK.count.value),
    .lock_o   (lock_raw),
    .lost_o   (lost)
  );

  // crossings
  edge_counter u_edge_counter (
    .clk_ref,
    .rst_ref_ni (rst_ref_n),
    .clk_fb,
    .rst_fb_ni  (rst_fb_n),
    .start_i    (count_start),
    .stop_i     (count_stop),
    .done_o     (count_done),
    .count_o    (count)
  );

  cmd_link u_cmd_link (
    .clk_ref,
    .rst_ref_ni        (rst_ref_n),
    .clk_fb,
    .rst_fb_ni         (rst_fb_n),
    .req_i             (link_req),
    .cmd_i             (link_cmd),
    .word_i            (link_word),
    .gain_acc_i        (link_gain_acc),
    .weight_acc_i      (link_weight_acc),
    .offset_acc_i      (link_offset_acc),
    .busy_o            (link_busy),
    .done_o            (link_done),
    .snap_gain_acc_o   (snap_gain_acc),
    .snap_weight_acc_o (snap_weight_acc),
    .snap_offset_acc_o (snap_offset_acc),
    .start_o           (fb_start),
    .load_o            (fb_load),
    .average_o         (fb_average),
    .word_o            (fb_word),
    .gain_acc_o        (fb_gain_acc),
    .weight_acc_o      (fb_weight_acc),
    .offset_acc_o      (fb_offset_acc),
    .fb_gain_acc_i     (lms_gain_acc),
    .fb_weight_acc_i   (lms_weight_acc),
    .fb_offset_acc_i   (lms_offset_acc)
  );

  sync_level #(.Width(3)) u_controls_sync (
    .clk_i  (clk_fb),
    .rst_ni (rst_fb_n),
    .d_i    ({run, hwif_out.CTRL.lms_en.value, hwif_out.CTRL.lms_en.value}),
    .q_o    (fb_controls)
  );

  sync_level #(.Width(2)) u_status_sync (
    .clk_i  (clk_ref),
    .rst_ni (rst_ref_n),
    .d_i    ({lms_held, lms_failed}),
    .q_o    (lms_status)
  );

  // clk_fb domain: the word, modulator, LMS and coder
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      int_word_q  <= 4'd13;
      frac_word_q <= 24'd0;
    end else if (fb_start || fb_load) begin
      int_word_q  <= fb_word[27:24];
      frac_word_q <= fb_word[23:0];
    end
  end

  dsm1 u_dsm1 (
    .clk_fb,
    .rst_ni    (rst_fb_n),
    .int_word  (int_word_q),
    .frac_word (frac_word_q),
    .p0        (p0_o),
    .p1        (p1_o),
    .p2        (p2_o),
    .residue,
    .carry
  );

  lms u_lms (
    .clk_fb,
    .rst_ni            (rst_fb_n),
    .sign_i,
    .win_i,
    .residue_i         (residue),
    .code_i            (dtc_code_o),
    .carry_i           (carry),
    .run_i             (fb_controls[2]),
    .start_i           (fb_start),
    .load_i            (fb_load),
    .load_gain_acc_i   (fb_gain_acc),
    .load_weight_acc_i (fb_weight_acc),
    .load_offset_acc_i (fb_offset_acc),
    .gain_en_i         (fb_controls[1]),
    .weight_en_i       (fb_controls[0]),
    .average_i         (fb_average),
    .gain_o            (gain),
    .tap_weight_o      (tap_weight),
    .offset_o          (pfd_trim_o),
    .gain_acc_o        (lms_gain_acc),
    .weight_acc_o      (lms_weight_acc),
    .offset_acc_o      (lms_offset_acc),
    .locked_o          (lms_locked),
    .averaging_o       (lms_averaging),
    .held_o            (lms_held),
    .failed_o          (lms_failed)
  );

  dtc_coder u_dtc_coder (
    .clk_fb,
    .rst_ni     (rst_fb_n),
    .residue,
    .gain,
    .tap_weight,
    .code       (dtc_code_o)
  );

endmodule
