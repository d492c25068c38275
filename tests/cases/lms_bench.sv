`timescale 1ns / 1ps

module lms_bench;

  logic        clk_fb;
  logic        rst_ni;
  logic        sign_i;
  logic        win_i;
  logic [23:0] residue_i;
  logic [11:0] code_i;
  logic        carry_i;
  logic        run_i;
  logic        start_i;
  logic        load_i;
  logic [25:0] load_gain_acc_i;
  logic [18:0] load_weight_acc_i;
  logic [10:0] load_offset_acc_i;
  logic        gain_en_i;
  logic        weight_en_i;
  logic        average_i;
  logic [13:0] gain_o;
  logic [7:0]  tap_weight_o;
  logic [6:0]  offset_o;
  logic [25:0] gain_acc_o;
  logic [18:0] weight_acc_o;
  logic [10:0] offset_acc_o;
  logic        locked_o;
  logic        averaging_o;
  logic        held_o;
  logic        failed_o;

  string       path;
  string       timing;
  string       line;
  logic        early;
  int          file;
  int          fields;
  integer      sign, win, residue, code, carry, run, start, load;
  integer      load_gain, load_weight, load_offset, gain_en, weight_en, average;

  lms u_lms (
    .clk_fb,
    .rst_ni,
    .sign_i,
    .win_i,
    .residue_i,
    .code_i,
    .carry_i,
    .run_i,
    .start_i,
    .load_i,
    .load_gain_acc_i,
    .load_weight_acc_i,
    .load_offset_acc_i,
    .gain_en_i,
    .weight_en_i,
    .average_i,
    .gain_o,
    .tap_weight_o,
    .offset_o,
    .gain_acc_o,
    .weight_acc_o,
    .offset_acc_o,
    .locked_o,
    .averaging_o,
    .held_o,
    .failed_o
  );

  initial begin
    if (!($value$plusargs("stimulus=%s", path) && $value$plusargs("sign=%s", timing))) begin
      $fatal(1, "plusargs stimulus and sign are needed");
    end
    if (timing != "before" && timing != "after") begin
      $fatal(1, "sign timing %s is neither before nor after", timing);
    end
    early = timing == "before";
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open %s", path);
    end

    {clk_fb, sign_i, win_i, residue_i, code_i, carry_i, run_i, start_i, load_i} = '0;
    {load_gain_acc_i, load_weight_acc_i, load_offset_acc_i, gain_en_i, weight_en_i, average_i} = '0;
    rst_ni = 1'b0;
    #1 rst_ni = 1'b1;
    #1;

    // The edge's inputs go in 2 ns ahead of its rising edge, the comparison's sign 0.2 ns ahead of it
    // or 1 ns after it, and the outputs are printed 4 ns after it.
    forever begin
      if ($fgets(line, file) == 0) begin
        $finish;
      end
      fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d", sign, win, residue, code, carry,
                       run, start, load, load_gain, load_weight, load_offset, gain_en, weight_en, average);
      if (fields != 14) begin
        $fatal(1, "garbled stimulus line");
      end
      if ($isunknown({sign, win, residue, code, carry, run, start, load, load_gain, load_weight, load_offset,
                      gain_en, weight_en, average})) begin
        $fatal(1, "unknown value in a stimulus line");
      end
      residue_i         = residue[23:0];
      code_i            = code[11:0];
      carry_i           = carry[0];
      run_i             = run[0];
      start_i           = start[0];
      load_i            = load[0];
      load_gain_acc_i   = load_gain[25:0];
      load_weight_acc_i = load_weight[18:0];
      load_offset_acc_i = load_offset[10:0];
      gain_en_i         = gain_en[0];
      weight_en_i       = weight_en[0];
      average_i         = average[0];
      if (early) begin
        #1.8 {sign_i, win_i} = {sign[0], win[0]};
        #0.2;
      end else begin
        #2.0;
      end
      clk_fb = 1'b1;
      if (early) begin
        #2.4;
      end else begin
        #1.0 {sign_i, win_i} = {sign[0], win[0]};
        #1.4;
      end
      clk_fb = 1'b0;
      #1.6 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", gain_acc_o, weight_acc_o, offset_acc_o, gain_o,
                    tap_weight_o, offset_o, locked_o, averaging_o, held_o, failed_o);
      #2.0;
    end
  end

endmodule
