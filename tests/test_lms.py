import collections
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from suisen import model  # noqa: E402

LMS = ROOT / "rtl/lms.sv"
BENCH = ROOT / "tests/cases/lms_bench.sv"
FULL = 1 << model.FRACTION_BITS
Lms = model.Lms
# the RTL's reset parameters
PRESETS = (861, 95, 64)

FIELDS = ("sign", "win", "residue", "code", "carry", "run", "start", "load", "load_gain_acc", "load_weight_acc",
          "load_offset_acc", "gain_en", "weight_en", "average")
Line = collections.namedtuple("Line", FIELDS, defaults=(0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0))
OUTPUTS = ("gain_acc", "weight_acc", "offset_acc", "gain", "tap_weight", "offset", "locked", "averaging", "held",
           "failed")

# the closed-loop stand-in, in fine steps
TRUE_GAIN = 900
TRUE_WEIGHT = 94.4
NOISE = 3.0
ARBITER = -8.0
TRIM_STEP = 1.6
WINDOW = 114


class BenchError(RuntimeError):
    pass


def accumulators(gain, tap_weight, offset, extra=(0, 0, 0)):
    return dict(load_gain_acc=(gain << Lms.GAIN_FRACTION) + extra[0],
                load_weight_acc=(tap_weight << Lms.WEIGHT_FRACTION) + extra[1],
                load_offset_acc=(offset << Lms.OFFSET_FRACTION) + extra[2])


def start(gain, tap_weight, offset, extra=(0, 0, 0)):
    return dict(start=1, **accumulators(gain, tap_weight, offset, extra))


class Reference:
    """model.Lms stepped by the RTL's rising edges. Edge k counts carry k, takes the controls sampled at that
    edge and then makes the model's compare of entry k+1, which pops entry k-2. The registered outputs after
    edge k are the model's after that compare, the values the coder takes at edge k+1. The model has no run
    level, so a low run_i skips the compare and drops the entries in flight and the lock run by hand."""

    def __init__(self):
        self.lms = self.fresh(**accumulators(*PRESETS))
        self.lms.word_changed()
        self.held = False

    @staticmethod
    def fresh(load_gain_acc, load_weight_acc, load_offset_acc):
        """A new calibration, which starts locked as model.calibrate's does."""
        lms = Lms(load_gain_acc >> Lms.GAIN_FRACTION, load_weight_acc >> Lms.WEIGHT_FRACTION,
                  load_offset_acc >> Lms.OFFSET_FRACTION)
        lms.gain_acc, lms.weight_acc, lms.offset_acc = load_gain_acc, load_weight_acc, load_offset_acc
        return lms

    def edge(self, line, following, residue):
        lms = self.lms
        lms.carry(line.carry)
        if line.start:
            lms = self.lms = self.fresh(line.load_gain_acc, line.load_weight_acc, line.load_offset_acc)
            self.held = False
        elif line.load:
            lms.word_changed()
            lms.gain_acc, lms.weight_acc, lms.offset_acc = (line.load_gain_acc, line.load_weight_acc,
                                                             line.load_offset_acc)
        if line.average:
            lms.average()
        lms.adapt_gain = bool(line.gain_en)
        lms.adapt_weight = bool(line.weight_en) and not self.held
        if line.run:
            storing = lms.average_left == 1
            lms.compare(bool(following.sign), bool(following.win), residue, following.code)
            self.held = self.held or storing
        else:
            lms.pipeline = []
            lms.lock_run = 0
        return self.outputs()

    def outputs(self):
        lms = self.lms
        return (lms.gain_acc, lms.weight_acc, lms.offset_acc, lms.gain, lms.tap_weight, lms.offset, int(lms.locked),
                int(lms.average_left > 0), int(self.held), int(lms.failed))


def expected(lines, probe=None):
    """The model's outputs after every edge, and probe(lms) after every edge when a probe is given."""
    reference = Reference()
    rows, probes = [], []
    for k, line in enumerate(lines):
        following = lines[k + 1] if k + 1 < len(lines) else Line()
        # the entry of edge k+1 carries the residue that dsm1 gave at edge k-1
        residue = lines[k - 1].residue if k >= 1 else 0
        rows.append(reference.edge(line, following, residue))
        if probe:
            probes.append(probe(reference.lms))
    return rows, probes


def compile_bench(folder, source=LMS):
    target = Path(folder) / "lms_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "lms_bench", "-o", str(target),
                           str(BENCH), str(source)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def simulate(vvp, folder, lines, timing, text=None):
    path = Path(folder) / f"stimulus_{timing}.txt"
    path.write_text(text if text is not None else "".join(" ".join(str(int(value)) for value in line) + "\n"
                                                          for line in lines))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={path}", f"+sign={timing}"], capture_output=True,
                          text=True)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise BenchError(done.stdout[-2000:] + done.stderr)
    rows = [tuple(map(int, text.split())) for text in done.stdout.splitlines()
            if re.fullmatch(r"\d+( \d+){9}", text)]
    if len(rows) != len(lines):
        raise BenchError(f"{len(rows)} output lines for {len(lines)} edges")
    return rows


def first_mismatch(rtl, reference):
    for edge, (got, want) in enumerate(zip(rtl, reference)):
        if got != want:
            return f"edge {edge}: " + ", ".join(f"{name} {value} (model {wanted})" for name, value, wanted
                                                in zip(OUTPUTS, got, want) if value != wanted)
    if len(rtl) != len(reference):
        return f"{len(rtl)} RTL rows against {len(reference)} model rows"
    return None


def check(vvp, folder, lines, timing="after"):
    rows = simulate(vvp, folder, lines, timing)
    reference, _ = expected(lines)
    mismatch = first_mismatch(rows, reference)
    assert mismatch is None, f"sign {timing}: {mismatch}"
    return rows


def closed_loop(edges, seed, schedule, word=model.CALIBRATION_WORD, true_weight=TRUE_WEIGHT):
    """Lines from a stand-in for the loop: dsm1's residue and carry, the coder's code from the gain and tap
    weight that the RTL gives at each edge, and the sign of a phase error in fine steps (the DTC's delay at
    true_weight fine steps a tap, less the residue times TRUE_GAIN, plus Gaussian noise) against the arbiter's
    threshold at the trim of one edge before. schedule(k) gives the edge's controls and may change the word or
    force the sign and window flag."""
    generator = random.Random(seed)
    modulator = model.Modulator(word)
    coder = model.Coder(*PRESETS[:2])
    reference = Reference()
    lines = []
    for k in range(edges):
        controls = dict(schedule(k))
        if "word" in controls:
            modulator.load(controls.pop("word"))

        code = coder.code_q
        error = ((code >> 7) * true_weight + (code & 0x7F) - coder.residue_q * TRUE_GAIN / FULL
                 + generator.gauss(0, NOISE))
        late = error > ARBITER + (reference.lms.offset - model.Arbiter.MIDDLE) * TRIM_STEP
        residue = modulator.residue
        values = dict(sign=int(late), win=int(abs(error) > WINDOW), residue=residue, code=code,
                      carry=int(residue + modulator.frac >= FULL))
        values.update(controls)
        lines.append(Line(**values))

        if k >= 1:
            reference.edge(lines[k - 1], lines[k], lines[k - 2].residue if k >= 2 else 0)
        coder.gain, coder.tap_weight = reference.lms.gain, reference.lms.tap_weight
        coder.clock(residue)
        modulator.clock()
    return lines


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("lms_bench"))


def servo_then_all(k):
    if k == 2:
        return start(*PRESETS)
    return dict(gain_en=int(k >= 5000), weight_en=int(k >= 5000))


def test_reference_pairs_each_sign_with_its_own_entry():
    generator = random.Random(3)
    lines = [Line(**start(900, 95, 64))]
    lines += [Line(sign=generator.randrange(2), residue=generator.randrange(FULL), code=90) for _ in range(40)]
    reference = Reference()
    rows = [reference.edge(lines[0], lines[1], 0)]
    lms = reference.lms
    lms.servo_edges, lms.slow_repeat, lms.locked = Lms.SERVO_FIRST, False, True
    for k in range(1, 40):
        rows.append(reference.edge(lines[k], lines[k + 1], lines[k - 1].residue))

    # entry k, the sign of edge k with the residue that dsm1 gave at edge k-2, is used at edge k+2
    assert rows[0][:6] == rows[1][:6] == rows[2][:6]
    for k in range(1, 38):
        sign = 1 if lines[k].sign else -1
        data = (lines[k - 2].residue >> 16) - 128 if k >= 2 else -128
        assert rows[k + 2][0] - rows[k + 1][0] == -sign * data
        assert rows[k + 2][2] - rows[k + 1][2] == sign


def test_servo_then_all_three_with_either_sign_timing(bench, tmp_path):
    lines = closed_loop(20000, 11, servo_then_all)
    after = check(bench, tmp_path, lines, "after")
    before = check(bench, tmp_path, lines, "before")
    assert before == after

    # the reset state for two edges, the servo alone, then the gain and the weight moving too
    assert after[0][:3] == after[1][:3] == tuple(value << shift for value, shift in zip(PRESETS, (12, 12, 4)))
    assert len({row[0] for row in after[:5000]}) == 1 and len({row[1] for row in after[:5000]}) == 1
    assert len({row[2] for row in after[:5000]}) > 20
    assert abs(after[-1][3] - PRESETS[0]) >= 20
    assert abs(after[-1][5] - PRESETS[2]) >= 2
    assert len({row[1] for row in after[5000:]}) > 20


def bursts_load_and_run(k):
    controls = {}
    if k == 2:
        controls.update(start(*PRESETS))
    # window flags before the first lock, one entry short of a lock run, and in lock
    if 100 <= k < 140 or k == 140 + model.LOCK_CYCLES - 1 or 3000 <= k < 3200:
        controls.update(win=1)
    if k in (4000, 4001, 4500, 4600, 4603):
        controls.update(win=1)
    if k == 8000:
        controls.update(word=12.93, load=1, **accumulators(880, 96, 66, extra=(1234, 77, 5)))
    if 8010 <= k < 8020:
        controls.update(win=1)
    if 11000 <= k < 11600 or k == 12500:
        controls.update(run=0)
    if k in (12501, 12700, 12701):
        controls.update(load=1, **accumulators(890, 95, 67, extra=(3, 4095, 15)))
    if k == 12900:
        controls.update(run=0, load=1, **accumulators(900, 94, 68))
    if 13000 <= k < 13500:
        controls.update(gain_en=0)
    return controls


def test_window_bursts_word_change_and_run_low(bench, tmp_path):
    lines = closed_loop(16000, 12, bursts_load_and_run)
    rows = check(bench, tmp_path, lines, "after")
    locked = [row[6] for row in rows]
    # a fresh calibration adapts at once, and a word change waits for a whole lock run after its burst
    assert locked[1] == 0 and locked[2] == 1
    assert locked[7999] == 1 and locked[8000] == 0 and locked[8100] == 0 and locked[9000] == 1
    # the run-low stretch holds every coefficient and the lock run starts again after it
    assert len({row[:3] for row in rows[11000:11600]}) == 1
    assert rows[12501][:3] == (890 << 12 | 3, 95 << 12 | 4095, 67 << 4 | 15)
    assert rows[12900][:3] == (900 << 12, 94 << 12, 68 << 4)
    assert not any(row[9] for row in rows)


def repeat_words(k):
    segments = [(0, model.CALIBRATION_WORD, 0), (4000, 13.001, 1), (7000, model.CALIBRATION_WORD, 0),
                (9000, 13 + 40 / 1024, 0), (12000, 13 + 41 / 1024, 1), (15000, 13 + 983 / 1024, 0),
                (18000, 13 + 984 / 1024, 0), (21000, 13.999, 1), (23500, model.CALIBRATION_WORD, 0)]
    controls = {}
    if k == 2:
        controls.update(start(*PRESETS))
    for edge, word, load in segments:
        if k == edge and k:
            controls.update(word=word)
            if load:
                controls.update(load=1, **accumulators(900, 95, 69))
    return controls


def test_repeat_detector_pauses_the_gain_and_weight(bench, tmp_path):
    lines = closed_loop(25500, 13, repeat_words)
    rows = check(bench, tmp_path, lines, "before")
    _, slow = expected(lines, probe=lambda lms: lms.slow_repeat)

    def moving(first, last):
        return len({row[0] for row in rows[first:last]}) > 1

    # Windows run from the start at edge 2 and from each load. Windows that mix two words are left out.
    assert all(slow[4000:8090]) and not moving(4100, 8090)
    assert not any(slow[8100:9100]) and moving(8200, 9100)
    assert all(slow[10150:13020]) and not moving(10150, 12000) and not moving(12001, 13020)
    assert not any(slow[13030:19160]) and moving(13100, 19160)
    assert all(slow[19170:24070]) and not moving(19170, 21000) and not moving(21001, 24070)
    assert not any(slow[24080:]) and moving(24100, 25500)


def rail_lines(seed):
    """Four starts, each driving coefficients onto a rail for over 4096 updates: the tap weight to 127, the
    gain to 0, the trim to 0, then the gain, the trim and the tap weight to 16383, 127 and 32 at once."""
    generator = random.Random(seed)
    low, high = 0x010000, 0xFF0000
    parts = [(7000, (2000, 120, 64), "weight_up"), (9000, (60, 32, 64), "gain_down"),
             (4500, (900, 95, 2), "offset_down"), (7000, (16380, 40, 125), "top")]
    lines, residues, bounds = [], [], []
    for length, presets, rule in parts:
        first = len(lines)
        bounds.append((first, first + length))
        for k in range(length):
            residue = (low if generator.random() < (0.7 if rule == "top" else 0.5) else high)
            residue += generator.randrange(0x10000)
            residues.append(residue)
            # the sign of edge k meets the residue of edge k-2 and the code of edge k
            paired = residues[-3] if len(residues) >= 3 else 0
            paired_high = paired >= FULL // 2
            if rule == "weight_up":
                fine = generator.choice((0, 127))
                code, late = fine, fine == 0
            elif rule == "gain_down":
                code, late = generator.randrange(1 << 11), paired_high
            elif rule == "offset_down":
                code, late = generator.randrange(1 << 11), False
            else:
                code, late = (0 if paired_high else 127), not paired_high
            values = dict(sign=int(late), residue=residue, code=code, carry=int(generator.random() < 0.3))
            if k == 0:
                values.update(start(*presets))
            lines.append(Line(**values))
    return lines, bounds


def test_rails_raise_failed_with_the_model(bench, tmp_path):
    lines, bounds = rail_lines(14)
    rows = check(bench, tmp_path, lines, "after")
    _, rails = expected(lines, probe=lambda lms: dict(lms.rail_edges))
    failed = [row[9] for row in rows]
    reasons = []
    for first, last in bounds:
        assert failed[first] == 0
        assert failed[last - 1] == 1
        rise = first + failed[first:last].index(1)
        reasons.append({name for name, count in rails[rise].items() if count >= Lms.RAIL_EDGES})
        assert failed[rise - 1] == 0
    assert reasons[:3] == [{"weight"}, {"gain"}, {"offset"}] and reasons[3]
    ends = [rows[last - 1] for _, last in bounds]
    assert ends[0][4] == 127 and ends[1][3] == 0 and ends[2][5] == 0
    assert ends[3][3:6] == (16383, 32, 127)


def averaging(k):
    controls = {}
    if k == 2:
        controls.update(start(*PRESETS))
    if k in (6000, 6100):
        controls.update(average=1)
    if 9000 <= k < 9400:
        controls.update(run=0)
    if 15000 <= k < 15500:
        controls.update(weight_en=0)
    return controls


def test_average_stores_and_holds_the_models_mean(bench, tmp_path):
    lines = closed_loop(25000, 15, averaging, true_weight=94.5)
    rows = check(bench, tmp_path, lines, "before")
    store = 6100 + Lms.WEIGHT_EDGES - 1 + 400
    held = [row[8] for row in rows]
    assert held.index(1) == store
    assert [row[7] for row in rows[6000:store]] == [1] * (store - 6000) and rows[store][7] == 0
    assert len({row[4] for row in rows[6100:store]}) >= 2
    assert len({row[1] for row in rows[store:]}) == 1 and rows[store][1] & 0xFFF == 0
    assert len({row[0] for row in rows[store:]}) > 1


def planted(folder, *changes):
    text = LMS.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"lms.sv no longer holds {old!r}"
        text = text.replace(old, new)
    path = Path(folder) / "lms.sv"
    path.write_text(text)
    return compile_bench(folder, path)


def test_planted_residue_misalignment_is_caught(tmp_path):
    vvp = planted(tmp_path, ("residue_second_q, code_i[10:0]", "residue_first_q, code_i[10:0]"))
    lines = closed_loop(8000, 11, servo_then_all)
    with pytest.raises(AssertionError, match="edge"):
        check(vvp, tmp_path, lines, "after")


def test_sign_on_the_rising_edge_fails_when_it_settles_before_it(tmp_path):
    # the first stage dropped and the rising stage fed straight from the arbiter
    vvp = planted(tmp_path, ("sign_q           <= sign_fall_q;", "sign_q           <= sign_i;"),
                  ("win_q            <= win_fall_q;", "win_q            <= win_i;"))
    lines = closed_loop(4000, 11, servo_then_all)
    check(vvp, tmp_path, lines, "after")
    with pytest.raises(AssertionError, match="edge"):
        check(vvp, tmp_path, lines, "before")


def test_bench_refuses_garbled_and_missing_stimulus(bench, tmp_path):
    lines = [Line(**start(*PRESETS)), Line(), Line()]
    text = "".join(" ".join(map(str, line)) + "\n" for line in lines)
    assert len(simulate(bench, tmp_path, lines, "after", text)) == 3
    with pytest.raises(BenchError):
        simulate(bench, tmp_path, lines, "after", text.replace(" 1 1 0\n", " 1 x 0\n", 1))
    with pytest.raises(BenchError):
        simulate(bench, tmp_path, lines, "after", text.rsplit(" ", 3)[0] + "\n")
    with pytest.raises(BenchError):
        simulate(bench, tmp_path, lines + [Line()], "after", text)
    with pytest.raises(BenchError):
        simulate(bench, tmp_path, lines, "middle", text)


def test_lms_is_clean_in_yosys_and_icarus(tmp_path):
    done = subprocess.run(["yosys", "-q", "-p", f"read_slang {LMS}; hierarchy -top lms; proc; check -assert"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower()
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "lms.vvp"), str(LMS)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout + done.stderr == "", done.stderr
