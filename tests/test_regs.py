import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "regs/synth.rdl"
BENCH = ROOT / "tests/cases/regs_bench.sv"
COMMITTED = {
    "regs.sv": ROOT / "rtl/regs.sv",
    "regs_pkg.sv": ROOT / "rtl/regs_pkg.sv",
    "regs.h": ROOT / "regs/regs.h",
    "registers.md": ROOT / "doc/registers.md",
}

CTRL, SELECT, STATUS, INTR_STATE = 0x00, 0x04, 0x08, 0x0C
CAL_WORD, PRESET, BAND_WINDOW, GAIN_WINDOW, LOCK, CAL_EDGES = 0x14, 0x18, 0x1C, 0x20, 0x24, 0x28
WORD, CODES, GAIN = 0x00, 0x04, 0x08


def slot(index, register):
    return 0x40 + 0x20 * index + register


def pack(*fields):
    """A register word from (lsb, value) pairs."""
    return sum(value << lsb for lsb, value in fields)


# from the register map, field by field
RESETS = {
    CTRL: pack((2, 1)),
    CAL_WORD: pack((0, 3976200), (24, 13)),
    PRESET: pack((0, 861), (16, 95), (24, 64)),
    BAND_WINDOW: pack((0, 2048), (16, 128)),
    GAIN_WINDOW: pack((0, 16384), (16, 250)),
    LOCK: pack((0, 64), (16, 1250)),
    CAL_EDGES: pack((0, 32000), (16, 8192)),
    slot(0, CODES): pack((8, 16)),
}


def generate(folder, source=SOURCE):
    return subprocess.run(["make", "-s", "-C", str(ROOT), "regs-build", f"REGS_DIR={folder}", f"REGS_RDL={source}"],
                          capture_output=True, text=True)


def parse(text, commands):
    """Reads, writes and sampled outputs from the bench's printout, checked against its commands."""
    reads, writes, edges, done = [], [], {}, False
    for line in text.splitlines():
        kind, *fields = line.split() or [""]
        if kind in ("read", "write"):
            if len(fields) != 3:
                raise ValueError(f"garbled line: {line!r}")
            cycle, address, data = int(fields[0]), int(fields[1], 16), int(fields[2], 16)
            (reads if kind == "read" else writes).append((cycle, address, data))
        elif kind == "edge":
            if len(fields) != 7 or not all(re.fullmatch(r"[01]+", field) for field in fields[1:]):
                raise ValueError(f"garbled line: {line!r}")
            cycle, start, recal, lms_en, selected, swmod, intr = fields
            edges[int(cycle)] = dict(start=int(start), recal=int(recal), lms_en=int(lms_en), slot=int(selected, 2),
                                     swmod=int(swmod), intr=int(intr, 2))
        elif kind == "error":
            raise ValueError(f"bus error: {line!r}")
        elif kind == "done":
            done = True
    if not done:
        raise ValueError("the bench did not finish its commands")
    wanted = [int(command.split()[1], 16) for command in commands if command.startswith("read")]
    if [address for _, address, _ in reads] != wanted:
        raise ValueError(f"reads at {[hex(a) for _, a, _ in reads]}, commands for {[hex(a) for a in wanted]}")
    if not edges:
        raise ValueError("no sampled outputs")
    return reads, writes, edges


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("regs")
    plain = folder / "regs_flat.v"
    script = (f"read_slang -D REGS_FLAT --top regs_flat {COMMITTED['regs_pkg.sv']} {COMMITTED['regs.sv']} {BENCH}; "
              f"hierarchy -top regs_flat; proc; flatten; opt_clean; check -assert; write_verilog -noattr {plain}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    target = folder / "regs_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "regs_bench", "-o", str(target),
                           str(plain), str(BENCH)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def simulate(vvp, folder, commands):
    path = Path(folder) / "stimulus.txt"
    path.write_text("\n".join(commands) + "\n")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={path}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return parse(done.stdout, commands)


def read_values(reads):
    return [data for _, _, data in reads]


def test_committed_files_are_generated(tmp_path):
    for name in ("first", "second"):
        done = generate(tmp_path / name)
        assert done.returncode == 0, done.stdout + done.stderr
    for name, committed in COMMITTED.items():
        fresh = (tmp_path / "first" / name).read_bytes()
        assert fresh == (tmp_path / "second" / name).read_bytes(), f"{name} differs between two runs"
        assert fresh == committed.read_bytes(), f"{committed.relative_to(ROOT)} is not what {SOURCE} generates"
        head = "\n".join(committed.read_text().splitlines()[:6])
        assert "generated" in head.lower() and SOURCE in head, name


def test_garbled_source_fails(tmp_path):
    text = (ROOT / SOURCE).read_text()
    garbled = tmp_path / "garbled.rdl"
    assert text.count("singlepulse;") == 2
    garbled.write_text(text.replace("singlepulse;", "singlepulse", 1))
    done = generate(tmp_path / "out", garbled)
    assert done.returncode != 0
    assert not (tmp_path / "out" / "regs.sv").exists()

    assert generate(tmp_path / "missing", tmp_path / "nothing.rdl").returncode != 0


def test_parse_rejects_garbled_output():
    good = "read 2 14 0d3cac08\nedge 2 0 0 1 00 0 000\ndone 3\n"
    assert read_values(parse(good, ["read 14"])[0]) == [0x0D3CAC08]
    with pytest.raises(ValueError):
        parse(good.replace("0d3cac08", "xxxxxxxx"), ["read 14"])
    with pytest.raises(ValueError):
        parse(good.replace("edge 2 0 0 1", "edge 2 0 x 1"), ["read 14"])
    with pytest.raises(ValueError):
        parse(good.replace("done 3\n", ""), ["read 14"])
    with pytest.raises(ValueError):
        parse(good, ["read 14", "read 18"])
    with pytest.raises(ValueError):
        parse(good, ["read 18"])


def test_bench_rejects_unknown_command(bench, tmp_path):
    path = tmp_path / "stimulus.txt"
    path.write_text("read 14\npoke 14 1\n")
    done = subprocess.run(["vvp", "-n", str(bench), f"+stimulus={path}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown command poke" in done.stdout


def test_reset_values(bench, tmp_path):
    commands = [f"read {address:x}" for address in RESETS]
    reads, _, _ = simulate(bench, tmp_path, commands)
    assert {address: data for _, address, data in reads} == RESETS


def test_slot_stride(bench, tmp_path):
    word = pack((0, 0x123456), (24, 0xB), (31, 1))
    commands = [f"write {slot(2, WORD):x} {word:x}",
                f"write {slot(3, GAIN):x} ffffffff",
                f"write {slot(3, WORD):x} 0",
                *(f"read {slot(index, register):x}" for index, register in
                  [(2, WORD), (3, GAIN), (1, WORD), (3, WORD), (2, GAIN), (2, CODES), (0, GAIN)])]
    reads, _, _ = simulate(bench, tmp_path, commands)
    assert read_values(reads) == [word, (1 << 26) - 1, 0, 0, 0, pack((8, 16)), 0]

    # the unused bits of WORD read as zero
    reads, _, _ = simulate(bench, tmp_path, [f"write {slot(2, WORD):x} ffffffff", f"read {slot(2, WORD):x}"])
    assert read_values(reads) == [pack((0, (1 << 24) - 1), (24, 15), (31, 1))]


def test_hardware_write(bench, tmp_path):
    commands = ["hw 0 0 3 2 0",
                f"read {slot(1, CODES):x}",
                "hw 0 1 a 5 0",
                "hw 0 0 3 2 0",
                *(f"read {slot(index, CODES):x}" for index in range(4))]
    reads, _, _ = simulate(bench, tmp_path, commands)
    assert read_values(reads) == [pack((8, 16)), pack((8, 16)), pack((0, 0xA), (8, 5)), pack((8, 16)), pack((8, 16))]


def test_status_follows_hardware(bench, tmp_path):
    reads, _, _ = simulate(bench, tmp_path, ["hw 0 0 0 0 a5", f"read {STATUS:x}", "hw 0 0 0 0 3c",
                                             f"read {STATUS:x}"])
    assert read_values(reads) == [0xA5, 0x3C]


def test_interrupt_is_sticky(bench, tmp_path):
    commands = [f"read {INTR_STATE:x}",
                "hw 5 0 0 0 0",
                "hw 0 0 0 0 0",
                "idle 20",
                f"read {INTR_STATE:x}",
                f"write {INTR_STATE:x} 0",
                f"read {INTR_STATE:x}",
                f"write {INTR_STATE:x} 1",
                f"read {INTR_STATE:x}",
                f"write {INTR_STATE:x} 4",
                f"read {INTR_STATE:x}"]
    reads, writes, edges = simulate(bench, tmp_path, commands)
    assert read_values(reads) == [0b000, 0b101, 0b101, 0b100, 0b000]

    # the hardware output follows the stored bits
    first, last = min(edges), max(edges)
    assert [edges[cycle]["intr"] for cycle in (first, reads[1][0], writes[1][0] + 1, last)] == [0b000, 0b101,
                                                                                                 0b100, 0b000]


def test_start_is_one_cycle_pulse(bench, tmp_path):
    commands = [f"write {CTRL:x} 4", "idle 4", f"write {CTRL:x} 5", "idle 4", f"write {CTRL:x} 6", "idle 4",
                f"read {CTRL:x}"]
    reads, writes, edges = simulate(bench, tmp_path, commands)
    started = [cycle for cycle, sampled in edges.items() if sampled["start"]]
    recalibrated = [cycle for cycle, sampled in edges.items() if sampled["recal"]]
    assert started == [writes[1][0] + 1]
    assert recalibrated == [writes[2][0] + 1]
    assert all(sampled["lms_en"] for sampled in edges.values())

    # the pulse bits read as zero
    assert read_values(reads) == [0b100]


def test_select_write_pulses_swmod(bench, tmp_path):
    commands = [f"write {SELECT:x} 2", "idle 3", f"read {SELECT:x}", "idle 3", f"write {SELECT:x} 2", "idle 3",
                f"write {SELECT:x} 1", "idle 3"]
    reads, writes, edges = simulate(bench, tmp_path, commands)
    pulses = [cycle for cycle, sampled in edges.items() if sampled["swmod"]]
    assert pulses == [cycle for cycle, _, _ in writes]
    assert read_values(reads) == [2]
    assert edges[writes[0][0]]["slot"] == 0 and edges[writes[0][0] + 1]["slot"] == 2
    assert edges[max(edges)]["slot"] == 1
