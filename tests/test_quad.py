import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from suisen import quad
from suisen.measure import MeasurementError

PS = 1e-12
NS = 1e-9
PERIOD = 625 * PS
QUARTER = PERIOD / 4
STEP = 0.5 * PS
STOP = 20 * NS
ROOT = Path(__file__).resolve().parents[1]


def sine(delay, frequency=1 / PERIOD, amplitude=0.4):
    time = np.arange(0, STOP, STEP)
    return time, amplitude * np.sin(2 * np.pi * frequency * (time - delay))


def ramps(edges, time, high=0.4, edge=30 * PS):
    """A differential clock through the given crossing times, rising first, with linear edges."""
    volts = np.full(time.size, -high)
    for number, crossing in enumerate(edges):
        step = np.clip((time - crossing) / edge + 0.5, 0, 1) * 2 * high
        volts += step if number % 2 == 0 else -step
    return volts


def clock_pair(shifts=None, cycles=30):
    """I and Q ramp clocks, every crossing of each phase moved by shifts[(phase, number)] seconds."""
    shifts = shifts or {}
    time = np.arange(0, STOP, STEP)
    start = 100 * PS
    waves = []
    for phase, offset in (("i", 0.0), ("q", QUARTER)):
        edges = [start + offset + number * PERIOD / 2 + shifts.get((phase, number), 0.0)
                 for number in range(2 * cycles)]
        waves.append(ramps(edges, time))
    return time, waves[0], waves[1]


def first_index(start=quad.START):
    """Crossing number of the first I rise after start in clock_pair."""
    return 2 * int(np.ceil((start - 100 * PS) / PERIOD))


# spacing of sine phases

def test_q_late_by_2_ps():
    time, out_i = sine(100 * PS)
    _, out_q = sine(100 * PS + QUARTER + 2 * PS)
    errors = quad.spacing_errors(time, out_i, out_q)
    assert errors.size == 4 * quad.CYCLES
    assert errors[0::2] == pytest.approx(2 * PS, abs=0.02 * PS)
    assert errors[1::2] == pytest.approx(-2 * PS, abs=0.02 * PS)


def test_q_early_by_2_ps():
    time, out_i = sine(100 * PS)
    _, out_q = sine(100 * PS + QUARTER - 2 * PS)
    errors = quad.spacing_errors(time, out_i, out_q)
    assert errors[0::2] == pytest.approx(-2 * PS, abs=0.02 * PS)
    assert errors[1::2] == pytest.approx(2 * PS, abs=0.02 * PS)


def test_exact_quadrature():
    time, out_i = sine(37 * PS)
    _, out_q = sine(37 * PS + QUARTER)
    assert np.max(np.abs(quad.spacing_errors(time, out_i, out_q))) < 0.02 * PS


def test_q_leading_reads_half_a_period():
    time, out_i = sine(100 * PS)
    _, out_q = sine(100 * PS - QUARTER)
    errors = quad.spacing_errors(time, out_i, out_q, start=2 * NS)
    assert np.max(np.abs(errors)) == pytest.approx(2 * QUARTER, abs=0.05 * PS)


def test_swapped_q_polarity_is_caught():
    time, out_i = sine(100 * PS)
    _, out_q = sine(100 * PS + QUARTER)
    errors = quad.spacing_errors(time, out_i, -out_q, start=2 * NS)
    assert np.max(np.abs(errors)) == pytest.approx(2 * QUARTER, abs=0.05 * PS)


# the worst edge, wherever it lies

@pytest.mark.parametrize("phase, offset", [("i", 0), ("q", 0), ("i", 1), ("q", 1)])
@pytest.mark.parametrize("cycle", [0, 3])
def test_worst_single_edge(phase, offset, cycle):
    number = first_index() + 2 * cycle + offset
    time, out_i, out_q = clock_pair({(phase, number): 1.3 * PS})
    errors = quad.spacing_errors(time, out_i, out_q)
    worst = int(np.argmax(np.abs(errors)))
    assert np.max(np.abs(errors)) == pytest.approx(1.3 * PS, abs=0.02 * PS)
    position = 4 * cycle + 2 * offset + (phase == "q")
    assert worst in (position - 1, position)
    assert np.sort(np.abs(errors))[-3] < 0.02 * PS


@pytest.mark.parametrize("first, second", [(0.9 * PS, -1.4 * PS), (-1.4 * PS, 0.9 * PS)])
def test_worst_of_two_in_either_order(first, second):
    start = first_index()
    time, out_i, out_q = clock_pair({("q", start): first, ("i", start + 5): second})
    errors = quad.spacing_errors(time, out_i, out_q)
    assert np.max(np.abs(errors)) == pytest.approx(1.4 * PS, abs=0.02 * PS)
    assert sorted(np.round(np.abs(errors) / PS, 2))[-4:] == [0.9, 0.9, 1.4, 1.4]


def test_start_time_is_kept():
    time, out_i, out_q = clock_pair({("i", 2): 3 * PS})
    early = quad.spacing_errors(time, out_i, out_q, start=0)
    late = quad.spacing_errors(time, out_i, out_q)
    assert np.max(np.abs(early)) == pytest.approx(3 * PS, abs=0.02 * PS)
    assert np.max(np.abs(late)) < 0.02 * PS


# too little signal

def test_too_few_edges_fail():
    time, out_i = sine(100 * PS)
    _, out_q = sine(100 * PS + QUARTER)
    with pytest.raises(MeasurementError):
        quad.spacing_errors(time, out_i, out_q, start=STOP - 2 * PERIOD)


def test_stopped_q_fails():
    time, out_i = sine(100 * PS)
    _, out_q = sine(100 * PS + QUARTER)
    out_q[time > quad.START + 2 * PERIOD] = 0.3
    with pytest.raises(MeasurementError):
        quad.spacing_errors(time, out_i, out_q)


# whole files

def bench_columns(delay=20 * PS):
    time, out_i, out_q = clock_pair()
    _, tank = sine(100 * PS - delay, frequency=2 / PERIOD, amplitude=0.6)
    div2_i = ramps([100 * PS + number * PERIOD / 2 for number in range(60)], time, high=0.15)
    columns = dict(out_i_p=2.3 + out_i / 2, out_i_n=2.3 - out_i / 2, out_q_p=2.3 + out_q / 2,
                   out_q_n=2.3 - out_q / 2, tank_p=2.5 + tank / 2, tank_n=2.5 - tank / 2,
                   i_p=2.2 + div2_i / 2, i_n=2.2 - div2_i / 2, i_div2=np.full(time.size, -2.6e-3),
                   i_out=np.full(time.size, -5.2e-3), i_aux=np.full(time.size, -5.6e-3))
    return time, columns


def write_waves(path, time, columns, names=quad.COLUMNS):
    table = np.column_stack([part for name in names for part in (time, columns[name])])
    np.savetxt(path, table)


def test_figures_of_a_file(tmp_path):
    time, columns = bench_columns(delay=20 * PS)
    write_waves(tmp_path / quad.WAVES, time, columns)
    found, errors = quad.figures(quad.load(tmp_path / quad.WAVES), 2.5)
    assert found["spacing_error_ps"] < 0.02
    assert found["period_ps"] == pytest.approx(625, abs=0.01)
    assert found["tank_swing_mv"] == pytest.approx(600, rel=1e-3)
    assert found["div2_ma"] == pytest.approx(2.6)
    assert found["outbuf_ma"] == pytest.approx(2.7)
    assert found["power_mw"] == pytest.approx(2.5 * 13.4)
    assert found["div2_swing_mv"] == pytest.approx(150, rel=1e-3)
    assert found["out_swing_mv"] == pytest.approx(400, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        quad.load(tmp_path / quad.WAVES)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_empty_file_fails(tmp_path):
    (tmp_path / quad.WAVES).write_text("")
    with pytest.raises(MeasurementError):
        quad.load(tmp_path / quad.WAVES)


def test_missing_column_fails(tmp_path):
    time, columns = bench_columns()
    write_waves(tmp_path / quad.WAVES, time, columns, quad.COLUMNS[:-1])
    with pytest.raises(MeasurementError):
        quad.load(tmp_path / quad.WAVES)


def test_nan_fails(tmp_path):
    time, columns = bench_columns()
    columns["out_q_p"][4000] = np.nan
    write_waves(tmp_path / quad.WAVES, time, columns)
    with pytest.raises(MeasurementError):
        quad.load(tmp_path / quad.WAVES)


def test_text_in_file_fails(tmp_path):
    time, columns = bench_columns()
    write_waves(tmp_path / quad.WAVES, time, columns)
    with open(tmp_path / quad.WAVES, "a") as waves:
        waves.write("simulation interrupted\n")
    with pytest.raises(MeasurementError):
        quad.load(tmp_path / quad.WAVES)


def run_main(folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SUISEN_DIR=str(folder), SUISEN_CORNER="tt", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "suisen.quad", "--read"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# the period, the landing and the deck

def test_a_period_off_1_6_ghz_fails(tmp_path):
    time, columns = bench_columns()
    # the outputs at 640 ps, 2.4% slow
    stretched = {name: np.interp(time * 625 / 640, time, values) for name, values in columns.items()}
    write_waves(tmp_path / quad.WAVES, time, stretched)
    with pytest.raises(MeasurementError, match="period"):
        quad.figures(quad.load(tmp_path / quad.WAVES), 2.5)


def test_one_edge_out_of_place_keeps_the_period():
    time, out_i, out_q = clock_pair({("i", first_index()): 3 * PS})
    assert quad.measured_period(time, out_i, out_q, quad.START, quad.START + 3 * NS) == \
        pytest.approx(PERIOD, abs=0.01 * PS)
    time, out_i = sine(100 * PS, frequency=1.01 / PERIOD)
    _, out_q = sine(100 * PS + QUARTER / 1.01, frequency=1.01 / PERIOD)
    assert quad.measured_period(time, out_i, out_q, quad.START, quad.START + 3 * NS) == \
        pytest.approx(PERIOD / 1.01, abs=0.01 * PS)
    with pytest.raises(MeasurementError):
        quad.measured_period(time, out_i, out_q, quad.START, quad.START + PERIOD / 2)


def test_landing_takes_both_or_the_corner_s_own():
    assert quad.landing("tt") == quad.LANDING["tt"]
    assert quad.landing("slow", 3, 0.4) == (3, 0.4)
    with pytest.raises(MeasurementError):
        quad.landing("tt", band=3)
    with pytest.raises(MeasurementError):
        quad.landing("nokit_corner")


def make_deck(tmp_path, aid=quad.AIDS[0]):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    return quad.deck(tmp_path / "header.spice", netlist, 9, 0.5, aid=aid).splitlines()


def test_deck_joins_the_chain_as_synth_top(tmp_path):
    lines = make_deck(tmp_path)
    instances = {line.split()[0]: line.split() for line in lines if line[:1] == "x"}
    assert instances["xvco"][6:8] == ["tank_p", "tank_n"] and instances["xvco"][-1] == "vco"
    assert instances["xdiv2"][1:3] == ["tank_p", "tank_n"]
    for buffer, source in (("xbuf_i", "i_p"), ("xbuf_q", "q_p"), ("xbuf_div", "i_p"), ("xbuf_dummy", "q_p")):
        assert instances[buffer][1] == source and instances[buffer][-1] == "outbuf"
    assert [line.split()[-1] for line in lines if line.startswith("cl_")] == ["150f"] * 4
    # band 9 is 1001: bits 0 and 3 high
    codes = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vcode")}
    assert codes == {"vcode0": "{vdd}", "vcode1": "0", "vcode2": "0", "vcode3": "{vdd}"}
    assert "vctl ctl 0 0.5" in lines


def test_deck_runs_past_the_last_edge_read_at_100_steps_a_tank_cycle(tmp_path):
    step, stop, start, limit = (float(value) for value in
                                next(line.split()[1:] for line in make_deck(tmp_path) if line.startswith("tran ")))
    assert start == 0 and limit == step <= PERIOD / 2 / 100
    assert stop >= quad.START + (quad.CYCLES + 1) * PERIOD * 1.01 + 50 * PS


def test_deck_saves_what_it_writes(tmp_path):
    lines = make_deck(tmp_path)
    saved = next(line.split()[1:] for line in lines if line.startswith("save "))
    written = next(line for line in lines if line.startswith("wrdata "))
    assert [f"v({node})" for node in saved[:8]] + [f"i({source.split('#')[0]})" for source in saved[8:]] == \
        written.split()[2:]
    assert len(written.split()[2:]) == len(quad.COLUMNS)
    commands = [line.split()[0] if line.split() else "" for line in lines]
    assert commands.index("save") < commands.index("tran")


def test_deck_aids_are_written_as_asked(tmp_path):
    guessed = make_deck(tmp_path, aid=(1e10, True))
    bare = make_deck(tmp_path, aid=(1e9, False))
    assert ".option rshunt=1e+10" in guessed and any(line.startswith(".nodeset") for line in guessed)
    assert ".option rshunt=1e+09" in bare and not any(line.startswith(".nodeset") for line in bare)


def fake_runs(monkeypatch, outcomes):
    """spice.run replaced: each call takes the next outcome, 'op' (a failed operating point), 'other' (another
    error) or 'ok'."""
    calls = []

    def run(deck, folder, name):
        outcome = outcomes[len(calls)]
        calls.append(name)
        text = {"op": "Error: The operating point could not be simulated successfully.",
                "other": "Error: something else", "ok": ""}[outcome]
        (folder / f"{name}.log").write_text(text)
        if outcome != "ok":
            raise quad.spice.SimulationError(f"{name}: ngspice failed")
        return text
    monkeypatch.setattr(quad.spice, "run", run)
    monkeypatch.setattr(quad.spice, "header", lambda folder: folder / "header.spice")
    monkeypatch.setattr(quad.spice, "netlist", lambda folder: folder / "cells.spice")
    return calls


def test_simulate_takes_the_next_aid_only_when_the_operating_point_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("")
    calls = fake_runs(monkeypatch, ["op", "op", "ok"])
    quad.simulate(tmp_path, 9, 0.5)
    assert calls == ["quad_0", "quad_1", "quad_2"]
    calls = fake_runs(monkeypatch, ["other"])
    with pytest.raises(quad.spice.SimulationError):
        quad.simulate(tmp_path, 9, 0.5)
    assert calls == ["quad_0"]
    calls = fake_runs(monkeypatch, ["op"] * len(quad.AIDS))
    with pytest.raises(quad.spice.SimulationError, match="every one"):
        quad.simulate(tmp_path, 9, 0.5)
    assert len(calls) == len(quad.AIDS)


def test_main_prints_figures(tmp_path):
    time, columns = bench_columns()
    write_waves(tmp_path / quad.WAVES, time, columns)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "spacing_error_ps = " in result.stdout


def test_main_fails_without_data(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "spacing_error_ps" not in result.stdout
