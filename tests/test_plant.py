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


def settling_record(word=13.2, offsets_ppm=((0.0, 5.0),), span=1500):
    """Reference edges from 0 and the frequency at each: offsets_ppm lists (from, ppm) steps, each holding from its
    time (s) until the next."""
    times = np.arange(span) * model.PERIOD
    frequencies = np.full(span, word * model.REFERENCE_HZ)
    for since, offset in offsets_ppm:
        frequencies[times >= since] = word * model.REFERENCE_HZ * (1 + offset * 1e-6)
    return times, frequencies


def test_relock_ends_with_the_last_window_off_by_more_than_the_limit():
    start = 100 * model.PERIOD
    # 5 ppm off up to edge 286, then on the word: a window's mean passes 1 ppm while it holds 7 of the 5 ppm
    # edges, so the last such window holds edges 280 to 286 and ends at edge 311
    times, frequencies = settling_record(offsets_ppm=((0.0, 5.0), (287 * model.PERIOD, 0.0)))
    relock = plant.relock_time(times, frequencies, 13.2, start)
    assert relock == pytest.approx((311 - 100) * model.PERIOD, rel=1e-9)
    # off up to edge 497 instead: the last late window ends at edge 522, so the relock is twice as long
    times, frequencies = settling_record(offsets_ppm=((0.0, 5.0), (498 * model.PERIOD, 0.0)))
    assert plant.relock_time(times, frequencies, 13.2, start) == pytest.approx(2 * relock, rel=1e-9)


def test_relock_takes_either_sign_and_only_what_passes_the_limit():
    start = 100 * model.PERIOD
    above = settling_record(offsets_ppm=((0.0, 3.0), (400 * model.PERIOD, 0.0)))
    below = settling_record(offsets_ppm=((0.0, -3.0), (400 * model.PERIOD, 0.0)))
    assert plant.relock_time(*above, 13.2, start) == plant.relock_time(*below, 13.2, start) > 0
    # 3 ppm up to edge 399: a window passes 1 ppm while it holds 11 of those edges, so it ends at edge 420;
    # with 0.8 ppm after them, 3 of those edges suffice, so the last late window ends at edge 428
    assert plant.relock_time(*above, 13.2, start) == pytest.approx((420 - 100) * model.PERIOD, rel=1e-9)
    stepped = settling_record(offsets_ppm=((0.0, 3.0), (400 * model.PERIOD, 0.8)))
    assert plant.relock_time(*stepped, 13.2, start) == pytest.approx((428 - 100) * model.PERIOD, rel=1e-9)
    assert plant.relock_time(*settling_record(offsets_ppm=((0.0, 0.8),)), 13.2, start) == 0.0
    # a window that ended before the change does not count
    early = settling_record(offsets_ppm=((0.0, 5.0), (70 * model.PERIOD, 0.0)))
    assert plant.relock_time(*early, 13.2, start) == 0.0


def test_relock_fails_on_a_record_that_ends_off_or_is_garbled():
    start = 100 * model.PERIOD
    times, frequencies = settling_record(offsets_ppm=((0.0, 5.0),))
    with pytest.raises(model.ModelError, match="end of the record"):
        plant.relock_time(times, frequencies, 13.2, start)
    times, frequencies = settling_record(offsets_ppm=((0.0, 0.0),))
    gapped = np.concatenate([times[:500], times[501:]])
    with pytest.raises(model.ModelError, match="skips"):
        plant.relock_time(gapped, frequencies[1:], 13.2, start)
    with pytest.raises(model.ModelError, match="against"):
        plant.relock_time(times, frequencies[1:], 13.2, start)
    broken = frequencies.copy()
    broken[700] = np.nan
    with pytest.raises(model.ModelError, match="missing"):
        plant.relock_time(times, broken, 13.2, start)
    with pytest.raises(model.ModelError, match="no whole window"):
        plant.relock_time(times, frequencies, 13.2, times[-10])
    with pytest.raises(model.ModelError, match="can't be used"):
        plant.relock_time(times, frequencies, 0.0, start)
    with pytest.raises(model.ModelError):
        plant.relock_time(times[:20], frequencies[:20], 13.2, 0.0)


def test_integrated_frequency_follows_the_integrating_capacitor():
    parts = make_parts()
    the_plant = plant.Plant(parts, ARBITER)
    the_plant.set_codes(8, 16, -1.0)
    the_plant.v2, the_plant.v1 = 0.9, 0.6
    assert the_plant.integrated_frequency(0.0) == pytest.approx(parts.tank.frequency(8, 0.6), rel=1e-12)
