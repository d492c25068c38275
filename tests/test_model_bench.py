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
