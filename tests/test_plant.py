import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from suisen import logic, model, plant  # noqa: E402
from test_model import make_parts  # noqa: E402

ARBITER = model.Arbiter(0.0, 1e-12)


def test_held_edges_follow_the_ratio_over_the_frequency():
    parts = make_parts()
    the_plant = plant.Plant(parts, ARBITER)
    the_plant.set_codes(8, 16, 0.0)
    the_plant.band_changed = -1.0
    the_plant.start(0.0)
    frequency = parts.tank.frequency(8, 0.6)
    first = the_plant.held_edge(13, 0, 0.6)
    second = the_plant.held_edge(14, 128, 0.6)
    assert first == pytest.approx(13 / frequency, rel=1e-12)
    # the code's delay moves the feedback edge and not the divider's count
    assert second - first == pytest.approx(14 / frequency + parts.dtc.delay(128), rel=1e-9)


def test_closed_cycles_match_the_model_loop():
    parts = make_parts()
    codes = dict(model.choose(parts, 13.1), gain=900)
    loop = model.Loop(parts, codes, error=50e-12)
    the_plant = plant.Plant(parts, ARBITER)
    the_plant.set_codes(codes["band"], codes["trim"], -1.0)
    the_plant.v2 = the_plant.v1 = codes["vtune"]
    the_plant.psi, the_plant.closed = loop.psi, True
    reference = 0.0
    for _ in range(300):
        code = loop.coder.code_q
        error = the_plant.error(reference, code)
        assert error == pytest.approx(loop.step(), abs=1e-15)
        the_plant.cycle(reference, error, loop.modulator.ratio, True)
        reference += model.PERIOD
    assert abs(error) < 20e-12


def test_decisions_follow_the_arbiter_and_its_shift():
    the_plant = plant.Plant(make_parts(), model.Arbiter(2e-12, 1e-12), arbiter_shift=10e-12)
    assert the_plant.decide(13e-12, 64) == (True, False)
    assert the_plant.decide(11e-12, 64) == (False, False)
    # one trim code up moves the decision point one step later
    assert the_plant.decide(12.5e-12, 65) == (False, False)
    assert the_plant.decide(-90e-12, 64) == (False, True)
    assert the_plant.decide(90e-12, 64) == (True, True)


def test_unmeasured_bands_follow_the_bit_weights():
    parts = make_parts()
    the_plant = plant.Plant(parts, ARBITER)
    assert the_plant.band_frequency(8, 0.6) == parts.tank.frequency(8, 0.6)
    # bands 12 to 15 were not measured; each further band is lower, by about the measured steps
    lows = [the_plant.band_frequency(band, 0.6) for band in range(10, 16)]
    assert np.all(np.diff(lows) < 0)
    step = lows[1] / lows[0] - 1
    assert -0.02 < step < -0.005


def test_landing_and_gain_on_the_scaled_curve():
    parts = make_parts()
    for scale in (0.8, 1.28):
        the_plant = plant.Plant(parts, ARBITER, gain_scale=scale)
        word = parts.tank.frequency(8, 0.65) / model.REFERENCE_HZ
        landing = the_plant.landing(8, word)
        assert landing == pytest.approx(0.6 + 0.05 / scale, abs=1e-6)
        assert the_plant.kv(8, landing) == pytest.approx(2 * 52.5e6 / 2 * scale, rel=1e-3)
    assert plant.Plant(parts, ARBITER).landing(8, 20.0) is None


def test_a_reference_step_moves_the_phase_error():
    parts = make_parts()
    the_plant = plant.Plant(parts, ARBITER)
    the_plant.set_codes(8, 16, -1.0)
    the_plant.closed = True
    before = the_plant.error(0.0, 0)
    the_plant.jump(2e-9)
    assert the_plant.error(0.0, 0) - before == pytest.approx(-2e-9, rel=1e-3)


def test_fit_files_load_and_garbled_ones_fail(tmp_path):
    measured, corner, run = plant.load_fit(ROOT / "tests/cases/model_fit_tt.json")
    assert corner["name"] == "tt" and "model_bench" in run
    parts = model.fit(measured, corner["vdd"])
    assert 8 in parts.tank.fits and 16 in parts.pump.trims
    for text in ("not json", json.dumps(dict(run="x", corner={}, measured={}))):
        path = tmp_path / "fit.json"
        path.write_text(text)
        with pytest.raises(model.ModelError):
            plant.load_fit(path)
    with pytest.raises(model.ModelError):
        plant.load_fit(tmp_path / "missing.json")


def test_words_pack_as_the_registers_hold_them():
    assert plant.pack_word(13.0) == 13 << 24
    assert plant.pack_word(13.237) == (13 << 24) | 3976200
    assert plant.word_of(13, 1 << 23) == 13.5


def test_trim_thresholds_in_the_rtl_equal_the_model():
    text = (ROOT / "rtl/band_search.sv").read_text()
    table = [int(value) for _, value in sorted((int(index), value) for index, value in
                                                re.findall(r"5'd(\d+): threshold = 8'd(\d+);", text))]
    assert table == model.trim_thresholds()
    for delta in range(20, 120):
        kv = delta * 13.0 * model.REFERENCE_HZ / (model.GAIN_WINDOW * model.TAP_SPACING)
        assert sum(delta <= value for value in table) == model.trim_for(kv, 13.0)


def test_results_count_failed_checks_and_missing_cases(tmp_path):
    (tmp_path / "results").mkdir()
    (tmp_path / "results/one.json").write_text(json.dumps(dict(case="one", checks=[
        dict(name="a", passed=True, detail=""), dict(name="b", passed=False, detail="off")], figures={})))
    (tmp_path / "results/two.json").write_text(json.dumps(dict(case="two", checks=[], figures={})))
    (tmp_path / "results/three.json").write_text("{garbled")
    cases, failures, misses = logic.read_results(tmp_path, ["one", "two", "three", "four"])
    assert list(cases) == ["one"]
    assert failures == 4
    assert any("one: b" in miss for miss in misses) and any("four" in miss for miss in misses)
