import re

import numpy as np
import pytest

from suisen import deck, dtc, hold, loop, measure, mmd, preset, pump, spice, vco
from suisen.measure import MeasurementError

PS = 1e-12
NS = 1e-9
VDD = 1.2
EDGE = 30 * PS


def pulses(time, rises, width, high=VDD, low=0.0):
    """Trapezoid pulses with 30 ps edges, so each edge crosses the middle level 15 ps after its start."""
    corners, levels = [time[0]], [low]
    for rise in rises:
        corners += [rise, rise + EDGE, rise + width, rise + width + EDGE]
        levels += [low, high, high, low]
    return np.interp(time, corners + [time[-1]], levels + [low])


def held(time, first, changes, high=VDD):
    """A logic level that starts at first and takes each (time, level) change with a 30 ps edge."""
    corners, levels = [time[0]], [first * high]
    for at, level in changes:
        corners += [at, at + EDGE]
        levels += [levels[-1], level * high]
    return np.interp(time, corners + [time[-1]], levels + [levels[-1]])


def write_wrdata(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))
    return path


# ngspice output

# t_bad passed on one alter step and failed on the next, so its earlier value must be dropped
NGSPICE_LOG = """\
No. of Data Rows : 332
t_bad               =  1.000000e-09 targ=  2.000000e-09 trig=  1.000000e-09
i_ok                =  -3.166227e-04 from=  1.000000e-09 to=  2.005000e-08

Error: measure  t_bad  trig(TRIG) : out of interval
 meas tran t_bad trig v(a) val=0.5 rise=5 targ v(a) val=0.5 fall=5 failed!

i_up = 1.500000e-04
I_DN = 2.5e-4
i_lost = nan
"""


def test_values_of_a_log():
    found = spice.values(NGSPICE_LOG)
    assert found == {"i_ok": pytest.approx(-3.166227e-4, rel=1e-12), "i_up": pytest.approx(1.5e-4, rel=1e-12),
                     "i_dn": pytest.approx(2.5e-4, rel=1e-12)}


def test_need_keeps_the_order_asked():
    found = spice.values(NGSPICE_LOG)
    assert spice.need(found, "I_DN", "i_up") == [pytest.approx(2.5e-4), pytest.approx(1.5e-4)]


@pytest.mark.parametrize("name", ["t_bad", "i_lost", "i_vdd25"])
def test_need_fails_on_a_failed_garbled_or_missing_figure(name):
    with pytest.raises(spice.SimulationError, match=name):
        spice.need(spice.values(NGSPICE_LOG), "i_up", name)


def reversal(ahead, back):
    return f"Error: time reversal ({ahead:.10g}->{back:.10g}) in Icarus Shim VPI!\n"


def test_reversals_in_seconds():
    text = "No. of Data Rows : 100\n" + reversal(10.03 * NS, 10 * NS) + reversal(20.001 * NS, 20 * NS)
    assert spice.reversals(text) == pytest.approx([30 * PS, 1 * PS], abs=1e-3 * PS)
    assert spice.reversals("No. of Data Rows : 100\n") == []


@pytest.mark.parametrize("steps", [[(10.06, 10), (20.001, 20)], [(20.001, 20), (10.06, 10)], [(10, 10.01)]])
def test_reversal_beyond_the_limit_or_forward_fails(steps):
    text = "".join(reversal(ahead * NS, back * NS) for ahead, back in steps)
    with pytest.raises(spice.SimulationError):
        spice.reversals(text)


def test_garbled_reversal_fails():
    with pytest.raises(ValueError):
        spice.reversals("Error: time reversal (1.0.3e-08->1e-08) in Icarus Shim VPI!\n")


def test_wrdata_drops_the_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0e+00  1.0e+00  0.0e+00 -1.0e+01\n 1.0e-09  2.0e+00  1.0e-09 -2.0e+01\n")
    assert spice.read_wrdata(path).tolist() == [[0, 1, -10], [1e-9, 2, -20]]


@pytest.mark.filterwarnings("ignore::UserWarning")
@pytest.mark.parametrize("text, error", [("", spice.SimulationError), ("0 1 0 2\n1 2 1\n", ValueError),
                                         ("0 1 0 2\n1 x 1 3\n", ValueError), (None, OSError)])
def test_garbled_wrdata_fails(tmp_path, text, error):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(error):
        spice.read_wrdata(path)


# oscillator

def test_usable_range():
    assert vco.usable_range(1.2).tolist() == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert vco.usable_range(1.14)[[0, -1]].tolist() == pytest.approx([0.3, 0.84])


def test_frequency_of_a_sine():
    time = np.arange(vco.SETTLE, vco.SETTLE + vco.WINDOW + vco.STEP / 2, vco.STEP)
    wave = 0.05 + 0.4 * np.sin(2 * np.pi * 3.2e9 * (time - 17.3 * PS))
    assert vco.frequency(time, wave) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_of_a_narrow_pulse():
    time = np.arange(0, 3 * NS, 2 * PS)
    wave = pulses(time, 0.1 * NS + np.arange(9) * 312.5 * PS, 80 * PS, high=0.3, low=-0.3)
    assert vco.frequency(time, wave) == pytest.approx(3.2e9, rel=1e-6)


@pytest.mark.parametrize("case", ["flat", "three crossings", "empty", "nan"])
def test_frequency_without_a_swing_is_nan(case):
    time = np.arange(0, 2 * NS, 5 * PS)
    wave = 0.4 * np.sin(2 * np.pi * 3.2e9 * time)
    if case == "flat":
        wave = 0.02 * np.sin(2 * np.pi * 3.2e9 * time)
    elif case == "three crossings":
        time = time[:300]
        wave = 0.4 * np.sin(2 * np.pi * 1.6e9 * (time - 10 * PS))
    elif case == "empty":
        time, wave = time[:0], wave[:0]
    elif case == "nan":
        wave = np.full(time.size, np.nan)
    assert np.isnan(vco.frequency(time, wave))


def band_table(gaps, gains=None):
    """Linear bands 60 MHz wide over 0.3 V to 0.9 V, band 0 highest, with the given gaps between band bottoms."""
    vtunes = vco.usable_range(1.2)
    bottoms = 3.6e9 - np.concatenate(([0], np.cumsum(gaps)))
    table = bottoms[:, None] + 100e6 * (vtunes - 0.3)
    for band, steps in (gains or {}).items():
        table[band] = table[band, 0] + np.concatenate(([0], np.cumsum(steps)))
    return vtunes, table


@pytest.mark.parametrize("narrow", [0, 14])
def test_band_figures(narrow):
    gaps = np.full(15, 30e6)
    gaps[narrow] = 45e6
    vtunes, table = band_table(gaps)
    found = vco.figures(vtunes, table)
    assert found["f_high_ghz"] == pytest.approx(3.66, abs=1e-9)
    assert found["f_low_ghz"] == pytest.approx(3.6 - 0.465, abs=1e-9)
    assert found["overlap_min_pct"] == pytest.approx(100 * 15 / 45, rel=1e-9)
    assert found["kvco_ratio"] == pytest.approx(1.0, rel=1e-9)


def test_bands_apart_give_a_negative_overlap():
    gaps = np.full(15, 30e6)
    gaps[7] = 70e6
    assert vco.figures(*band_table(gaps))["overlap_min_pct"] == pytest.approx(-100 * 10 / 70, rel=1e-9)


@pytest.mark.parametrize("first, last", [(0, 15), (15, 0)])
def test_worst_gain_ratio_in_either_band(first, last):
    gains = {first: [10e6, 10e6, 10e6, 13e6, 10e6, 10e6], last: [10e6, 10e6, 10e6, 10e6, 10e6, 16e6]}
    assert vco.figures(*band_table(np.full(15, 30e6), gains))["kvco_ratio"] == pytest.approx(1.6, rel=1e-9)


def test_falling_gain_is_infinite_ratio():
    gains = {9: [10e6, 10e6, -1e6, 10e6, 10e6, 10e6]}
    assert vco.figures(*band_table(np.full(15, 30e6), gains))["kvco_ratio"] == np.inf


# dtc

def test_code_bits():
    word = dtc.bits(5, 3)
    assert [bit for bit, value in enumerate(word) if value] == [0, 1, 7, 9]
    assert dtc.bits(31, 0) == [0] * 7 + [1] * 5
    assert dtc.bits(0, 127) == [1] * 7 + [0] * 5


def test_rising_crossings_only():
    time = np.arange(0, 10 * NS, 5 * PS)
    wave = pulses(time, [1 * NS, 4.002 * NS], 2 * NS)
    assert dtc.crossings(time, wave, 0.3) == pytest.approx([1 * NS + 7.5 * PS, 4.002 * NS + 7.5 * PS], abs=1e-6 * PS)
    assert dtc.crossings(time, wave, 0.9) == pytest.approx([1 * NS + 22.5 * PS, 4.002 * NS + 22.5 * PS], abs=1e-6 * PS)


def test_modulator_ratios():
    assert dtc.ratios(12.8, 10).tolist() == [13, 13, 13, 13, 12] * 2
    assert dtc.ratios(13.0, 6).tolist() == [13] * 6
    for word in dtc.WORDS:
        steps = dtc.ratios(word, 100)
        assert set(steps) <= {np.floor(word), np.floor(word) + 1}
        assert steps.mean() == pytest.approx(word, abs=1e-9)


DTC_RISES = 1 * NS + np.arange(5) * dtc.PERIOD
DTC_DELAYS = np.array([180, 240, 300, 420, 510]) * PS


def dtc_record(path, outputs):
    time = np.arange(0, DTC_RISES[-1] + dtc.PERIOD, 5 * PS)
    return write_wrdata(path, time, pulses(time, DTC_RISES, dtc.PULSE_WIDTH), pulses(time, outputs, 1 * NS))


def test_edge_pairs(tmp_path):
    path = dtc_record(tmp_path / "taps.data", DTC_RISES + DTC_DELAYS)
    inputs, groups = dtc.edge_pairs(path, VDD, list(DTC_RISES))
    assert inputs == pytest.approx(DTC_RISES + 15 * PS, abs=1e-6 * PS)
    assert [len(group) for group in groups] == [1] * 5
    assert np.concatenate(groups) - inputs == pytest.approx(DTC_DELAYS, abs=1e-6 * PS)


def test_edge_pairs_keep_missing_and_extra_edges(tmp_path):
    outputs = np.append(np.delete(DTC_RISES + DTC_DELAYS, 2), [DTC_RISES[3] + 3 * NS, DTC_RISES[4] + 4 * NS])
    path = dtc_record(tmp_path / "edges.data", np.sort(outputs))
    _, groups = dtc.edge_pairs(path, VDD, list(DTC_RISES))
    assert [len(group) for group in groups] == [1, 1, 0, 2, 2]


@pytest.mark.parametrize("case", ["extra rise", "vdd", "one vector"])
def test_garbled_edge_record_fails(tmp_path, case):
    path = dtc_record(tmp_path / "taps.data", DTC_RISES + DTC_DELAYS)
    rises, vdd = list(DTC_RISES), VDD
    if case == "extra rise":
        rises.append(DTC_RISES[-1] + dtc.PERIOD)
    elif case == "vdd":
        vdd = 2.5
    elif case == "one vector":
        data = np.loadtxt(path)
        np.savetxt(path, data[:, :2])
    with pytest.raises((spice.SimulationError, ValueError)):
        dtc.edge_pairs(path, vdd, rises)



def test_single_delays(tmp_path):
    path = dtc_record(tmp_path / "taps.data", DTC_RISES + DTC_DELAYS)
    assert dtc.single_delays(path, VDD, list(DTC_RISES)) == pytest.approx(DTC_DELAYS, abs=1e-6 * PS)


def test_single_delays_fail_on_a_missing_or_extra_edge(tmp_path):
    missing = dtc_record(tmp_path / "missing.data", np.delete(DTC_RISES + DTC_DELAYS, 2))
    extra = dtc_record(tmp_path / "extra.data", np.sort(np.append(DTC_RISES + DTC_DELAYS, DTC_RISES[1] + 3 * NS)))
    for path in (missing, extra):
        with pytest.raises(spice.SimulationError):
            dtc.single_delays(path, VDD, list(DTC_RISES))


def even_taps(step=66 * PS):
    return 200 * PS + step * np.arange(dtc.COARSE)


def test_tap_figures():
    taps, fine = even_taps(), 127 * 0.7 * PS
    figures = dtc.tap_figures(taps, taps[dtc.MID_TAP] + fine, taps[-1] + fine)
    assert figures["range_ps"] == pytest.approx(15 * 66 + 88.9, abs=1e-6)
    assert figures["fine_step_ps"] == pytest.approx(0.7, abs=1e-9)
    assert figures["fine_span"] == pytest.approx(88.9 / 66, abs=1e-9)
    assert figures["tap_weight"] == pytest.approx(66 / 0.7, abs=1e-6)
    assert figures["gain"] == pytest.approx(625 / 0.7, abs=1e-6)
    assert figures["tap_steps_ps"] == pytest.approx([66] * 15, abs=1e-6)


@pytest.mark.parametrize("first, used", [(60, 12), (90, 11)])
def test_tap_weight_follows_the_taps_of_one_period(first, used):
    # the taps up to the first past 625 ps set the weight, the longest step sets the span
    steps = np.array([first] + [60] * 10 + [90] * 4) * PS
    taps = 200 * PS + np.concatenate([[0], np.cumsum(steps)])
    fine = 127 * 0.7 * PS
    figures = dtc.tap_figures(taps, taps[dtc.MID_TAP] + fine, taps[-1] + fine)
    assert figures["fine_span"] == pytest.approx(88.9 / 90, abs=1e-9)
    expected = np.polyfit(np.arange(used), taps[:used], 1)[0] / (0.7 * PS)
    assert figures["tap_weight"] == pytest.approx(expected, abs=1e-6)
    if first == 60:
        assert figures["tap_weight"] == pytest.approx(60 / 0.7, abs=1e-6)


@pytest.mark.parametrize("case", ["count", "nan", "swapped taps", "no fine delay"])
def test_garbled_tap_delays_fail(case):
    taps, fine = even_taps(), 127 * 0.7 * PS
    mid, last = taps[dtc.MID_TAP] + fine, taps[-1] + fine
    if case == "count":
        taps = taps[:-1]
    elif case == "nan":
        taps[3] = np.nan
    elif case == "swapped taps":
        taps[[4, 5]] = taps[[5, 4]]
    elif case == "no fine delay":
        mid = taps[dtc.MID_TAP] - fine
    with pytest.raises(spice.SimulationError):
        dtc.tap_figures(taps, mid, last)


@pytest.mark.parametrize("where", [0, -1])
def test_fine_span_takes_the_largest_step_first_or_last(where):
    steps = np.full(dtc.COARSE - 1, 60 * PS)
    steps[where] = 90 * PS
    taps = 200 * PS + np.concatenate([[0], np.cumsum(steps)])
    fine = 127 * 0.7 * PS
    figures = dtc.tap_figures(taps, taps[dtc.MID_TAP] + fine, taps[-1] + fine)
    assert figures["fine_span"] == pytest.approx(88.9 / 90, abs=1e-9)
    assert figures["range_ps"] == pytest.approx(14 * 60 + 90 + 88.9, abs=1e-6)


@pytest.mark.parametrize("case", ["mid fine nan", "last fine nan", "text", "no taps"])
def test_other_garbled_tap_delays_fail(case):
    taps, fine = list(even_taps()), 127 * 0.7 * PS
    mid, last = taps[dtc.MID_TAP] + fine, taps[-1] + fine
    if case == "mid fine nan":
        mid = np.nan
    elif case == "last fine nan":
        last = np.nan
    elif case == "text":
        taps[2] = "late"
    elif case == "no taps":
        taps = []
    with pytest.raises((spice.SimulationError, ValueError)):
        dtc.tap_figures(taps, mid, last)


# tap delays as characterise measures them, one run over every tap at fine 0, then fine 127 on the middle and
# last taps; the first edge runs on the latches' start code and is dropped
TAP_DELAYS = np.concatenate([[1.9 * NS], even_taps(), [even_taps()[dtc.MID_TAP] + 88.9 * PS,
                                                        even_taps()[-1] + 88.9 * PS]])


def characterise_with(monkeypatch, tmp_path, delays, write=True, fines=()):
    """characterise on a run that writes the input and output edges with the given delays."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dtc in out\n.ends\n.subckt pfd a\n.ends\n.subckt sg13g2_buf_2 x a\n.ends\n")
    for name in ("SIGNOFF_CORNER", "SUISEN_CORNER"):
        monkeypatch.delenv(name, raising=False)
    decks = []

    def run(text, folder, name):
        decks.append((text, name))
        if write:
            rises = 1 * NS + np.arange(len(delays)) * dtc.PERIOD
            time = np.arange(0, rises[-1] + dtc.PERIOD - 2 * NS, 5 * PS)
            write_wrdata(folder / "dtc_taps.data", time, pulses(time, rises, dtc.PULSE_WIDTH),
                         pulses(time, rises + np.asarray(delays), 1 * NS))
        return ""

    monkeypatch.setattr(spice, "run", run)
    return dtc.characterise(tmp_path / "header.spice", netlist, tmp_path, fines=fines), decks


def test_characterise_reads_every_tap_in_order(monkeypatch, tmp_path):
    figures, decks = characterise_with(monkeypatch, tmp_path, TAP_DELAYS)
    assert [name for _, name in decks] == ["dtc_taps"]
    assert figures["taps_ps"] == pytest.approx(even_taps() / PS, abs=1e-6)
    assert figures["fine_step_ps"] == pytest.approx(0.7, abs=1e-6)
    assert figures["range_ps"] == pytest.approx(15 * 66 + 88.9, abs=1e-6)
    assert figures["gain"] == pytest.approx(625 / 0.7, rel=1e-6)

    # the code after each edge, read back from the deck's code sources
    text = decks[0][0]
    assert "xdtc in code0 code1" in text and "xpfd 0 out vdd" in text
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("vcode")}
    rises = 1 * NS + np.arange(len(TAP_DELAYS)) * dtc.PERIOD
    after = np.concatenate([[0.0], rises[:-1] + dtc.CODE_CHANGE + 100 * PS])
    words = np.zeros(len(after), dtype=int)
    for bit in range(12):
        points = np.array(sources[f"vcode{bit}"].split("pwl(")[1].rstrip(")").split(), dtype=float)
        words += (np.interp(after, points[0::2], points[1::2]) > 0.6).astype(int) << bit
    expected = [0] + [tap << 7 for tap in range(dtc.COARSE)] + [(dtc.MID_TAP << 7) | 127, (15 << 7) | 127]
    assert words.tolist() == expected


def test_characterise_with_the_middle_and_last_fine_swapped(monkeypatch, tmp_path):
    # fine 127 on tap 15 read as the middle tap's gives a fine step of 66 * 7 / 127 ps more
    delays = TAP_DELAYS.copy()
    delays[[-2, -1]] = delays[[-1, -2]]
    figures, _ = characterise_with(monkeypatch, tmp_path, delays)
    assert figures["fine_step_ps"] == pytest.approx(0.7 + 7 * 66 / 127, abs=1e-6)


@pytest.mark.parametrize("case", ["missing edge", "past the code change", "no data"])
def test_characterise_of_a_garbled_run_fails(monkeypatch, tmp_path, case):
    delays = TAP_DELAYS.copy()
    if case == "missing edge":
        delays[5] = 8 * NS
    elif case == "past the code change":
        delays[-1] = dtc.CODE_CHANGE + 50 * PS
    with pytest.raises((spice.SimulationError, OSError)):
        characterise_with(monkeypatch, tmp_path, delays, write=case != "no data")


def test_residues_line_up_the_divider_edges():
    assert dtc.residues(12.8, 10) == pytest.approx([0.8, 0.6, 0.4, 0.2, 0.0] * 2, abs=1e-9)
    for word in dtc.WORDS:
        steps = dtc.ratios(word, 60)
        rises = np.concatenate([[0.0], np.cumsum(steps[:-1])])
        lined_up = rises + dtc.residues(word, 60)
        assert np.diff(lined_up) == pytest.approx(np.full(59, word), abs=1e-9)
        assert dtc.residues(word, 60).min() == 0 and dtc.residues(word, 60).max() < 1


PATTERN_RESIDUES = np.array([0.8, 0.6, 0.4, 0.2, 0.0] * 5)


@pytest.mark.parametrize("scale, gain_error, peak", [(1.02, 2.0, 5.0), (2.0, 100.0, 250.0), (-1.0, -200.0, 500.0)])
def test_pattern_of_a_gain_error(scale, gain_error, peak):
    delays = 300 * PS + scale * PATTERN_RESIDUES * dtc.INPUT_PERIOD
    figures = dtc.pattern_figures(delays, PATTERN_RESIDUES)
    assert figures["gain_error_pct"] == pytest.approx(gain_error, abs=1e-6)
    assert figures["pattern_ps"] == pytest.approx(peak, abs=1e-6)


@pytest.mark.parametrize("late, early", [(3, 7), (7, 3)])
def test_pattern_takes_the_worst_edge_either_way(late, early):
    error = np.zeros(len(PATTERN_RESIDUES))
    error[[2, 13]] = [late, -early]
    delays = 300 * PS + PATTERN_RESIDUES * dtc.INPUT_PERIOD + error * PS
    figures = dtc.pattern_figures(delays, PATTERN_RESIDUES)
    assert figures["pattern_ps"] == pytest.approx(max(late, early) + (late - early) / 25 * np.sign(early - late),
                                                  abs=1e-9)
    assert abs(figures["gain_error_pct"]) < 0.2


@pytest.mark.parametrize("case", ["nan", "length", "few", "flat"])
def test_garbled_pattern_fails(case):
    delays = 300 * PS + PATTERN_RESIDUES * dtc.INPUT_PERIOD
    residue = PATTERN_RESIDUES.copy()
    if case == "nan":
        delays[4] = np.nan
    elif case == "length":
        delays = delays[:-1]
    elif case == "few":
        delays, residue = delays[:4], residue[:4]
    elif case == "flat":
        residue = np.full(len(residue), 0.3) + np.arange(len(residue)) * 1e-3
    with pytest.raises(spice.SimulationError):
        dtc.pattern_figures(delays, residue)



@pytest.mark.parametrize("failures, calls", [(0, 1), (2, 3), (3, 3)])
def test_dithered_run_tries_each_step_limit_once(monkeypatch, tmp_path, failures, calls):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) <= failures:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 4.9e-08")
        return ""

    monkeypatch.setattr(dtc, "logic_drive", lambda *args: [])
    monkeypatch.setattr(dtc, "deck", lambda *args, **kwargs: f"step {args[8]:.0e}")
    monkeypatch.setattr(spice, "run", run)
    limits = (10e-12, 9e-12, 11e-12)
    if failures >= len(limits):
        with pytest.raises(spice.SimulationError):
            dtc.dithered("h", "n", tmp_path, 12.8, 10, 900, 94, dtc.PULSE_WIDTH, "run", limits)
    else:
        _, rises = dtc.dithered("h", "n", tmp_path, 12.8, 10, 900, 94, dtc.PULSE_WIDTH, "run", limits)
        assert len(rises) == 10
    assert decks == [f"step {limit:.0e}" for limit in limits[:calls]]


def test_dithered_run_stops_at_any_other_failure(monkeypatch, tmp_path):
    calls = []

    def run(text, folder, name):
        calls.append(name)
        raise spice.SimulationError("ngspice failed: Error: unknown subckt")

    monkeypatch.setattr(dtc, "logic_drive", lambda *args: [])
    monkeypatch.setattr(dtc, "deck", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        dtc.dithered("h", "n", tmp_path, 12.8, 10, 900, 94, dtc.PULSE_WIDTH, "run", (10e-12, 9e-12))
    assert calls == ["run"]


# divider

def test_modulus_bits_follow_the_ratio_law():
    # p2 is strapped high in the divider bench
    for ratio in (12, 13, 14, 15):
        p0, p1 = mmd.bits(ratio)
        assert 8 + 4 + 2 * p1 + p0 == ratio


def test_counts_per_output_period():
    inputs = 0.2 * NS + mmd.PERIOD * np.arange(400)
    starts = np.concatenate(([5], 5 + np.cumsum(mmd.SEQUENCE)))
    assert mmd.counts(inputs, inputs[starts] + 90 * PS).tolist() == mmd.SEQUENCE

    # an input edge exactly on an output edge counts in the period it ends
    outputs = inputs[starts] + 90 * PS
    outputs[7] = inputs[starts[7]]
    assert mmd.counts(inputs, outputs).tolist() == mmd.SEQUENCE


def test_divider_edges(tmp_path):
    time = np.arange(0, 40 * NS, 5 * PS)
    source = pulses(time, 1 * NS + mmd.PERIOD * np.arange(60), mmd.PERIOD / 2, high=0.4, low=-0.4)
    out = pulses(time, [3.1 * NS, 11.2 * NS, 19.3 * NS], 3 * NS)
    p0 = held(time, 1, [(10 * NS, 0), (25 * NS, 1)])
    p1 = held(time, 0, [(14 * NS, 1)])
    first_cell = pulses(time, [2.4 * NS, 10.5 * NS], 1 * NS)
    path = write_wrdata(tmp_path / "sequence.dat", time, source, out, p0, p1, first_cell)

    found = mmd.edges(path, VDD)
    assert found["input"] == pytest.approx(1 * NS + 15 * PS + mmd.PERIOD * np.arange(60), abs=1e-6 * PS)
    assert found["out"] == pytest.approx([3.115 * NS, 11.215 * NS, 19.315 * NS], abs=1e-6 * PS)
    assert found["first_cell"] == pytest.approx([2.415 * NS, 10.515 * NS], abs=1e-6 * PS)
    assert found["p0"] == pytest.approx([10.015 * NS, 25.015 * NS], abs=1e-6 * PS)
    assert found["p1"] == pytest.approx([14.015 * NS], abs=1e-6 * PS)


def test_divider_record_without_the_first_cell_fails(tmp_path):
    time = np.arange(0, 4 * NS, 5 * PS)
    path = write_wrdata(tmp_path / "short.dat", time, *[np.zeros(time.size)] * 4)
    with pytest.raises(spice.SimulationError):
        mmd.edges(path, VDD)


def test_bit_schedule():
    reference = 100 * NS
    p0, p1, end = mmd.schedule(reference, 13)
    starts = reference + mmd.PERIOD * np.concatenate(([0], np.cumsum(mmd.SEQUENCE)))
    assert end == pytest.approx(starts[-1], abs=1e-6 * PS)

    # ratio 14 early in the third period, then 12 late in the fourth
    early = starts[2] - mmd.BUFFER_DELAY
    late = starts[3] + mmd.WINDOW_LATE - mmd.BUFFER_DELAY
    assert p0[:2] == [(pytest.approx(early), 1), (pytest.approx(early + mmd.EDGE), 0)]
    assert p1[:4] == [(pytest.approx(early), 0), (pytest.approx(early + mmd.EDGE), 1),
                      (pytest.approx(late), 1), (pytest.approx(late + mmd.EDGE), 0)]


def test_divider_output_drives_the_dtc_on_a_supply_of_its_own(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SUISEN_CORNER"):
        monkeypatch.delenv(name, raising=False)
    text = mmd.deck("mmd", 30 * NS, [(0.0, 0)], [(0.0, 0)], tmp_path, tmp_path / "mmd.dat")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert "cdtc" not in lines
    assert lines["xdut"][6] == "out" and lines["xdtc"][1] == "out"
    code = sum(1 << bit for bit, node in enumerate(lines["xdtc"][2:14]) if node == "vdd_load")
    assert (code >> 7, code & 127) == (8, 64)
    assert lines["xdtc"][14:] == ["dtc_out", "vdd_load", "0", "dtc"]
    assert "vdd" not in lines["xdtc"]
    assert [name for name, words in lines.items() if "dtc_out" in words] == ["xdtc", "xpfd", "xclock_pin"]
    assert lines["xpfd"][2] == "dtc_out" and lines["xclock_pin"][2] == "dtc_out"


def test_divider_runs_save_what_the_figures_read(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SUISEN_CORNER"):
        monkeypatch.delenv(name, raising=False)
    text = mmd.deck("mmd", 30 * NS, [(0.0, 0)], [(0.0, 0)], tmp_path, tmp_path / "mmd.dat")
    saved = re.search(r"(?m)^save (.*)$", text).group(1).split()
    written = re.search(r"(?m)^wrdata \S+ (.*)$", text).group(1)
    for node in re.findall(r"v\(([^)]+)\)", written):
        assert node in saved
    for source in re.findall(r"i\((\w+)\)", text):
        assert f"{source}#branch" in saved
    assert text.index("save ") < text.index("\nrun")


def test_divider_start_up_run_holds_two_periods_after_the_latest_reference():
    assert mmd.START_STOP >= mmd.SETTLED + 2 * 13 * mmd.PERIOD + 0.5 * NS
    assert mmd.START_STOP < 30 * NS


# pump and filter

def test_trim_law():
    codes = np.arange(32)
    law = (41 + codes) / (72 - codes) / (57 / 56)
    assert pump.trim_scale(codes) == pytest.approx(law, rel=1e-12)
    assert pump.trim_scale(16) == pytest.approx(1.0, rel=1e-12)
    assert np.all(np.diff(pump.trim_scale(codes)) > 0)


def test_trim_code_inverts_the_law():
    codes = np.arange(32)
    assert pump.trim_code(pump.trim_scale(codes)) == pytest.approx(codes, abs=1e-9)
    assert pump.trim_code(1.25) == pytest.approx(22.2711198, abs=1e-6)
    assert pump.trim_code(0.8) == pytest.approx(9.7165354, abs=1e-6)


def test_trim_code_of_nan_is_nan():
    assert np.isnan(pump.trim_code(float("nan")))


def admittance(frequencies, r1, c1, c2):
    omega = 2 * np.pi * np.asarray(frequencies)
    return 1j * omega * c2 + 1 / (r1 + 1 / (1j * omega * c1))


def test_filter_fit():
    found = pump.fit_filter(pump.FREQUENCIES, admittance(pump.FREQUENCIES, 14e3, 22e-12, 2.41e-12))
    assert found == {"r1": pytest.approx(14e3, rel=1e-6), "c1": pytest.approx(22e-12, rel=1e-6),
                     "c2": pytest.approx(2.41e-12, rel=1e-6)}


@pytest.mark.parametrize("case", ["negated", "conjugate", "negative c2", "no branch", "two points", "nan",
                                  "lengths"])
def test_garbled_filter_fit_fails(case):
    frequencies = list(pump.FREQUENCIES)
    values = admittance(frequencies, 14e3, 22e-12, 2.41e-12)
    if case == "negated":
        values = -values
    elif case == "conjugate":
        values = np.conj(values)
    elif case == "negative c2":
        values = admittance(frequencies, 14e3, 22e-12, -2.41e-12)
    elif case == "no branch":
        values = 2j * np.pi * np.array(frequencies) * 2.41e-12
    elif case == "two points":
        frequencies, values = frequencies[:2], values[:2]
    elif case == "nan":
        values[1] = complex(np.nan, 0)
    elif case == "lengths":
        values = values[:2]
    with pytest.raises(spice.SimulationError):
        pump.fit_filter(frequencies, values)


LPF = """\
.SUBCKT lpf vtune vss
* zero resistor
xr1_a vtune r1_mid vss rppd w=1u l=27u $ 7 kohm unit
xr1_b c1_top r1_mid vss rppd w=1u l=27u

xc1_a c1_top vss cap_cmim w=60.5u l=60.5u
xc2 vtune vss cap_cmim w=40u l=40u
cw_vtune vtune vss 10f
.ends lpf
"""


def test_filter_inner_nodes():
    assert pump.filter_inner_nodes("* cells\n.subckt cp a b\nr1 a n1 1k\n.ends cp\n" + LPF) == ["r1_mid", "c1_top"]
    with pytest.raises(spice.SimulationError):
        pump.filter_inner_nodes(LPF.replace("lpf", "loop_filter"))


def filter_file(monkeypatch, tmp_path, text):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/lpf.sp").write_text(text)
    monkeypatch.setattr(spice, "ROOT", tmp_path)


def test_filter_nodes(monkeypatch, tmp_path):
    filter_file(monkeypatch, tmp_path, LPF)
    assert deck.filter_nodes() == ["c1_top", "r1_mid"]
    assert deck.initial(dict(vtune=0.61), "xtop.xlpf") == \
        "v(vtune)=0.610000 v(xtop.xlpf.c1_top)=0.610000 v(xtop.xlpf.r1_mid)=0.610000"


def test_filter_nodes_without_a_file_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(OSError):
        deck.filter_nodes()


def test_filter_nodes_without_the_subcircuit_fail(monkeypatch, tmp_path):
    body = "\n".join(line for line in LPF.splitlines() if not line.lower().startswith((".subckt", ".ends")))
    filter_file(monkeypatch, tmp_path, body)
    with pytest.raises(spice.SimulationError):
        deck.filter_nodes()


# loop bench

def test_straps_bit_order():
    # the band bits sit on the bench supply, which is up in the transistor run's operating point
    settings = dict(band=5, trim=19)
    assert deck.wires(settings, deck.CONTROL[15:31]).split() == \
        ["vbench", "0", "vbench", "0"] + ["vdd", "vdd", "0", "0", "vdd"] + ["0"] * 6 + ["vdd"]
    assert {name: deck.straps(settings)[name] for name in ("hold", "tap_lo", "tap_hi")} == \
        {"hold": "0", "tap_lo": "0", "tap_hi": "0"}
    assert deck.wires(settings, ["p0", "code3"]) == "p0 code3"


def test_straps_without_a_preset_fail():
    with pytest.raises(KeyError):
        deck.straps(dict(band=5))


def test_columns_follow_the_probed_nodes():
    probed = [node.split(".")[-1] for node in deck.TRANSISTOR_NODES]
    assert deck.TRANSISTOR_NODES[deck.NAMES.index("osc")] == "xtop.i_p, xtop.i_n"
    assert probed[:4] + probed[5:] + ["idd", "idd25"] == [name for name in deck.NAMES if name != "osc"]
    settled = [node.split(".")[-1] for node in deck.SETTLE_NODES]
    assert settled + ["idd", "idd25"] == [name for name in deck.NAMES if name != "osc"]


def test_columns_by_name(tmp_path):
    time = np.linspace(0, 1 * NS, 11)
    names = ["ref_in", "clk_fb", "vtune"]
    path = write_wrdata(tmp_path / "settle.txt", time, *[np.full(11, value) for value in (1.0, 2.0, 3.0)])
    wave = deck.columns(path, names)
    assert [wave[name][5] for name in names] == [1.0, 2.0, 3.0]
    with pytest.raises(spice.SimulationError):
        deck.columns(path, names + ["mmd_out"])


REF_PERIOD = 1 / deck.REFERENCE_HZ


def phase_wave(offset, enable_at):
    """Reference pulses 4 ns wide and feedback pulses 2 ns wide, the feedback 3 ns late until enable_at."""
    time = np.arange(0, 150 * NS, 5 * PS)
    ref = 1 * NS + REF_PERIOD * np.arange(18)
    fb = ref + np.where(ref < enable_at, 3 * NS, offset)
    return dict(time=time, ref_in=pulses(time, ref, REF_PERIOD / 2), clk_fb=pulses(time, fb, 2 * NS)), ref + 15 * PS


@pytest.mark.parametrize("offset", [20 * PS, -35 * PS])
def test_phase_figures(offset):
    wave, ref = phase_wave(offset, 40 * NS)
    times, errors = loop.phase_figures(wave, VDD, 40 * NS, 8)
    assert times == pytest.approx(ref[ref > 40 * NS], abs=1e-6 * PS)
    assert errors == pytest.approx(np.full(times.size, offset), abs=1e-6 * PS)


def test_phase_figures_with_too_few_edges_fail():
    wave, _ = phase_wave(20 * PS, 40 * NS)
    with pytest.raises(MeasurementError):
        loop.phase_figures(wave, VDD, 40 * NS, 32)


T_OSC = 1 / 1.6e9


def count_wave(counted, claimed, first):
    """Divider input at 1.6 GHz, divider edges 200 ps after every counted-th input edge, and the modulus bits
    for each period set 2.5 ns after the edge that starts it, late in the divider's window."""
    time = np.arange(0, 150 * NS, 5 * PS)
    osc = 0.3 * np.sin(2 * np.pi * (time - 0.1 * NS) / T_OSC)
    starts = 16 + np.concatenate(([0], np.cumsum(counted)))
    divider = 0.1 * NS + T_OSC * starts + 200 * PS
    changes = [(edge + 2.5 * NS, ratio - 8) for edge, ratio in zip(divider, claimed)]
    bits = [held(time, (claimed[0] - 8) >> bit & 1, [(at, code >> bit & 1) for at, code in changes])
            for bit in range(3)]
    wave = dict(time=time, osc=osc, mmd_out=pulses(time, divider - 15 * PS, 3 * NS), p0=bits[0], p1=bits[1],
                p2=bits[2])
    return wave, divider[first] + 2 * NS


def test_count_figure():
    counted = mmd.SEQUENCE[:16]
    wave, enable_at = count_wave(counted, counted, 4)
    assert loop.count_figure(wave, VDD, enable_at) == (0, 12)


def test_count_figure_leaves_out_a_period_that_the_record_cuts():
    # the record ends 100 ps after the last divider edge, before the divider input edge that follows it, so the
    # last divider edge lags the last whole input cycle by the divider's delay
    counted = mmd.SEQUENCE[:16]
    wave, enable_at = count_wave(counted, counted, 4)
    last = measure.crossings(wave["time"], wave["mmd_out"], VDD / 2, "rise")[-1]
    keep = wave["time"] < last + 100 * PS
    cut = {name: values[keep] for name, values in wave.items()}
    assert measure.crossings(cut["time"], cut["osc"], 0.0, "rise")[-1] < last
    assert loop.count_figure(cut, VDD, enable_at) == (0, 11)


def test_count_figure_finds_one_wrong_period():
    counted = mmd.SEQUENCE[:16]
    claimed = list(counted)
    claimed[9] = 12 if counted[9] != 12 else 13

    # a wrong period before the loop closes is not counted
    claimed[2] = 15
    wave, enable_at = count_wave(counted, claimed, 4)
    assert loop.count_figure(wave, VDD, enable_at) == (1, 12)


def test_count_figure_with_swapped_bits():
    counted = mmd.SEQUENCE[:16]
    wave, enable_at = count_wave(counted, counted, 4)
    wave["p0"], wave["p1"] = wave["p1"], wave["p0"]
    assert loop.count_figure(wave, VDD, enable_at) == (sum(ratio in (13, 14) for ratio in counted[4:]), 12)


@pytest.mark.parametrize("case", ["late enable", "no input"])
def test_garbled_count_record_fails(case):
    counted = mmd.SEQUENCE[:16]
    wave, enable_at = count_wave(counted, counted, 4)
    if case == "late enable":
        enable_at += 50 * NS
    else:
        del wave["osc"]
    with pytest.raises((MeasurementError, KeyError)):
        loop.count_figure(wave, VDD, enable_at)


def test_loop_power():
    time = np.linspace(0, 100 * NS, 1001)
    wave = dict(time=time, idd=np.full(1001, -10e-3), idd25=np.full(1001, -20e-3))
    assert loop.power(wave, 1.2, 2.5, 10 * NS, 90 * NS) == pytest.approx(62e-3, rel=1e-9)


# held start and the controller's trim

VARACTOR = """\
.subckt varactor vtune p n ib vdd25 vss
xr_feed ib vb1 vss rppd w=1u l=2u $ ladder
xcc_p1 p gp1 cap_cmim w=24.7u l=24.7u
xrg_p1 vb1 gp1 vss rppd w=0.5u l=38u
xvar_p1 vtune gp1 vtune vtune sg13_hv_pmos w=5.7u l=0.45u m=22
+ ad=1.94p as=1.94p
cw_p p vss 5f
.ends varactor
.subckt spare a b
r1 a inside 1k
.ends spare
"""


def test_inner_nodes_of_a_block(monkeypatch, tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/varactor.sp").write_text(VARACTOR)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert hold.inner_nodes("varactor") == ["vb1", "gp1"]


def test_inner_nodes_without_the_subcircuit_fail(monkeypatch, tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/varactor.sp").write_text(VARACTOR.replace(".subckt varactor", "* varactor"))
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        hold.inner_nodes("varactor")
    with pytest.raises(OSError):
        hold.inner_nodes("capbank")


@pytest.mark.parametrize("line, expected", [
    ("xcfix outp outn cap_cmim w=25.5u l=25.5u $ centre", "xcfix tank_p tank_n cap_cmim w=25.5u l=25.5u"),
    ("XCFIX OUTP OUTN cap_cmim w=30u l=30u", "xcfix tank_p tank_n cap_cmim w=30u l=30u")])
def test_fixed_capacitor_follows_the_oscillator(monkeypatch, tmp_path, line, expected):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/vco.sp").write_text(f".subckt vco outp outn\nxcoil outp outn coil\n{line}\n.ends vco\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert hold.fixed_capacitor() == expected


@pytest.mark.parametrize("line", ["* xcfix outp outn cap_cmim w=25u l=25u", "xcfix outn outp cap_cmim w=25u l=25u"])
def test_fixed_capacitor_missing_or_turned_fails(monkeypatch, tmp_path, line):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/vco.sp").write_text(f".subckt vco outp outn\n{line}\n.ends vco\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        hold.fixed_capacitor()


def test_fixed_capacitor_of_the_oscillator_as_built():
    assert hold.fixed_capacitor().startswith("xcfix tank_p tank_n cap_cmim ")


def test_held_nodes_of_the_transistor_run():
    probes = hold.held_probes()
    assert probes["vtune"] == "vtune"
    assert probes["xlpf.c1_top"] == "xtop.xlpf.c1_top"
    assert probes["xvar.gp1"] == "xtop.xvco.xvar.gp1"
    assert not any(node.startswith("xcp.") for node in probes)
    assert deck.held_nodes(dict(start={"vtune": 0.6, "xtop.xlpf.c1_top": -0.25})) == \
        "v(vtune)=0.600000 v(xtop.xlpf.c1_top)=-0.250000"


def test_clamped_nodes_of_the_transistor_run():
    probes = hold.clamp_probes()
    assert probes["ib_cp"] == "xtop.ib_cp"
    assert probes["xbias.cp_p"] == "xtop.xbias.cp_p"
    for node in ("pbias", "nbias", "pcas", "ncas", "up_off", "dn_off", "ref_drain", "ladder_bias", "ladder1"):
        assert probes[f"xcp.{node}"] == f"xtop.xcp.{node}"
    assert hold.output_probes() == {"xcp.tap": "xtop.xcp.tap", "xcp.up_drain": "xtop.xcp.up_drain",
                                    "xcp.dn_drain": "xtop.xcp.dn_drain"}
    assert not set(probes) & (set(hold.held_probes()) | set(hold.output_probes()))
    assert len(probes) + len(hold.output_probes()) == len(hold.inner_nodes("cp")) + 3


def test_inner_nodes_name_a_node_once(monkeypatch, tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/mirror.sp").write_text(".subckt mirror a vss\nxdiode gate gate vss vss sg13_lv_nmos w=1u l=1u\n"
                                               "xout a gate vss vss sg13_lv_nmos w=1u l=1u\n.ends mirror\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert hold.inner_nodes("mirror") == ["gate"]


def test_saved_vectors_split_differences():
    assert deck.saved_vectors(["vtune", "xtop.i_p, xtop.i_n", "vtune"]) == \
        ["vtune", "xtop.i_p", "xtop.i_n", "vsupply#branch", "vsupply25#branch"]


def test_controller_trim():
    # the nominal gain at 12.8 asks for 1.03 of the nominal slope near balance, and 1.25 times the gain for 0.8
    # of that
    aim = 1.03
    assert preset.controller_trim(loop.KVCO_NOMINAL, 12.8) == round(pump.trim_code(aim))
    assert preset.controller_trim(1.25 * loop.KVCO_NOMINAL, 12.8) == round(pump.trim_code(0.8 * aim))
    assert preset.controller_trim(loop.KVCO_NOMINAL, 13.4) == round(pump.trim_code(aim * 13.4 / 12.8))
    assert preset.controller_trim(loop.KVCO_NOMINAL, 12.8) != preset.controller_trim(1.25 * loop.KVCO_NOMINAL, 12.8)


@pytest.mark.parametrize("kv", [0.0, -52.5e6, float("nan"), "fast"])
def test_controller_trim_of_a_garbled_gain_fails(kv):
    with pytest.raises((spice.SimulationError, ValueError)):
        preset.controller_trim(kv, 12.8)


def test_dtc_gain_is_the_period_at_the_word_in_fine_steps():
    # 1.25 ps steps: 500 of them in the 625 ps period at 12.8, 480 in the 600 ps one at 13.3333
    assert preset.dtc_gain(1.25e-12, 12.8) == pytest.approx(500.0)
    assert preset.dtc_gain(1.25e-12, 40 / 3) == pytest.approx(480.0)
    assert preset.dtc_gain(0.625e-12, 12.8) == pytest.approx(1000.0)


@pytest.mark.parametrize("step, word", [(0.0, 13.3), (-1e-12, 13.3), (float("nan"), 13.3), (1e-12, 0.0),
                                        (1e-12, float("nan"))])
def test_dtc_gain_of_a_garbled_step_or_word_fails(step, word):
    with pytest.raises(spice.SimulationError):
        preset.dtc_gain(step, word)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_error_worst_in_either_order(order):
    time = np.linspace(0, 100 * NS, 10001)
    vtune = np.full(time.size, 0.6)
    plateaus = [(20 * NS, 0.603), (50 * NS, 0.596)][::order]
    for start, level in plateaus:
        vtune[(time >= start) & (time < start + 4 * NS)] = level

    # outside the held span, and a spike too short to move a window's mean far
    vtune[time < 5 * NS] = 0.7
    vtune[time > 85 * NS] = 0.5
    vtune[np.searchsorted(time, 30 * NS)] = 0.8
    wave = dict(time=time, vtune=vtune)
    assert loop.hold_error(wave, 0.6, 10 * NS, 80 * NS) == pytest.approx(0.004, abs=1e-6)


def test_hold_error_without_a_record_fails():
    wave = dict(time=np.linspace(0, 10 * NS, 11), vtune=np.full(11, 0.6))
    with pytest.raises(MeasurementError):
        loop.hold_error(wave, 0.6, 20 * NS, 30 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_drift_worst_gate_after_the_close(order):
    time = np.linspace(0, 100 * NS, 10001)
    settled = {"pbias": 0.62, "nbias": 0.45}
    wave = {"time": time} | {gate: np.full(time.size, level) for gate, level in settled.items()}
    # before the close at 40 ns a large drift does not count; after it, 3 mV on one gate and 2 on the other
    wave["pbias"][time < 40 * NS] = 0.70
    shifts = [3e-3, -2e-3][::order]
    for (gate, level), shift, start in zip(settled.items(), shifts, (50 * NS, 70 * NS)):
        wave[gate][(time >= start) & (time < start + 5 * NS)] = level + shift
    assert loop.gate_drift(wave, settled, 40 * NS) == pytest.approx(3e-3, abs=1e-6)


def test_gate_drift_without_a_closed_record_fails():
    time = np.linspace(0, 40 * NS, 101)
    wave = {"time": time, "pbias": np.full(101, 0.62), "nbias": np.full(101, 0.45)}
    with pytest.raises(MeasurementError):
        loop.gate_drift(wave, {"pbias": 0.62, "nbias": 0.45}, 40 * NS)
    with pytest.raises(KeyError):
        loop.gate_drift(wave, {"pbias": 0.62}, 20 * NS)


def correction_wave(offset, rising, relax=0.0):
    """Phase waveforms with the feedback offset from the loop's closing at 40 ns, pump flags that rise at the
    earlier edge and fall together 150 ps after the later one, and a tuning voltage that steps by 1 mV, up or
    down, across each pulse and drifts back by relax times that over the rest of the cycle."""
    wave, ref = phase_wave(offset, 40 * NS)
    fb = ref + offset
    first, last = np.minimum(ref, fb), np.maximum(ref, fb) + 150 * PS
    live = ref > 40 * NS
    wave["up"] = pulses(wave["time"], ref[live] - 15 * PS, (last - ref)[live][0])
    wave["dn"] = pulses(wave["time"], fb[live] - 15 * PS, (last - fb)[live][0])
    step = 1e-3 if rising else -1e-3
    corners, levels = [0.0], [0.6]
    for start, end in zip(first[live], last[live]):
        corners += [start, end + 30 * PS, start + REF_PERIOD - 0.5 * NS]
        levels += [levels[-1], levels[-1] + step, levels[-1] + step * (1 + relax)]
    wave["vtune"] = np.interp(wave["time"], corners, levels)
    return wave


@pytest.mark.parametrize("offset, rising, wrong", [(30 * PS, True, 0), (30 * PS, False, 10),
                                                   (-30 * PS, False, 0), (-30 * PS, True, 10)])
def test_correction_figure(offset, rising, wrong):
    count, times, errors, steps = loop.correction_figure(correction_wave(offset, rising), VDD, 40 * NS, 13.34)
    assert count == wrong
    assert errors[:10] == pytest.approx(np.full(10, offset), abs=1e-6 * PS)
    assert steps == pytest.approx(np.full(10, 1e-3 if rising else -1e-3), abs=1e-9)


def test_correction_figure_reads_the_step_not_the_relaxation():
    wave = correction_wave(30 * PS, True, relax=-1.5)
    count, _, _, steps = loop.correction_figure(wave, VDD, 40 * NS, 13.34)
    assert count == 0
    assert np.all(steps > 0.5e-3)


def test_correction_figure_with_too_few_cycles_or_no_flags_fails():
    wave = correction_wave(30 * PS, True)
    with pytest.raises(MeasurementError):
        loop.correction_figure(wave, VDD, 70 * NS, 13.34)
    wave["dn"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasurementError):
        loop.correction_figure(wave, VDD, 40 * NS, 13.34)


def dtc_wave(scale, word=13.34, edges=40):
    """Divider edges of a first-order modulator at word with a 1.6 GHz input, each delayed to clk_fb by 400 ps
    plus scale times its residue in input periods, and the modulus bits for each period set 1 ns after the
    feedback edge that starts it."""
    period = 1 / (word * deck.REFERENCE_HZ)
    fraction, accumulator, ratios, states = round(word % 1 * (1 << 24)), 0, [], []
    for _ in range(edges):
        states.append(accumulator / (1 << 24))
        accumulator += fraction
        ratios.append(int(word) + (accumulator >> 24))
        accumulator &= (1 << 24) - 1
    word = int(word) + fraction / (1 << 24)
    divider = 5 * NS + period * np.concatenate(([0], np.cumsum(ratios[:-1])))
    feedback = divider + 400 * PS + scale * np.array(states) * period
    time = np.arange(0, divider[-1] + 10 * NS, 5 * PS)
    changes = [(edge + 1 * NS, ratio - 8) for edge, ratio in zip(feedback[1:], ratios[1:])]
    bits = [held(time, (ratios[0] - 8) >> bit & 1, [(at, code >> bit & 1) for at, code in changes]) for bit in range(3)]
    wave = dict(time=time, mmd_out=pulses(time, divider - 15 * PS, 2.5 * NS),
                clk_fb=pulses(time, feedback - 15 * PS, 2.5 * NS), p0=bits[0], p1=bits[1], p2=bits[2])
    return wave, word


@pytest.mark.parametrize("scale, expected", [(1.021, 2.1), (0.98, -2.0)])
def test_dtc_figure(scale, expected):
    wave, word = dtc_wave(scale)
    assert loop.dtc_figure(wave, VDD, word, 20 * NS) == pytest.approx(expected, abs=0.01)


def test_dtc_figure_with_the_bits_swapped_or_too_few_edges_fails():
    wave, word = dtc_wave(1.0)
    with pytest.raises(MeasurementError):
        loop.dtc_figure(wave, VDD, word, wave["time"][-1] - 12 * NS)
    wave["p0"], wave["p2"] = wave["p2"], wave["p0"]
    with pytest.raises(MeasurementError):
        loop.dtc_figure(wave, VDD, word, 20 * NS)


def test_path_delay(tmp_path):
    time = np.arange(0, 14 * NS, 2 * PS)
    clock = pulses(time, [4.6 * NS], 2.5 * NS)
    reference = pulses(time, [4.6 * NS + REF_PERIOD + 187 * PS], 4 * NS)
    path = write_wrdata(tmp_path / "path.txt", time, clock, reference)
    assert preset.path_delay(path, VDD) == pytest.approx(187 * PS, abs=1e-3 * PS)

    # swapped, the reference comes first and the path is a period early
    swapped = write_wrdata(tmp_path / "swapped.txt", time, reference, clock)
    assert preset.path_delay(swapped, VDD) == pytest.approx(-2 * REF_PERIOD - 187 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("case", ["two edges", "no edge", "columns"])
def test_garbled_path_record_fails(tmp_path, case):
    time = np.arange(0, 14 * NS, 2 * PS)
    clock = pulses(time, [4.6 * NS] + ([7.6 * NS] if case == "two edges" else []), 1 * NS)
    reference = np.zeros(time.size) if case == "no edge" else pulses(time, [12.8 * NS], 1 * NS)
    vectors = [clock, reference] + ([clock] if case == "columns" else [])
    path = write_wrdata(tmp_path / "path.txt", time, *vectors)
    with pytest.raises((MeasurementError, spice.SimulationError)):
        preset.path_delay(path, VDD)


def test_lead_covers_the_reference_path():
    assert preset.lead_ps(187.3e-12, 50e-12) == 237
    assert preset.lead_ps(0.0, 50e-12) == 50
    for path in (-1e-12, 3e-9, float("nan"), "late"):
        with pytest.raises((spice.SimulationError, ValueError)):
            preset.lead_ps(path, 50e-12)


def test_lead_puts_the_reference_behind_for_a_negative_first_error():
    # the fast corner starts with the feedback early, so the reference leaves the logic 50 ps later
    assert preset.lead_ps(151.6e-12, -50e-12) == 102
    assert preset.lead_ps(187.3e-12, -50e-12) == preset.lead_ps(187.3e-12, 50e-12) - 100
    assert preset.PHASE_STEPS == {"tt": 50e-12, "slow": 50e-12, "fast": -50e-12}
    with pytest.raises(spice.SimulationError):
        preset.lead_ps(30e-12, -50e-12)
    for step in (float("nan"), 2.5e-9):
        with pytest.raises(spice.SimulationError):
            preset.lead_ps(187.3e-12, step)


@pytest.mark.parametrize("tap, wired", [("middle", "0 0"), ("high", "0 vdd"), ("low", "vdd 0")])
def test_straps_of_the_hold_tap(tap, wired):
    assert deck.wires(dict(band=5, trim=19, tap=tap), ["tap_lo", "tap_hi"]) == wired


def test_straps_of_an_unknown_tap_fail():
    with pytest.raises(KeyError):
        deck.straps(dict(band=5, trim=19, tap="top"))


def test_held_values_of_a_record(tmp_path):
    time = np.linspace(0, 5 * NS, 6)
    path = write_wrdata(tmp_path / "hold.txt", time, np.linspace(0.5, 0.6, 6), np.full(6, 1.3))
    assert hold.held_values(path, ["vtune", "xvar.gp1"], row=-1) == {"vtune": pytest.approx(0.6),
                                                                     "xvar.gp1": pytest.approx(1.3)}
    assert hold.held_values(path, ["vtune", "xvar.gp1"], row=0)["vtune"] == pytest.approx(0.5)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("case", ["columns", "nan", "empty"])
def test_held_values_of_a_garbled_record_fail(tmp_path, case):
    time = np.linspace(0, 5 * NS, 6)
    vtune = np.linspace(0.5, 0.6, 6)
    if case == "nan":
        vtune[-1] = float("nan")
    path = write_wrdata(tmp_path / "hold.txt", time, vtune, np.full(6, 1.3))
    if case == "empty":
        path.write_text("")
    probes = ["vtune", "xvar.gp1", "xcp.tap"] if case == "columns" else ["vtune", "xvar.gp1"]
    with pytest.raises(spice.SimulationError):
        hold.held_values(path, probes, row=-1)
