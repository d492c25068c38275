"""The analog side of the loop for the logic bench: the model's blocks, stepped edge by edge against the controller's
codes, giving the feedback edges and the arbiter's held sign and window flag."""

import json
import math
from pathlib import Path

import numpy as np

from suisen import model

REFERENCE_PS = 8000
# the arbiter's held outputs change this long after the later of its two edges
ARBITER_PS = 200


def load_fit(path):
    """The block figures that the model bench wrote (python3 -m suisen.model_bench --fit), with their run."""
    try:
        data = json.loads(Path(path).read_text())
        measured, corner, run = data["measured"], data["corner"], data["run"]
        measured["charge"] = {int(trim): curve for trim, curve in measured["charge"].items()}
        measured["bands"]["freqs"] = {int(band): freqs for band, freqs in measured["bands"]["freqs"].items()}
        measured["bank"] = {int(bit): steps for bit, steps in measured["bank"].items()}
        measured["arbiter"]["thresholds"] = {int(trim): value
                                             for trim, value in measured["arbiter"]["thresholds"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise model.ModelError(f"the fitted block figures in {path} can't be read: {error}") from None
    return measured, corner, run


class Plant:
    """Bias, oscillator, divider, DTC, PFD, arbiter, pump and filter as the loop model has them.

    With the tuning node held at a tap, each divider edge follows the last by the ratio over the held
    frequency. With the loop closed, the feedback edge of reference cycle n lies at the reference edge plus
    the phase error, found as model.Loop finds it, and the pump's charge at that error moves the filter over
    the cycle. The DTC delays each divider edge by its code's delay times dtc_scale; the arbiter decides
    against its threshold at the controller's trim, moved by arbiter_shift."""

    def __init__(self, parts, arbiter, dtc_scale=1.0, arbiter_shift=0.0, gain_scale=1.0):
        self.parts = parts
        self.arbiter = arbiter
        self.dtc_scale = dtc_scale
        self.arbiter_shift = arbiter_shift
        self.gain_scale = gain_scale
        self.closed = False
        self.band = self.old_band = 8
        self.band_changed = -1.0
        self.trim = 16
        self.curve = parts.pump.curve(self.trim)
        self.v2 = self.v1 = parts.taps["middle"]
        self.psi = 0.0
        self.divider_edge = 0.0

    # blocks

    def band_frequency(self, band, vtune):
        """A measured band's curve, or for a band the bench did not measure, the nearest measured band moved by
        the bank bits' fitted steps in 1/f^2."""
        tank = self.parts.tank
        if band in tank.fits:
            return tank.frequency(band, vtune)
        nearest = min(tank.fits, key=lambda measured: (abs(measured - band), measured))
        u = tank.frequency(nearest, vtune) ** -2
        for bit in range(4):
            u += tank.bit_weights[bit] * (((band >> bit) & 1) - ((nearest >> bit) & 1))
        return u ** -0.5

    def frequency(self, vtune, time):
        """Divider-input frequency; gain_scale stretches the tank's gain about the middle tap. During a band
        change each bank bit moves 1/f^2 by its share of its step, as model.Tank.switching has it."""
        middle = self.parts.taps["middle"]
        vtune = middle + (vtune - middle) * self.gain_scale
        since = time - self.band_changed
        tank = self.parts.tank
        if self.old_band != self.band and not tank.settled(self.old_band, self.band, since):
            return tank.switching(self.old_band, self.band, vtune, since, frequency=self.band_frequency)
        return self.band_frequency(self.band, vtune)

    def delay(self, code):
        return self.parts.dtc.delay(code) * self.dtc_scale

    def tap_volts(self, tap_lo, tap_hi):
        taps = self.parts.taps
        return taps["low"] if tap_lo else taps["high"] if tap_hi else taps["middle"]

    def set_codes(self, band, trim, time):
        if band != self.band:
            self.old_band, self.band, self.band_changed = self.band, band, time
        if trim != self.trim:
            self.trim = trim
            self.curve = self.parts.pump.curve(trim)

    def decide(self, error, trim):
        """The held sign (late) and window flag of a comparison with this phase error."""
        late = error > self.arbiter.threshold(trim) + self.arbiter_shift
        return late, abs(error) > model.LOCK_WINDOW

    # edges

    def start(self, time):
        """The oscillator starts with the tuning node held: the first divider edge is at time."""
        self.closed = False
        self.divider_edge = time

    def held_edge(self, ratio, code, vtune):
        """Next divider and feedback edge times with the tuning node held at vtune."""
        self.v2 = self.v1 = vtune
        frequency = self.frequency(vtune, self.divider_edge)
        self.divider_edge += ratio / frequency
        return self.divider_edge + self.delay(code)

    def close(self, reference, ratio, code):
        """The loop closes: the coming divider edge is paired with the reference edge nearest it. Returns the
        feedback edge and its reference edge."""
        frequency = self.frequency(self.v2, self.divider_edge)
        divider = self.divider_edge + ratio / frequency
        period = REFERENCE_PS * 1e-12
        edge = reference + round((divider - reference) / period) * period
        self.psi = (edge - divider) * frequency
        self.closed = True
        return edge + self.error(edge, code), edge

    def error(self, reference, code):
        return -self.psi / self.frequency(self.v2, reference) + self.delay(code)

    def cycle(self, reference, error, ratio, pump_on):
        """The cycle from reference edge n, whose comparison had this error, to edge n + 1 with the divider's
        ratio for it, as model.Loop.step does."""
        if pump_on:
            shift = self.parts.zero_shift(self.v2)
            self.v2 += self.curve.charge(error - shift) / self.parts.filter.c2
        cycles, (self.v2, self.v1) = model.cycle(self.parts.filter, self.v2, self.v1, self.frequency, reference)
        self.psi += cycles - ratio

    def open(self, feedback, code):
        """The loop opens at a feedback edge: the divider edge behind it starts the held count."""
        self.closed = False
        self.divider_edge = feedback - self.delay(code)

    def jump(self, seconds):
        """The reference's phase steps later by seconds. Only its difference from the feedback reaches the PFD,
        so the divider's phase steps earlier by as much and the reference edges stay where they are."""
        if self.closed:
            self.psi += seconds * self.frequency(self.v2, 0.0)

    def landing(self, band, word, low=-1.0, high=2.5, steps=60):
        """Control voltage where the band gives the word on the plant's curve (gain_scale included), by
        bisection between low and high, or None if the band does not reach it there."""
        target = word * model.REFERENCE_HZ
        middle = self.parts.taps["middle"]

        def excess(volts):
            return self.band_frequency(band, middle + (volts - middle) * self.gain_scale) - target
        if excess(low) * excess(high) > 0:
            return None
        for _ in range(steps):
            centre = 0.5 * (low + high)
            if excess(low) * excess(centre) <= 0:
                high = centre
            else:
                low = centre
        return 0.5 * (low + high)

    def integrated_frequency(self, time):
        """Divider-input frequency that the integrating capacitor's voltage (C1's, behind R1) gives: the loop's
        frequency without the ripple that each cycle's charge leaves on the tuning node."""
        return self.frequency(self.v1, time)

    def kv(self, band, vtune, step=1e-3):
        middle = self.parts.taps["middle"]

        def at(volts):
            return self.band_frequency(band, middle + (volts - middle) * self.gain_scale)
        return (at(vtune + step) - at(vtune - step)) / (2 * step)


def relock_time(times, frequencies, word, start, window=model.RELOCK_WINDOW, ppm=model.RELOCK_PPM,
                period=model.PERIOD):
    """Time (s) from a word change at start until the mean over window reference periods of the divider-input
    frequency stays within ppm of word times the reference. times are reference edges one period apart (s), and
    frequencies the frequency at each (Hz). The record must end inside the limit."""
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if times.ndim != 1 or times.shape != frequencies.shape:
        raise model.ModelError(f"{times.size} times against {frequencies.size} frequencies")
    if times.size <= window:
        raise model.ModelError(f"{times.size} periods hold no {window}-period window after the change")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise model.ModelError("a time or frequency is missing or not positive")
    if not (math.isfinite(word) and word > 0 and math.isfinite(start)):
        raise model.ModelError(f"word {word} or change time {start} can't be used")
    steps = np.diff(times)
    if np.any(np.abs(steps - period) > 1e-3 * period):
        raise model.ModelError(f"the record skips: periods of {steps.min() * 1e9:.3f} to {steps.max() * 1e9:.3f} ns")
    if not times[0] <= start < times[-window]:
        raise model.ModelError(f"the change at {start * 1e6:.3f} us leaves no whole window in the record")
    means = np.convolve(frequencies, np.ones(window) / window, mode="valid")
    drift = np.abs(means / (word * model.REFERENCE_HZ) - 1) * 1e6
    ends = times[window - 1:]
    late = np.flatnonzero((drift > ppm) & (ends > start))
    if late.size and late[-1] == drift.size - 1:
        raise model.ModelError(f"still {drift[-1]:.2f} ppm off at the end of the record")
    return float(ends[late[-1]] - start) if late.size else 0.0


def word_of(int_part, frac):
    return int_part + frac / (1 << model.FRACTION_BITS)


def pack_word(word):
    return (int(math.floor(word)) << model.FRACTION_BITS) | model.frac_word(word)
