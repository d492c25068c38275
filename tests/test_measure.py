import numpy as np
import pytest

from suisen.measure import (MeasurementError, average_power, count_errors, crossings, dtc_slope,
                            cycle_corrections, following_delays, hold_frequency, modulator_residues, period_stats, phase_errors, pick_band,
                            pick_tap_band, pump_pulses, ratios_at, settled_phase_error, tap_voltage, window_means,
                            wrong_corrections)

PS = 1e-12
NS = 1e-9
T_OSC = 1 / 1.6e9
T_REF = 8 * NS


def sine_clock(frequency, delay, cycles, points=200, amplitude=0.6):
    time = np.arange(cycles * points + 1) / (frequency * points)
    return time, amplitude + amplitude * np.sin(2 * np.pi * frequency * (time - delay))


def trapezoid_clock(period, delay, cycles, edge=30 * PS, step=1 * PS, high=1.2):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return time, high * (rising - falling)


# crossings

def test_rising_edges_of_sine():
    time, volts = sine_clock(1.6e9, 100 * PS, 10)
    found = crossings(time, volts, 0.6, "rise")
    expected = 100 * PS + T_OSC * np.arange(10)
    assert found == pytest.approx(expected, abs=0.05 * PS)


def test_falling_edges_of_sine():
    time, volts = sine_clock(1.6e9, 100 * PS, 10)
    found = crossings(time, volts, 0.6, "fall")
    expected = 100 * PS + T_OSC * (np.arange(10) + 0.5)
    expected = expected[expected < time[-1]]
    assert found == pytest.approx(expected, abs=0.05 * PS)


def test_trapezoid_edges_at_half_level():
    time, volts = trapezoid_clock(T_OSC, 40 * PS, 8)
    rise = crossings(time, volts, 0.6, "rise")
    fall = crossings(time, volts, 0.6, "fall")
    assert rise == pytest.approx(40 * PS + 15 * PS + T_OSC * np.arange(8), abs=0.01 * PS)
    assert fall == pytest.approx(40 * PS + 15 * PS + T_OSC * (np.arange(8) + 0.5), abs=0.01 * PS)


def test_sample_exactly_at_level():
    time = np.arange(6.0)
    volts = np.array([0, 0.6, 1.2, 0.6, 0, 0.6])
    assert crossings(time, volts, 0.6, "rise") == pytest.approx([1, 5])
    assert crossings(time, volts, 0.6, "fall") == pytest.approx([3.0])


def test_flat_at_level_is_one_edge():
    time = np.arange(6.0)
    volts = np.array([0, 0.6, 0.6, 0.6, 1.2, 1.2])
    assert crossings(time, volts, 0.6, "rise") == pytest.approx([1.0])
    assert crossings(time, volts, 0.6, "fall", minimum=0).size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", None, 1])
def test_unknown_edge_fails(edge):
    time, volts = sine_clock(1.6e9, 0, 2)
    with pytest.raises(MeasurementError):
        crossings(time, volts, 0.6, edge)


def test_no_crossing_fails():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasurementError):
        crossings(time, np.full(11, 1.2), 0.6)


@pytest.mark.parametrize("case", ["empty", "single", "nan time", "nan volts", "lengths", "repeat", "reverse",
                                  "level", "missing"])
def test_garbled_waveform_fails(case):
    time, volts = sine_clock(1.6e9, 0, 4)
    level = 0.6
    if case == "empty":
        time, volts = [], []
    elif case == "single":
        time, volts = time[:1], volts[:1]
    elif case == "nan time":
        time[7] = np.nan
    elif case == "nan volts":
        volts[7] = np.nan
    elif case == "lengths":
        volts = volts[:-1]
    elif case == "repeat":
        time[8] = time[7]
    elif case == "reverse":
        time = time[::-1]
    elif case == "level":
        level = np.nan
    elif case == "missing":
        volts = None
    with pytest.raises(MeasurementError):
        crossings(time, volts, level)


# phase errors

def test_feedback_late_is_positive():
    ref = 3 * NS + T_REF * np.arange(64)
    times, errors = phase_errors(ref, ref + 20 * PS)
    assert times == pytest.approx(ref, abs=1e-3 * PS)
    assert errors == pytest.approx(np.full(64, 20 * PS), abs=1e-3 * PS)


def test_feedback_early_is_negative():
    ref = 3 * NS + T_REF * np.arange(64)
    times, errors = phase_errors(ref, ref - 35 * PS)
    assert errors == pytest.approx(np.full(64, -35 * PS), abs=1e-3 * PS)


def test_phase_error_of_simulated_clocks():
    time, ref_volts = trapezoid_clock(T_REF, 1 * NS, 40, step=2 * PS)
    fb_volts = trapezoid_clock(T_REF, 1 * NS + 30 * PS, 40, step=2 * PS)[1]
    ref = crossings(time, ref_volts, 0.6)
    fb = crossings(time, fb_volts, 0.6)
    times, errors = phase_errors(ref, fb)
    assert times.size == 40
    assert errors == pytest.approx(np.full(40, 30 * PS), abs=0.01 * PS)

    # falling feedback edges read half a period early
    errors = phase_errors(ref, crossings(time, fb_volts, 0.6, "fall"))[1]
    assert errors == pytest.approx(np.full(39, 30 * PS - T_REF / 2), abs=0.01 * PS)


def test_varying_error_is_kept_per_edge():
    ref = T_REF * np.arange(50)
    wander = 40 * PS * np.sin(np.arange(50) / 5)
    errors = phase_errors(ref, ref + wander)[1]
    assert errors == pytest.approx(wander, abs=1e-3 * PS)


def test_unpaired_edges_at_the_ends_are_allowed():
    ref = T_REF * np.arange(60)
    fb = ref[3:-1] + 10 * PS
    times, errors = phase_errors(ref, np.concatenate(([-20 * NS], fb)))
    assert times == pytest.approx(ref[3:-1], abs=1e-3 * PS)
    assert errors.size == 56


def test_missing_feedback_edge_fails():
    ref = T_REF * np.arange(60)
    fb = np.delete(ref + 10 * PS, 30)
    with pytest.raises(MeasurementError, match="no feedback edge"):
        phase_errors(ref, fb)


def test_feedback_that_stops_fails():
    ref = T_REF * np.arange(60)
    with pytest.raises(MeasurementError):
        phase_errors(ref, ref[:50] + 10 * PS)


def test_extra_feedback_edge_fails():
    ref = T_REF * np.arange(60)
    fb = np.sort(np.append(ref + 10 * PS, ref[30] + 2 * NS))
    with pytest.raises(MeasurementError, match="more than one"):
        phase_errors(ref, fb)


def test_shared_feedback_edge_fails():
    ref = T_REF * np.arange(60)
    ref[31:] -= 1 * NS
    fb = ref + 10 * PS
    fb[30] = ref[30] + 3.5 * NS
    fb = np.delete(fb, 31)
    with pytest.raises(MeasurementError, match="exactly one"):
        phase_errors(ref, fb)


def test_missing_reference_edge_fails():
    ref = np.delete(T_REF * np.arange(60), 30)
    with pytest.raises(MeasurementError, match="uneven"):
        phase_errors(ref, T_REF * np.arange(60) + 10 * PS)


def test_too_few_pairs_fails():
    ref = T_REF * np.arange(20)
    with pytest.raises(MeasurementError):
        phase_errors(ref, ref + 10 * PS)
    assert phase_errors(ref, ref + 10 * PS, minimum=20)[1].size == 20


@pytest.mark.parametrize("case", ["empty ref", "empty fb", "nan", "reverse", "missing"])
def test_garbled_edges_fail(case):
    ref = T_REF * np.arange(40)
    fb = ref + 10 * PS
    if case == "empty ref":
        ref = np.array([])
    elif case == "empty fb":
        fb = np.array([])
    elif case == "nan":
        fb[5] = np.nan
    elif case == "reverse":
        fb = fb[::-1]
    elif case == "missing":
        fb = None
    with pytest.raises(MeasurementError):
        phase_errors(ref, fb)


# settled phase error

def test_peak_deviation_of_sine():
    errors = 5 * PS + 4 * PS * np.sin(2 * np.pi * np.arange(32) / 8)
    assert settled_phase_error(errors) == pytest.approx(4 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("first, last", [(6 * PS, -9 * PS), (-9 * PS, 6 * PS)])
def test_worst_deviation_in_either_order(first, last):
    errors = np.zeros(40)
    errors[8], errors[-1] = first, last
    assert settled_phase_error(errors) == pytest.approx(9 * PS - 3 * PS / 32, abs=1e-6 * PS)


def test_only_the_last_cycles_count():
    errors = np.zeros(40)
    errors[7] = 500 * PS
    errors[-1] = 2 * PS
    assert settled_phase_error(errors) == pytest.approx(2 * PS - 2 * PS / 32, abs=1e-6 * PS)
    assert settled_phase_error(errors, cycles=33) > 400 * PS


@pytest.mark.parametrize("case", ["short", "empty", "nan", "cycles", "missing"])
def test_garbled_errors_fail(case):
    errors, cycles = np.zeros(40), 32
    if case == "short":
        errors = errors[:31]
    elif case == "empty":
        errors = []
    elif case == "nan":
        errors[-3] = np.nan
    elif case == "cycles":
        cycles = 1
    elif case == "missing":
        errors = None
    with pytest.raises(MeasurementError):
        settled_phase_error(errors, cycles)


# divider counts

def divider(ratios, delay=150 * PS):
    """Divider input edges and divider edges that lag the counted input edge by delay."""
    osc = 200 * PS + T_OSC * np.arange(int(np.sum(ratios)) + 40)
    div = osc[10 + np.concatenate(([0], np.cumsum(ratios)))] + delay
    return osc, div


def ratio_sequence(count=48):
    return 12 + (np.arange(count) * 5 // 3) % 3


def test_counts_match_ratios():
    ratios = ratio_sequence()
    osc, div = divider(ratios)
    assert count_errors(osc, div, ratios) == 0


def test_edge_exactly_on_divider_edge():
    ratios = ratio_sequence()
    osc, div = divider(ratios, delay=0)
    assert count_errors(osc, div, ratios) == 0


def test_edge_on_divider_edge_counts_in_the_period_it_ends():
    osc = np.arange(0.0, 12.0)
    div = np.array([0.5, 3, 5.5, 8])
    assert count_errors(osc, div, [3, 2, 3], minimum=3) == 0
    assert count_errors(osc, div, [2, 3, 2], minimum=3) == 3


def test_one_wrong_period_is_counted():
    ratios = ratio_sequence()
    osc, div = divider(ratios)
    expected = ratios.copy()
    expected[20] += 1
    assert count_errors(osc, div, expected) == 1


def test_divider_slip_gives_two_errors():
    ratios = ratio_sequence()
    osc, div = divider(ratios)
    div[21] += T_OSC
    assert count_errors(osc, div, ratios) == 2


def test_doubled_input_rate_fails_every_period():
    ratios = ratio_sequence()
    osc, div = divider(ratios)
    doubled = np.sort(np.concatenate((osc, osc + T_OSC / 2)))
    assert count_errors(doubled, div, ratios) == ratios.size


@pytest.mark.parametrize("case", ["long ratios", "short ratios", "few periods", "fraction", "late input",
                                  "early end", "nan", "empty", "missing"])
def test_garbled_counts_fail(case):
    ratios = ratio_sequence()
    osc, div = divider(ratios)
    minimum = 32
    if case == "long ratios":
        ratios = np.append(ratios, 13)
    elif case == "short ratios":
        ratios = ratios[:-1]
    elif case == "few periods":
        ratios, div = ratios[:20], div[:21]
    elif case == "fraction":
        ratios = ratios + 0.5
    elif case == "late input":
        osc = osc[osc > div[0]]
    elif case == "early end":
        osc = osc[osc < div[-1]]
    elif case == "nan":
        div[4] = np.nan
    elif case == "empty":
        osc = []
    elif case == "missing":
        ratios = None
    with pytest.raises(MeasurementError):
        count_errors(osc, div, ratios, minimum)


# control bits

def control_waveforms():
    time = np.arange(0, 40 * NS, 5 * PS)

    def bit(pattern):
        levels = np.repeat(np.array(pattern, dtype=float) * 1.2, round(8 * NS / (5 * PS)))
        edge = round(30 * PS / (5 * PS))
        return np.convolve(np.pad(levels, (edge, 0), mode="edge"), np.ones(edge) / edge, mode="valid")[:time.size]

    return time, bit([1, 0, 1, 0, 1]), bit([0, 1, 1, 0, 1]), bit([1, 1, 1, 0, 1])


def test_ratios_from_bits():
    time, p0, p1, p2 = control_waveforms()
    samples = 4 * NS + 8 * NS * np.arange(5)
    assert list(ratios_at(samples, time, (p0, p1, p2), 0.6)) == [13, 14, 15, 8, 15]


def test_sample_just_before_change_reads_old_value():
    time, p0, p1, p2 = control_waveforms()
    assert list(ratios_at([8 * NS - 20 * PS, 8 * NS + 60 * PS], time, (p0, p1, p2), 0.6)) == [13, 14]


@pytest.mark.parametrize("case", ["two bits", "outside", "lengths", "nan", "empty", "threshold", "missing"])
def test_garbled_bits_fail(case):
    time, p0, p1, p2 = control_waveforms()
    samples, bits, threshold = [4 * NS, 12 * NS], (p0, p1, p2), 0.6
    if case == "two bits":
        bits = (p0, p1)
    elif case == "outside":
        samples = [4 * NS, 41 * NS]
    elif case == "lengths":
        bits = (p0, p1[:-1], p2)
    elif case == "nan":
        p2[100] = np.nan
    elif case == "empty":
        samples = []
    elif case == "threshold":
        threshold = None
    elif case == "missing":
        bits = None
    with pytest.raises(MeasurementError):
        ratios_at(samples, time, bits, threshold)


# power

def test_power_of_two_supplies():
    time = np.linspace(0, 100 * NS, 1001)
    supplies = {"vdd": (1.2, np.full(1001, -10e-3)), "vdd25": (2.5, np.full(1001, -20e-3))}
    assert average_power(time, supplies, 10 * NS, 90 * NS, sign=-1) == pytest.approx(62e-3, rel=1e-9)


def test_power_with_the_wrong_sign_fails():
    time = np.linspace(0, 100 * NS, 1001)
    supplies = {"vdd": (1.2, np.full(1001, -10e-3))}
    with pytest.raises(MeasurementError, match="sign"):
        average_power(time, supplies, 10 * NS, 90 * NS, sign=1)
    assert average_power(time, {"vdd": (1.2, np.full(1001, 10e-3))}, 10 * NS, 90 * NS, sign=1) \
        == pytest.approx(12e-3, rel=1e-9)


def test_power_averages_only_the_window():
    time = np.linspace(0, 10 * NS, 101)
    current = -(1e-3 + 1e-3 * time / NS)
    current[time > 9 * NS] = -1.0
    assert average_power(time, {"vdd": (1.0, current)}, 2.55 * NS, 7.55 * NS, sign=-1) \
        == pytest.approx(6.05e-3, rel=1e-9)


def test_power_with_supply_waveform():
    time = np.linspace(0, 10 * NS, 101)
    volts = 1.0 + 0.2 * (time > 5 * NS)
    current = np.full(101, -5e-3)
    expected = 5e-3 * (5 * 1.0 + 5 * 1.2) / 10 - 5e-3 * 0.2 * 0.1 * NS / 2 / (10 * NS)
    assert average_power(time, {"vdd": (volts, current)}, 0, 10 * NS, sign=-1) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("case", ["no supply", "sign", "window order", "outside", "lengths", "nan", "pair",
                                  "repeat", "missing"])
def test_garbled_power_fails(case):
    time = np.linspace(0, 10 * NS, 101)
    supplies, start, stop, sign = {"vdd": (1.2, np.full(101, -1e-3))}, 1 * NS, 9 * NS, -1
    if case == "no supply":
        supplies = {}
    elif case == "sign":
        sign = 2
    elif case == "window order":
        start, stop = stop, start
    elif case == "outside":
        stop = 11 * NS
    elif case == "lengths":
        supplies = {"vdd": (1.2, np.full(100, -1e-3))}
    elif case == "nan":
        supplies["vdd"][1][50] = np.nan
    elif case == "pair":
        supplies = {"vdd": np.full(101, -1e-3)}
    elif case == "repeat":
        time[40] = time[39]
    elif case == "missing":
        supplies = {"vdd": (1.2, None)}
    with pytest.raises(MeasurementError):
        average_power(time, supplies, start, stop, sign=sign)


def test_power_needs_a_stated_sign():
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(TypeError):
        average_power(time, {"vdd": (1.2, np.full(101, -1e-3))}, 1 * NS, 9 * NS)


# periods

@pytest.mark.parametrize("order", ["long first", "short first"])
def test_period_worst_in_either_order(order):
    periods = np.full(20, T_OSC)
    long, short = (3, 15) if order == "long first" else (15, 3)
    periods[long] += 10 * PS
    periods[short] -= 14 * PS
    edges = np.concatenate(([0], np.cumsum(periods)))
    mean, deviation = period_stats(edges)
    assert mean == pytest.approx(T_OSC - 4 * PS / 20, abs=1e-6 * PS)
    assert deviation == pytest.approx(14 * PS - 4 * PS / 20, abs=1e-6 * PS)


def test_period_of_sine_clock():
    time, volts = sine_clock(1.6e9, 100 * PS, 12)
    mean, deviation = period_stats(crossings(time, volts, 0.6))
    assert mean == pytest.approx(T_OSC, abs=0.01 * PS)
    assert deviation < 0.1 * PS


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 2e-9, 2e-9], [1e-9, np.nan, 3e-9], None])
def test_garbled_periods_fail(edges):
    with pytest.raises(MeasurementError):
        period_stats(edges)


# hold tap

def test_tap_voltage():
    assert tap_voltage(0.5716, 0.5718, 1.14) == 0.5716


@pytest.mark.parametrize("tap, held, vdd", [(0.6, 0.603, 1.2), (0.25, 0.25, 1.2), (1.0, 1.0, 1.2),
                                            (None, 0.6, 1.2), ("0.6 V", 0.6, 1.2), (float("nan"), 0.6, 1.2)])
def test_garbled_or_missed_tap_fails(tap, held, vdd):
    with pytest.raises(MeasurementError):
        tap_voltage(tap, held, vdd)


# band and word at the tap

DIVISOR = 250e6


def test_band_with_the_fraction_nearest_the_middle():
    bands = {3: 13.62 * DIVISOR, 4: 13.38 * DIVISOR, 5: 13.14 * DIVISOR, 6: 12.9 * DIVISOR}
    band, word = pick_band(bands, DIVISOR)
    assert band == 4
    assert word == pytest.approx(13.38, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_band_choice_in_either_order(order):
    bands = {4: 13.31 * DIVISOR, 5: 13.43 * DIVISOR, 6: 13.45 * DIVISOR}
    bands = dict(list(bands.items())[::order])
    assert pick_band(bands, DIVISOR) == (5, pytest.approx(13.43))


def test_band_word_is_the_frequency_over_the_divisor():
    # twice the divisor would put 6.6 outside the range, half of it 26.4
    band, word = pick_band({0: 3.35e9}, DIVISOR)
    assert (band, word) == (0, pytest.approx(13.4))
    with pytest.raises(MeasurementError):
        pick_band({0: 3.35e9}, 2 * DIVISOR)


def test_band_that_does_not_oscillate_is_passed_over():
    assert pick_band({1: float("nan"), 2: 13.4 * DIVISOR}, DIVISOR)[0] == 2


@pytest.mark.parametrize("bands", [{}, None, {1: float("nan")}, {1: 12.75 * DIVISOR, 2: 13.8 * DIVISOR},
                                   {1: 13.4 * DIVISOR, 2: "fast"}, {1: -3.3e9}, {1: float("inf")},
                                   {"band": 3.3e9}, [3.3e9]])
def test_garbled_bands_or_no_usable_band_fail(bands):
    with pytest.raises(MeasurementError):
        pick_band(bands, DIVISOR)


def test_tap_with_a_usable_band():
    # no band fits at the middle tap, 13.286 has too small a fraction and 13.441 is past the range
    taps = {"middle": {5: 13.441 * DIVISOR, 6: 13.286 * DIVISOR},
            "high": {5: 13.50 * DIVISOR, 6: 13.342 * DIVISOR},
            "low": {5: 13.38 * DIVISOR, 6: 13.23 * DIVISOR}}
    assert pick_tap_band(taps, DIVISOR) == ("high", 6, pytest.approx(13.342))


@pytest.mark.parametrize("order", [1, -1])
def test_first_usable_tap_in_the_order_given(order):
    taps = {"middle": {1: 13.35 * DIVISOR}, "high": {1: 13.4 * DIVISOR}}
    taps = dict(list(taps.items())[::order])
    assert pick_tap_band(taps, DIVISOR)[0] == list(taps)[0]


@pytest.mark.parametrize("taps", [{}, None, {"middle": {1: 13.2 * DIVISOR}, "high": {1: 13.6 * DIVISOR}},
                                  {"middle": {1: "fast"}, "high": {1: 13.4 * DIVISOR}}, {"middle": None}])
def test_garbled_taps_or_no_usable_tap_fail(taps):
    with pytest.raises(MeasurementError):
        pick_tap_band(taps, DIVISOR)


# corrections of the tuning voltage

def test_window_means():
    time = np.linspace(0, 10 * NS, 1001)
    ramp = 0.1 * time / NS
    assert window_means(time, ramp, [2 * NS, 10 * NS], 2 * NS) == pytest.approx([0.1, 0.9], abs=1e-12)


def test_window_means_take_out_a_ripple():
    time = np.arange(0, 20 * NS, 2 * PS)
    ripple = 0.6 + 4e-3 * np.sin(2 * np.pi * 6.7e9 * time)
    assert np.abs(ripple[np.searchsorted(time, [5 * NS, 7 * NS, 9 * NS])] - 0.6).max() > 1e-3
    assert window_means(time, ripple, [5 * NS, 7 * NS, 9 * NS], 2 * NS) == pytest.approx(np.full(3, 0.6), abs=1e-4)


@pytest.mark.parametrize("ends, width", [([0.5 * NS], 1 * NS), ([11 * NS], 1 * NS), ([5 * NS], 0.0), ([], 1 * NS),
                                         (["late"], 1 * NS)])
def test_garbled_windows_fail(ends, width):
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasurementError):
        window_means(time, np.full(101, 0.6), ends, width)


# pump pulses and the tuning node's step across them

def flag_edges(ref, up_offsets, dn_offsets, widths):
    """Rises and falls of the up and dn flags, each rising its offset after the reference edge."""
    up_rise = ref + np.asarray(up_offsets)
    dn_rise = ref + np.asarray(dn_offsets)
    return up_rise, up_rise + np.asarray(widths[0]), dn_rise, dn_rise + np.asarray(widths[1])


def test_pump_pulses_span_both_flags():
    ref = 10 * NS + T_REF * np.arange(3)
    # up first in the first two cycles and last in the third, with unequal widths either way
    edges = flag_edges(ref, [0, 0, 60 * PS], [40 * PS, 20 * PS, 0], ([200 * PS, 180 * PS, 150 * PS],
                                                                     [160 * PS, 200 * PS, 250 * PS]))
    starts, ends = pump_pulses(ref, *edges)
    assert starts == pytest.approx(ref, abs=1e-6 * PS)
    assert ends - ref == pytest.approx([200 * PS, 220 * PS, 250 * PS], abs=1e-6 * PS)


@pytest.mark.parametrize("case", ["missing dn", "extra up", "endless", "nan"])
def test_garbled_pump_pulses_fail(case):
    ref = 10 * NS + T_REF * np.arange(3)
    up_rise, up_fall, dn_rise, dn_fall = flag_edges(ref, [0, 0, 0], [30 * PS] * 3, ([200 * PS] * 3, [170 * PS] * 3))
    if case == "missing dn":
        dn_rise, dn_fall = dn_rise[[0, 2]], dn_fall[[0, 2]]
    elif case == "extra up":
        up_rise = np.sort(np.append(up_rise, ref[1] + 1 * NS))
        up_fall = np.sort(np.append(up_fall, ref[1] + 1.2 * NS))
    elif case == "endless":
        up_fall = up_fall[:2]
    else:
        dn_rise[1] = float("nan")
    with pytest.raises(MeasurementError):
        pump_pulses(ref, up_rise, up_fall, dn_rise, dn_fall)


def tuning_record(errors, steps, relax=0.0):
    """Pump pulses from 0 to 300 ps after reference edges every 8 ns from 10 ns, the tuning voltage stepping by
    steps[k] volts across pulse k and then drifting by relax times the step over the rest of the cycle, the way C2
    gives charge to C1, with a 2 mV ripple at 6.7 GHz on top."""
    ref = 10 * NS + T_REF * np.arange(len(steps))
    time = np.arange(0, ref[-1] + 4 * NS, 5 * PS)
    corners, levels = [0.0], [0.6]
    for start, step in zip(ref, steps):
        corners += [start, start + 300 * PS, start + T_REF - 10 * PS]
        levels += [levels[-1], levels[-1] + step, levels[-1] + step * (1 + relax)]
    volts = np.interp(time, corners, levels) + 2e-3 * np.sin(2 * np.pi * 6.7e9 * time)
    return time, volts, ref, ref + 300 * PS, np.asarray(errors, dtype=float)


WIDTH = 1.2 * NS
GAP = 0.2 * NS


def test_steps_that_follow_the_error():
    record = tuning_record([50 * PS, 40 * PS, -10 * PS, 5 * PS], [2e-3, 1e-3, -0.5e-3, 0.2e-3])
    count, steps = wrong_corrections(*record, WIDTH, GAP)
    assert count == 0
    assert steps == pytest.approx([2e-3, 1e-3, -0.5e-3, 0.2e-3], abs=0.1e-3)


def test_steps_are_read_across_the_pulse_not_over_the_cycle():
    # the tuning node steps up across each pulse and relaxes by more than that over the cycle, so cycle-to-cycle
    # means would read a fall, and the step across the pulse still reads the rise
    time, volts, starts, ends, errors = tuning_record([50 * PS, 40 * PS, 30 * PS], [1e-3, 1e-3, 1e-3], relax=-1.5)
    assert np.all(np.diff(window_means(time, volts, starts - 1 * NS, 2 * NS)) < 0)
    count, steps = wrong_corrections(time, volts, starts, ends, errors, WIDTH, GAP)
    assert count == 0
    assert steps == pytest.approx([1e-3, 1e-3, 1e-3], abs=0.35e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_steps_against_the_error_are_counted_in_either_order(order):
    # late feedback with a falling step, early feedback with a rising one, and a step of zero
    errors = [50 * PS, -40 * PS, 30 * PS, 20 * PS, -15 * PS][::order]
    steps = [-1e-3, 1e-3, 0.0, 1e-3, -0.8e-3][::order]
    count, found = wrong_corrections(*tuning_record(errors, steps), WIDTH, GAP)
    assert found == pytest.approx(steps, abs=0.1e-3)
    zero = found[steps.index(0.0)]
    assert count == 2 + (zero <= 0)


def test_a_sign_flip_of_the_errors_turns_every_step_wrong():
    errors = np.array([50 * PS, 40 * PS, -30 * PS])
    record = list(tuning_record(errors, [2e-3, 1e-3, -1e-3]))
    assert wrong_corrections(*record, WIDTH, GAP)[0] == 0
    record[-1] = -errors
    assert wrong_corrections(*record, WIDTH, GAP)[0] == 3


@pytest.mark.parametrize("case", ["uneven lengths", "error missing", "pulse reversed", "window too long",
                                  "short record", "nan", "garbled"])
def test_garbled_steps_fail(case):
    time, volts, starts, ends, errors = tuning_record([50 * PS, 40 * PS, 30 * PS], [1e-3, 1e-3, 1e-3])
    width, gap = WIDTH, GAP
    if case == "uneven lengths":
        ends = np.append(ends, ends[-1] + T_REF)
    elif case == "error missing":
        errors = errors[:2]
    elif case == "pulse reversed":
        ends[1] = starts[1] - 10 * PS
    elif case == "window too long":
        width = 4 * NS
    elif case == "short record":
        keep = time < ends[-1] + 0.5 * NS
        time, volts = time[keep], volts[keep]
    elif case == "nan":
        volts[100] = float("nan")
    else:
        errors = ["late", "late", "early"]
    with pytest.raises(MeasurementError):
        wrong_corrections(time, volts, starts, ends, errors, width, gap)


# delay of the DTC against the modulator's residue

def test_following_delays():
    inputs = np.array([1, 9, 17, 25]) * NS
    outputs = inputs + np.array([0.5, 0.7, 0.6, 0.9]) * NS
    assert following_delays(inputs, np.append(outputs, 40 * NS), 2 * NS) == \
        pytest.approx([0.5 * NS, 0.7 * NS, 0.6 * NS, 0.9 * NS], abs=1e-6 * PS)


@pytest.mark.parametrize("case", ["late", "extra", "shared", "none after", "nan"])
def test_following_delays_of_garbled_edges_fail(case):
    inputs = np.array([1, 9, 17, 25]) * NS
    outputs = inputs + 0.5 * NS
    if case == "late":
        outputs[2] += 3 * NS
    elif case == "extra":
        outputs = np.sort(np.append(outputs, 9.8 * NS))
    elif case == "shared":
        inputs = np.sort(np.append(inputs, 17.2 * NS))
    elif case == "none after":
        outputs = outputs[:3]
    else:
        outputs[1] = float("nan")
    with pytest.raises(MeasurementError):
        following_delays(inputs, outputs, 2 * NS)


def modulator(word, count):
    """Ratios of a 24-bit first-order modulator on word, its accumulator before each edge and the word it
    makes."""
    fraction, accumulator, ratios, states = round(word % 1 * (1 << 24)), 0, [], []
    for _ in range(count):
        states.append(accumulator)
        accumulator += fraction
        ratios.append(int(word) + (accumulator >> 24))
        accumulator &= (1 << 24) - 1
    states.append(accumulator)
    return np.array(ratios), np.array(states) / (1 << 24), int(word) + fraction / (1 << 24)


@pytest.mark.parametrize("word", [13.3, 12.8125, 13.6])
def test_modulator_residues_follow_the_accumulator(word):
    ratios, states, word = modulator(word, 40)
    residues = modulator_residues(ratios, word)
    assert residues.size == 41
    assert residues - residues.min() == pytest.approx(states - states.min(), abs=1e-9)
    assert residues.max() < 1


@pytest.mark.parametrize("case", ["swapped", "word", "fraction", "empty", "nan"])
def test_modulator_residues_of_garbled_ratios_fail(case):
    ratios, _, word = modulator(13.3, 20)
    if case == "swapped":
        ratios = np.where(ratios == 14, 13, 14)
    elif case == "word":
        word -= 1
    elif case == "fraction":
        ratios = ratios + 0.5
    elif case == "empty":
        ratios = []
    else:
        ratios = ratios.astype(float)
        ratios[3] = float("nan")
    with pytest.raises(MeasurementError):
        modulator_residues(ratios, word)


@pytest.mark.parametrize("scale, expected", [(1.02, 2.0), (0.97, -3.0), (1.0, 0.0)])
def test_dtc_slope_of_a_known_gain(scale, expected):
    period = 600 * PS
    ratios, _, word = modulator(13.34, 32)
    residues = modulator_residues(ratios, word)
    # an intrinsic delay and 0.5 ps of pattern that does not follow the residue
    delays = 450 * PS + scale * residues * period + 0.5 * PS * np.cos(np.arange(residues.size))
    assert dtc_slope(delays, residues, period) == pytest.approx(expected, abs=0.05)


def test_dtc_slope_reads_half_the_period_as_double():
    residues = np.linspace(0, 0.9, 10)
    delays = 450 * PS + residues * 600 * PS
    assert dtc_slope(delays, residues, 300 * PS) == pytest.approx(100.0, abs=1e-6)
    assert dtc_slope(delays[::-1], residues[::-1], 600 * PS) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case", ["lengths", "narrow", "period", "few", "nan"])
def test_dtc_slope_of_garbled_input_fails(case):
    residues = np.linspace(0, 0.9, 10)
    delays = 450 * PS + residues * 600 * PS
    period = 600 * PS
    if case == "lengths":
        delays = delays[:-1]
    elif case == "narrow":
        residues = residues / 10
    elif case == "period":
        period = -period
    elif case == "few":
        delays, residues = delays[:4], residues[:4]
    else:
        delays[2] = float("nan")
    with pytest.raises(MeasurementError):
        dtc_slope(delays, residues, period)


# the oscillator's frequency at the preset, from a run's hold

def held_oscillator(frequency, offset, stop=40 * NS, step=4 * PS):
    time = np.arange(0, stop, step)
    return time, 0.3 * np.sin(2 * np.pi * frequency * time), np.full(time.size, 0.69 + offset)


def test_hold_frequency_takes_the_tuning_offset_out():
    # 1.668 GHz with the tuning node 3 mV above the preset at 74 MHz/V is 222 kHz above the preset's frequency
    time, osc, vtune = held_oscillator(1.668e9, 3e-3)
    frequency, offset = hold_frequency(time, osc, vtune, 14 * NS, 36 * NS, 0.69, 74e6)
    assert offset == pytest.approx(3e-3, abs=1e-9)
    assert frequency == pytest.approx(1.668e9 - 74e6 * 3e-3, abs=2e3)

    # the tuning node below the preset, or a falling gain, moves the answer the other way
    time, osc, vtune = held_oscillator(1.668e9, -3e-3)
    assert hold_frequency(time, osc, vtune, 14 * NS, 36 * NS, 0.69, 74e6)[0] == pytest.approx(1.668222e9, abs=2e3)
    assert hold_frequency(time, osc, vtune, 14 * NS, 36 * NS, 0.69, -74e6)[0] == pytest.approx(1.667778e9, abs=2e3)


def test_hold_frequency_reads_only_the_hold():
    # the oscillator runs 1% fast before 14 ns and 1% slow after 36 ns, both outside the hold
    time = np.arange(0, 50 * NS, 4 * PS)
    frequency = np.where(time < 14 * NS, 1.01, np.where(time > 36 * NS, 0.99, 1.0)) * 1.668e9
    osc = 0.3 * np.sin(2 * np.pi * np.cumsum(frequency) * 4 * PS)
    vtune = np.full(time.size, 0.69)
    assert hold_frequency(time, osc, vtune, 14 * NS, 36 * NS, 0.69, 74e6)[0] == pytest.approx(1.668e9, rel=2e-5)


@pytest.mark.parametrize("case", ["short hold", "reversed", "no swing", "nan tuning", "tuning length", "no gain"])
def test_hold_frequency_refuses_a_garbled_record(case):
    time, osc, vtune = held_oscillator(1.668e9, 0.0)
    start, stop, kv = 14 * NS, 36 * NS, 74e6
    if case == "short hold":
        stop = 20 * NS
    elif case == "reversed":
        start, stop = stop, start
    elif case == "no swing":
        osc = np.full(time.size, 0.3)
    elif case == "nan tuning":
        vtune[100] = np.nan
    elif case == "tuning length":
        vtune = vtune[:-1]
    else:
        kv = None
    with pytest.raises(MeasurementError):
        hold_frequency(time, osc, vtune, start, stop, 0.69, kv)


# the filter's net charge over each cycle

def filter_record(charges, c2=2.4e-12, c1=22e-12, relax=0.0, dip=0.0):
    """C2 and C1 voltages of a filter that takes charges (C) in pulses at 10 + 8k ns, each shared at once by
    C2 and C1 in proportion, with a dip of C2 alone (V) that recovers 3 ns after the pulse, and a relaxation
    that moves charge from C2 into C1 at relax (V of C2) a cycle, which leaves the total as it is."""
    time = np.arange(0, 10 * NS + 8 * NS * (len(charges) + 1), 10 * PS)
    v2, v1 = np.full(time.size, 0.6), np.full(time.size, 0.6)
    for index, charge in enumerate(charges):
        start = 10 * NS + 8 * NS * index
        after = time >= start + 0.3 * NS
        v2[after] += charge / (c2 + c1)
        v1[after] += charge / (c2 + c1)
        recovering = after & (time < start + 3.3 * NS)
        v2[recovering] -= dip * (1 - (time[recovering] - start - 0.3 * NS) / (3 * NS))
    shift = relax * time / (8 * NS)
    return time, v2 - shift, v1 + shift * c2 / c1, 10 * NS + 8 * NS * np.arange(len(charges) + 1)


def test_cycle_corrections_count_the_charge_of_each_cycle():
    charges = np.array([-2.75, 3.79, 5.03, -0.5]) * 1e-15
    time, v2, v1, starts = filter_record(charges, dip=0.8e-3)
    errors = np.array([50, 50, 50, 50]) * PS
    count, found = cycle_corrections(time, v2, v1, 2.4e-12, 22e-12, starts, errors, 1.2 * NS, 0.2 * NS)
    assert found == pytest.approx(charges, abs=1e-18)
    assert count == 2

    # the same charges with the feedback early are right where they are negative
    assert cycle_corrections(time, v2, v1, 2.4e-12, 22e-12, starts, -errors, 1.2 * NS, 0.2 * NS)[0] == 2


def test_cycle_corrections_leave_out_the_share_between_c2_and_c1():
    charges = np.array([4.0, 4.0, 4.0]) * 1e-15
    time, v2, v1, starts = filter_record(charges, relax=1e-3)
    errors = np.full(3, 50 * PS)
    count, found = cycle_corrections(time, v2, v1, 2.4e-12, 22e-12, starts, errors, 1.2 * NS, 0.2 * NS)
    assert count == 0
    assert found == pytest.approx(charges, rel=1e-3)

    # with C1 taken a factor of 2 too small, the relaxation and half of C1's share go missing
    step2 = charges / 24.4e-12 - 1e-3
    step1 = charges / 24.4e-12 + 1e-3 * 2.4 / 22
    assert cycle_corrections(time, v2, v1, 2.4e-12, 11e-12, starts, errors, 1.2 * NS, 0.2 * NS)[1] == \
        pytest.approx(2.4e-12 * step2 + 11e-12 * step1, rel=1e-3)


@pytest.mark.parametrize("case", ["starts", "nan", "c1 length", "capacitance", "order"])
def test_cycle_corrections_refuse_a_garbled_record(case):
    time, v2, v1, starts = filter_record(np.array([4.0, 4.0]) * 1e-15)
    errors, c1 = np.full(2, 50 * PS), 22e-12
    if case == "starts":
        starts = starts[:-1]
    elif case == "nan":
        v1[50] = np.nan
    elif case == "c1 length":
        v1 = v1[:-1]
    elif case == "capacitance":
        c1 = -c1
    else:
        starts = starts[::-1]
    with pytest.raises(MeasurementError):
        cycle_corrections(time, v2, v1, 2.4e-12, c1, starts, errors, 1.2 * NS, 0.2 * NS)
