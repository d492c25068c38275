import math

import numpy as np
import pytest

from suisen import model

OFFSETS = np.array([-1000, -300, -60, -15, 0, 15, 60, 300, 1000]) * 1e-12
VOLTS = np.linspace(0.3, 0.9, 7)


def linear_curve(gain, zero=3e-12):
    return dict(offsets=OFFSETS, charges=gain * (OFFSETS - zero))


def make_parts(gain=150e-6, r1=14e3, c1=22e-12, c2=2.4e-12, kv=52.5e6, steps=None):
    curves = {0: linear_curve(gain * 0.55), 16: linear_curve(gain), 31: linear_curve(gain * 1.6)}
    freqs = {band: 2 * (1.66e9 * (1 - 0.011 * (band - 8)) + kv * (VOLTS - 0.6)) for band in range(4, 12)}
    parts = model.Parts(model.Pump(curves), model.Filter(r1, c1, c2), model.Tank(VOLTS, freqs, steps),
                        model.Dtc(np.arange(16) * 66.6e-12 + 100e-12, 0.7e-12),
                        {"low": 0.5, "middle": 0.6, "high": 0.7}, (0.3, 0.9))
    parts.tap_weight = 95
    return parts


def second_order(gain, kv, word, r1, c1):
    """Closed forms of K (1 + s tau) / s^2: crossover, phase margin and -3 dB bandwidth."""
    k = gain * kv / (word * c1)
    tau = r1 * c1
    crossover = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    natural = math.sqrt(k)
    zeta = k * tau / (2 * natural)
    a = 1 + 2 * zeta ** 2
    bandwidth = natural * math.sqrt(a + math.sqrt(a ** 2 + 1))
    return crossover / (2 * math.pi), math.degrees(math.atan(crossover * tau)), bandwidth / (2 * math.pi)


# linear loop

def test_continuous_loop_matches_the_closed_form():
    frequencies = np.logspace(3, 8, 4000)
    loop_gain = model.continuous_open_loop(150e-6, 52.5e6, 13.0, 14e3, 22e-12, 1e-18, frequencies)
    found = model.margins(frequencies, loop_gain)
    crossover, margin, bandwidth = second_order(150e-6, 52.5e6, 13.0, 14e3, 22e-12)
    assert found["crossover"] == pytest.approx(crossover, rel=2e-3)
    assert found["phase_margin"] == pytest.approx(margin, abs=0.1)
    assert found["bandwidth"] == pytest.approx(bandwidth, rel=2e-3)


def test_sampled_loop_matches_the_continuous_one_far_below_the_reference():
    # a gain 100 times lower puts the bandwidth near 200 kHz
    parts = make_parts(gain=1.5e-6, r1=140e3, c2=0.24e-12)
    codes = model.choose(parts, 13.0) | {"trim": 16}
    frequencies = np.logspace(3, np.log10(model.REFERENCE_HZ / 2) - 0.01, 3000)
    sampled = model.margins(frequencies, model.open_loop(parts, codes, frequencies))
    curve_gain = parts.pump.curve(16).gain()
    continuous = model.margins(frequencies, model.continuous_open_loop(
        curve_gain, parts.tank.gain(codes["band"], codes["vtune"]), 13.0, 140e3, 22e-12, 0.24e-12, frequencies))
    assert 100e3 < continuous["bandwidth"] < 400e3
    assert sampled["bandwidth"] == pytest.approx(continuous["bandwidth"], rel=0.01)
    assert sampled["phase_margin"] == pytest.approx(continuous["phase_margin"], abs=0.5)


def test_nominal_loop_is_near_the_plan():
    # a pump whose slope near balance is the nominal 150 uA
    parts = make_parts(gain=150e-6)
    found = model.response(parts, model.choose(parts, 13.0))
    assert found["bandwidth"] == pytest.approx(2.0e6, rel=0.15)
    assert 50 < found["phase_margin"] < 60


def test_doubled_gain_moves_the_bandwidth_and_halved_r1_the_margin():
    parts = make_parts()
    codes = model.choose(parts, 13.0)
    base = model.response(parts, codes)
    doubled = model.response(make_parts(gain=300e-6), codes)
    assert doubled["bandwidth"] > 1.6 * base["bandwidth"]
    smaller = model.response(make_parts(r1=7e3), codes)
    assert smaller["phase_margin"] < base["phase_margin"] - 10


def test_margins_refuse_a_loop_that_never_crosses():
    frequencies = np.logspace(3, 7, 50)
    with pytest.raises(model.ModelError):
        model.margins(frequencies, np.full(50, 0.5 + 0j))
    with pytest.raises(model.ModelError):
        model.margins(frequencies, np.full(49, 2 + 0j))
    with pytest.raises(model.ModelError):
        model.margins(frequencies[::-1], np.full(50, 2 + 0j))


# time-domain loop

def test_settled_loop_holds_its_phase():
    parts = make_parts()
    loop = model.Loop(parts, model.choose(parts, 13.0))
    errors = loop.run(400)
    assert np.ptp(errors[-100:]) < 2e-12
    assert np.mean(errors[-100:]) == pytest.approx(3e-12, abs=1e-12)


def test_phase_step_settles_with_the_right_sign():
    parts = make_parts()
    loop = model.Loop(parts, model.choose(parts, 13.0), error=53e-12)
    first = loop.v2
    errors = loop.run(300)
    assert errors[0] == pytest.approx(53e-12, abs=0.5e-12)
    assert loop.v2 != first
    assert abs(errors[-1] - 3e-12) < 1e-12
    late = model.Loop(parts, model.choose(parts, 13.0), error=53e-12)
    late.step()
    assert late.v2 > first
    early = model.Loop(parts, model.choose(parts, 13.0), error=-47e-12)
    early.step()
    assert early.v2 < first


def test_modulator_divides_by_the_word_and_is_early_by_its_residue():
    modulator = model.Modulator(12.8)
    ratios, residues = [], []
    for _ in range(50):
        modulator.clock()
        ratios.append(modulator.ratio)
        residues.append(modulator.residue)
    assert np.mean(ratios[-40:]) == pytest.approx(12.8, abs=1e-6)
    assert set(ratios) == {12, 13}
    # a clock sets the carry of the step into the residue two clocks back, the one the coder codes then
    fraction = model.frac_word(12.8)
    for index in range(4, 49):
        assert ratios[index] == 12 + ((residues[index - 3] + fraction) >> 24)
        assert residues[index] == (residues[index - 1] + fraction) & 0xFFFFFF


def test_coder_splits_like_the_rtl():
    coder = model.Coder(gain=900, tap_weight=95)
    delay = coder.delay(1 << 23)
    assert delay == 450
    code = coder.split(delay)
    assert code >> 7 == 4 and code & 0x7F == 450 - 4 * 95
    assert coder.split(0) == 0
    assert coder.split(95) == 1 << 7
    # the fine code clips at 127 past the last tap
    assert coder.split(16 * 95) == (15 << 7) | 95
    assert coder.split(15 * 95 + 200) == (15 << 7) | 127


# relock

def test_relock_time_of_a_known_exponential():
    tau = 0.5e-6
    start, cycles = 100, 2000
    times = np.arange(cycles) * model.PERIOD
    step = np.zeros(cycles)
    after = times[start:] - times[start]
    step[start:] = 1e-9 * np.exp(-after / tau)
    settled = np.zeros(cycles)
    found = model.relock_time(step, settled, start)
    # the window's drift A (exp(-(t - W)/tau) - exp(-t/tau)) / W falls to 1 ppm at t
    window = model.RELOCK_WINDOW * model.PERIOD
    expected = tau * math.log(1e-9 * (math.exp(window / tau) - 1) / (window * 1e-6))
    assert found == pytest.approx(expected, abs=2 * model.PERIOD)
    assert model.relock_time(settled, step, start) == pytest.approx(found)


def test_relock_time_refuses_a_run_still_moving_and_garbled_input():
    step = np.linspace(0, 1e-9, 500)
    with pytest.raises(model.ModelError):
        model.relock_time(step, np.zeros(500), 10)
    with pytest.raises(model.ModelError):
        model.relock_time(np.zeros(500), np.zeros(400), 10)
    garbled = np.zeros(500)
    garbled[7] = np.nan
    with pytest.raises(model.ModelError):
        model.relock_time(garbled, np.zeros(500), 10)


def test_relock_within_a_band_and_lock_rule():
    parts = make_parts()
    found = model.relock(parts, model.choose(parts, 12.90), model.choose(parts, 12.99), settle=600, cycles=700)
    assert 1e-6 < found["relock"] < 3e-6
    # lock needs LOCK_DETECT_CYCLES in a row within the window, after the peak has come back into it
    assert model.LOCK_DETECT_CYCLES * model.PERIOD < found["lock"] < found["relock"]
    assert found["peak"] > 300e-12


def test_slow_bank_delays_a_relock_across_bands():
    slow = {bit: {"on": (np.array([0, 20e-9]), np.array([0, 1.0])), "off": (np.array([0, 2e-6]), np.array([0, 1.0]))}
            for bit in range(4)}
    fast = {bit: {"on": (np.array([0, 20e-9]), np.array([0, 1.0])), "off": (np.array([0, 20e-9]), np.array([0, 1.0]))}
            for bit in range(4)}
    # band 8 to band 7 turns bit 3 off and bits 0 to 2 on
    old, new = model.choose(make_parts(), 13.30), model.choose(make_parts(), 13.40)
    assert (old["band"], new["band"]) == (8, 7)
    quick = model.relock(make_parts(steps=fast), old, new, settle=600, cycles=1000)
    lagging = model.relock(make_parts(steps=slow), old, new, settle=600, cycles=1000)
    assert lagging["relock"] > quick["relock"] + 0.5e-6


# fit inputs

def measured():
    return dict(filter=dict(r1=14e3, c1=22e-12, c2=1.2e-12),
                varactor=dict(band=8, vtunes=VOLTS, farads=np.full(7, 1.2e-12)),
                bands=dict(vtunes=VOLTS, freqs={band: 2 * (1.66e9 * (1 - 0.011 * (band - 8)) + 52.5e6 * (VOLTS - 0.6))
                                                for band in range(4, 12)}),
                taps=dict(low=0.5, middle=0.6, high=0.7),
                dtc=dict(taps_ps=np.arange(16) * 66.6 + 100, fine_step_ps=0.7, tap_weight=95.2),
                charge={16: linear_curve(150e-6), 31: linear_curve(240e-6)},
                bank={bit: {"on": ([0, 1e-8], [0, 1]), "off": ([0, 1e-8], [0, 1])} for bit in range(4)})


def test_fit_folds_the_varactor_into_c2():
    parts = model.fit(measured(), 1.2)
    assert parts.filter.c2 == pytest.approx(2.4e-12)
    assert parts.tap_weight == 95
    assert parts.usable == (0.3, pytest.approx(0.9))


def test_fit_takes_the_fine_table_and_the_zero_shifts():
    figures = measured()
    fine = np.arange(128) * 0.7 + 0.05 * np.sin(np.arange(128))
    figures["fine"] = dict(delays_ps=fine - fine[0])
    figures["zeros"] = dict(volts=[0.43, 0.6, 0.77], offsets=[1e-12, 2e-12, 4e-12], reference=0.6)
    parts = model.fit(figures, 1.2)
    assert parts.dtc.delay(17) == pytest.approx((fine[17] - fine[0]) * 1e-12)
    assert parts.zero_shift(0.6) == pytest.approx(0.0)
    assert parts.zero_shift(0.77) == pytest.approx(2e-12) and parts.zero_shift(0.43) == pytest.approx(-1e-12)
    figures["zeros"]["offsets"] = [1e-12, np.nan, 4e-12]
    with pytest.raises(model.ModelError):
        model.fit(figures, 1.2)


@pytest.mark.parametrize("damage", ["missing", "nan", "order", "negative"])
def test_fit_refuses_garbled_input(damage):
    figures = measured()
    if damage == "missing":
        del figures["charge"]
    elif damage == "nan":
        figures["charge"][16]["charges"] = np.where(OFFSETS == 0, np.nan, figures["charge"][16]["charges"])
    elif damage == "order":
        figures["taps"] = dict(low=0.7, middle=0.6, high=0.5)
    else:
        figures["varactor"]["farads"] = -np.ones(7) * 1e-12
    with pytest.raises(model.ModelError):
        parts = model.fit(figures, 1.2)
        model.choose(parts, 13.0)
        parts.pump.curve(16).gain()


def test_pump_curve_interpolates_trims_in_the_trim_law():
    pump_curves = model.Pump({0: linear_curve(100e-6), 31: linear_curve(300e-6)})
    middle = pump_curves.curve(16).gain()
    assert 100e-6 < middle < 300e-6
    assert pump_curves.curve(31).gain() == pytest.approx(300e-6)
    with pytest.raises(model.ModelError):
        pump_curves.curve(32)


def test_pump_curve_needs_one_rising_zero():
    with pytest.raises(model.ModelError):
        model.PumpCurve(OFFSETS, -150e-6 * OFFSETS).zero()
    with pytest.raises(model.ModelError):
        model.PumpCurve(OFFSETS[::-1], 150e-6 * OFFSETS)


# agreement

def test_replay_of_the_model_agrees_with_itself_and_a_scaled_run_does_not():
    parts = make_parts()
    codes = model.choose(parts, 13.0)
    run = model.Loop(parts, codes, residue=12345, error=53e-12).run(100)
    replayed = model.replay(parts, codes, run, 12345, codes["vtune"])
    assert model.agreement_pct(replayed, run) < 0.1
    assert model.agreement_pct(replayed, 1.5 * run) == pytest.approx(100 * 0.5 / 1.5, rel=0.05)
    assert model.agreement_pct(1.5 * run, replayed) == pytest.approx(50, rel=0.05)


def test_agreement_refuses_garbled_runs():
    with pytest.raises(model.ModelError):
        model.agreement_pct(np.zeros(10), np.zeros(10))
    with pytest.raises(model.ModelError):
        model.agreement_pct(np.ones(10), np.ones(9))
    with pytest.raises(model.ModelError):
        model.agreement_pct(np.array([1.0, np.nan]), np.ones(2))


def test_change_agreement_is_judged_on_the_change_from_the_first_cycle():
    # the run falls from 53 to 35 ps over ten cycles, as the transistor run did at typical
    run = np.linspace(53e-12, 35e-12, 10)
    assert model.change_agreement_pct(run, run) == 0.0
    assert model.change_agreement_pct(np.full(10, 53e-12), run) == pytest.approx(100.0)
    assert model.change_agreement_pct(np.linspace(53e-12, 44e-12, 10), run) == pytest.approx(50.0)

    # on the peak error the same two models would pass
    assert model.agreement_pct(np.full(10, 53e-12), run) == pytest.approx(100 * 18 / 53)
    assert model.agreement_pct(np.linspace(53e-12, 44e-12, 10), run) < 20


def test_change_agreement_takes_each_side_from_its_own_first_cycle():
    # an offset of the whole model does not count, a change of sign does
    run = np.linspace(-50e-12, -40e-12, 6)
    assert model.change_agreement_pct(run + 7e-12, run) == pytest.approx(0.0, abs=1e-9)
    assert model.change_agreement_pct(np.linspace(-50e-12, -60e-12, 6), run) == pytest.approx(200.0)

    # the share is of the run's change, so the two orders differ
    model_errors = np.linspace(50e-12, 30e-12, 6)
    run_errors = np.linspace(50e-12, 40e-12, 6)
    assert model.change_agreement_pct(model_errors, run_errors) == pytest.approx(100.0)
    assert model.change_agreement_pct(run_errors, model_errors) == pytest.approx(50.0)


def test_change_agreement_refuses_garbled_runs():
    with pytest.raises(model.ModelError, match="does not change"):
        model.change_agreement_pct(np.linspace(1, 2, 5), np.full(5, 40e-12))
    with pytest.raises(model.ModelError):
        model.change_agreement_pct(np.ones(10), np.ones(9))
    with pytest.raises(model.ModelError):
        model.change_agreement_pct(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(model.ModelError):
        model.change_agreement_pct(np.ones(1), np.ones(1))
