import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from suisen import cosim, spice  # noqa: E402

DSM1 = ROOT / "rtl/dsm1.sv"
DTC_CODER = ROOT / "rtl/dtc_coder.sv"
CASES = ROOT / "tests/cases"
FULL = 1 << 24
WORDS = [12.8, 12.99, 13.44, 13.0001]
GAIN = 900
TAP_WEIGHT = 94
TAPS = 16
LATENCY = 2


def split(word):
    return int(word), cosim.frac_word(word)


def reachable(tap_weight):
    """The coder takes no tap weight that the fine stage's 127 steps can't reach, nor one under 32."""
    return min(max(tap_weight, 32), 127)


def code_of(residue, gain, tap_weight):
    tap_weight = reachable(tap_weight)
    delay = (residue * gain + FULL // 2) // FULL
    coarse = TAPS - 1 if delay >= (TAPS - 1) * tap_weight else delay // tap_weight
    return coarse, min(delay - coarse * tap_weight, 127)


def expected(int_word, frac, cycles, gain=GAIN, tap_weight=TAP_WEIGHT):
    """Ratio, code and dsm1 residue after each rising edge from reset release.

    Step k gives residue r(k) = k*frac mod 2**24 and the carry c(k) of the sum that made it. The ratio and code
    of step k appear together after edge k+LATENCY, and dsm1's residue output leads them by LATENCY edges."""
    rows, residue = [], 0
    steps = [(12, (0, 0))] * (LATENCY + 1)
    for _ in range(cycles):
        total = residue + frac
        residue = total % FULL
        steps.append((int_word + total // FULL, code_of(residue, gain, tap_weight)))
        rows.append((*steps[-1 - LATENCY], residue))
    return rows


def compile_bench(folder, top, *sources):
    target = Path(folder) / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(target),
                           *map(str, sources)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def simulate(vvp, *plusargs):
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line.split() for line in done.stdout.splitlines() if re.match(r"^[01xz] ", line)]


def mismatches(folder, dsm_source=DSM1, coder_source=DTC_CODER, cycles=1000 + LATENCY):
    """Every way the RTL departs from the model over the words, as text."""
    vvp = compile_bench(folder, "rtl_bench", CASES / "rtl_bench.sv", dsm_source, coder_source)
    found = []
    for word in WORDS:
        int_word, frac = split(word)
        lines = simulate(vvp, f"+int_word={int_word}", f"+frac_word={frac}", f"+gain={GAIN}",
                         f"+tap_weight={TAP_WEIGHT}", f"+cycles={cycles}")
        if len(lines) != cycles:
            found.append(f"{word}: {len(lines)} lines for {cycles} cycles")
            continue
        rows = expected(int_word, frac, cycles)
        ratios = [8 + 4 * int(p2) + 2 * int(p1) + int(p0) for p2, p1, p0, *_ in lines]

        carries = sum(ratio == int_word + 1 for ratio in ratios[LATENCY:])
        if abs(carries - (word - int_word) * (cycles - LATENCY)) > 1:
            found.append(f"{word}: {carries} carries in {cycles - LATENCY} cycles")
        for n, (line, ratio, (want_ratio, want_code, want_residue)) in enumerate(zip(lines, ratios, rows)):
            code = int(line[4])
            if ratio != want_ratio:
                found.append(f"{word} edge {n}: ratio {ratio}, model {want_ratio}")
            if int(line[3]) != want_residue:
                found.append(f"{word} edge {n}: residue {line[3]}, model {want_residue}")
            if (code >> 7, code & 127) != want_code:
                found.append(f"{word} edge {n}: code {code >> 7}/{code & 127}, model {want_code[0]}/{want_code[1]}")
            if len(found) > 20:
                return found
    return found


def planted(folder, source, bug, old, new):
    """A copy of source with one deliberate test bug."""
    text = source.read_text()
    assert text.count(old) == 1, f"{source.name} no longer holds {old!r}"
    path = Path(folder) / source.name
    path.write_text(f"// deliberate test bug: {bug}\n" + text.replace(old, new))
    return path


def test_model_sign_and_alignment():
    # 12.8: residues 0.8, 0.6, 0.4, 0.2, 0 with the carry on every step but the first of five
    rows = expected(12, split(12.8)[1], 8, gain=1000, tap_weight=80)
    assert [ratio for ratio, _, _ in rows][LATENCY:] == [12, 13, 13, 13, 13, 12]
    assert [code for _, code, _ in rows][LATENCY:LATENCY + 5] == [(10, 0), (7, 40), (5, 0), (2, 40), (0, 0)]
    assert rows[0][2] == split(12.8)[1]


def test_words_against_model(tmp_path):
    assert mismatches(tmp_path) == []


@pytest.mark.parametrize("bug, old, new", [
    ("carry subtracted", "int_word[2:0] + {2'b00, carry}", "int_word[2:0] - {2'b00, carry}"),
    ("carry inverted", "int_word[2:0] + {2'b00, carry}", "int_word[2:0] + {2'b00, ~carry}"),
    ("carry paired with the next residue", "ratio_next_q  <= ratio_ahead_q;", "ratio_next_q  <= ratio_ahead_d;"),
])
def test_planted_dsm_bug_is_caught(tmp_path, bug, old, new):
    source = planted(tmp_path, DSM1, bug, old, new)
    assert mismatches(tmp_path, dsm_source=source, cycles=201)


def test_planted_residue_sign_bug_is_caught(tmp_path):
    source = planted(tmp_path, DTC_CODER, "residue complemented", "residue * gain", "(24'hffffff ^ residue) * gain")
    assert mismatches(tmp_path, coder_source=source, cycles=201)


def test_coder_split_and_saturation(tmp_path):
    generator = random.Random(5)
    settings = [(900, 94), (900, 93), (1562, 50), (16383, 50), (16383, 200), (3000, 255), (1000, 0), (0, 50), (900, 1)]
    residues = [0, 1, FULL // 2, FULL - 1] + [generator.randrange(FULL) for _ in range(60)]
    stimulus = [(residue, gain, weight) for gain, weight in settings for residue in residues]
    path = tmp_path / "stimulus.txt"
    path.write_text("".join(f"{residue} {gain} {weight}\n" for residue, gain, weight in stimulus))

    vvp = compile_bench(tmp_path, "coder_bench", CASES / "coder_bench.sv", DTC_CODER)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={path}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [list(map(int, line.split())) for line in done.stdout.splitlines() if re.match(r"^\d+ \d+ \d+ \d+$", line)]
    assert len(lines) == len(stimulus)

    codes = []
    for (residue, gain, weight), (*echo, code) in zip(stimulus, lines):
        assert tuple(echo) == (residue, gain, weight)
        coarse, fine = code >> 7, code & 127
        assert (coarse, fine) == code_of(residue, gain, weight), (residue, gain, weight)
        delay = (residue * gain + FULL // 2) // FULL
        assert code >> 11 == 0
        if fine < 127:
            assert coarse * reachable(weight) + fine == delay
        codes.append((coarse, fine))

    # both ends reached, and past the last tap the fine part taking the rest
    assert (0, 0) in codes and (TAPS - 1, 127) in codes
    assert any(coarse == TAPS - 1 and 0 < fine < 127 for coarse, fine in codes)
    # a weight past the fine stage's reach is taken as 127, so below the last tap the fine code never clips
    assert not any(fine == 127 and coarse < TAPS - 1 for coarse, fine in codes)



def test_build_rejects_bad_presets(tmp_path):
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path, band=16)
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path, frac_word=0.8)
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path, gain=1562)


def test_deck_lines():
    nodes = dict(clk_fb="fb", rst_n="reset", p0="p0_pin", code11="c11", vdd="vdd12")
    text = cosim.deck_lines("run/loop_logic.vvp", nodes)
    joined = text.replace("\n+", "")
    assert 'simulation="ivlng" sim_args=["run/loop_logic.vvp"]' in joined
    assert "alogic_adc [ reset fb ]" in joined
    assert "xlogic_p0 p0_pin logic_a_p0 vdd12 vss sg13g2_buf_2" in joined
    assert "xlogic_code11 c11 logic_a_code11 vdd12 vss sg13g2_buf_2" in joined
    assert joined.count("sg13g2_buf_2") == 2

    # every bridge and the co-simulation get their delays in picoseconds, never the 1 ns default
    for name in ("rise_delay", "fall_delay", "delay", "t_rise", "t_fall"):
        found = re.findall(rf"\b{name}=(\d+)p\b", joined)
        assert found and all(1 <= int(value) <= 50 for value in found), name

    # the d_cosim outputs follow the wrapper's two vectors, most significant bit first
    outputs = re.search(r"alogic_cosim \[.*?\] \[ (.*?) \]", joined).group(1).split()
    assert outputs[:5] == ["logic_d_p0", "logic_d_p1", "logic_d_p2", "logic_d_code11", "logic_d_code10"]
    assert outputs[-4:] == ["logic_d_pfd_en", "logic_d_hold", "logic_d_tap_lo", "logic_d_tap_hi"]
    assert len(outputs) == 35

    with pytest.raises(ValueError):
        cosim.deck_lines("/tmp/Run/loop_logic.vvp", nodes)
    with pytest.raises(ValueError):
        cosim.deck_lines("loop_logic.vvp", dict(clk_fb="fb"))
    with pytest.raises(ValueError):
        cosim.deck_lines("loop_logic.vvp", dict(nodes, p3="p3"))


def test_check_log():
    with pytest.raises(spice.SimulationError):
        cosim.check_log("This VVP simulation has already run and can not be reused\n")
    assert cosim.check_log("No. of Data Rows : 10\n")


def edges(time, voltage, level):
    index = np.where((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    step = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + step * (time[index + 1] - time[index])


def test_cosimulated_deck(tmp_path):
    int_word, frac = split(12.8)
    presets = dict(band=5, cp_trim=19, pfd_trim=89, pfd_en=1, hold=1, tap_lo=0, tap_hi=1)
    vvp = cosim.build(tmp_path, frac_word=frac, int_word=int_word, dtc_gain=GAIN, tap_weight=TAP_WEIGHT, **presets)
    watched = ["p0", "p1", "p2"] + [f"code{bit}" for bit in range(12)]
    nodes = dict(clk_fb="clk_fb", rst_n="rst_n", **{name: name for name in watched})
    preset_nodes = cosim.OUTPUTS[15:]

    cycles = 20
    release = 4e-9
    deck = "\n".join([
        "loop logic co-simulated on kit cells",
        f".include {spice.header(tmp_path)}",
        spice.stdcells(),
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vclock clock_b vss pulse({vdd} 0 1n 30p 30p 3.97n 8n)",
        "xclock clk_fb clock_b vdd vss sg13g2_inv_1",
        f"vreset reset_b vss pwl(0 {{vdd}} {release} {{vdd}} {release + 30e-12} 0)",
        "xreset rst_n reset_b vdd vss sg13g2_inv_1",
        cosim.deck_lines(vvp.name, nodes),
        spice.control([f"tran 5p {(cycles + LATENCY + 3.5) * 8}n 0 160p",
                       "wrdata cosim.txt " + " ".join(f"v({name})" for name in ["clk_fb", "rst_n", *watched]),
                       "eprint " + " ".join(f"logic_d_{name}" for name in preset_nodes)]),
        ".end",
        ""])
    log = cosim.check_log(spice.run(deck, tmp_path, "cosim"))

    data = spice.read_wrdata(tmp_path / "cosim.txt")
    time, clock, reset, outputs = data[:, 0], data[:, 1], data[:, 2], data[:, 3:]
    vdd = spice.corner()["vdd"]

    def levels(at):
        values = outputs[np.searchsorted(time, at)]
        assert np.all((values < 0.1 * vdd) | (values > 0.9 * vdd)), f"undefined level at {at * 1e9:.2f} ns"
        return values > vdd / 2

    def read(at):
        bits = levels(at)
        ratio = 8 + int(bits[0]) + 2 * int(bits[1]) + 4 * int(bits[2])
        code = sum(int(bit) << n for n, bit in enumerate(bits[3:]))
        return ratio, (code >> 7, code & 127)

    # reset values from the start
    assert read(0.5e-9) == (12, (0, 0))
    assert read(release - 0.5e-9) == (12, (0, 0))

    # two edges through the reset synchroniser, then one row of the model an edge
    rising = edges(time, clock, vdd / 2)
    active = rising[rising > edges(time, reset, vdd / 2)[0]][2:]
    assert len(active) >= cycles + LATENCY
    rows = expected(int_word, frac, cycles + LATENCY)
    for n in range(LATENCY, cycles + LATENCY):
        ratio, code = read(active[n] + 0.5e-9)
        assert (ratio, code) == rows[n][:2], f"edge {n}"
        assert read(active[n] + 7.5e-9) == (ratio, code), f"edge {n} not stable over its cycle"

    # presets at the end of the run
    table = re.findall(r"(?m)^\s*\d\.\d+e[-+]\d+((?:\s+[01UuZz][a-z])+)\s*$", log)
    assert table, "eprint printed no event table"
    final = [int(value[0]) for value in table[-1].split()]
    wanted = []
    for name, width in [("band", 4), ("cp_trim", 5), ("pfd_trim", 7)]:
        wanted += [(presets[name] >> bit) & 1 for bit in reversed(range(width))]
    wanted += [presets[name] for name in ("pfd_en", "hold", "tap_lo", "tap_hi")]
    assert final == wanted
