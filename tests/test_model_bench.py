import numpy as np
import pytest

from suisen import blocks, model, model_bench, spice
from test_model import linear_curve, make_parts, measured


def test_landing_points_cover_the_output_range():
    points = model_bench.landing_points(make_parts())
    words = [point["codes"]["word"] for point in points]
    assert words[0] == pytest.approx(12.8) and words[-1] == pytest.approx(13.44)
    assert len(words) == 65
    assert all(1.4e6 < point["bandwidth"] < 2.6e6 for point in points)


def test_relock_cases_take_each_band_boundary_both_ways():
    points = model_bench.landing_points(make_parts())
    cases = model_bench.relock_cases(points)
    assert cases[:len(model_bench.NAMED_CASES)] == model_bench.NAMED_CASES
    within = model_bench.within_cases(points)
    assert cases[len(model_bench.NAMED_CASES):len(model_bench.NAMED_CASES) + len(within)] == within
    crossings = cases[len(model_bench.NAMED_CASES) + len(within):]
    boundaries = sum(1 for before, after in zip(points, points[1:]) if before["codes"]["band"] != after["codes"]["band"])
    assert boundaries >= 3 and len(crossings) == 2 * boundaries
    parts = make_parts()
    for index in range(0, len(crossings), 2):
        low, high = crossings[index]
        assert crossings[index + 1] == (high, low)
        assert high / low - 1 == pytest.approx(2 * model_bench.BOUNDARY_STEP, rel=0.01)
        assert model.choose(parts, low)["band"] != model.choose(parts, high)["band"]


def banded(runs):
    """Landing points of (band, first word, last word) runs in steps of 0.01."""
    points = []
    for band, first, last in runs:
        points += [dict(codes=dict(band=band, word=float(word)))
                   for word in np.round(np.arange(first, last + 0.005, 0.01), 4)]
    return points


def test_within_cases_take_the_end_bands_both_ways():
    points = banded([(9, 12.80, 12.83), (8, 12.84, 12.99), (7, 13.00, 13.30), (6, 13.31, 13.44)])
    assert model_bench.within_cases(points) == [(12.84, 12.96), (12.96, 12.84), (12.99, 12.87), (12.87, 12.99),
                                                (13.31, 13.44), (13.44, 13.31)]
    # twice the step reaches further, and a shorter one less
    assert model_bench.within_cases(points, step=0.02)[0] == (12.84, 12.99)
    assert model_bench.within_cases(points, step=0.005)[0] == (12.84, 12.9)


def test_within_cases_skip_a_short_end_band_at_either_end():
    low = banded([(9, 12.80, 12.82), (8, 12.83, 12.99), (7, 13.00, 13.44)])
    assert model_bench.within_cases(low)[0] == (12.83, 12.95)
    high = banded([(9, 12.80, 13.40), (8, 13.41, 13.44)])
    cases = model_bench.within_cases(high)
    assert len(cases) == 4 and cases[0] == (12.80, 12.92) and cases[2] == (13.40, 13.27)


def test_within_cases_keep_their_band_on_the_model():
    parts = make_parts()
    cases = model_bench.within_cases(model_bench.landing_points(parts))
    assert len(cases) == 4 and cases[0][0] < 12.9 and max(max(case) for case in cases) > 13.3
    for old, new in cases:
        assert model.choose(parts, old)["band"] == model.choose(parts, new)["band"]
        assert 0.005 <= abs(new / old - 1) <= 0.01
    assert [result["crossing"] for result in model_bench.relocks(parts, cases[:2])] == [False, False]


def test_within_cases_refuse_bands_too_short_or_no_points():
    with pytest.raises(model.ModelError, match="span"):
        model_bench.within_cases(banded([(9, 12.80, 12.83), (8, 12.84, 12.87)]))
    with pytest.raises(model.ModelError):
        model_bench.within_cases([])


def test_relocks_mark_band_crossings_and_count_a_run_that_never_relocks():
    parts = make_parts()
    results = model_bench.relocks(parts, [(13.00, 13.005), (13.30, 13.40)])
    assert [result["crossing"] for result in results] == [False, True]
    assert all(result["relock"] > 0 for result in results)
    stuck = make_parts(gain=1.5e-9)
    found = model_bench.relocks(stuck, [(13.00, 13.005)])[0]
    assert found["relock"] == pytest.approx(model.RELOCK_CYCLES * model.PERIOD)


def test_trim_ends_bracket_the_controller_trim():
    parts = make_parts()
    points = model_bench.landing_points(parts)
    ends = model_bench.trim_ends(parts, points)
    middle = points[len(points) // 2]
    assert ends[0]["bandwidth"] < middle["bandwidth"] < ends[31]["bandwidth"]


def test_arbiter_takes_the_middle_code_between_measured_trims():
    arbiter = model_bench.arbiter_of(dict(thresholds={48: -10.0, 80: 26.0}, step_ps=1.125))
    assert arbiter.threshold(64) == pytest.approx(8e-12)
    assert arbiter.threshold(66) == pytest.approx(8e-12 + 2.25e-12)
    with pytest.raises(model.ModelError):
        model_bench.arbiter_of(dict(thresholds={48: -10.0, 80: 26.0}, step_ps=-1.1))
    with pytest.raises(KeyError):
        model_bench.arbiter_of(dict(step_ps=1.1))


def test_spur_sweep_words_are_fractional_and_reach_the_bandwidth():
    words = model_bench.SPUR_WORDS
    assert len(words) >= 24 and all(word % 1 for word in words)
    assert min(words) == 12.8 and max(words) == 13.44 and 13.001 in words
    offsets = [min(word % 1, 1 - word % 1) * model.REFERENCE_HZ for word in words]
    assert any(1.5e6 <= offset <= 2.5e6 for offset in offsets)


def test_spur_sweep_calibrates_then_reads_each_word():
    parts = make_parts()
    results = model_bench.spurs(parts, model.Arbiter(5e-12, 1.14e-12), words=[12.9, 13.3])
    assert [result["word"] for result in results] == [12.9, 13.3]
    assert all(result["dbc"] < -45 and not result["failed"] for result in results)


# the linear loop alone, for the phase margin's fault

def loop_measured():
    figures = measured()
    figures["charge"] = {0: linear_curve(80e-6), 16: linear_curve(150e-6), 24: linear_curve(200e-6), 31: linear_curve(240e-6)}
    return {key: figures[key] for key in ("filter", "varactor", "bands", "taps", "charge")}


def test_loop_parts_give_the_full_fit_s_margins():
    whole = model.fit(dict(measured(), charge=loop_measured()["charge"]), 1.2)
    alone = model_bench.loop_parts(loop_measured(), 1.2)
    assert alone.filter.c2 == pytest.approx(whole.filter.c2) and alone.usable == whole.usable
    rows = model_bench.loop_rows(model_bench.landing_points(alone))
    assert rows == model_bench.loop_rows(model_bench.landing_points(whole))
    assert 1.4 < rows["bandwidth_min_mhz"] < rows["bandwidth_max_mhz"] < 3.0


@pytest.mark.parametrize("damage", ["missing", "negative"])
def test_loop_parts_refuse_garbled_blocks(damage):
    figures = loop_measured()
    if damage == "missing":
        del figures["varactor"]
    else:
        figures["varactor"]["farads"] = -figures["varactor"]["farads"]
    with pytest.raises(model.ModelError):
        model_bench.loop_parts(figures, 1.2)


def test_bracketing_takes_the_measured_trims_either_side():
    assert model_bench.bracketing((0, 8, 31), {1, 5}) == {0, 8}
    assert model_bench.bracketing((0, 8, 31), {8, 12}) == {8, 31}
    assert model_bench.bracketing((31, 0, 8), {0, 3}) == {0, 8}
    assert model_bench.bracketing((0, 8, 31), set()) == set()


@pytest.fixture
def margin_run(monkeypatch, tmp_path):
    asked = []

    def measure_loop(header, netlist, folder, trims):
        asked.append(list(trims))
        figures = loop_measured()
        figures["charge"] = {trim: figures["charge"][trim] for trim in trims}
        return figures
    monkeypatch.setattr(blocks, "measure_loop", measure_loop)
    monkeypatch.setattr(spice, "workdir", lambda: tmp_path)
    monkeypatch.setattr(spice, "header", lambda folder: tmp_path / "header.spice")
    monkeypatch.setattr(spice, "netlist", lambda folder: tmp_path / "cells.spice")
    monkeypatch.setattr(spice, "corner", lambda: dict(name="fast", vdd=1.2))
    return asked


def test_margin_mode_prints_the_loop_rows(margin_run, monkeypatch, capsys):
    landing = model.landing
    monkeypatch.setattr(model, "landing", lambda *args: dict(landing(*args), trim=20))
    assert model_bench.main(["--margin"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg", "cpu_min"}
    assert float(printed["phase_margin_deg"]) > 50 and margin_run == [[16, 24]]


def test_margin_mode_measures_the_top_trim_when_a_landing_needs_it(margin_run, monkeypatch):
    landing = model.landing
    monkeypatch.setattr(model, "landing", lambda *args: dict(landing(*args), trim=27))
    assert model_bench.main(["--margin"]) == 0
    assert margin_run == [[16, 24], [31]]


def test_followers_wait_for_their_blocks():
    runs = model_bench.followers("h", "n", spice.ROOT, 1.2)
    needs = {name: set(keys) for name, keys, _ in runs}
    assert needs.pop("oscnoise") == needs.pop("loopnoise") == {"bands", "taps"}
    assert needs == {f"edges {word}": {"dtc"} for word in model_bench.dtc.WORDS}
