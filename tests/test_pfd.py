from pathlib import Path

import numpy as np
import pytest

from suisen import pfd, spice
from suisen.measure import MeasurementError

PS = 1e-12
NS = 1e-9
VDD = 1.2
EDGE = 30 * PS

# the bench's comparisons: feedback late, early, late, early, then aligned
RISES = np.array([2, 10, 18, 26, 34]) * NS
OFFSETS = np.array([150, -20, 20, -150, 0]) * PS
DECIDED = 300 * PS


def level(time, first, changes):
    """A logic level that starts at first and takes each (time, level) change with a 30 ps edge."""
    corners, levels = [time[0]], [first * VDD]
    for at, value in changes:
        corners += [at, at + EDGE]
        levels += [levels[-1], value * VDD]
    return np.interp(time, corners + [time[-1]], levels + [levels[-1]])


def pulses(time, rises, width=4 * NS):
    changes = []
    for rise in rises:
        changes += [(rise, 1), (rise + width, 0)]
    return level(time, 0, changes)


def waves(offsets=OFFSETS, sign=None, win=None, up=(34.2 * NS, 34.55 * NS), dn=(34.25 * NS, 34.5 * NS),
          current=-150e-6, stop=42 * NS):
    time = np.arange(0, stop, 5 * PS)
    late = [(rise + DECIDED, int(offset > 0)) for rise, offset in zip(RISES, offsets)]
    wide = [(rise + DECIDED, int(abs(offset) >= 100 * PS)) for rise, offset in zip(RISES, offsets)]
    return dict(time=time, vdd=np.full(time.size, VDD), ref=pulses(time, RISES), fb=pulses(time, RISES + offsets),
                sign=level(time, 0, late) if sign is None else sign(time),
                win=level(time, 0, wide) if win is None else win(time),
                upb=level(time, 1, [(up[0] - EDGE / 2, 0), (up[1] - EDGE / 2, 1)]),
                dn=level(time, 0, [(dn[0] - EDGE / 2, 1), (dn[1] - EDGE / 2, 0)]),
                i_pfd=np.full(time.size, current))


def write(path, wave, columns=pfd.COLUMNS):
    np.savetxt(path, np.column_stack([part for name in columns for part in (wave["time"], wave[name])]))
    return path


def flipped(name, start, stop):
    """The named flag of the bench's comparisons, inverted between start and stop."""
    def build(time):
        wave = waves()[name]
        inside = (time > start) & (time < stop)
        wave[inside] = VDD - wave[inside]
        return wave
    return build


def test_held_flags_that_follow_the_comparisons(tmp_path):
    found = pfd.figures(write(tmp_path / pfd.DATA, waves()))
    assert (found["sign_errors"], found["win_errors"]) == (0, 0)
    assert pfd.held_errors(waves(), VDD)[2] == 4


@pytest.mark.parametrize("name, errors", [("sign", (1, 0)), ("win", (0, 1))])
def test_one_flipped_sample_is_one_error(name, errors):
    # the sample of the second comparison lies 7.5 ns after its reference edge crosses the middle level
    wave = waves(**{name: flipped(name, 17.4 * NS, 17.7 * NS)})
    assert pfd.held_errors(wave, VDD)[:2] == errors


def test_a_flip_between_samples_is_not_an_error():
    wave = waves(sign=flipped("sign", 16.0 * NS, 17.3 * NS))
    assert pfd.held_errors(wave, VDD)[:2] == (0, 0)


def test_swapped_sign_is_caught():
    wave = waves()
    wave["sign"] = VDD - wave["sign"]
    assert pfd.held_errors(wave, VDD)[:2] == (4, 0)


def test_swapped_reference_and_feedback_are_caught():
    wave = waves()
    wave["ref"], wave["fb"] = wave["fb"], wave["ref"]
    assert pfd.held_errors(wave, VDD)[:2] == (4, 0)


def test_one_swapped_early_and_late_edge_is_caught():
    # the flags follow the bench's comparisons, the feedback of the first comes early in place of late
    flags = waves()
    wave = waves(offsets=OFFSETS * np.array([-1, 1, 1, 1, 1]))
    wave["sign"], wave["win"] = flags["sign"], flags["win"]
    assert pfd.held_errors(wave, VDD)[:2] == (1, 0)


def test_window_flag_follows_the_offset_not_the_sign():
    flags = waves()
    wave = waves(offsets=np.array([150, -150, 20, -150, 0]) * PS)
    wave["sign"], wave["win"] = flags["sign"], flags["win"]
    assert pfd.held_errors(wave, VDD)[:2] == (0, 1)


@pytest.mark.parametrize("up, dn, reset, on_skew, off_skew", [
    ((34.20, 34.55), (34.25, 34.50), 250, -50, 50),
    ((34.25, 34.50), (34.20, 34.55), 250, 50, -50),
    ((34.20, 34.40), (34.30, 34.60), 100, -100, -200),
])
def test_reset_overlap_in_either_order(up, dn, reset, on_skew, off_skew):
    wave = waves(up=tuple(np.array(up) * NS), dn=tuple(np.array(dn) * NS))
    found = pfd.overlap(wave, VDD)
    assert found["reset"] == pytest.approx(reset * PS, abs=0.01 * PS)
    assert found["on_skew"] == pytest.approx(on_skew * PS, abs=0.01 * PS)
    assert found["off_skew"] == pytest.approx(off_skew * PS, abs=0.01 * PS)


def test_supply_current_over_its_window_only():
    wave = waves(current=-150e-6)
    wave["i_pfd"][wave["time"] > 36 * NS] = -1e-3
    wave["i_pfd"][wave["time"] < 1.5 * NS] = 1e-3
    assert pfd.supply_current(wave) == pytest.approx(150e-6, rel=1e-9)


def test_figures_printed(tmp_path, monkeypatch, capsys):
    write(tmp_path / pfd.DATA, waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfd.main() == 0
    found = spice.values(capsys.readouterr().out)
    assert found == {"sign_errors": 0, "win_errors": 0, "reset_ps": pytest.approx(250, abs=0.01),
                     "on_skew_ps": pytest.approx(-50, abs=0.01), "off_skew_ps": pytest.approx(50, abs=0.01),
                     "pfd_supply_ua": pytest.approx(150, abs=0.01)}


def test_missing_data_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(OSError):
        pfd.figures(tmp_path / pfd.DATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfd.main() == 1
    assert capsys.readouterr().out == ""


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("case", ["column missing", "nan", "text", "empty", "short record", "missing feedback edge",
                                  "edge near the window", "no supply", "no pump pulse"])
def test_garbled_data_file_fails(tmp_path, case):
    path = tmp_path / pfd.DATA
    columns = pfd.COLUMNS
    wave = waves()
    if case == "column missing":
        columns = [name for name in columns if name != "win"]
    elif case == "nan":
        wave["sign"][1000] = np.nan
    elif case == "short record":
        wave = waves(stop=33 * NS)
    elif case == "missing feedback edge":
        wave["fb"] = pulses(wave["time"], np.delete(RISES + OFFSETS, 2))
    elif case == "edge near the window":
        wave = waves(offsets=np.array([150, -20, 80, -150, 0]) * PS)
    elif case == "no supply":
        wave["vdd"][:] = 0.0
    elif case == "no pump pulse":
        wave["dn"][:] = 0.0
    write(path, wave, columns)
    if case == "text":
        path.write_text(path.read_text().replace("e-", "x-", 5))
    elif case == "empty":
        path.write_text("")
    with pytest.raises((MeasurementError, spice.SimulationError, ValueError)):
        pfd.figures(path)


# the deck

def deck_lines():
    return (Path(__file__).resolve().parents[1] / "benches/pfd.sp").read_text().splitlines()


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_deck_runs_past_the_last_sample_and_the_aligned_comparison():
    step, stop, start, limit = (seconds(value) for value in
                                next(line.split()[1:] for line in deck_lines() if line.startswith(".tran ")))
    decisive = RISES[np.abs(OFFSETS) >= pfd.DECISIVE]
    assert start == 0 and limit == step <= 3 * PS
    assert stop >= decisive[-1] + pfd.SAMPLE_DELAY and stop >= pfd.SUPPLY_WINDOW[1]
    assert stop >= RISES[np.abs(OFFSETS) < pfd.DECISIVE][-1] + 0.5 * NS


def test_deck_saves_what_it_writes():
    lines = deck_lines()
    saved = next(line.split()[1:] for line in lines if line.startswith("save "))
    written = next(line.split()[2:] for line in lines if line.startswith("wrdata "))
    assert saved == written
    assert lines.index(next(line for line in lines if line.startswith("save "))) < lines.index("run")
