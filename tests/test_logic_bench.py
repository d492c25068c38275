import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import bench  # noqa: E402
from types import SimpleNamespace  # noqa: E402

WRAPPER = ROOT / "benches/logic/synth_ctrl_bench.sv"

# synth_ctrl's ports, with its clk_fb, sign and window shown to the driver below
STUB = """
module synth_ctrl (
  input  logic clk_ref, clk_fb, rst_ni, psel_i, penable_i, pwrite_i,
  input  logic [7:0] paddr_i,
  input  logic [31:0] pwdata_i,
  output logic pready_o, pslverr_o,
  output logic [31:0] prdata_o,
  input  logic sign_i, win_i,
  output logic bias_en_o, pfd_en_o, hold_o, tap_lo_o, tap_hi_o, p0_o, p1_o, p2_o, lock_o, irq_o,
  output logic [3:0] band_o,
  output logic [4:0] cp_trim_o,
  output logic [6:0] pfd_trim_o,
  output logic [11:0] dtc_code_o
);
  assign {pready_o, pslverr_o, prdata_o, lock_o, irq_o} = '0;
  assign {p2_o, p1_o, p0_o} = 3'b101;
  assign dtc_code_o = 12'd1234;
  assign {hold_o, pfd_en_o, bias_en_o, tap_lo_o, tap_hi_o} = 5'b01101;
  assign band_o = 4'd9;
  assign cp_trim_o = 5'd17;
  assign pfd_trim_o = 7'd100;
endmodule
"""

DRIVER = """
`timescale 1ps / 1ps
module driver;
  logic [132:0] plan = '0;
  wire sample;
  wire [35:0] controls;
  synth_ctrl_bench u_bench (.clk_ref_en_i(1'b0), .rst_ni(1'b1), .psel_i(1'b0), .penable_i(1'b0), .pwrite_i(1'b0),
    .paddr_i(8'd0), .pwdata_i(32'd0), .plan_i(plan), .sample_o(sample), .controls_o(controls));
  always @(u_bench.clk_fb) $display("clk_fb %0d %0t", u_bench.clk_fb, $time);
  always @(posedge sample) $display("sample %0t", $time);
  always @(u_bench.sign or u_bench.win) $display("levels %0d%0d %0t", u_bench.sign, u_bench.win, $time);
  initial begin
    #1000 plan = 133'h%PLAN1%;
    #3000 plan = 133'h%PLAN2%;
    #20000 $display("controls %0d", controls);
    $finish;
  end
endmodule
"""

# flops of each clock that take the other clock's toggle
TIE_FLOPS = """
  logic ref_q, fb_q, ref_seen, fb_seen;
  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) {ref_q, fb_seen} <= 2'b00;
    else {ref_q, fb_seen} <= {~ref_q, fb_q};
  end
  always_ff @(posedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) {fb_q, ref_seen} <= 2'b00;
    else {fb_q, ref_seen} <= {~fb_q, ref_q};
  end
endmodule
"""

# clk_ref from 8 ns, a feedback edge on its 24 ns edge and one between edges, then a stop and a start
TIE_DRIVER = """
`timescale 1ps / 1ps
module driver;
  logic [132:0] plan = '0;
  logic enable = 1'b0, rst_n = 1'b1;
  wire clk_ref, sample;
  wire [35:0] controls;
  synth_ctrl_bench u_bench (.clk_ref_en_i(enable), .clk_ref_o(clk_ref), .rst_ni(rst_n), .psel_i(1'b0),
    .penable_i(1'b0), .pwrite_i(1'b0), .paddr_i(8'd0), .pwdata_i(32'd0), .plan_i(plan), .sample_o(sample),
    .controls_o(controls));
  always @(posedge clk_ref) $display("clk_ref %0t", $time);
  always @(posedge sample) $display("seen %0d%0d %0t", u_bench.u_ctrl.ref_seen, u_bench.u_ctrl.fb_seen, $time);
  initial begin
    #500 rst_n = 1'b0;
    #500 rst_n = 1'b1;
    #7000 enable = 1'b1;
    plan = 133'h%PLAN1%;
    #20000 plan = 133'h%PLAN2%;
    #10000 enable = 1'b0;
    #20000 enable = 1'b1;
    #10000 $finish;
  end
endmodule
"""


def test_plan_fields():
    value = bench.pack_plan(1, feedback_ps=5000, decision_ps=7000, levels=(1, 0))
    assert value & (1 << 64) - 1 == 5000
    assert value >> 64 & (1 << 64) - 1 == 7000
    assert value >> bench.SIGN_BIT & 1 == 1 and value >> bench.WINDOW_BIT & 1 == 0
    assert value >> bench.FEEDBACK_VALID_BIT & 1 and value >> bench.DECISION_VALID_BIT & 1
    assert value >> bench.TOGGLE_BIT == 1
    # a decision alone leaves the feedback time and its valid bit clear
    alone = bench.pack_plan(0, decision_ps=300, levels=(0, 1))
    assert alone & (1 << 64) - 1 == 0 and not alone >> bench.FEEDBACK_VALID_BIT & 1
    assert alone >> bench.WINDOW_BIT & 1 == 1 and alone >> bench.SIGN_BIT & 1 == 0
    with pytest.raises(bench.BenchError):
        bench.pack_plan(1, feedback_ps=-1)
    with pytest.raises(bench.BenchError):
        bench.pack_plan(1, decision_ps=1 << 64)


def test_controls_unpack_each_field():
    word = (0b101 << 33 | 1234 << 21 | 0b01101 << 16 | 9 << 12 | 17 << 7 | 100)
    assert bench.unpack_controls(word) == dict(ratio=13, code=1234, hold=0, pfd_en=1, bias_en=1, tap_lo=0,
                                               tap_hi=1, band=9, trim=17, pfd_trim=100)
    # p2 weighs four and p0 one
    assert bench.unpack_controls(0b100 << 33)["ratio"] == 12
    assert bench.unpack_controls(0b001 << 33)["ratio"] == 9
    with pytest.raises(bench.BenchError):
        bench.unpack_controls(1 << 36)


def test_wrapper_edges_follow_the_plan(tmp_path):
    first = bench.pack_plan(1, feedback_ps=9000, decision_ps=12500, levels=(1, 0))
    # the second plan comes before the first decision, which must still land
    second = bench.pack_plan(0, feedback_ps=17000, decision_ps=16800, levels=(0, 1))
    text = DRIVER.replace("%PLAN1%", f"{first:x}").replace("%PLAN2%", f"{second:x}")
    (tmp_path / "stub.sv").write_text(STUB)
    (tmp_path / "driver.sv").write_text(text)
    target = tmp_path / "driver.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "driver", "-o", str(target), str(tmp_path / "driver.sv"),
                            str(WRAPPER), str(tmp_path / "stub.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    lines = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True).stdout.splitlines()
    # the initial levels at time 0 come in no fixed order
    events = [line for line in lines if re.match(r"(clk_fb|sample|levels) (\S+ )?[1-9]\d*$", line)]
    assert events == ["clk_fb 1 9000", "sample 9001", "clk_fb 0 11400",
                      "levels 10 12500", "levels 01 16800", "clk_fb 1 17000", "sample 17001", "clk_fb 0 19400"]
    controls = int(next(line for line in lines if line.startswith("controls")).split()[1])
    assert bench.unpack_controls(controls)["code"] == 1234


def simulate(folder, simulator, sources):
    """The driver's printed lines on Icarus or on Verilator."""
    if simulator == "icarus":
        built = subprocess.run(["iverilog", "-g2012", "-s", "driver", "-o", str(folder / "driver.vvp")]
                               + [str(source) for source in sources], capture_output=True, text=True)
        command = ["vvp", "-n", str(folder / "driver.vvp")]
    else:
        built = subprocess.run(["verilator", "--binary", "--timing", "--top-module", "driver", "-Wno-ZERODLY",
                                "-Wno-PINMISSING", "--Mdir", str(folder / "verilated"), "-o", "driver"]
                               + [str(source) for source in sources], capture_output=True, text=True)
        command = [str(folder / "verilated" / "driver")]
    assert built.returncode == 0, built.stderr
    return subprocess.run(command, capture_output=True, text=True).stdout.splitlines()


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_wrapper_clock_and_tie_order(tmp_path, simulator):
    assert shutil.which("verilator" if simulator == "verilator" else "iverilog"), f"{simulator} is not installed"
    first = bench.pack_plan(1, feedback_ps=24000)
    second = bench.pack_plan(0, feedback_ps=36000)
    text = TIE_DRIVER.replace("%PLAN1%", f"{first:x}").replace("%PLAN2%", f"{second:x}")
    (tmp_path / "stub.sv").write_text(STUB.replace("endmodule", TIE_FLOPS.strip()))
    (tmp_path / "driver.sv").write_text(text)
    lines = simulate(tmp_path, simulator, [tmp_path / "driver.sv", WRAPPER, tmp_path / "stub.sv"])
    # the clock starts high, keeps its low level through the stop and starts high again
    rises = [int(line.split()[1]) for line in lines if line.startswith("clk_ref")]
    assert rises == [8000, 16000, 24000, 32000, 58000, 66000]
    # at the tie each clock's flop takes the other's value from before both edges
    seen = [line for line in lines if line.startswith("seen")]
    assert seen == ["seen 00 24001", "seen 01 36001"]


def test_edge_waits_by_time(monkeypatch):
    now = [0]
    waits = []

    class Timer:
        def __init__(self, delay, unit):
            assert unit == "ps"
            self.delay = delay

        def __await__(self):
            waits.append(self.delay)
            now[0] += self.delay
            return iter(())

    monkeypatch.setattr(bench, "Timer", Timer)
    monkeypatch.setattr(bench, "get_sim_time", lambda unit: now[0])
    clock = SimpleNamespace(value="0")
    test = bench.Bench(SimpleNamespace(u_ctrl=None, clk_ref_o=clock), None)
    test.origin = 3000

    def edge(at, level):
        now[0], clock.value = at, level
        waits.clear()
        try:
            test.edge().send(None)
        except StopIteration:
            pass
        return list(waits), now[0]
    # between edges the wait ends on the next one, which a second transfer leaves to the one after
    assert edge(3000 + 16000 + 2500, "1") == ([5500], 27000)
    assert edge(27000, "0") == ([8000], 35000)
    # woken by time before an edge's flops: that edge, once
    assert edge(43000, "0") == ([], 43000)
    assert edge(43000, "0") == ([8000], 51000)
    # woken after the edge has risen: the next edge
    assert edge(59000, "1") == ([8000], 67000)
