"""Sampled loop model: one state update a reference cycle, parameters fitted from the block benches."""

import copy
import math

import numpy as np

from suisen import pump

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
FRACTION_BITS = 24
WORD_RANGE = (12.8, 13.44)

# Controller constants. The trim aims at 1.03 of the nominal loop gain in lock. ICP_NOMINAL is the PFD and
# pump's charge slope within 15 ps of balance at trim 16, which is what the loop sees in lock, and not the
# pump's DC current (about 126 uA at typical), because the PFD's time gain near balance is about 1.2.
ICP_NOMINAL = 150e-6
KVCO_NOMINAL = 105e6 / 2
LOOP_GAIN_TARGET = 1.03 * ICP_NOMINAL * KVCO_NOMINAL / 12.8
GAIN_WINDOW = 16384
TAP_SPACING = 0.1
LOCK_WINDOW = 80e-12
# the LMS's own lock run, and the lock detector's default count (register LOCK.count)
LOCK_CYCLES = 128
LOCK_DETECT_CYCLES = 64

# relock judged on the 32-cycle mean frequency of the step run less a settled run
RELOCK_WINDOW = 32
RELOCK_PPM = 1.0
SETTLE_CYCLES = 1500
RELOCK_CYCLES = 1000

# phase integration points across a cycle (Simpson)
SUBSTEPS = 8
GAIN_SPAN = 15e-12


class ModelError(ValueError):
    pass


def _finite(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must hold at least {minimum} finite numbers")
    return array


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return value


def frac_word(word):
    return round((word - int(word)) * (1 << FRACTION_BITS)) & ((1 << FRACTION_BITS) - 1)


# controller arithmetic, as in rtl/dsm1.sv and rtl/dtc_coder.sv

class Modulator:
    """First-order accumulator whose ratio runs two clk_fb edges behind, to meet the coder's two stages."""

    def __init__(self, word, residue=0):
        self.load(word)
        self.preset(residue)

    def load(self, word):
        self.int_word = int(math.floor(word)) & 0xF
        self.frac = frac_word(word)

    def _step(self, residue):
        total = residue + self.frac
        return total & 0xFFFFFF, (self.int_word & 0x7) + (total >> FRACTION_BITS)

    def preset(self, residue):
        """Registers as though the accumulator had reached residue with the present word."""
        history = [residue & 0xFFFFFF]
        for _ in range(3):
            history.insert(0, (history[0] - self.frac) & 0xFFFFFF)
        ratios = [self._step(value)[1] for value in history[:3]]
        self.acc = history[3]
        self.ratio_q, self.ratio_next, self.ratio_ahead = ratios
        self.history = history

    def clock(self):
        self.acc, ahead = self._step(self.acc)
        self.ratio_q, self.ratio_next, self.ratio_ahead = self.ratio_next, self.ratio_ahead, ahead

    @property
    def ratio(self):
        return 8 + self.ratio_q

    @property
    def residue(self):
        return self.acc

    @property
    def mean_ratio(self):
        return 8 + (self.int_word & 0x7) + self.frac / (1 << FRACTION_BITS)


class Coder:
    """Residue times gain in fine steps, split into a coarse tap and a clipped fine code, two stages."""

    TAPS = 16

    # the fine stage reaches 127 steps, so the coder takes no longer tap weight
    WEIGHT_RANGE = (32, 127)

    def __init__(self, gain, tap_weight):
        self.gain = int(gain) & 0x3FFF
        self.tap_weight = int(tap_weight) & 0xFF
        self.delay_q = 0
        self.code_q = 0
        self.residue_q = self.residue_d = 0

    def delay(self, residue):
        return ((residue * self.gain + (1 << 23)) >> FRACTION_BITS) & 0x3FFF

    def split(self, delay):
        weight = min(max(self.tap_weight, self.WEIGHT_RANGE[0]), self.WEIGHT_RANGE[1])
        thresholds = [(k * weight) & 0x1FFF for k in range(self.TAPS)]
        reached = [delay >= threshold for threshold in thresholds] + [False]
        tap = 0
        for bit in range(4):
            for position in range(1 << bit, self.TAPS, 2 << bit):
                if reached[position] and not reached[position + (1 << bit)]:
                    tap |= 1 << bit
        rest = (delay - thresholds[tap]) & 0x3FFF
        return (tap << 7) | min(rest, 127)

    def preset(self, residues):
        """Registers as though the last two residues clocked in were residues[0] then residues[1]."""
        self.code_q = self.split(self.delay(residues[0]))
        self.delay_q = self.delay(residues[1])
        self.residue_q, self.residue_d = residues[0], residues[1]

    def clock(self, residue):
        self.code_q, self.delay_q = self.split(self.delay_q), self.delay(residue)
        self.residue_q, self.residue_d = self.residue_d, residue


class Lms:
    """Sign-data LMS of the controller on the DTC gain, the coarse tap weight and the arbiter's offset trim, as
    rtl/lms.sv computes it.

    Each sign comes from the arbiter at one feedback edge. The logic takes it on the falling clk_fb edge after
    the comparison and once more on the next rising edge, and updates on the rising edge after that, so the
    coder's next stage sees it SIGN_DELAY edges after its own edge. The sign is paired with the residue and
    the fine code of the edge that made it, and the lock run is judged on the same entry. The offset servo
    moves the trim one accumulator step toward equal early and late decisions. The gain is regressed on the
    residue and the tap weight on the fine code's distance from the middle of its range (twice the code less
    the weight, on taps whose whole fine range the period reaches), because the coarse code follows the
    residue and gives the tap weight no error of its own. All three pause while the entry's window flag is
    set and until lock returns after a word change; the gain and the tap weight also pause at words whose
    residue repeats below about 5 MHz, and until the servo has run SERVO_FIRST edges. The tap weight adapts
    only while adapt_weight is set; average() stores its mean over WEIGHT_EDGES edges and holds it."""

    GAIN_FRACTION = 12
    WEIGHT_FRACTION = 12
    OFFSET_FRACTION = 4
    DATA_BITS = 8
    SIGN_DELAY = 3
    WEIGHT_EDGES = 16384
    SERVO_FIRST = 2048
    REPEAT_WINDOW = 1024
    # carries a window under which the residue repeats below 5 MHz (41 of 1024 cycles is 5.0 MHz)
    REPEAT_CARRIES = 41
    RAIL_EDGES = 4096
    GAIN_RANGE = (0, (1 << 14) - 1)
    # the fine stage stops at 127, so a weight above it could not be reached
    WEIGHT_RANGE = (32, 127)
    OFFSET_RANGE = (0, 127)

    def __init__(self, gain, tap_weight, offset, servo_done=False):
        self.adapt_gain = self.adapt_weight = True
        self.gain_acc = int(gain) << self.GAIN_FRACTION
        self.weight_acc = int(tap_weight) << self.WEIGHT_FRACTION
        self.offset_acc = int(offset) << self.OFFSET_FRACTION
        self._check()
        self.pipeline = []
        self.servo_edges = self.SERVO_FIRST if servo_done else 0
        # the gain and tap weight wait for a whole window of the word's carries
        self.window_edges = self.window_carries = 0
        self.slow_repeat = True
        self.locked = True
        self.lock_run = 0
        self.rail_edges = dict(gain=0, weight=0, offset=0)
        self.failed = False
        self.average_left = self.average_sum = 0

    def _check(self):
        for name, value, (low, high) in (("gain", self.gain, self.GAIN_RANGE),
                                         ("tap weight", self.tap_weight, self.WEIGHT_RANGE),
                                         ("offset", self.offset, self.OFFSET_RANGE)):
            if not low <= value <= high:
                raise ModelError(f"LMS {name} {value} lies outside {low} to {high}")

    @property
    def gain(self):
        return self.gain_acc >> self.GAIN_FRACTION

    @property
    def tap_weight(self):
        return self.weight_acc >> self.WEIGHT_FRACTION

    @property
    def offset(self):
        return self.offset_acc >> self.OFFSET_FRACTION

    def word_changed(self):
        """A new word: lock and its count clear, the signs in flight are dropped, and the carry window starts
        again."""
        self.locked = False
        self.lock_run = 0
        self.pipeline = []
        self.window_edges = self.window_carries = 0
        self.slow_repeat = True

    def carry(self, carried):
        """One feedback edge of the modulator: count its carries over fixed windows."""
        self.window_edges += 1
        self.window_carries += int(carried)
        if self.window_edges == self.REPEAT_WINDOW:
            repeats = min(self.window_carries, self.REPEAT_WINDOW - self.window_carries)
            self.slow_repeat = repeats < self.REPEAT_CARRIES
            self.window_edges = self.window_carries = 0

    def average(self):
        """Sum the tap weight over the next WEIGHT_EDGES edges, then store the rounded mean and hold it."""
        self.average_left, self.average_sum = self.WEIGHT_EDGES, 0

    def compare(self, late, wide, residue, code):
        """The arbiter's sign, the window flag, and the residue and code of the edge that made them."""
        self.pipeline.append((late, wide, residue, code))
        if len(self.pipeline) > self.SIGN_DELAY:
            entry = self.pipeline.pop(0)
            self.lock_run = 0 if entry[1] else min(self.lock_run + 1, LOCK_CYCLES)
            if self.lock_run >= LOCK_CYCLES:
                self.locked = True
            self._update(*entry)
        if self.average_left:
            self.average_sum += self.tap_weight
            self.average_left -= 1
            if not self.average_left:
                mean = (self.average_sum + self.WEIGHT_EDGES // 2) // self.WEIGHT_EDGES
                self.weight_acc = mean << self.WEIGHT_FRACTION
                self.adapt_weight = False

    def _update(self, late, wide, residue, code):
        if wide or not self.locked:
            return
        sign = 1 if late else -1
        self.offset_acc = self._clamp(self.offset_acc + sign, self.OFFSET_FRACTION, self.OFFSET_RANGE, "offset")
        self.servo_edges += 1
        if self.servo_edges <= self.SERVO_FIRST or self.slow_repeat:
            return
        if self.adapt_gain:
            data = (residue >> (FRACTION_BITS - self.DATA_BITS)) - (1 << (self.DATA_BITS - 1))
            self.gain_acc = self._clamp(self.gain_acc - sign * data, self.GAIN_FRACTION, self.GAIN_RANGE, "gain")
        # Only a tap whose whole fine range the period reaches spreads its fine codes evenly, so only there is
        # the distance free of a mean that a biased sign would turn into a drift.
        tap = (code >> 7) & 0xF
        if self.adapt_weight and (tap + 1) * self.tap_weight <= self.gain:
            distance = 2 * (code & 0x7F) - self.tap_weight + 1
            self.weight_acc = self._clamp(self.weight_acc - sign * distance, self.WEIGHT_FRACTION,
                                          self.WEIGHT_RANGE, "weight")

    def _clamp(self, value, fraction, limits, name):
        low, high = limits[0] << fraction, (limits[1] << fraction) | ((1 << fraction) - 1)
        if value <= low or value >= high:
            self.rail_edges[name] += 1
            if self.rail_edges[name] >= self.RAIL_EDGES:
                self.failed = True
        return min(max(value, low), high)


class Arbiter:
    """The held phase sign: late when the feedback's offset at the PFD's pins lies beyond the arbiter's decision
    point, measured at the middle trim code and moving a step a code."""

    MIDDLE = 64

    def __init__(self, middle, step):
        self.middle = float(middle)
        self.step = _positive("arbiter step a trim code", step)
        if not math.isfinite(self.middle):
            raise ModelError("the arbiter's decision point must be finite")

    def threshold(self, trim):
        return self.middle + (trim - self.MIDDLE) * self.step


# blocks

class Dtc:
    """Delay against code from the DTC bench: every coarse tap at fine 0, and the fine stage's delay at each of
    its 128 codes (a straight line of the fine step when no table is given)."""

    def __init__(self, taps, fine_step, fine=None):
        self.taps = _finite("DTC tap delays", taps, 16)
        self.fine_step = _positive("DTC fine step", fine_step)
        if np.any(np.diff(self.taps) <= 0):
            raise ModelError("DTC tap delays must rise")
        if fine is None:
            self.fine = np.arange(128) * self.fine_step
        else:
            self.fine = _finite("DTC fine delays", fine, 128)
            if self.fine.size != 128 or self.fine[0] != 0 or self.fine[-1] <= 0:
                raise ModelError("the fine delays need 128 codes from zero at code 0, rising to code 127")

    def delay(self, code):
        tap, fine = (code >> 7) & 0xF, code & 0x7F
        return float(self.taps[tap] - self.taps[0] + self.fine[fine])


class PumpCurve:
    """Net charge a reference cycle against feedback offset (positive: feedback late), at one trim."""

    def __init__(self, offsets, charges):
        self.offsets = _finite("offsets", offsets, 5)
        self.charges = _finite("charges", charges, 5)
        if self.charges.size != self.offsets.size or np.any(np.diff(self.offsets) <= 0):
            raise ModelError("the charge curve needs one charge for each rising offset")
        if not (self.offsets[0] <= -GAIN_SPAN and self.offsets[-1] >= GAIN_SPAN):
            raise ModelError("the charge curve must reach past the gain span on both sides of zero")
        self.end_slopes = (np.polyfit(self.offsets[:2], self.charges[:2], 1)[0],
                           np.polyfit(self.offsets[-2:], self.charges[-2:], 1)[0])

    def charge(self, offset):
        if offset < self.offsets[0]:
            return float(self.charges[0] + self.end_slopes[0] * (offset - self.offsets[0]))
        if offset > self.offsets[-1]:
            return float(self.charges[-1] + self.end_slopes[1] * (offset - self.offsets[-1]))
        return float(np.interp(offset, self.offsets, self.charges))

    def zero(self):
        positive = self.charges > 0
        changes = np.flatnonzero(positive[:-1] != positive[1:])
        if changes.size != 1 or positive[changes[0]]:
            raise ModelError("the charge must rise through zero exactly once")
        index = changes[0]
        before, after = self.charges[index], self.charges[index + 1]
        return float(self.offsets[index] - before * (self.offsets[index + 1] - self.offsets[index]) / (after - before))

    def gain(self, span=GAIN_SPAN):
        """Charge slope (A) about the zero-charge offset, the gain in lock."""
        zero = self.zero()
        return (self.charge(zero + span) - self.charge(zero - span)) / (2 * span)


class Pump:
    """Charge curves at the measured trims; a trim between them is interpolated in the trim law's scale."""

    def __init__(self, curves):
        if not curves:
            raise ModelError("no charge curve")
        self.trims = sorted(int(trim) for trim in curves)
        self.curves = {int(trim): curve if isinstance(curve, PumpCurve) else PumpCurve(curve["offsets"], curve["charges"])
                       for trim, curve in curves.items()}
        self.scales = [float(pump.trim_scale(trim)) for trim in self.trims]

    def curve(self, trim):
        if not 0 <= trim <= 31:
            raise ModelError(f"trim {trim} lies outside 0 to 31")
        if trim in self.curves:
            return self.curves[trim]
        if len(self.trims) < 2:
            raise ModelError(f"trim {trim} needs charge curves at two trims or more")
        scale = float(pump.trim_scale(trim))
        upper = int(np.clip(np.searchsorted(self.scales, scale), 1, len(self.trims) - 1))
        low, high = self.curves[self.trims[upper - 1]], self.curves[self.trims[upper]]
        share = (scale - self.scales[upper - 1]) / (self.scales[upper] - self.scales[upper - 1])
        offsets = np.union1d(low.offsets, high.offsets)
        offsets = offsets[(offsets >= max(low.offsets[0], high.offsets[0])) & (offsets <= min(low.offsets[-1], high.offsets[-1]))]
        charges = [(1 - share) * low.charge(offset) + share * high.charge(offset) for offset in offsets]
        self.curves[trim] = PumpCurve(offsets, charges)
        return self.curves[trim]


class Filter:
    """R1 in series with C1, beside C2, where C2 includes the varactor's control capacitance."""

    def __init__(self, r1, c1, c2):
        self.r1, self.c1, self.c2 = (_positive(name, value) for name, value in (("R1", r1), ("C1", c1), ("C2", c2)))
        self.tau = self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)
        self.share = self.c1 / (self.c1 + self.c2)

    def at(self, v2, v1, time):
        """Both capacitor voltages a time after (v2, v1), with no pump current."""
        mean = (self.c1 * v1 + self.c2 * v2) / (self.c1 + self.c2)
        difference = (v2 - v1) * math.exp(-time / self.tau)
        return mean + self.share * difference, mean - (1 - self.share) * difference

    def matrices(self, period):
        """State transition over period and the integral of vtune over it, for the linear loop."""
        decay = math.exp(-period / self.tau)
        mean = np.array([self.c2, self.c1]) / (self.c1 + self.c2)
        spread = np.array([1.0, -1.0])
        to_v2 = mean + self.share * spread * decay
        to_v1 = mean - (1 - self.share) * spread * decay
        integral = mean * period + self.share * spread * self.tau * (1 - decay)
        return np.array([to_v2, to_v1]), integral


class Tank:
    """Divider-input frequency of each band against control voltage, and the bank's switching steps.

    A band change moves the tank's 1/f^2, which is linear in capacitance, by each bit's share as it switches."""

    def __init__(self, vtunes, freqs, steps=None, degree=2):
        self.vtunes = _finite("control voltages", vtunes, degree + 1)
        if not freqs:
            raise ModelError("no band curves")
        self.fits = {}
        for band, values in freqs.items():
            values = _finite(f"band {band} frequencies", values, degree + 1)
            if values.size != self.vtunes.size:
                raise ModelError(f"band {band} has {values.size} frequencies for {self.vtunes.size} voltages")
            self.fits[int(band)] = tuple(float(value) for value in np.polyfit(self.vtunes, values / 2, degree))
        self.steps = steps or {}
        self.bit_weights = self._bit_weights(freqs)

    def _bit_weights(self, freqs):
        bands = sorted(self.fits)
        rows, targets = [], []
        for band in bands:
            values = np.asarray(freqs[band], dtype=float) / 2
            for index, frequency in enumerate(values):
                row = np.zeros(self.vtunes.size + 4)
                row[index] = 1
                row[self.vtunes.size:] = [(band >> bit) & 1 for bit in range(4)]
                rows.append(row)
                targets.append(frequency ** -2)
        solution = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
        return solution[self.vtunes.size:]

    def frequency(self, band, vtune):
        if band not in self.fits:
            raise ModelError(f"band {band} was not measured")
        total = 0.0
        for coefficient in self.fits[band]:
            total = total * vtune + coefficient
        return total

    def gain(self, band, vtune):
        return float(np.polyval(np.polyder(self.fits[band]), vtune))

    def landing(self, band, frequency, low, high):
        """Control voltage at which the band gives the divider-input frequency, or None outside low..high."""
        roots = np.roots(np.array(self.fits[band]) - np.array([0] * (len(self.fits[band]) - 1) + [frequency]))
        real = [float(root.real) for root in roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
        if not real:
            return None
        return min(real, key=lambda volts: abs(volts - 0.5 * (low + high)))

    def share(self, bit, direction, time):
        """Share of a bit's capacitance change reached a time after its code changed."""
        if time <= 0:
            return 0.0
        if bit not in self.steps:
            return 1.0
        times, shares = self.steps[bit][direction]
        return float(np.interp(time, times, shares, left=0.0, right=shares[-1]))

    def switching(self, old, new, vtune, time, frequency=None):
        """Divider-input frequency a time after the band code changed from old to new; frequency(band, vtune)
        gives the bands' settled curves (the measured ones unless given)."""
        frequency = frequency or self.frequency
        if old == new or time <= 0:
            return frequency(old if time <= 0 else new, vtune)
        moved, total = 0.0, 0.0
        for bit in range(4):
            before, after = (old >> bit) & 1, (new >> bit) & 1
            if before != after:
                weight = self.bit_weights[bit] * (after - before)
                moved += weight * self.share(bit, "on" if after else "off", time)
                total += weight
        if total == 0:
            return frequency(new, vtune)
        u_old, u_new = frequency(old, vtune) ** -2, frequency(new, vtune) ** -2
        u = u_old + (u_new - u_old) * moved / total
        return u ** -0.5

    def settled(self, old, new, time):
        if old == new:
            return True
        for bit in range(4):
            before, after = (old >> bit) & 1, (new >> bit) & 1
            if before != after and bit in self.steps:
                times, shares = self.steps[bit]["on" if after else "off"]
                if time < times[-1]:
                    return False
        return True


class Parts:
    """Every block the loop needs, at one corner."""

    def __init__(self, pump_curves, loop_filter, tank, dtc, taps, usable, zero_shifts=None):
        self.pump = pump_curves
        self.zero_volts, self.zero_shifts = (None, None) if zero_shifts is None else (
            _finite("zero-shift voltages", zero_shifts[0], 2), _finite("zero shifts", zero_shifts[1], 2))
        if self.zero_volts is not None and (self.zero_volts.size != self.zero_shifts.size
                                            or np.any(np.diff(self.zero_volts) <= 0)):
            raise ModelError("the pump's zero shifts need one shift for each rising voltage")
        self.filter = loop_filter
        self.tank = tank
        self.dtc = dtc
        self.taps = dict(taps)
        self.usable = tuple(usable)
        for name in ("low", "middle", "high"):
            _positive(f"{name} tap", self.taps.get(name, float("nan")))
        if not self.taps["low"] < self.taps["middle"] < self.taps["high"]:
            raise ModelError("the taps must rise from low to high")

    def zero_shift(self, vtune):
        """Move of the pump's zero-charge offset from its place at the charge curves' voltage."""
        if self.zero_volts is None:
            return 0.0
        return float(np.interp(vtune, self.zero_volts, self.zero_shifts))


def fit(measured, vdd):
    """Parts from the block benches' figures (suisen.blocks.measure), the varactor folded into C2."""
    try:
        values = measured["filter"]
        varactor = measured["varactor"]
        bands = measured["bands"]
        taps = measured["taps"]
        dtc = measured["dtc"]
        charge = measured["charge"]
    except (KeyError, TypeError) as error:
        raise ModelError(f"the block figures lack {error}") from None
    farads = _finite("varactor control capacitance", varactor["farads"])
    if np.any(farads <= 0) or np.any(farads > 10e-12):
        raise ModelError("the varactor's control capacitance lies outside 0 to 10 pF")
    volts = _finite("varactor control voltages", varactor["vtunes"], farads.size)
    if volts.size != farads.size:
        raise ModelError("the varactor's capacitance and voltages differ in length")
    landing = float(np.interp(taps["middle"], volts, farads))
    loop_filter = Filter(values["r1"], values["c1"], values["c2"] + landing)
    tank = Tank(bands["vtunes"], bands["freqs"], steps=_steps(measured.get("bank")))
    fine = measured.get("fine")
    fine = None if fine is None else np.asarray(fine["delays_ps"], dtype=float) * 1e-12
    zeros = measured.get("zeros")
    shifts = None
    if zeros is not None:
        zero_volts = _finite("zero-charge voltages", zeros["volts"], 2)
        offsets = _finite("zero-charge offsets", zeros["offsets"], zero_volts.size)
        shifts = (zero_volts, offsets - float(np.interp(zeros["reference"], zero_volts, offsets)))
    parts = Parts(Pump(charge), loop_filter, tank,
                  Dtc(np.asarray(dtc["taps_ps"]) * 1e-12, dtc["fine_step_ps"] * 1e-12, fine),
                  taps, (0.3, vdd - 0.3), zero_shifts=shifts)
    parts.varactor_farads = landing
    parts.tap_weight = int(round(_positive("tap weight", dtc["tap_weight"])))
    return parts


def _steps(bank):
    if bank is None:
        raise ModelError("the block figures lack the bank's switching steps")
    steps = {}
    for bit, directions in bank.items():
        steps[int(bit)] = {}
        for direction in ("on", "off"):
            times, shares = directions[direction]
            times = _finite(f"bit {bit} {direction} times", times, 2)
            shares = _finite(f"bit {bit} {direction} shares", shares, 2)
            if times.size != shares.size or np.any(np.diff(times) <= 0):
                raise ModelError(f"bit {bit} {direction}: one share for each rising time")
            steps[int(bit)][direction] = (times, shares)
    return steps


# controller rules

def trim_for(kv_measured, word):
    """Pump trim that the controller sets from its measured oscillator gain (Hz/V at the divider input)."""
    kv_measured = _positive("measured oscillator gain", kv_measured)
    code = pump.trim_code(LOOP_GAIN_TARGET * word / (kv_measured * ICP_NOMINAL))
    if not math.isfinite(code):
        raise ModelError(f"no trim gives the loop gain with {kv_measured / 1e6:.2f} MHz/V")
    return int(np.clip(round(code), 0, 31))


def trim_thresholds(window=GAIN_WINDOW):
    """Largest count difference between the bracketing taps for which the controller takes trim t + 1 or more,
    for t from 0 to 30: trim_for's rounding edges in counts, as rtl/band_search.sv holds them."""
    counts = LOOP_GAIN_TARGET * window * TAP_SPACING / (REFERENCE_HZ * ICP_NOMINAL)
    return [math.floor(counts / float(pump.trim_scale(trim + 0.5))) for trim in range(31)]


def counted(frequency, word, window=GAIN_WINDOW):
    """Feedback edges the controller counts over window reference cycles."""
    return math.floor(window * frequency / (word * REFERENCE_HZ))


def landing(tank, taps, usable, word):
    """Band, landing voltage and trim that the controller chooses for word, from the tank's curves and the hold
    taps alone."""
    target = word * REFERENCE_HZ
    low, high = usable
    middle = taps["middle"]
    landings = {band: tank.landing(band, target, low, high) for band in tank.fits}
    landings = {band: volts for band, volts in landings.items() if volts is not None}
    if not landings:
        raise ModelError(f"no measured band reaches word {word:.5f}")
    band = min(landings, key=lambda band: abs(landings[band] - middle))
    vtune = landings[band]
    lower, upper = ("low", "middle") if vtune < middle else ("middle", "high")
    counts = [counted(tank.frequency(band, taps[tap]), word) for tap in (lower, upper)]
    spacing = TAP_SPACING
    kv_measured = (counts[1] - counts[0]) * word * REFERENCE_HZ / (GAIN_WINDOW * spacing)
    trim = trim_for(kv_measured, word)
    return dict(word=word, band=band, vtune=vtune, trim=trim, kv_measured=kv_measured, kv=tank.gain(band, vtune))


def choose(parts, word):
    """Band, landing voltage, trim and DTC gain that the controller stores for word."""
    codes = landing(parts.tank, parts.taps, parts.usable, word)
    codes["gain"] = int(round(1 / (word * REFERENCE_HZ * parts.dtc.fine_step)))
    return codes


# loop

def cycle(loop_filter, v2, v1, frequency, start):
    """Oscillator cycles over one reference period from start, frequency(vtune, time) integrated by Simpson's
    rule over SUBSTEPS while the filter relaxes from (v2, v1), and the filter's voltages at the period's end."""
    h = PERIOD / SUBSTEPS
    total = 0.0
    for index in range(SUBSTEPS + 1):
        vtune = loop_filter.at(v2, v1, index * h)[0]
        weight = 1 if index in (0, SUBSTEPS) else (4 if index % 2 else 2)
        total += weight * frequency(vtune, start + index * h)
    return total * h / 3, loop_filter.at(v2, v1, PERIOD)


class Loop:
    """The loop one reference cycle at a time, from the reference edge n to n + 1. With an Lms and an Arbiter,
    the controller's calibration runs on the arbiter's signs and sets the coder's gain and tap weight."""

    def __init__(self, parts, codes, residue=0, vtune=None, error=None, lms=None, arbiter=None):
        self.parts = parts
        self.codes = dict(codes)
        self.modulator = Modulator(codes["word"], residue)
        self.lms, self.arbiter = lms, arbiter
        if (lms is None) != (arbiter is None):
            raise ModelError("the calibration needs both the LMS and the arbiter")
        self.coder = Coder(codes["gain"] if lms is None else lms.gain,
                           parts.tap_weight if lms is None else lms.tap_weight)
        self.coder.preset(self.modulator.history[1:3])
        self.excess = 0.0
        self.band = codes["band"]
        self.old_band, self.band_changed = self.band, -1.0
        self.curve = parts.pump.curve(codes["trim"])
        self.v2 = self.v1 = codes["vtune"] if vtune is None else vtune
        self.time = 0.0
        lock = self.curve.zero() if error is None else error
        self.psi = self.frequency(self.v2, 0.0) * (self.parts.dtc.delay(self.coder.code_q) - lock)

    def frequency(self, vtune, time):
        since = time - self.band_changed
        if self.old_band != self.band and not self.parts.tank.settled(self.old_band, self.band, since):
            return self.parts.tank.switching(self.old_band, self.band, vtune, since)
        return self.parts.tank.frequency(self.band, vtune)

    def retune(self, codes):
        """Word and stored codes loaded at this reference edge."""
        self.codes = dict(codes)
        self.modulator.load(codes["word"])
        if self.lms is None:
            self.coder.gain = int(codes["gain"]) & 0x3FFF
        else:
            self.lms.word_changed()
        if codes["band"] != self.band:
            self.old_band, self.band, self.band_changed = self.band, codes["band"], self.time
        self.curve = self.parts.pump.curve(codes["trim"])

    def step(self):
        """Phase error at this reference edge (s, feedback less reference), then the cycle up to the next."""
        f_now = self.frequency(self.v2, self.time)
        error = -self.psi / f_now + self.parts.dtc.delay(self.coder.code_q)
        shift = self.parts.zero_shift(self.v2)

        if self.lms is not None:
            late = error > self.arbiter.threshold(self.lms.offset)
            self.lms.compare(late, abs(error) > LOCK_WINDOW, self.coder.residue_q, self.coder.code_q)
            self.coder.gain, self.coder.tap_weight = self.lms.gain, self.lms.tap_weight

        residue = self.modulator.residue
        self.modulator.clock()
        self.coder.clock(residue)
        if self.lms is not None:
            self.lms.carry(residue + self.modulator.frac >= 1 << FRACTION_BITS)

        self.v2 += self.curve.charge(error - shift) / self.parts.filter.c2
        cycles, (self.v2, self.v1) = cycle(self.parts.filter, self.v2, self.v1, self.frequency, self.time)
        self.psi += cycles - self.modulator.ratio
        self.excess += cycles - self.modulator.mean_ratio
        self.time += PERIOD
        return error

    def run(self, cycles):
        return np.array([self.step() for _ in range(cycles)])

    def run_phase(self, cycles):
        """Phase errors, and the output's phase at each reference edge in its cycles less the word's."""
        errors, phases = np.empty(cycles), np.empty(cycles)
        for index in range(cycles):
            errors[index] = self.step()
            phases[index] = self.excess
        return errors, phases


# linear loop

def open_loop(parts, codes, frequencies):
    """Discrete open-loop gain at the frequencies (Hz), linearised about the landing point."""
    loop_filter = parts.filter
    transition, integral = loop_filter.matrices(PERIOD)
    gain = parts.pump.curve(codes["trim"]).gain()
    kv = parts.tank.gain(codes["band"], codes["vtune"])
    t_in = 1 / (codes["word"] * REFERENCE_HZ)
    inject = np.array([gain / loop_filter.c2, 0.0])
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * PERIOD)
    response = []
    for point in z:
        state = np.linalg.solve(point * np.eye(2) - transition, inject)
        response.append(t_in * kv * point * (integral @ state) / (point - 1))
    return np.array(response)


def continuous_open_loop(gain, kv, word, r1, c1, c2, frequencies):
    """G Kv Z(s) / (N s): the continuous-time loop that the sampled one approaches far below the reference."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return gain * kv * impedance / (word * s)


def margins(frequencies, loop_gain):
    """Closed-loop -3 dB bandwidth (Hz), phase margin (deg), crossover (Hz) and peaking (dB)."""
    frequencies = _finite("frequencies", frequencies, 3)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequencies.shape or not np.all(np.isfinite(loop_gain)):
        raise ModelError("the loop gain must be finite at every frequency")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("the frequencies must rise")
    magnitude = np.abs(loop_gain)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise ModelError("the loop gain does not cross unity in the frequency range")
    index = below[0]
    share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    crossover = float(np.exp(np.log(frequencies[index]) + share * np.log(frequencies[index + 1] / frequencies[index])))
    # a type-II loop starts near -180 degrees
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    margin = float(180 + np.degrees(phase_at))

    closed = np.abs(loop_gain / (1 + loop_gain))
    drop = np.flatnonzero((closed[:-1] >= 2 ** -0.5) & (closed[1:] < 2 ** -0.5))
    if drop.size == 0:
        raise ModelError("the closed loop does not fall 3 dB in the frequency range")
    index = drop[0]
    low, high = closed[index], closed[index + 1]
    share = (low - 2 ** -0.5) / (low - high)
    bandwidth = float(np.exp(np.log(frequencies[index]) + share * np.log(frequencies[index + 1] / frequencies[index])))
    peaking = float(20 * np.log10(closed.max()))
    return dict(bandwidth=bandwidth, phase_margin=margin, crossover=crossover, peaking=peaking)


def response(parts, codes, points=1500):
    frequencies = np.logspace(3, np.log10(REFERENCE_HZ / 2) - 0.01, points)
    return margins(frequencies, open_loop(parts, codes, frequencies))


# relock

def relock_time(errors_step, errors_settled, start, window=RELOCK_WINDOW, ppm=RELOCK_PPM, period=PERIOD):
    """Time (s) from the word change at cycle start until the 32-cycle mean frequency of the step run, less the
    settled run's, stays within ppm. The frequency over a window is (window cycles) / (its duration), so its
    relative difference is the difference of the two runs' error drift over the window, over the window."""
    step = _finite("step run errors", errors_step, window + 2)
    settled = _finite("settled run errors", errors_settled, window + 2)
    if step.size != settled.size:
        raise ModelError(f"{step.size} step-run errors against {settled.size} settled ones")
    if not 0 <= start < step.size - window:
        raise ModelError(f"the change at cycle {start} leaves no whole window")
    difference = step - settled
    drift = np.abs(difference[window:] - difference[:-window]) / (window * period) * 1e6
    ends = np.arange(window, step.size)
    late = np.flatnonzero((drift > ppm) & (ends > start))
    if late.size and ends[late[-1]] == step.size - 1:
        raise ModelError(f"still {drift[-1]:.2f} ppm off at the end of the record")
    last = ends[late[-1]] if late.size else start
    return (last + 1 - start) * period


def ripple_ppm(errors, window=RELOCK_WINDOW, period=PERIOD):
    """Largest 32-cycle mean frequency deviation of a settled run (ppm)."""
    errors = _finite("errors", errors, window + 1)
    return float(np.max(np.abs(errors[window:] - errors[:-window])) / (window * period) * 1e6)


def lock_time(errors, start, window=LOCK_WINDOW, cycles=LOCK_DETECT_CYCLES, period=PERIOD):
    """Time from the change at cycle start until the lock rule holds: cycles in a row within the window."""
    errors = _finite("errors", errors, 1)
    run = 0
    for index in range(start, errors.size):
        run = run + 1 if abs(errors[index]) < window else 0
        if run == cycles:
            return (index + 1 - start) * period
    raise ModelError(f"lock does not rise within {(errors.size - start) * period * 1e6:.2f} us")


def relock(parts, old, new, settle=SETTLE_CYCLES, cycles=RELOCK_CYCLES):
    """A word change from the settled loop at old to new, both with their stored codes, against a run settled at
    new whose modulator reaches the same residue at the change."""
    first = Loop(parts, old)
    errors_before = first.run(settle)
    residue = first.modulator.residue
    first.retune(new)
    errors_after = first.run(cycles)
    step = np.concatenate([errors_before, errors_after])

    start = (residue - settle * frac_word(new["word"])) & 0xFFFFFF
    second = Loop(parts, new, residue=start)
    settled = second.run(settle + cycles)
    return dict(relock=relock_time(step, settled, settle), ripple=ripple_ppm(settled[settle:]),
                lock=lock_time(step, settle), peak=float(np.max(np.abs(errors_after))), step=step, settled=settled)


def copy_parts(parts, **changes):
    other = copy.copy(parts)
    for name, value in changes.items():
        setattr(other, name, value)
    return other


# agreement with a transistor run

def replay(parts, codes, errors_run, residue, vtune):
    """The model's phase errors over a run's cycles, started from the run's first error, its tuning voltage
    and its modulator's residue at that edge."""
    errors_run = _finite("the run's phase errors", errors_run, 2)
    loop = Loop(parts, codes, residue=residue, vtune=vtune, error=float(errors_run[0]))
    return loop.run(errors_run.size)


def agreement_pct(errors_model, errors_run):
    """Largest difference of model and run over their common cycles, as a share of the run's peak error."""
    errors_model = _finite("the model's phase errors", errors_model, 2)
    errors_run = _finite("the run's phase errors", errors_run, 2)
    if errors_model.size != errors_run.size:
        raise ModelError(f"{errors_model.size} model errors against {errors_run.size} from the run")
    peak = float(np.max(np.abs(errors_run)))
    if peak <= 0:
        raise ModelError("the run shows no phase error to compare")
    return 100 * float(np.max(np.abs(errors_model - errors_run))) / peak


def change_agreement_pct(errors_model, errors_run):
    """Largest difference of model and run, each taken as its change from its first cycle, as a share of the
    run's largest change. A short run that starts near lock moves little against its first error, so a model
    with no loop would pass on the peak error, and reads about 100% here."""
    errors_model = _finite("the model's phase errors", errors_model, 2)
    errors_run = _finite("the run's phase errors", errors_run, 2)
    if errors_model.size != errors_run.size:
        raise ModelError(f"{errors_model.size} model errors against {errors_run.size} from the run")
    model_change, run_change = errors_model - errors_model[0], errors_run - errors_run[0]
    largest = float(np.max(np.abs(run_change)))
    if largest <= 0:
        raise ModelError("the run's phase error does not change")
    return 100 * float(np.max(np.abs(model_change - run_change))) / largest


# calibration and fractional spur

# the coder's register defaults, from the DTC bench at typical: 0.702 ps fine steps and 94.8 steps a tap
PRESET_FINE_STEP = 0.702e-12
PRESET_TAP_WEIGHT = 95
PRESET_OFFSET = Arbiter.MIDDLE
# a word with many residues, where the calibration runs at start-up and between bursts
CALIBRATION_WORD = 13.237
CALIBRATION_EDGES = 32000
# The tap weight toggles between the two codes either side of the true weight, so the controller stores the
# rounded mean of Lms.WEIGHT_EDGES edges and holds it, and the gain then adapts to the held weight.
GAIN_SETTLE = 8192
SPUR_SETTLE = 4096
SPUR_RECORD = 16384
# bins next to zero that the window's main lobe and the loop's slow drift fill
SPUR_LOWEST_BIN = 8
# five-term flat-top window, whose peak reads a tone's amplitude within 0.02 dB between bins
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def preset_gain(word, fine_step=PRESET_FINE_STEP):
    """The DTC gain that the controller scales to the word: fine steps in one divider input period."""
    return int(round(1 / (word * REFERENCE_HZ * fine_step)))


def calibrate(parts, arbiter, word=CALIBRATION_WORD, edges=CALIBRATION_EDGES, gain=None,
              tap_weight=PRESET_TAP_WEIGHT, offset=PRESET_OFFSET):
    """The loop at word from the presets (the typical gain scaled to the word unless gain is given): the servo
    first and then all three coefficients for edges feedback edges, the tap weight's mean over Lms.WEIGHT_EDGES
    edges stored and held, and the gain and servo for GAIN_SETTLE more. Returns the loop, still running."""
    codes = dict(choose(parts, word))
    codes["gain"] = preset_gain(word) if gain is None else int(gain)
    lms = Lms(codes["gain"], tap_weight, offset)
    loop = Loop(parts, codes, lms=lms, arbiter=arbiter)
    loop.run(edges)
    lms.average()
    loop.run(lms.WEIGHT_EDGES)
    loop.run(GAIN_SETTLE)
    return loop


def store(loop):
    """A stored slot: the word, its band and trim, and the three coefficients as they stand."""
    lms = loop.lms
    return dict(word=loop.codes["word"], band=loop.codes["band"], trim=loop.codes["trim"], gain_acc=lms.gain_acc,
                weight_acc=lms.weight_acc, offset_acc=lms.offset_acc)


def retune(loop, parts, word, slot=None):
    """A word change. From a stored slot, its codes and coefficients are loaded; otherwise the coefficients are
    kept, with the gain scaled to the new word's period, and the band and trim are the ones the controller
    chooses for the word."""
    lms = loop.lms
    if slot is None:
        codes = dict(choose(parts, word))
        lms.gain_acc = int(round(lms.gain_acc * loop.codes["word"] / word))
    else:
        if slot["word"] != word:
            raise ModelError(f"the slot holds word {slot['word']}, not {word}")
        codes = dict(choose(parts, word), band=slot["band"], trim=slot["trim"])
        lms.gain_acc, lms.weight_acc, lms.offset_acc = slot["gain_acc"], slot["weight_acc"], slot["offset_acc"]
    codes["gain"] = lms.gain
    loop.retune(codes)
    return loop


def flat_top(size):
    phase = 2 * np.pi * np.arange(size) / size
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(FLAT_TOP))


def tones(phases, lowest=SPUR_LOWEST_BIN):
    """Frequencies (Hz, folded into the first Nyquist zone of the reference) and amplitudes (in cycles of the
    output) of the phase record's lines, after its mean and slope are taken out."""
    phases = _finite("output phases", phases, 4 * lowest)
    index = np.arange(phases.size)
    residual = phases - np.polyval(np.polyfit(index, phases, 1), index)
    window = flat_top(phases.size)
    spectrum = np.abs(np.fft.rfft(residual * window)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(phases.size, PERIOD)
    return frequencies[lowest:], spectrum[lowest:]


def spur_dbc(amplitude):
    """Each sideband of a phase tone of amplitude (cycles) against the carrier: 20 log10(pi A), with A in cycles
    times 2 pi giving the phase deviation in radians."""
    return 20 * np.log10(np.maximum(np.pi * np.asarray(amplitude, dtype=float), 1e-300))


def spur_of(loop, settle=SPUR_SETTLE, record=SPUR_RECORD):
    """The largest line of the output's phase spectrum after settle edges, over record edges, as dBc, with its
    frequency in Hz."""
    loop.run(settle)
    _, phases = loop.run_phase(record)
    frequencies, amplitudes = tones(phases)
    index = int(np.argmax(amplitudes))
    return float(spur_dbc(amplitudes[index])), float(frequencies[index])
