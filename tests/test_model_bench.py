import numpy as np
import pytest

from suisen import model, model_bench
from test_model import make_parts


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
    crossings = cases[len(model_bench.NAMED_CASES):]
    boundaries = sum(1 for before, after in zip(points, points[1:]) if before["codes"]["band"] != after["codes"]["band"])
    assert boundaries >= 3 and len(crossings) == 2 * boundaries
    parts = make_parts()
    for index in range(0, len(crossings), 2):
        low, high = crossings[index]
        assert crossings[index + 1] == (high, low)
        assert high / low - 1 == pytest.approx(2 * model_bench.BOUNDARY_STEP, rel=0.01)
        assert model.choose(parts, low)["band"] != model.choose(parts, high)["band"]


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
