import copy

import numpy as np
import pytest

from suisen import model
from test_model import make_parts

# the pump's zero in make_parts is at +3 ps
ARBITER = model.Arbiter(5e-12, 1.14e-12)


def true_gain(word, parts):
    return 1 / (word * model.REFERENCE_HZ * parts.dtc.fine_step)


class IdealDtc:
    """Delay exactly the residue of the code's edge times one input period, plus an error of the residue."""

    fine_step = 0.7e-12

    def __init__(self, error=lambda residue: 0.0):
        self.loop = None
        self.error = error

    def delay(self, code):
        residue = self.loop.coder.residue_q / (1 << model.FRACTION_BITS)
        return residue / (self.loop.codes["word"] * model.REFERENCE_HZ) + self.error(residue)


def ideal_loop(word, error=lambda residue: 0.0):
    parts = make_parts()
    loop = model.Loop(parts, model.choose(parts, word))
    parts.dtc = IdealDtc(error)
    parts.dtc.loop = loop
    return loop


# spur

def test_ideal_dtc_and_linear_pump_leave_no_spur_above_the_floor():
    dbc, _ = model.spur_of(ideal_loop(13.237))
    assert dbc < -150


def test_sawtooth_gives_the_spur_of_its_fundamental_by_hand():
    # +-1 ps over the residue ramp: its fundamental is 2/pi ps, and 13.002 puts it at 250 kHz, well inside the loop
    # the closed loop passes it with its gain there, a little above one
    word, peak = 13.002, 1e-12
    loop = ideal_loop(word, lambda residue: peak * (2 * residue - 1))
    dbc, frequency = model.spur_of(loop)
    loop_gain = model.open_loop(loop.parts, loop.codes, [frequency])[0]
    closed = abs(loop_gain / (1 + loop_gain))
    assert 1 < closed < 1.2
    expected = 20 * np.log10(np.pi * word * model.REFERENCE_HZ * 2 * peak / np.pi * closed)
    assert frequency == pytest.approx(0.002 * model.REFERENCE_HZ, rel=0.05)
    assert dbc == pytest.approx(expected, abs=0.5)
    doubled, _ = model.spur_of(ideal_loop(word, lambda residue: 2 * peak * (2 * residue - 1)))
    assert doubled - dbc == pytest.approx(6.02, abs=0.1)


def test_tone_reader_finds_a_known_tone_and_refuses_garbled_records():
    cycles = np.arange(16384)
    phases = 1e-4 * np.sin(2 * np.pi * 0.0123 * cycles) + 3e-6 * cycles
    frequencies, amplitudes = model.tones(phases)
    index = np.argmax(amplitudes)
    assert frequencies[index] == pytest.approx(0.0123 * model.REFERENCE_HZ, abs=model.REFERENCE_HZ / 16384)
    assert amplitudes[index] == pytest.approx(1e-4, rel=0.01)
    assert model.spur_dbc(1e-4) == pytest.approx(20 * np.log10(np.pi * 1e-4))
    with pytest.raises(model.ModelError):
        model.tones(np.array([0.0, np.nan] * 100))
    with pytest.raises(model.ModelError):
        model.tones(np.zeros(10))


# calibration

@pytest.mark.parametrize("error", [0.8, 1.2])
def test_calibration_converges_from_a_wrong_gain(error):
    parts = make_parts()
    word = model.CALIBRATION_WORD
    loop = model.calibrate(parts, ARBITER, gain=int(model.preset_gain(word) * error))
    assert loop.lms.gain == pytest.approx(true_gain(word, parts), abs=3)
    assert loop.lms.tap_weight == 95
    assert not loop.lms.failed


def test_tap_weight_finds_a_weight_away_from_its_preset():
    # taps of 70 ps on 0.7 ps fine steps: a weight of 100 against the preset 95, as at the slow corner
    parts = make_parts()
    parts.dtc = model.Dtc(np.arange(16) * 70e-12 + 100e-12, 0.7e-12)
    loop = model.calibrate(parts, ARBITER)
    assert loop.lms.tap_weight == 100
    assert not loop.lms.failed
    dbc, _ = model.spur_of(loop)
    assert dbc < -50


def test_servo_centres_a_far_arbiter_on_the_pumps_balance():
    parts = make_parts()
    arbiter = model.Arbiter(-30e-12, 1.14e-12)
    loop = model.calibrate(parts, arbiter)
    zero = parts.pump.curve(loop.codes["trim"]).zero()
    assert arbiter.threshold(loop.lms.offset) == pytest.approx(zero, abs=3e-12)
    assert loop.lms.offset > model.PRESET_OFFSET + 20


def test_servo_follows_the_pumps_zero_across_the_landing_window_and_slots_keep_their_offsets():
    # 12.80 and 12.87 land at 0.50 and 0.67 V in one band, where the zero moves 5 ps, over four trim steps
    parts = make_parts()
    parts.zero_volts, parts.zero_shifts = np.array([0.4, 0.8]), np.array([0.0, 12e-12])
    loop = model.calibrate(parts, ARBITER, word=12.80)
    low = model.store(loop)
    model.retune(loop, parts, 12.87)
    loop.run(8192)
    high = model.store(loop)
    assert low["band"] == high["band"]
    assert (high["offset_acc"] - low["offset_acc"]) >> model.Lms.OFFSET_FRACTION >= 3
    model.retune(loop, parts, 12.80, slot=low)
    assert loop.lms.offset_acc == low["offset_acc"]
    with pytest.raises(model.ModelError):
        model.retune(loop, parts, 12.88, slot=low)


def fast_repeat(lms):
    for edge in range(model.Lms.REPEAT_WINDOW):
        lms.carry(edge % 3 == 0)
    return lms


def test_updates_pause_on_the_window_flag_and_a_word_change():
    lms = fast_repeat(model.Lms(900, 95, 64, servo_done=True))
    before = (lms.gain_acc, lms.weight_acc, lms.offset_acc)
    for _ in range(10):
        lms.compare(True, True, 1 << 23, 50)
    assert (lms.gain_acc, lms.weight_acc, lms.offset_acc) == before
    lms.word_changed()
    fast_repeat(lms)
    for _ in range(model.LOCK_CYCLES - 1):
        lms.compare(True, False, 0xFFFFFF, 90)
    assert (lms.gain_acc, lms.weight_acc, lms.offset_acc) == before
    for _ in range(10):
        lms.compare(True, False, 0xFFFFFF, 90)
    # late at a large residue and a long fine code: less gain and more weight, the trim later
    assert lms.gain_acc < before[0] and lms.weight_acc < before[1] and lms.offset_acc > before[2]


def test_early_signs_move_every_coefficient_the_other_way():
    lms = fast_repeat(model.Lms(900, 95, 64, servo_done=True))
    before = (lms.gain_acc, lms.weight_acc, lms.offset_acc)
    for _ in range(10):
        lms.compare(False, False, 0xFFFFFF, 90)
    assert lms.gain_acc > before[0] and lms.weight_acc > before[1] and lms.offset_acc < before[2]


def test_gain_and_weight_pause_while_the_residue_repeats_slowly():
    lms = model.Lms(900, 95, 64, servo_done=True)
    for edge in range(model.Lms.REPEAT_WINDOW):
        lms.carry(edge % 3 == 0)
    assert not lms.slow_repeat
    lms.word_changed()
    assert lms.slow_repeat
    for edge in range(model.Lms.REPEAT_WINDOW):
        lms.carry(edge % 100 == 0)
    assert lms.slow_repeat
    gain, weight = lms.gain_acc, lms.weight_acc
    for _ in range(10):
        lms.compare(True, False, 0xFFFFFF, 90)
    assert (lms.gain_acc, lms.weight_acc) == (gain, weight)
    # a word just under an integer carries at almost every edge, and repeats as slowly
    for edge in range(model.Lms.REPEAT_WINDOW):
        lms.carry(edge % 100 != 0)
    assert lms.slow_repeat
    for edge in range(model.Lms.REPEAT_WINDOW):
        lms.carry(edge % 3 == 0)
    assert not lms.slow_repeat


def test_tap_weight_stops_at_the_fine_span_and_a_rail_sets_the_flag():
    lms = fast_repeat(model.Lms(900, 127, 64, servo_done=True))
    for _ in range(model.Lms.RAIL_EDGES + 100):
        lms.compare(False, False, 1 << 23, 127)
    assert lms.tap_weight == 127
    assert lms.failed
    with pytest.raises(model.ModelError):
        model.Lms(900, 128, 64)
    with pytest.raises(model.ModelError):
        model.Lms(900, 95, 128)


def test_calibration_needs_both_the_lms_and_the_arbiter():
    parts = make_parts()
    with pytest.raises(model.ModelError):
        model.Loop(parts, model.choose(parts, 13.0), lms=model.Lms(900, 95, 64))
    with pytest.raises(model.ModelError):
        model.Arbiter(0.0, -1e-12)


def test_fine_table_sets_the_dtc_delay_code_by_code():
    fine = np.arange(128) * 0.7e-12 + 0.1e-12 * np.sin(np.arange(128))
    fine -= fine[0]
    dtc = model.Dtc(np.arange(16) * 66.6e-12, 0.7e-12, fine)
    assert dtc.delay((3 << 7) | 17) == pytest.approx(3 * 66.6e-12 + fine[17])
    with pytest.raises(model.ModelError):
        model.Dtc(np.arange(16) * 66.6e-12, 0.7e-12, fine[:100])
    with pytest.raises(model.ModelError):
        model.Dtc(np.arange(16) * 66.6e-12, 0.7e-12, fine + 1e-12)


def test_servo_and_gain_converge_together_from_a_wrong_gain_and_a_far_arbiter():
    # 20% gain error and the arbiter 40 ps off the pump's balance, calibrated, then a burst at 13.25, whose
    # residue takes four values only
    parts = make_parts()
    arbiter = model.Arbiter(3e-12 + 40e-12, 1.14e-12)
    loop = model.calibrate(parts, arbiter, gain=int(model.preset_gain(model.CALIBRATION_WORD) * 1.2))
    assert loop.lms.tap_weight == 95
    model.retune(loop, parts, 13.25)
    dbc, _ = model.spur_of(loop)
    assert loop.lms.gain == pytest.approx(true_gain(13.25, parts), abs=3)
    assert arbiter.threshold(loop.lms.offset) == pytest.approx(3e-12, abs=3e-12)
    assert dbc < -50


@pytest.mark.parametrize("word", [13.0001, 13.001])
def test_words_next_to_an_integer_keep_the_calibrated_gain(word):
    parts = make_parts()
    loop = model.calibrate(parts, ARBITER)
    model.retune(loop, parts, word)
    scaled = loop.lms.gain_acc
    loop.run(3 * model.Lms.REPEAT_WINDOW)
    assert loop.lms.slow_repeat
    assert abs(loop.lms.gain_acc - scaled) < 1 << model.Lms.GAIN_FRACTION
