import math

import numpy as np
import pytest

from suisen import jitter, model
from test_model import make_parts

LINE = dict(white=1e-20, flicker=0.0)


def noise(**changes):
    figures = dict(oscillator=dict(groups={group: dict(white=1e2, flicker=1e6) for group in jitter.OSCILLATOR_GROUPS}),
                   loop=dict(pump=dict(LINE), bias=dict(LINE), r1=dict(white=2.3e-16, flicker=0.0),
                             reference=dict(white=1e-35, flicker=0.0), dtc=dict(white=1e-35, flicker=0.0)))
    for name, value in changes.items():
        figures["loop"][name] = value
    return figures


def test_flat_profile_integrates_to_its_known_jitter():
    frequencies = jitter.grid()
    level = 2 * 10 ** (-100 / 10)
    expected = math.sqrt(level * (jitter.HIGH_HZ - jitter.LOW_HZ)) / (2 * math.pi * 1.6e9)
    assert jitter.jitter(frequencies, np.full(frequencies.size, level), 1.6e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(9.95e-12, rel=1e-3)


def test_falling_profile_integrates_to_its_closed_form():
    frequencies = jitter.grid()
    values = 1e3 / frequencies ** 2
    expected = 1e3 * (1 / jitter.LOW_HZ - 1 / jitter.HIGH_HZ)
    assert jitter.integrate(frequencies, values) == pytest.approx(expected, rel=2e-3)


def test_integration_refuses_garbled_densities():
    frequencies = jitter.grid()
    with pytest.raises(model.ModelError):
        jitter.integrate(frequencies, np.full(frequencies.size, np.nan))
    with pytest.raises(jitter.NoiseError):
        jitter.integrate(frequencies, -np.ones(frequencies.size))
    with pytest.raises(jitter.NoiseError):
        jitter.integrate(frequencies[::-1], np.ones(frequencies.size))


def test_oscillator_far_outside_the_loop_is_its_free_running_noise_divided_by_two():
    parts = make_parts()
    codes = model.choose(parts, 12.8)
    lines = jitter.spectra(parts, codes, noise(), np.array([50e6]))
    free = 1e2 / 50e6 ** 2 + 1e6 / 50e6 ** 3
    assert lines["oscillator tail"][0] == pytest.approx(free / 4, rel=0.05)


def test_reference_inside_the_loop_is_its_profile_times_the_word_squared():
    parts = make_parts()
    codes = model.choose(parts, 12.8)
    lines = jitter.spectra(parts, codes, noise(), np.array([1e3]))
    assert lines["reference (assumed)"][0] == pytest.approx(12.8 ** 2 * 2 * (1e-12 + 1e-15), rel=0.01)
    assert 10 * math.log10(jitter.reference_profile([1e7])[0] / 2) == pytest.approx(-150, abs=0.01)


def test_time_noise_and_quantisation_inside_the_loop_reach_the_output_as_phase():
    parts = make_parts()
    codes = model.choose(parts, 12.8)
    lines = jitter.spectra(parts, codes, noise(dtc=dict(white=4e-35, flicker=0.0)), np.array([1e3]))
    to_phase = (2 * math.pi * 12.8 * model.REFERENCE_HZ) ** 2
    assert lines["DTC"][0] == pytest.approx(to_phase * 4e-35, rel=0.01)
    assert lines["reference buffer"][0] == pytest.approx(to_phase * 1e-35, rel=0.01)
    step = parts.dtc.fine_step
    assert lines["DTC quantisation"][0] == pytest.approx(to_phase * 2 * step ** 2 / 12 * model.PERIOD, rel=0.01)


def test_pump_noise_is_its_current_over_the_detector_gain():
    parts = make_parts()
    codes = model.choose(parts, 12.8)
    lines = jitter.spectra(parts, codes, noise(pump=dict(white=1e-24, flicker=0.0)), np.array([1e3]))
    gain = parts.pump.curve(codes["trim"]).gain()
    timing = 1e-24 * model.PERIOD ** 2 / gain ** 2
    assert lines["pump"][0] == pytest.approx((2 * math.pi * 12.8 * model.REFERENCE_HZ) ** 2 * timing, rel=0.01)


def test_r1_noise_reaches_the_tuning_node_through_the_filter():
    loop_filter = model.Filter(10e3, 20e-12, 2e-12)
    # far above both corners C2 takes it all: v = vn / (1 + j w R1 C2)
    frequency = np.array([1e10])
    expected = 1 / abs(1 + 2j * math.pi * 1e10 * 10e3 * 2e-12)
    assert abs(jitter.filter_transfer(loop_filter, frequency)[0]) == pytest.approx(expected, rel=0.01)
    # far below, the capacitors divide it
    assert abs(jitter.filter_transfer(loop_filter, np.array([1.0]))[0]) == pytest.approx(20 / 22, rel=1e-3)


@pytest.mark.parametrize("line", [None, dict(white=1e-20), dict(white="x", flicker=0), dict(white=-1, flicker=0),
                                  dict(white=0, flicker=0), dict(white=np.nan, flicker=0)])
def test_a_garbled_or_missing_noise_line_fails(line):
    parts = make_parts()
    codes = model.choose(parts, 12.8)
    with pytest.raises(jitter.NoiseError):
        jitter.spectra(parts, codes, noise(pump=line), np.array([1e3, 1e4]))
    broken = noise()
    del broken["oscillator"]["groups"]["coil"]
    with pytest.raises(jitter.NoiseError):
        jitter.spectra(parts, codes, broken, np.array([1e3, 1e4]))
    with pytest.raises(jitter.NoiseError):
        jitter.spectra(parts, codes, {"loop": {}}, np.array([1e3, 1e4]))


def test_budget_adds_its_sources_in_power():
    parts = make_parts()
    codes = model.choose(parts, 12.8)
    total, by_source = jitter.budget(parts, codes, noise())
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in by_source.values())), rel=1e-9)
    assert "reference (assumed)" in by_source and "DTC quantisation" in by_source
