import re

import numpy as np
import pytest

from suisen import spice, vco
from suisen.measure import MeasurementError

NS = 1e-9


def sine(frequency, start, stop, step=vco.STEP):
    time = np.arange(start, stop + step / 2, step)
    return time, 0.4 * np.sin(2 * np.pi * frequency * (time - 17e-12))


def settling_sine(first, final, tau, stop, step=vco.STEP):
    """A sine whose frequency moves from first to final with one time constant tau."""
    time = np.arange(0, stop + step / 2, step)
    phase = final * time + (first - final) * tau * (1 - np.exp(-time / tau))
    return time, 0.4 * np.sin(2 * np.pi * phase)


# frequency over a stretch

@pytest.mark.parametrize("frequency", [1.6e9, 3.2e9])
def test_stretch_frequency_of_a_sine(frequency):
    time, wave = sine(frequency, 0, 40 * NS)
    assert vco.stretch_frequency(time, wave, 20 * NS, 40 * NS) == pytest.approx(frequency, rel=1e-6)


def test_stretch_frequency_reads_only_its_stretch():
    early, late = sine(3.3e9, 0, 20 * NS), sine(3.2e9, 20 * NS + vco.STEP, 40 * NS)
    time, wave = np.concatenate([early[0], late[0]]), np.concatenate([early[1], late[1]])
    assert vco.stretch_frequency(time, wave, 21 * NS, 40 * NS) == pytest.approx(3.2e9, rel=1e-6)
    assert vco.stretch_frequency(time, wave, 0, 19 * NS) == pytest.approx(3.3e9, rel=1e-6)


# stretches

def test_last_stretches():
    time = np.arange(0, 100.5) * NS
    stretches = vco.last_stretches(time, 20 * NS, 2)
    assert np.array(stretches) == pytest.approx(np.array([[60, 80], [80, 100]]) * NS, abs=1e-15)


def test_settled_frequency_is_the_last_stretch():
    # settles from 312.5 ppm high with 60 ns: 0.15 ppm left in the last stretch
    time, wave = settling_sine(3.201e9, 3.2e9, 60 * NS, 600 * NS)
    settled, drift = vco.settled_frequency(time, wave)
    assert settled == pytest.approx(3.2e9, rel=0.5e-6)
    assert 0 > drift > -0.5


def test_a_run_still_moving_fails():
    # 121 ns after 200 ns leaves about 10 ppm between the last two stretches
    time, wave = settling_sine(3.201e9, 3.2e9, 121 * NS, 200 * NS)
    with pytest.raises(MeasurementError, match="still moves"):
        vco.settled_frequency(time, wave)


@pytest.mark.parametrize("case", ["time missing", "wave missing", "nan in wave", "nan in time", "too short",
                                  "flat", "text", "lengths differ", "time backwards"])
def test_garbled_settled_run_fails(case):
    time, wave = sine(3.2e9, 550 * NS, 600 * NS)
    if case == "time missing":
        time = None
    elif case == "wave missing":
        wave = None
    elif case == "nan in wave":
        wave[-500] = np.nan
    elif case == "nan in time":
        time[-500] = np.nan
    elif case == "too short":
        time, wave = time[-7000:], wave[-7000:]
    elif case == "flat":
        wave = 0.01 * wave
    elif case == "text":
        wave = ["high"] * len(time)
    elif case == "lengths differ":
        wave = wave[:-1]
    elif case == "time backwards":
        time = time[::-1]
    with pytest.raises(MeasurementError):
        vco.settled_frequency(time, wave)


# ppm comparison and worst point

def test_ppm_has_the_sign_of_the_reading():
    assert vco.ppm(3.2001e9, 3.2e9) == pytest.approx(31.25, rel=1e-9)
    assert vco.ppm(3.2e9, 3.2001e9) == pytest.approx(-1e5 / 3.2001e9 * 1e6, rel=1e-9)


@pytest.mark.parametrize("reading, reference", [(np.nan, 3.2e9), (3.2e9, np.nan), (3.2e9, 0.0), (3.2e9, -1.0),
                                                (None, 3.2e9), ("fast", 3.2e9)])
def test_ppm_of_garbled_readings_fails(reading, reference):
    with pytest.raises((MeasurementError, TypeError, ValueError)):
        vco.ppm(reading, reference)


@pytest.mark.parametrize("differences, expected", [([100.0, -300.0], -300.0), ([-300.0, 100.0], -300.0),
                                                   ([300.0, -100.0], 300.0), ([-100.0, 300.0], 300.0)])
def test_worst_is_the_largest_either_way(differences, expected):
    points = [dict(band=band, ppm=difference) for band, difference in enumerate(differences)]
    assert vco.worst(points)["ppm"] == expected


@pytest.mark.parametrize("differences", [[], [100.0, np.nan], [np.nan, 100.0]])
def test_worst_of_garbled_points_fails(differences):
    with pytest.raises(MeasurementError):
        vco.worst([dict(ppm=difference) for difference in differences])


# decks

@pytest.fixture
def cells(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SUISEN_CORNER"):
        monkeypatch.delenv(name, raising=False)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a\n.ends\n.subckt sg13g2_buf_2 x a\n.ends\n")
    return netlist


def test_bench_deck_keeps_its_short_read(cells):
    text = vco.deck("header.spice", cells, 3, [0.3, 0.9], "curve")
    assert re.findall(r"(?m)^tran .*$", text) == ["tran 5e-12 3.5e-09 1.5e-09 5e-12"] * 2
    assert "\nsave " not in text


def test_settled_deck_runs_long(cells):
    text = vco.deck("header.spice", cells, 3, [0.3, 0.9], "curve", start=vco.SETTLED_RUN - vco.SETTLED_SAVE,
                    stop=vco.SETTLED_RUN)
    assert re.findall(r"(?m)^tran .*$", text) == ["tran 5e-12 6e-07 5.5e-07 5e-12"] * 2
    assert vco.SETTLED_RUN >= 150 * NS and vco.SETTLED_SAVE >= 2 * vco.STRETCH


# the bench's own table on made-up runs, 3.6 GHz less 40 MHz a band plus 100 MHz/V

def table_run(decks):
    def run(text, folder, name):
        decks.append(text)
        band = int(re.search(r"band (\d+)", text).group(1))
        stop, start = (float(v) for v in re.search(r"tran \S+ (\S+) (\S+)", text).groups())
        supply = re.search(r"(?m)^vsup25 vdd25 0 ([\d.]+)$", text)
        pushed = PUSHING * (float(supply.group(1)) - 2.5) if supply else 0.0
        for index, vtune in enumerate(re.findall(r"alter vctl dc = (\S+)", text)):
            time, wave = sine(settled_hz(band, float(vtune)) + pushed, start, stop)
            np.savetxt(folder / f"{name}_{index}.txt", np.column_stack([time, 2.5 + wave / 2, time, 2.5 - wave / 2]))
        return ""
    return run


def test_bench_table_reads_its_own_window(cells, tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", table_run(decks))
    vtunes = vco.usable_range(1.2)
    table = vco.band_table("header.spice", cells, tmp_path, vtunes)
    expected = [[settled_hz(band, vtune) for vtune in vtunes] for band in range(vco.BANDS)]
    assert table == pytest.approx(np.array(expected), rel=1e-5)
    assert len(decks) == vco.BANDS
    for text in decks:
        assert re.findall(r"(?m)^tran .*$", text) == ["tran 5e-12 2.7e-09 1.2e-09 5e-12"] * len(vtunes)
        assert text.index("\nsave outp outn\n") < text.index("\ntran ")


def test_bench_read_holds_four_cycles_down_to_2_7_ghz():
    assert (vco.BENCH_STOP - vco.BENCH_START) * 2.7e9 >= 4


def test_bench_prints_its_cpu_last(cells, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", table_run([]))
    monkeypatch.setenv("SUISEN_DIR", str(tmp_path / "run"))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert vco.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["f_low_ghz", "f_high_ghz", "overlap_min_pct", "kvco_ratio", "pushing_mhz_per_v", "cpu_min"]


# supply pushing, made-up runs 20 MHz/V

PUSHING = 20e6


def test_bench_prints_its_pushing(cells, tmp_path, monkeypatch, capsys):
    decks = []
    monkeypatch.setattr(spice, "run", table_run(decks))
    monkeypatch.setattr(vco, "LANDING_MIDDLE", 3.29e9)
    monkeypatch.setenv("SUISEN_DIR", str(tmp_path / "run"))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert vco.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pushing_mhz_per_v"]) == pytest.approx(20.0, rel=0.01)
    pushed = [text for text in decks if "\nvsup25 vdd25 0 {vdd25}\n" not in text]
    assert sorted(re.search(r"(?m)^vsup25 vdd25 0 (\S+)$", text).group(1) for text in pushed) == ["2.375", "2.625"]
    # 3.6 GHz less 40 MHz a band plus 100 MHz/V at 0.6 V is nearest 3.29 GHz in band 9
    assert all("band 9" in text and re.findall(r"alter vctl dc = (\S+)", text) == ["0.6"] for text in pushed)


def test_bench_fails_without_its_pushing_runs(cells, tmp_path, monkeypatch):
    table = table_run([])

    def run(text, folder, name):
        return "" if name.startswith("vco_push") else table(text, folder, name)

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setenv("SUISEN_DIR", str(tmp_path / "run"))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert vco.main([]) == 1


def test_pushed_deck_moves_the_supply_and_the_start(cells):
    text = vco.deck("header.spice", cells, 7, [0.6], "push", vdd25=2.375)
    assert "\nvsup25 vdd25 0 2.375\n" in text
    assert ".ic v(outp)=2.3950 v(outn)=2.3550" in text
    assert "\nvsup25 vdd25 0 {vdd25}\n" in vco.deck("header.spice", cells, 7, [0.6], "push")


@pytest.mark.parametrize("frequencies, expected", [((3.28e9, 3.285e9), 20.0), ((3.285e9, 3.28e9), -20.0)])
def test_pushing_has_the_sign_of_the_change(frequencies, expected):
    assert vco.pushing((2.375, 2.625), frequencies) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("supplies, frequencies", [
    (None, (3.28e9, 3.285e9)), ((2.375, 2.625), None), ((2.375, 2.625), (3.28e9, np.nan)),
    ((2.375, 2.625), (3.28e9,)), ((2.625, 2.375), (3.28e9, 3.285e9)), ((2.5, 2.5), (3.28e9, 3.285e9)),
    ((2.375, 2.625), (0.0, 3.285e9)), ((2.375, 2.625), ("slow", 3.285e9))])
def test_pushing_of_garbled_readings_fails(supplies, frequencies):
    with pytest.raises(MeasurementError):
        vco.pushing(supplies, frequencies)


@pytest.mark.parametrize("middle, expected", [([3.30e9, 3.27e9, 3.20e9], 1), ([3.20e9, 3.27e9, 3.30e9], 1),
                                               ([3.29e9, 3.26e9], 0), ([3.26e9, 3.29e9], 1)])
def test_landing_band_is_nearest_the_middle(middle, expected):
    vtunes = np.array([0.3, 0.6, 0.9])
    table = np.array([[f - 30e6, f, f + 30e6] for f in middle])
    assert vco.landing_band(vtunes, table) == (expected, 0.6)


@pytest.mark.parametrize("case", ["nan", "shape", "missing"])
def test_landing_band_of_a_garbled_table_fails(case):
    vtunes, table = np.array([0.3, 0.6, 0.9]), np.full((2, 3), 3.28e9)
    if case == "nan":
        table[1, 1] = np.nan
    elif case == "shape":
        table = table[:, :2]
    else:
        table = None
    with pytest.raises(MeasurementError):
        vco.landing_band(vtunes, table)


# comparison on made-up runs: short reads 100 to 342 ppm high, or 50 ppm low

OFFSETS = {(0, 0.3): 100.0, (0, 0.9): 150.0, (15, 0.3): 342.0, (15, 0.9): -50.0}


def settled_hz(band, vtune):
    return 3.6e9 - 40e6 * band + 100e6 * vtune


def fake_run(text, folder, name):
    """Writes the waveforms of a deck: each alter's control voltage, over the tran's saved stretch."""
    band = int(re.search(r"band (\d+)", text).group(1))
    vtunes = [float(v) for v in re.findall(r"alter vctl dc = (\S+)", text)]
    stop, start = (float(v) for v in re.search(r"tran \S+ (\S+) (\S+)", text).groups())
    for index, vtune in enumerate(vtunes):
        frequency = settled_hz(band, vtune)
        if stop < 10 * NS:
            frequency *= 1 + OFFSETS[(band, vtune)] * 1e-6
        time, wave = sine(frequency, start, stop)
        stem = re.findall(r"wrdata (\S+)_\d+\.txt", text)[index]
        np.savetxt(folder / f"{stem}_{index}.txt", np.column_stack([time, 2.5 + wave / 2, time, 2.5 - wave / 2]))
    return ""


def test_compare_reads_short_against_settled(cells, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run)
    points = vco.compare("header.spice", cells, tmp_path, [0.3, 0.9])
    assert [(point["band"], point["vtune"]) for point in points] == list(OFFSETS)
    for point in points:
        expected = OFFSETS[(point["band"], point["vtune"])]
        assert point["settled"] == pytest.approx(settled_hz(point["band"], point["vtune"]), rel=1e-6)
        assert point["ppm"] == pytest.approx(expected, abs=1)
        assert point["mhz"] == pytest.approx(expected * settled_hz(point["band"], point["vtune"]) * 1e-12, abs=2e-3)
    last = vco.settled_report(points).splitlines()[-1]
    found = re.fullmatch(r"worst: band 15 at 0\.300 V, (\S+) ppm, (\S+) MHz", last)
    assert found, last
    assert float(found.group(1)) == pytest.approx(342, abs=1)
    assert float(found.group(2)) == pytest.approx(342e-12 * settled_hz(15, 0.3), abs=2e-3)


def test_compare_without_a_settled_file_fails(cells, tmp_path, monkeypatch):
    def short_only(text, folder, name):
        if "settled" not in name:
            fake_run(text, folder, name)
        return ""

    monkeypatch.setattr(spice, "run", short_only)
    with pytest.raises(spice.SimulationError, match="was not written"):
        vco.compare("header.spice", cells, tmp_path, [0.3, 0.9])


def test_settled_mode_writes_its_table(cells, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SUISEN_DIR", str(tmp_path / "run"))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert vco.main(["--settled"]) == 0
    table = (tmp_path / "run/vco_settled.txt").read_text()
    assert capsys.readouterr().out == table
    rows = table.splitlines()
    assert len(rows) == 7 and "corner tt" in rows[0]
    assert [row.split()[:2] for row in rows[2:6]] == [["0", "0.300"], ["0", "0.900"], ["15", "0.300"], ["15", "0.900"]]
    assert rows[-1].startswith("worst: band 15 at 0.300 V, +34")


def test_settled_mode_fails_without_its_runs(cells, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "")
    monkeypatch.setenv("SUISEN_DIR", str(tmp_path / "run"))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert vco.main(["--settled"]) == 1
    assert not (tmp_path / "run/vco_settled.txt").exists()
