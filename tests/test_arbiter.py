import numpy as np
import pytest

from suisen import arbiter, pfd
from suisen.measure import MeasurementError

PS = 1e-12
NS = 1e-9
VDD = 1.2


def swept(first, last, flip):
    """One held sign a ps over the sweep, 1 from the flip on."""
    offsets = np.arange(first, last + 1) * PS
    return offsets, (offsets >= flip * PS).astype(int)


# flip point

@pytest.mark.parametrize("reverse", [False, True])
def test_flip_point_of_a_clean_flip(reverse):
    offsets, signs = swept(-12, 5, -3)
    if reverse:
        offsets, signs = offsets[::-1], signs[::-1]
    assert arbiter.flip_point(offsets, signs) == pytest.approx(-3.5 * PS, abs=1e-6 * PS)
    assert arbiter.flip_span(offsets, signs) == pytest.approx((-4 * PS, -3 * PS), abs=1e-6 * PS)


@pytest.mark.parametrize("reverse", [False, True])
def test_flip_point_of_a_ragged_flip(reverse):
    offsets = np.arange(-4, 4) * PS
    signs = np.array([0, 0, 1, 0, 1, 1, 1, 1])
    if reverse:
        offsets, signs = offsets[::-1], signs[::-1]
    # rises at -2.5 and -0.5 ps, a fall at -1.5 ps
    assert arbiter.flip_point(offsets, signs) == pytest.approx(-1.5 * PS, abs=1e-6 * PS)
    assert arbiter.flip_span(offsets, signs) == pytest.approx((-3 * PS, 0 * PS), abs=1e-6 * PS)


def test_flip_point_on_uneven_offsets():
    offsets = np.array([-60, -50, -40, -30, -20, -10, -0.1, 9.9, 20]) * PS
    signs = np.array([0, 0, 0, 0, 0, 0, 1, 1, 1])
    assert arbiter.flip_point(offsets, signs) == pytest.approx(-5.05 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("signs", [[0] * 8, [1] * 8])
def test_a_sign_that_never_flips_fails(signs):
    with pytest.raises(MeasurementError, match="stays"):
        arbiter.flip_point(np.arange(8) * PS, signs)


def test_a_sign_that_reads_1_for_an_early_feedback_fails():
    offsets, signs = swept(-5, 5, 0)
    with pytest.raises(MeasurementError, match="late feedback"):
        arbiter.flip_point(offsets, 1 - signs)


def test_a_sweep_that_ends_inside_the_flip_fails():
    with pytest.raises(MeasurementError):
        arbiter.flip_point(np.arange(6) * PS, [0, 0, 1, 0, 1, 0])


@pytest.mark.parametrize("case", ["none", "nan", "short", "level", "text", "shared", "shape"])
def test_a_garbled_table_fails(case):
    offsets, signs = swept(-5, 5, 0)
    offsets, signs = list(offsets), list(signs)
    if case == "none":
        signs = None
    elif case == "nan":
        offsets[3] = float("nan")
    elif case == "short":
        signs = signs[:-1]
    elif case == "level":
        signs[2] = 0.6
    elif case == "text":
        signs[2] = "high"
    elif case == "shared":
        offsets[4] = offsets[5]
    elif case == "shape":
        signs = [signs, signs]
    with pytest.raises(MeasurementError):
        arbiter.flip_point(offsets, signs)


# held sign at the logic's sample

def sign_wave(edges, levels):
    """The held sign settling 1 ns after each edge, 30 ps edges."""
    time = np.arange(0, edges[-1] + 8 * NS, 5 * PS)
    corners, volts = [0.0], [levels[0] * VDD]
    for edge, level in zip(edges, levels):
        corners += [edge + 1 * NS, edge + 1 * NS + 30 * PS]
        volts += [volts[-1], level * VDD]
    return time, np.interp(time, corners, volts)


def test_held_signs_read_late_in_each_cycle():
    edges = 4 * NS + 8 * NS * np.arange(5)
    levels = [0, 1, 1, 0, 1]
    time, volts = sign_wave(edges, levels)
    assert arbiter.held_signs(time, volts, edges, VDD).tolist() == levels


def test_a_sign_still_moving_at_the_sample_fails():
    edges = 4 * NS + 8 * NS * np.arange(3)
    time, volts = sign_wave(edges, [0, 1, 0])
    with pytest.raises(MeasurementError, match="sits at"):
        arbiter.held_signs(time, volts, edges, VDD, delay=1 * NS + 15 * PS)


def test_a_sample_past_the_record_fails():
    edges = 4 * NS + 8 * NS * np.arange(3)
    time, volts = sign_wave(edges, [0, 1, 0])
    kept = time < edges[-1] + pfd.SAMPLE_DELAY - 1 * NS
    with pytest.raises(MeasurementError, match="record ends"):
        arbiter.held_signs(time[kept], volts[kept], edges, VDD)


# slope against the trim

def test_slope_from_known_thresholds():
    assert arbiter.trim_step({48: -18.7, 64: -0.5, 80: 17.9}) == pytest.approx((17.9 + 18.7) / 32, rel=1e-3)
    assert arbiter.trim_step({80: 17.9, 48: -18.7}) == pytest.approx(36.6 / 32, rel=1e-9)
    assert arbiter.trim_step({60: 3.0, 70: -2.0}) == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("thresholds", [{64: 0.0}, {}, None, {64: 0.0, 80: float("nan")}, {64: 0.0, 128: 9.0},
                                        {64: 0.0, 80.5: 9.0}, [(64, 0.0), (80, 9.0)]])
def test_slope_needs_two_good_trims(thresholds):
    with pytest.raises(MeasurementError):
        arbiter.trim_step(thresholds)


# sweep plan

def test_fine_offsets_reach_past_the_flip_and_the_zero():
    offsets = arbiter.fine_offsets(-5 * PS, 1.6 * PS)
    assert offsets[0] == pytest.approx(-12 * PS) and offsets[-1] == pytest.approx(5 * PS)
    assert np.diff(offsets) == pytest.approx(np.full(offsets.size - 1, PS))
    alone = arbiter.fine_offsets(-23.5 * PS)
    assert alone[0] == pytest.approx(-31 * PS) and alone[-1] == pytest.approx(-16 * PS)


def test_schedule_holds_the_first_offset_over_the_start():
    rises, held = arbiter.schedule(np.array([-3, -2, -1]) * PS)
    assert held.tolist() == pytest.approx(np.array([-3] * (arbiter.START_CYCLES + 1) + [-2, -1]) * PS)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, arbiter.PERIOD))


def test_deck_straps_the_trims_to_rails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_buf_2 x a vdd vss\n.ends\n")
    text = arbiter.deck("header.spice", cells, 80, np.array([0, 1]) * PS, "data.txt")
    # 80 is bits 4 and 6, the pump's 4 is bit 2
    assert "xpfd ref fb en 0 0 0 0 vdd 0 vdd up upb dn dnb sign win vdd 0 pfd" in text
    assert "xcp up upb dn dnb 0 0 vdd 0 0 0 0 0 out ib_cp vdd 0 cp" in text
    assert "vheld held 0 0.5" in text
    assert "set num_threads=1" in text


def test_measure_needs_the_loop_trim():
    with pytest.raises(MeasurementError):
        arbiter.measure("h", "n", "folder", trims=(48, 80))
