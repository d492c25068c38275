`ifdef REGS_FLAT

// icarus can't take the generated structs, so yosys reads this shim with the
// register block and writes both out as plain verilog for the bench below
module regs_flat (
  input  logic        clk,
  input  logic        arst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [2:0]  pprot,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  input  logic [3:0]  pstrb,
  input  logic [7:0]  status,
  input  logic [2:0]  intr_set,
  input  logic        codes_we,
  input  logic [3:0]  codes_band,
  input  logic [4:0]  codes_trim,
  output logic        pready,
  output logic [31:0] prdata,
  output logic        pslverr,
  output logic        start,
  output logic        recal,
  output logic        lms_en,
  output logic [1:0]  slot,
  output logic        slot_swmod,
  output logic [2:0]  intr_state
);

  regs_pkg::regs__in_t  hwif_in;
  regs_pkg::regs__out_t hwif_out;

  regs u_regs (
    .clk,
    .arst_n,
    .s_apb_psel    (psel),
    .s_apb_penable (penable),
    .s_apb_pwrite  (pwrite),
    .s_apb_pprot   (pprot),
    .s_apb_paddr   (paddr),
    .s_apb_pwdata  (pwdata),
    .s_apb_pstrb   (pstrb),
    .s_apb_pready  (pready),
    .s_apb_prdata  (prdata),
    .s_apb_pslverr (pslverr),
    .hwif_in,
    .hwif_out
  );

  // controller side, with only slot 1 taking hardware writes
  always_comb begin
    hwif_in = '{default: '0};

    hwif_in.STATUS.lock.next      = status[0];
    hwif_in.STATUS.cal_fail.next  = status[1];
    hwif_in.STATUS.busy.next      = status[2];
    hwif_in.STATUS.relocking.next = status[3];
    hwif_in.STATUS.state.next     = status[7:4];

    hwif_in.INTR_STATE.lost.hwset     = intr_set[0];
    hwif_in.INTR_STATE.cal_fail.hwset = intr_set[1];
    hwif_in.INTR_STATE.timeout.hwset  = intr_set[2];

    hwif_in.SLOT[1].CODES.band.next = codes_band;
    hwif_in.SLOT[1].CODES.band.we   = codes_we;
    hwif_in.SLOT[1].CODES.trim.next = codes_trim;
    hwif_in.SLOT[1].CODES.trim.we   = codes_we;
  end

  assign start      = hwif_out.CTRL.start.value;
  assign recal      = hwif_out.CTRL.recal.value;
  assign lms_en     = hwif_out.CTRL.lms_en.value;
  assign slot       = hwif_out.SELECT.slot.value;
  assign slot_swmod = hwif_out.SELECT.slot.swmod;
  assign intr_state = {hwif_out.INTR_STATE.timeout.value, hwif_out.INTR_STATE.cal_fail.value,
                       hwif_out.INTR_STATE.lost.value};

endmodule

`else

`timescale 1ns / 1ps

module regs_bench;

  logic        clk;
  logic        arst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [7:0]  status;
  logic [2:0]  intr_set;
  logic        codes_we;
  logic [3:0]  codes_band;
  logic [4:0]  codes_trim;
  logic        pready;
  logic [31:0] prdata;
  logic        pslverr;
  logic        start;
  logic        recal;
  logic        lms_en;
  logic [1:0]  slot;
  logic        slot_swmod;
  logic [2:0]  intr_state;

  logic [63:0] command;
  logic [31:0] address;
  logic [31:0] data;
  int          count;
  int          cycle;
  int          file;
  string       path;

  regs_flat u_regs_flat (
    .clk,
    .arst_n,
    .psel,
    .penable,
    .pwrite,
    .pprot   (3'b000),
    .paddr,
    .pwdata,
    .pstrb   (4'b1111),
    .status,
    .intr_set,
    .codes_we,
    .codes_band,
    .codes_trim,
    .pready,
    .prdata,
    .pslverr,
    .start,
    .recal,
    .lms_en,
    .slot,
    .slot_swmod,
    .intr_state
  );

  always #4 clk = ~clk;

  // outputs as sampled by each rising edge
  always @(posedge clk) begin
    if (arst_n) begin
      $display("edge %0d %b %b %b %b %b %b", cycle, start, recal, lms_en, slot, slot_swmod, intr_state);
      cycle <= cycle + 1;
    end
  end

  // setup phase, then access phase until pready; the data are taken at the completing edge
  task automatic transfer(input logic write, input logic [7:0] target, input logic [31:0] value);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = target;
    pwdata  = value;
    @(negedge clk);
    penable = 1'b1;
    count   = 0;
    do begin
      @(posedge clk);
      count++;
      if (count > 16) begin
        $fatal(1, "no pready within 16 cycles at address %h", target);
      end
    end while (!pready);
    if (pslverr) begin
      $display("error %0d %h", cycle, target);
    end
    if (write) begin
      $display("write %0d %h %h", cycle, target, value);
    end else begin
      $display("read %0d %h %h", cycle, target, prdata);
    end
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // one command a line: write ADDR DATA, read ADDR, hw INTR_SET WE BAND TRIM STATUS (all hex), idle CYCLES
  initial begin
    clk        = 1'b0;
    arst_n     = 1'b0;
    psel       = 1'b0;
    penable    = 1'b0;
    pwrite     = 1'b0;
    paddr      = 8'h00;
    pwdata     = 32'h0;
    status     = 8'h00;
    intr_set   = 3'b000;
    codes_we   = 1'b0;
    codes_band = 4'h0;
    codes_trim = 5'h00;
    cycle      = 0;
    if (!$value$plusargs("stimulus=%s", path)) begin
      $fatal(1, "plusarg stimulus is needed");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open %s", path);
    end

    // reset asserted with no clock edge, released between edges
    repeat (2) @(negedge clk);
    arst_n = 1'b1;
    @(negedge clk);

    while ($fscanf(file, "%s", command) == 1) begin
      if (command == "write") begin
        if ($fscanf(file, "%h %h", address, data) != 2) $fatal(1, "write needs an address and data");
        transfer(1'b1, address[7:0], data);
      end else if (command == "read") begin
        if ($fscanf(file, "%h", address) != 1) $fatal(1, "read needs an address");
        transfer(1'b0, address[7:0], 32'h0);
      end else if (command == "hw") begin
        if ($fscanf(file, "%h %h %h %h %h", intr_set, codes_we, codes_band, codes_trim, status) != 5) begin
          $fatal(1, "hw needs five values");
        end
        @(negedge clk);
      end else if (command == "idle") begin
        if ($fscanf(file, "%d", count) != 1) $fatal(1, "idle needs a count");
        repeat (count) @(negedge clk);
      end else begin
        $fatal(1, "unknown command %0s", command);
      end
    end
    $display("done %0d", cycle);
    $finish;
  end

endmodule

`endif
