"""Self-checking cases of synth_ctrl against the loop model's blocks at a corner."""

import os

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

import bench
from bench import Bench, result
from suisen import model, plant

# sequencer states
IDLE, CAL_CLOSE, RUN, FAIL = 0, 5, 15, 17
START, RECAL, LMS_EN = 0x1, 0x2, 0x4
# cold start with four slots: calibration, four searches and the lock wait
START_LIMIT = 700000
RELOCK_US = 3.0
MARGIN_V = 0.35
GAIN_TOLERANCE = 0.03
LMS_TOLERANCE = 0.01
OFFSET_TOLERANCE_PS = 2.0
# cycles at a word for the gain and offset to settle
SETTLE_CYCLES = 30000
# cycles after a word change over which its relock is judged, 12 us
RECORD_CYCLES = 1500


def case_name():
    return os.environ["LOGIC_CASE"]


def check(checks, name, passed, detail):
    checks.append(dict(name=name, passed=bool(passed), detail=detail))


def true_gain(parts, word, dtc_scale=1.0):
    """Fine steps in one divider input period: the gain that the LMS should reach."""
    return 1 / (word * model.REFERENCE_HZ * parts.dtc.fine_step * dtc_scale)


def check_gain(checks, name, parts, word, lms, start=None):
    """The LMS gain against the DTC's period over its fine step, within LMS_TOLERANCE."""
    wanted = true_gain(parts, word)
    error = lms["gain"] / wanted - 1
    since = "" if start is None else f" from {start}"
    check(checks, name, abs(error) <= LMS_TOLERANCE,
          f"gain {lms['gain']}{since} against {wanted:.1f} ({error * 100:+.2f}%)")
    return wanted


def balance_error(the_plant, trim):
    """Arbiter decision point at the trim less the pump's zero-charge offset at the present tuning voltage, s."""
    zero = the_plant.curve.zero() + the_plant.parts.zero_shift(the_plant.v2)
    return the_plant.arbiter.threshold(trim) + the_plant.arbiter_shift - zero


def middle_word(parts, band):
    return parts.tank.frequency(band, parts.taps["middle"]) / model.REFERENCE_HZ


async def start(dut, the_plant, slots=(), select=0, cal_word=None, preset=None, cal_adapt=None, sign_lag_ps=None):
    """Reset, settings and slots written, CTRL.start: returns the bench once the sequencer runs or has failed."""
    test = Bench(dut, the_plant, sign_lag_ps=sign_lag_ps)
    cocotb.start_soon(test.drive())
    await test.reset()
    if cal_word is not None:
        await test.write(bench.CAL_WORD, plant.pack_word(cal_word))
    if preset is not None:
        gain, weight, offset = preset
        await test.write(bench.PRESET, gain | (weight << 16) | (offset << 24))
    if cal_adapt is not None:
        await test.write(bench.CAL_EDGES, cal_adapt | (8192 << 16))
    # a slot given as None is left invalid
    for slot, word in enumerate(slots):
        if word is not None:
            await test.set_slot(slot, word)
    await test.write(bench.SELECT, select)
    await test.write(bench.INTR_ENABLE, 0x7)
    await test.write(bench.CTRL, START | LMS_EN)
    test.start_cycle = test.cycles()
    test.lock_seen = False
    test.lock_watch = cocotb.start_soon(watch_lock(test))
    await test.state_in((RUN, FAIL), START_LIMIT)
    return test


STATE_NAMES = ["idle", "bias", "oscillator start", "calibration load", "calibration search", "calibration loop",
               "tap-weight average", "calibration settle", "calibration snapshot", "next slot", "slot division",
               "slot load", "slot search", "select snapshot", "select load", "run", "recalibration load", "fail"]


async def watch_lock(test):
    """Whether lock_o ever rises, and the sequencer state that a failure left."""
    dut = test.dut
    last = test.state()
    test.failed_from = None
    while True:
        await First(RisingEdge(dut.lock_o), dut.u_ctrl.u_sequencer.state_q.value_change)
        if int(dut.lock_o.value):
            test.lock_seen = True
        state = test.state()
        if state == FAIL and last != FAIL:
            test.failed_from = STATE_NAMES[last]
        last = state


def corner_parts(corner="tt"):
    parts, arbiter, run = bench.parts_of(corner)
    return parts, arbiter, run


async def ended_in_run(test, checks):
    check(checks, "sequencer reached run", test.state() == RUN,
          f"state {test.state()} after {test.cycles() - test.start_cycle} reference cycles")
    return test.state() == RUN


async def lock_within(test, limit_us):
    """Reference cycles until lock_o rises, or None."""
    return await test.lock_rises(int(limit_us * 1e-6 * model.REFERENCE_HZ))


# cold start: band choice and gain measurement (R1)

async def cold_start_case(dut, word_of_parts, gain_scale=1.0):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter, gain_scale=gain_scale)
    word = round(word_of_parts(parts), 5)
    test = await start(dut, the_plant, slots=[word])
    checks = []
    figures = dict(word=word, gain_scale=gain_scale, fit=run)
    if await ended_in_run(test, checks):
        band, trim = await test.slot_codes(0)
        landing = the_plant.landing(band, word)
        low, high = MARGIN_V, parts.usable[1] + 0.3 - MARGIN_V
        check(checks, "landing between 0.35 V and vdd less 0.35 V", landing is not None and low <= landing <= high,
              f"band {band}, landing {landing} V")
        # The slot search is the last search, so its count difference is still in band_search. The model
        # counts the same windows on the plant's curve at the taps that bracket the landing.
        delta = int(dut.u_ctrl.u_band_search.delta_q.value)
        measured = delta * word * model.REFERENCE_HZ / (model.GAIN_WINDOW * model.TAP_SPACING)
        taps = ("low", "middle") if landing is not None and landing < parts.taps["middle"] else ("middle", "high")
        counts = [model.counted(the_plant.band_frequency(band, parts.taps["middle"] + (parts.taps[tap]
                  - parts.taps["middle"]) * gain_scale), word) for tap in taps]
        expected = (counts[1] - counts[0]) * word * model.REFERENCE_HZ / (model.GAIN_WINDOW * model.TAP_SPACING)
        error = measured / expected - 1
        check(checks, "measured gain within 3% of the model's", abs(error) <= GAIN_TOLERANCE,
              f"{delta} counts against the model's {counts[1] - counts[0]}, {measured / 1e6:.2f} MHz/V "
              f"({error * 100:+.2f}%)")
        local = the_plant.kv(band, landing) if landing is not None else float("nan")
        figures["local_gain_error_pct"] = (measured / local - 1) * 100
        figures.update(band=band, trim=trim, landing_v=landing, gain_error_pct=error * 100)
        cycles = await lock_within(test, RELOCK_US * 4)
        check(checks, "lock after the start", cycles is not None, f"{cycles} cycles after run")
    result(case_name(), checks, figures)


@cocotb.test()
async def band_centre(dut):
    await cold_start_case(dut, lambda parts: middle_word(parts, 8))


@cocotb.test()
async def band_midway(dut):
    await cold_start_case(dut, lambda parts: 0.5 * (middle_word(parts, 8) + middle_word(parts, 9)))


@cocotb.test()
async def gain_low(dut):
    await cold_start_case(dut, lambda parts: 0.5 * (middle_word(parts, 6) + middle_word(parts, 7)), gain_scale=0.8)


@cocotb.test()
async def gain_high(dut):
    await cold_start_case(dut, lambda parts: 0.5 * (middle_word(parts, 6) + middle_word(parts, 7)), gain_scale=1.28)


# calibration from the typical presets at the slow and fast corners (B3)

async def preset_case(dut, corner):
    parts, arbiter, run = corner_parts(corner)
    the_plant = plant.Plant(parts, arbiter)
    test = await start(dut, the_plant)
    checks = []
    lms = test.lms()
    await ended_in_run(test, checks)
    check(checks, "no calibration failure", not int(dut.u_ctrl.u_sequencer.cal_fail_q.value) and not lms["failed"],
          f"cal_fail {int(dut.u_ctrl.u_sequencer.cal_fail_q.value)}, LMS failed {lms['failed']}")
    wanted = check_gain(checks, "gain converged within 1%", parts, model.CALIBRATION_WORD, lms)
    check(checks, "tap weight off its clamps", 32 < lms["tap_weight"] < 127, f"tap weight {lms['tap_weight']}")
    result(case_name(), checks, dict(corner=corner, fit=run, gain=lms["gain"], wanted=wanted,
                                     tap_weight=lms["tap_weight"], bench_tap_weight=parts.tap_weight))


@cocotb.test()
async def presets_slow(dut):
    await preset_case(dut, "slow")


@cocotb.test()
async def presets_fast(dut):
    await preset_case(dut, "fast")


# word changes with stored codes (S5, M1)

def change_words(parts):
    """A change within a band of 80% of the widest of the middle bands' ranges under the nearest-landing rule,
    centred in it, and 1% changes across the boundary between bands 8 and 9, upward and downward. The bands are
    0.8 to 1.0% apart, so no 1% change keeps its band."""
    def centre(band):
        return 0.25 * (middle_word(parts, band - 1) + 2 * middle_word(parts, band) + middle_word(parts, band + 1))

    def width(band):
        return 0.5 * (middle_word(parts, band - 1) - middle_word(parts, band + 1)) / middle_word(parts, band)
    # the fit holds only the bands that the landing points use, so both neighbours must be among them
    measured = parts.tank.fits
    band = max((band for band in range(5, 10) if band - 1 in measured and band + 1 in measured), key=width)
    inside, step = centre(band), 0.4 * width(band)
    boundary = 0.5 * (middle_word(parts, 8) + middle_word(parts, 9))
    return [inside * (1 - step), inside * (1 + step), boundary * 0.995, boundary * 1.005]


def log_frequency(test):
    """Each closed-loop feedback edge's reference edge (s) and the frequency that the integrating capacitor gives
    there (Hz), appended to the list returned."""
    record = []

    def hook(bench_, out, pair):
        if pair is not None and bench_.plant.closed:
            record.append((pair[0], bench_.plant.integrated_frequency(pair[0])))
    test.on_edge.append(hook)
    return record


@cocotb.test()
async def word_changes(dut):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter)
    words = [round(word, 5) for word in change_words(parts)]
    test = await start(dut, the_plant, slots=words, select=0)
    periods = log_frequency(test)
    checks = []
    figures = dict(words=words, fit=run, lock_rise_us={}, relock_us={})
    if await ended_in_run(test, checks):
        check(checks, "first lock", await lock_within(test, 20) is not None, "slot 0")
        bands = [(await test.slot_codes(slot))[0] for slot in range(4)]
        figures["bands"] = bands
        check(checks, "the within-band change keeps its band", bands[0] == bands[1], f"bands {bands}")
        check(checks, "the boundary changes cross a band", bands[2] != bands[3], f"bands {bands}")
        for old, new in ((0, 1), (2, 3), (3, 2)):
            # the move to the old word is not judged
            if await test.read(bench.SELECT) != old:
                await test.write(bench.SELECT, old)
                await lock_within(test, 20)
                await test.cycles_of(512)
            await test.write(bench.INTR_STATE, 0x7)
            first = len(periods)
            await test.write(bench.SELECT, new)
            written = test.seconds(get_sim_time("ps"))
            fell = await test.lock_falls(4)
            cycles = await lock_within(test, RELOCK_US)
            label = f"{words[old]:.5f} to {words[new]:.5f} (band {bands[old]} to {bands[new]})"
            check(checks, f"lock falls at the write, {label}", fell is not None, f"{fell} cycles")
            check(checks, f"lock within 3 us, {label}", cycles is not None,
                  f"{None if cycles is None else cycles * 8e-3:.3} us" if cycles is not None else "no lock")
            figures["lock_rise_us"][label] = None if cycles is None else (cycles + 4) * 8e-3
            await test.cycles_of(RECORD_CYCLES - (0 if cycles is None else cycles + 4))
            interrupts = await test.read(bench.INTR_STATE)
            check(checks, f"no loss-of-lock or time-out interrupt, {label}", interrupts & 0x5 == 0,
                  f"INTR_STATE {interrupts:#x}")
            # what the one write loaded: the slot, its codes at the core and its word in the clk_fb domain
            current = int(test.ctrl.u_sequencer.current_q.value)
            check(checks, f"the sequencer's slot is the slot written, {label}", current == new,
                  f"slot {current} after writing {new}")
            codes = (int(dut.band_o.value), int(dut.cp_trim_o.value))
            stored = await test.slot_codes(new)
            check(checks, f"band and trim at the core are the slot's, {label}", codes == stored,
                  f"band {codes[0]} trim {codes[1]}, slot {new} holds band {stored[0]} trim {stored[1]}")
            fed = int(test.ctrl.int_word_q.value) << model.FRACTION_BITS | int(test.ctrl.frac_word_q.value)
            check(checks, f"the word at clk_fb is the slot's, {label}", fed == plant.pack_word(words[new]),
                  f"{plant.word_of(fed >> model.FRACTION_BITS, fed & 0xFFFFFF):.5f}, slot {new} holds {words[new]:.5f}")
            times, frequencies = zip(*periods[first:])
            try:
                relock = plant.relock_time(times, frequencies, words[new], written)
                detail = f"{relock * 1e6:.3f} us"
            except model.ModelError as error:
                relock, detail = None, str(error)
            check(checks, f"frequency within 1 ppm of the new word within 3 us, {label}",
                  relock is not None and relock <= RELOCK_US * 1e-6, detail)
            figures["relock_us"][label] = None if relock is None else round(relock * 1e6, 3)
    result(case_name(), checks, figures)


# near an integer the gain and tap weight hold (M3, S2)

@cocotb.test()
async def near_integer(dut):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter)
    test = await start(dut, the_plant, slots=[13.001])
    checks = []
    figures = dict(fit=run)
    if await ended_in_run(test, checks):
        await lock_within(test, 20)
        before = test.lms()
        await test.cycles_of(16384)
        after = test.lms()
        check(checks, "gain held", after["gain_acc"] == before["gain_acc"],
              f"{before['gain_acc']} to {after['gain_acc']}")
        check(checks, "tap weight held", after["weight_acc"] == before["weight_acc"],
              f"{before['weight_acc']} to {after['weight_acc']}")
        figures.update(before=before, after=after)
    result(case_name(), checks, figures)


# the sign before and after the LMS clock (R6)

@cocotb.test()
async def sign_timing(dut):
    parts, arbiter, run = corner_parts()
    trajectories = []
    for lag_ps in (-200, 1000):
        the_plant = plant.Plant(parts, arbiter)
        trajectory = []
        test = Bench(dut, the_plant, sign_lag_ps=lag_ps)
        lms = dut.u_ctrl.u_lms
        test.on_edge.append(lambda bench_, out, pair, trajectory=trajectory: trajectory.append(
            (int(lms.gain_acc_o.value), int(lms.weight_acc_o.value), int(lms.offset_acc_o.value))))
        task = cocotb.start_soon(test.drive())
        await test.reset()
        await test.write(bench.CAL_EDGES, 12000 | (2048 << 16))
        await test.write(bench.CTRL, START | LMS_EN)
        await test.state_in((RUN, FAIL), START_LIMIT)
        trajectories.append(trajectory)
        task.cancel()
        test.stop()
        await Timer(4 * bench.REFERENCE_PS, unit="ps")
    checks = []
    shorter = min(len(trajectory) for trajectory in trajectories)
    first = next((index for index in range(shorter) if trajectories[0][index] != trajectories[1][index]), None)
    moved = len(set(trajectories[0][:shorter])) > 1
    check(checks, "the coefficients move", moved, f"{len(set(trajectories[0][:shorter]))} distinct values")
    check(checks, "same trajectory with the sign 0.2 ns before and 1 ns after the clock", first is None,
          f"first difference at edge {first} of {shorter}")
    result(case_name(), checks, dict(fit=run, edges=shorter))


# a start with the gain 20% off and the arbiter 40 ps off balance, then 13.25 (S3)

@cocotb.test()
async def gain_and_offset(dut):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter, arbiter_shift=40e-12)
    word = 13.25
    preset = (int(round(1.2 * model.preset_gain(model.CALIBRATION_WORD))), model.PRESET_TAP_WEIGHT,
              model.PRESET_OFFSET)
    test = await start(dut, the_plant, slots=[word], preset=preset)
    checks = []
    figures = dict(fit=run, preset_gain=preset[0])
    if await ended_in_run(test, checks):
        await lock_within(test, 20)
        await test.cycles_of(SETTLE_CYCLES)
        lms = test.lms()
        wanted = check_gain(checks, "gain at 13.25 within 1%", parts, word, lms)
        offset = balance_error(the_plant, lms["offset"]) * 1e12
        check(checks, "offset within 2 ps of the pump's balance", abs(offset) <= OFFSET_TOLERANCE_PS,
              f"trim {lms['offset']}, {offset:+.2f} ps")
        figures.update(gain=lms["gain"], wanted=wanted, offset_ps=offset)
    result(case_name(), checks, figures)

# a retune across the landing window (C3)

@cocotb.test()
async def landing_window(dut):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter)
    # the two ends of band 8's range under the nearest-landing rule, just inside its boundaries
    words = [round(0.5 * (middle_word(parts, 8) + middle_word(parts, 9)) * 1.001, 5),
             round(0.5 * (middle_word(parts, 7) + middle_word(parts, 8)) * 0.999, 5)]
    test = await start(dut, the_plant, slots=words)
    checks = []
    figures = dict(fit=run, words=words, offsets_ps=[])
    if await ended_in_run(test, checks):
        await lock_within(test, 20)
        for slot in (1, 0):
            await test.write(bench.SELECT, slot)
            await lock_within(test, RELOCK_US * 2)
            await test.cycles_of(8192)
            offset = balance_error(the_plant, test.lms()["offset"]) * 1e12
            figures["offsets_ps"].append(offset)
            figures.setdefault("trims", []).append(test.lms()["offset"])
            figures.setdefault("vtune", []).append(the_plant.v2)
            check(checks, f"offset within 2 ps of the pump's zero at {the_plant.v2:.3f} V",
                  abs(offset) <= OFFSET_TOLERANCE_PS, f"{offset:+.2f} ps")
    result(case_name(), checks, figures)


# LMS convergence from a 20% gain error at a stored slot, the tap weight held since the calibration (and the
# logic fault at 13.44)

async def convergence_case(dut, word, scale):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter)
    test = await start(dut, the_plant, slots=[word, word])
    checks = []
    figures = dict(fit=run, word=word, scale=scale)
    if await ended_in_run(test, checks):
        await lock_within(test, 20)
        address = bench.SLOT + bench.SLOT_STRIDE + bench.GAIN
        stored = await test.read(address)
        await test.write(address, int(stored * scale))
        await test.write(bench.SELECT, 1)
        await lock_within(test, 20)
        await test.cycles_of(SETTLE_CYCLES)
        lms = test.lms()
        wanted = check_gain(checks, "gain converged within 1%", parts, word, lms, start=int(stored * scale) >> 12)
        figures.update(gain=lms["gain"], wanted=wanted, start=int(stored * scale) >> 12)
    result(case_name(), checks, figures)


@cocotb.test()
async def lms_12p8(dut):
    await convergence_case(dut, 12.8, 1.2)


@cocotb.test()
async def lms_13p44(dut):
    await convergence_case(dut, 13.44, 0.8)


# recalibration between bursts, on a slot after an invalid one

@cocotb.test()
async def recalibration(dut):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter)
    word = round(middle_word(parts, 8), 5)
    test = await start(dut, the_plant, slots=[None, word], select=1)
    checks = []
    figures = dict(fit=run, word=word)
    if await ended_in_run(test, checks):
        await lock_within(test, 20)
        sequencer = dut.u_ctrl.u_sequencer
        calibrated = int(sequencer.cal_gain_q.value)
        cal_word, packed = plant.pack_word(model.CALIBRATION_WORD), plant.pack_word(word)
        scaled = (calibrated * cal_word + packed // 2) // packed
        stored = await test.read(bench.SLOT + bench.SLOT_STRIDE + bench.GAIN)
        check(checks, "slot gain scaled from the calibration", stored == scaled,
              f"{stored} against {calibrated} x {cal_word} / {packed} = {scaled}")
        await test.write(bench.CTRL, RECAL | LMS_EN)
        left = await test.until(lambda: test.state() != RUN, 16, dut.u_ctrl.u_sequencer.state_q)
        back = await test.state_in((RUN, FAIL), START_LIMIT)
        check(checks, "recalibration ran and returned to the slot", left is not None and back is not None
              and test.state() == RUN and int(dut.u_ctrl.u_sequencer.current_q.value) == 1, f"state {test.state()}")
        await lock_within(test, 20)
        await test.cycles_of(SETTLE_CYCLES // 2)
        check(checks, "no calibration failure", not int(sequencer.cal_fail_q.value), "after the recalibration")
        check_gain(checks, "gain within 1% after the recalibration", parts, word, test.lms())
        check(checks, "lock after the recalibration", int(dut.lock_o.value), "")
        figures.update(calibrated=calibrated, scaled=scaled)
    result(case_name(), checks, figures)


# a calibration that can't succeed

@cocotb.test()
async def calibration_fails(dut):
    parts, arbiter, run = corner_parts()
    # a DTC a quarter as long needs a tap weight past the fine stage's 127 steps
    the_plant = plant.Plant(parts, arbiter, dtc_scale=0.25)
    test = await start(dut, the_plant)
    await test.cycles_of(2)
    checks = []
    check(checks, "calibration failure flag", int(dut.u_ctrl.u_sequencer.cal_fail_q.value),
          f"state {test.state()}, failed in the {test.failed_from} state")
    interrupts = await test.read(bench.INTR_STATE)
    check(checks, "interrupt", interrupts & 0x2 and int(dut.irq_o.value), f"INTR_STATE {interrupts:#x}")
    check(checks, "lock never claimed", not test.lock_seen, f"lock seen {test.lock_seen}")
    result(case_name(), checks, dict(fit=run, lms=test.lms(), failed_from=test.failed_from,
                                     wanted_gain=true_gain(parts, model.CALIBRATION_WORD, 0.25)))


# a real loss of lock

@cocotb.test()
async def loss_of_lock(dut):
    parts, arbiter, run = corner_parts()
    the_plant = plant.Plant(parts, arbiter)
    test = await start(dut, the_plant, slots=[middle_word(parts, 8)])
    checks = []
    if await ended_in_run(test, checks):
        await lock_within(test, 20)
        await test.cycles_of(256)
        await test.write(bench.INTR_STATE, 0x7)
        the_plant.jump(2e-9)
        fell = await test.lock_falls(512)
        await test.cycles_of(64)
        interrupts = await test.read(bench.INTR_STATE)
        check(checks, "lock falls", fell is not None, f"{fell} cycles after a 2 ns step of the reference's phase")
        check(checks, "loss-of-lock interrupt", interrupts & 0x1 and int(dut.irq_o.value), f"INTR_STATE {interrupts:#x}")
    result(case_name(), checks, dict(fit=run))


# the register map as the host sees it

@cocotb.test()
async def registers(dut):
    parts, arbiter, run = corner_parts()
    test = Bench(dut, plant.Plant(parts, arbiter))
    cocotb.start_soon(test.drive())
    await test.reset()
    checks = []
    resets = {bench.CAL_WORD: plant.pack_word(model.CALIBRATION_WORD), bench.BAND_WINDOW: 2048 | (128 << 16),
              bench.GAIN_WINDOW: 16384 | (250 << 16), bench.LOCK: model.LOCK_DETECT_CYCLES | (1250 << 16),
              bench.PRESET: model.preset_gain(model.CALIBRATION_WORD) | (model.PRESET_TAP_WEIGHT << 16)
              | (model.PRESET_OFFSET << 24)}
    for address, value in resets.items():
        read = await test.read(address)
        check(checks, f"reset value at {address:#04x}", read == value, f"{read:#x} against {value:#x}")
    for slot in range(4):
        word = 12.8 + 0.1 * slot
        await test.set_slot(slot, word)
    for slot in range(4):
        read = await test.read(bench.SLOT + slot * bench.SLOT_STRIDE + bench.WORD)
        wanted = plant.pack_word(12.8 + 0.1 * slot) | (1 << 31)
        check(checks, f"slot {slot} word", read == wanted, f"{read:#x} against {wanted:#x}")
    check(checks, "idle outputs", int(dut.bias_en_o.value) == 0 and int(dut.lock_o.value) == 0, "after reset")
    result(case_name(), checks, dict(fit=run))


# every output known after reset, with clk_fb not yet running

OUTPUTS = ["pready_o", "prdata_o", "pslverr_o", "bias_en_o", "pfd_en_o", "hold_o", "tap_lo_o",
           "tap_hi_o", "band_o", "cp_trim_o", "pfd_trim_o", "p0_o", "p1_o", "p2_o", "dtc_code_o", "lock_o", "irq_o"]


@cocotb.test()
async def reset_outputs(dut):
    for name in ("psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i", "sign_i", "win_i", "clk_fb"):
        getattr(dut, name).value = 0
    dut.rst_ni.value = 0
    for _ in range(8):
        dut.clk_ref.value = 1
        await Timer(bench.REFERENCE_PS // 2, unit="ps")
        dut.clk_ref.value = 0
        await Timer(bench.REFERENCE_PS // 2, unit="ps")
    dut.rst_ni.value = 1
    for _ in range(8):
        dut.clk_ref.value = 1
        await Timer(bench.REFERENCE_PS // 2, unit="ps")
        dut.clk_ref.value = 0
        await Timer(bench.REFERENCE_PS // 2, unit="ps")
    unknown = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        unknown += [f"{name}[{len(text) - 1 - index}]" for index, bit in enumerate(text) if bit not in "01"]
    missing = [name for name in OUTPUTS if not hasattr(dut, name)]
    checks = [dict(name="every output known", passed=not unknown and not missing, detail=", ".join(unknown) or "none")]
    result(case_name(), checks, dict(unknown_outputs=len(unknown), outputs=len(OUTPUTS)))
