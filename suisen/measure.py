"""Edge, phase, count and power figures taken from simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _series(name, values, minimum=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasurementError(f"{name} does not increase at index {index + 1} ({array[index + 1]:.6g})")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite")
    return number


def _whole(name, value, least):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasurementError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def _waveform(time, volts, name="volts"):
    time = _increasing("time", time, 2)
    volts = _series(name, volts, 2)
    if volts.size != time.size:
        raise MeasurementError(f"{name} holds {volts.size} values for {time.size} time points")
    return time, volts


def crossings(time, volts, level, edge="rise", minimum=1):
    """Times (s) at which a waveform crosses a level, linearly interpolated, for edge 'rise' or 'fall'."""
    time, volts = _waveform(time, volts)
    level = _number("level", level)
    minimum = _whole("minimum", minimum, 0)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # a sample exactly at the level counts as above it, so a touch or a flat top gives one edge
    above = volts >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = volts[index], volts[index + 1]
    fraction = (level - before) / (after - before)
    found = time[index] + fraction * (time[index + 1] - time[index])
    if found.size < minimum:
        raise MeasurementError(f"{found.size} {edge} crossings of {level:g} V found, at least {minimum} are needed")
    return found


def phase_errors(ref_edges, fb_edges, minimum=32):
    """Reference edge times (s) and the error t_fb - t_ref (s, positive when feedback is late) at each of them."""
    minimum = _whole("minimum", minimum, 1)
    ref = _increasing("reference edges", ref_edges, 2)
    fb = _increasing("feedback edges", fb_edges, 1)

    periods = np.diff(ref)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > period / 4):
        index = int(np.argmax(np.abs(periods - period)))
        raise MeasurementError(f"reference edges are uneven near {ref[index]:.6g} s (a missing or extra edge)")
    half = period / 2

    # pair each reference edge with the nearest feedback edge in [t_ref - T/2, t_ref + T/2)
    first = np.searchsorted(fb, ref - half, side="left")
    last = np.searchsorted(fb, ref + half, side="left")
    paired = last > first
    if np.count_nonzero(paired) < minimum:
        raise MeasurementError(f"{np.count_nonzero(paired)} reference edges have a feedback edge, "
                               f"at least {minimum} are needed")

    # Unpaired edges may lead the run, and the final reference edge may lose its feedback edge past
    # the end of the record. Any other unpaired edge is a loss of lock.
    start = int(np.argmax(paired))
    missing = np.flatnonzero(~paired[start:-1]) + start
    if missing.size:
        raise MeasurementError(f"no feedback edge within half a period of {ref[missing[0]]:.6g} s")
    crowded = np.flatnonzero(last - first > 1)
    if crowded.size:
        raise MeasurementError(f"more than one feedback edge within half a period of {ref[crowded[0]]:.6g} s")
    inside = (fb >= ref[start] - half) & (fb < ref[-1] + half)
    if np.count_nonzero(inside) != np.count_nonzero(paired):
        raise MeasurementError("a feedback edge inside the run is not paired with exactly one reference edge")

    nearest = first[paired]
    return ref[paired], fb[nearest] - ref[paired]


def settled_phase_error(errors, cycles=32):
    """Peak deviation of the phase error from its mean over the last cycles values (same unit as errors)."""
    cycles = _whole("cycles", cycles, 2)
    errors = _series("phase errors", errors, cycles)
    tail = errors[-cycles:]
    return float(np.max(np.abs(tail - tail.mean())))


def count_errors(osc_edges, div_edges, ratios, minimum=32):
    """Divider periods whose count of divider input edges in (t_k, t_k+1] differs from ratios[k]."""
    minimum = _whole("minimum", minimum, 1)
    osc = _increasing("divider input edges", osc_edges, 2)
    div = _increasing("divider edges", div_edges, 2)
    ratios = _series("ratios", ratios, 1)
    if div.size - 1 < minimum:
        raise MeasurementError(f"{div.size - 1} divider periods, at least {minimum} are needed")
    if ratios.size != div.size - 1:
        raise MeasurementError(f"{ratios.size} ratios for {div.size - 1} divider periods")
    if np.any(ratios != np.round(ratios)) or np.any(ratios < 1):
        raise MeasurementError("ratios must be whole numbers of at least 1")
    if osc[0] >= div[0] or osc[-1] < div[-1]:
        raise MeasurementError("divider input edges do not span the divider edges")

    counted = np.diff(np.searchsorted(osc, div, side="right"))
    return int(np.count_nonzero(counted != ratios))


def ratios_at(edge_times, time, bits, threshold):
    """Division ratio 8 + 4*p2 + 2*p1 + p0 read from the control waveforms (p0, p1, p2) at each given time."""
    times = _series("sample times", edge_times, 1)
    time = _increasing("time", time, 2)
    threshold = _number("threshold", threshold)
    try:
        bits = list(bits)
    except TypeError:
        raise MeasurementError("bits must be the three waveforms p0, p1 and p2") from None
    if len(bits) != 3:
        raise MeasurementError(f"bits must be the three waveforms p0, p1 and p2, not {len(bits)}")
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise MeasurementError("a sample time lies outside the record")

    ratio = np.full(times.size, 8)
    for weight, name, volts in zip((1, 2, 4), ("p0", "p1", "p2"), bits):
        volts = _waveform(time, volts, name)[1]
        ratio += weight * (np.interp(times, time, volts) > threshold)
    return ratio


def average_power(time, supplies, start, stop, *, sign):
    """Average power (W) delivered by the supplies over [start, stop] (s).

    supplies maps a name to (volts, current), each a number or an array on the time points.
    """
    # ngspice gives the current into a source's + terminal, so a delivering supply reads negative (sign=-1)
    if sign not in (1, -1):
        raise MeasurementError(f"sign must be +1 or -1, not {sign!r}")
    time = _increasing("time", time, 2)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s does not lie inside the record")
    if not isinstance(supplies, dict) or not supplies:
        raise MeasurementError("supplies must map at least one name to (volts, current)")

    power = np.zeros(time.size)
    for name, pair in supplies.items():
        try:
            volts, current = pair
        except (TypeError, ValueError):
            raise MeasurementError(f"supply {name} must be (volts, current)") from None
        if np.ndim(volts) == 0:
            volts = np.full(time.size, _number(f"{name} volts", volts))
        else:
            volts = _waveform(time, volts, f"{name} volts")[1]
        current = _waveform(time, current, f"{name} current")[1]
        power += sign * volts * current

    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    average = float(energy / (stop - start))
    if average <= 0:
        raise MeasurementError(f"the supplies absorb {-average:.6g} W on average, so the sign or a current is wrong")
    return average


def period_stats(edges):
    """Mean period and the peak deviation of any period from it (s)."""
    edges = _increasing("edges", edges, 3)
    periods = np.diff(edges)
    mean = float(periods.mean())
    return mean, float(np.max(np.abs(periods - mean)))


def tap_voltage(tap, held, vdd, margin=0.3, tolerance=1e-3):
    """The hold tap's voltage (V), checked against the held node and the usable range margin to vdd - margin."""
    tap = _number("tap", tap)
    held = _number("held node", held)
    vdd = _number("vdd", vdd)
    if abs(held - tap) > tolerance:
        raise MeasurementError(f"the held node sits at {held:.4f} V, {abs(held - tap) * 1e3:.1f} mV from the tap")
    if not margin <= tap <= vdd - margin:
        raise MeasurementError(f"the tap at {tap:.4f} V lies outside {margin:g} to {vdd - margin:g} V")
    return tap


def pick_band(frequencies, divisor_hz, word_range=(12.8, 13.44), fraction_range=(0.3, 0.7)):
    """The band and divider word (frequency / divisor_hz) whose word lies in word_range with its fractional part
    in fraction_range, nearest the middle of that part. frequencies maps each band to its frequency (Hz), or nan
    where the band does not oscillate."""
    if not isinstance(frequencies, dict) or not frequencies:
        raise MeasurementError("frequencies must map at least one band to its frequency")
    divisor = _number("divisor", divisor_hz)
    if divisor <= 0:
        raise MeasurementError(f"divisor {divisor:g} Hz is not positive")
    low, high = (_number("word limit", limit) for limit in word_range)
    first, last = (_number("fraction limit", limit) for limit in fraction_range)
    middle = (first + last) / 2

    found = []
    for band, frequency in frequencies.items():
        band = _whole("band", band, 0)
        try:
            frequency = float(frequency)
        except (TypeError, ValueError):
            raise MeasurementError(f"band {band} frequency is not a number: {frequency!r}") from None
        if np.isnan(frequency):
            continue
        if not np.isfinite(frequency) or frequency <= 0:
            raise MeasurementError(f"band {band} frequency {frequency!r} is not a positive number")
        word = frequency / divisor
        fraction = word - np.floor(word)
        if low <= word <= high and first <= fraction <= last:
            found.append((abs(fraction - middle), band, word))
    if not found:
        raise MeasurementError(f"no band gives a word in {low:g} to {high:g} with a fractional part in "
                               f"{first:g} to {last:g}")
    _, band, word = min(found)
    return band, float(word)


def window_means(time, volts, ends, width):
    """Mean of a waveform over [end - width, end] for each end (s), by the trapezoid rule on its own points."""
    time, volts = _waveform(time, volts)
    ends = _series("window ends", ends, 1)
    width = _number("width", width)
    if width <= 0:
        raise MeasurementError(f"window width {width:.6g} s is not positive")
    if np.any(ends - width < time[0]) or np.any(ends > time[-1]):
        raise MeasurementError("a window lies outside the record")
    means = []
    for end in ends:
        inner = (time > end - width) & (time < end)
        grid = np.concatenate(([end - width], time[inner], [end]))
        samples = np.interp(grid, time, volts)
        means.append(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / width)
    return np.array(means)


def pump_pulses(ref_edges, up_rises, up_falls, dn_rises, dn_falls):
    """Start and end (s) of the pump's pulse at each reference edge, from the up and dn flags' edges: the earlier
    rise of the two within half a reference period of the edge, and the later of the falls that end them."""
    ref = _increasing("reference edges", ref_edges, 2)
    half = float(np.min(np.diff(ref))) / 2
    flags = {}
    for name, rises, falls in (("up", up_rises, up_falls), ("dn", dn_rises, dn_falls)):
        rises = _increasing(f"{name} rises", rises, 1)
        falls = _increasing(f"{name} falls", falls, 1)
        first = np.searchsorted(rises, ref - half, side="left")
        last = np.searchsorted(rises, ref + half, side="left")
        if np.any(last - first != 1):
            index = int(np.argmax(last - first != 1))
            raise MeasurementError(f"{last[index] - first[index]} {name} pulses within half a period of "
                                   f"{ref[index]:.6g} s, where one is needed")
        rise = rises[first]
        after = np.searchsorted(falls, rise, side="right")
        if np.any(after >= falls.size):
            raise MeasurementError(f"an {name} pulse does not end inside the record")
        fall = falls[after]
        if np.any(fall - rise >= half):
            index = int(np.argmax(fall - rise >= half))
            raise MeasurementError(f"the {name} pulse at {rise[index]:.6g} s lasts half a period or more")
        flags[name] = (rise, fall)
    return np.minimum(flags["up"][0], flags["dn"][0]), np.maximum(flags["up"][1], flags["dn"][1])


def wrong_corrections(time, volts, starts, ends, errors, width, gap):
    """Cycles whose step of the tuning voltage across the pump's pulse does not follow the phase error (feedback
    late, t_fb - t_ref > 0, must raise the voltage). The step is the mean over width (s) that begins gap (s)
    after the pulse ends less the mean over width that ends gap before it starts. Returns the count and the
    steps (V)."""
    time, volts = _waveform(time, volts, "tuning voltage")
    starts = _increasing("pulse starts", starts, 1)
    ends = _series("pulse ends", ends, starts.size)
    errors = _series("phase errors", errors, 1)
    width = _number("width", width)
    gap = _number("gap", gap)
    if ends.size != starts.size or errors.size != starts.size:
        raise MeasurementError(f"{starts.size} pulse starts, {ends.size} ends and {errors.size} phase errors")
    if np.any(ends <= starts):
        index = int(np.argmax(ends <= starts))
        raise MeasurementError(f"the pulse at {starts[index]:.6g} s ends before it starts")
    if width <= 0 or gap < 0:
        raise MeasurementError(f"width {width:.6g} s must be positive and gap {gap:.6g} s not negative")
    reach = gap + width
    if np.any(ends[:-1] + reach >= starts[1:] - reach):
        raise MeasurementError("the windows of one pulse reach into the next")
    before = window_means(time, volts, starts - gap, width)
    after = window_means(time, volts, ends + reach, width)
    steps = after - before
    wrong = ((errors > 0) & (steps <= 0)) | ((errors < 0) & (steps >= 0))
    return int(np.count_nonzero(wrong)), steps


def following_delays(inputs, outputs, limit):
    """Delay (s) from each input edge to the first output edge after it, which must come within limit (s) and
    before the next input edge."""
    inputs = _increasing("input edges", inputs, 1)
    outputs = _increasing("output edges", outputs, 1)
    limit = _number("limit", limit)
    if limit <= 0:
        raise MeasurementError(f"limit {limit:.6g} s is not positive")
    index = np.searchsorted(outputs, inputs, side="right")
    if np.any(index >= outputs.size):
        raise MeasurementError("an input edge has no output edge after it")
    delays = outputs[index] - inputs
    if np.any(delays > limit):
        at = int(np.argmax(delays > limit))
        raise MeasurementError(f"the input edge at {inputs[at]:.6g} s has no output edge within {limit:.6g} s")
    if np.any(np.diff(index) != 1):
        raise MeasurementError("an input edge has an extra output edge or shares its output edge")
    return delays


def modulator_residues(ratios, word):
    """Phase of each divider edge behind evenly spaced edges at word, in divider input periods: k * word less the
    ratios of the periods before edge k, less the smallest of them. ratios holds one period fewer than the
    edges. A first-order modulator keeps the result within one period."""
    ratios = _series("ratios", ratios, 1)
    word = _number("word", word)
    if word <= 0:
        raise MeasurementError(f"word {word!r} is not positive")
    if np.any(ratios != np.round(ratios)) or np.any(ratios < 1):
        raise MeasurementError("ratios must be whole numbers of at least 1")
    behind = np.arange(ratios.size + 1) * word - np.concatenate(([0.0], np.cumsum(ratios)))
    behind -= behind.min()
    if behind.max() >= 1 + 1e-9:
        raise MeasurementError(f"the ratios fall {behind.max():.3f} periods behind word {word:g}, more than a "
                               "first-order modulator allows")
    return behind


def dtc_slope(delays, residues, period):
    """Percent by which the DTC's delay (s) rises faster than residues times period (s), from a straight line
    fitted through them (0 for a DTC and gain preset that match)."""
    delays = _series("delays", delays, 5)
    residues = _series("residues", residues, 5)
    period = _number("period", period)
    if delays.size != residues.size:
        raise MeasurementError(f"{delays.size} delays for {residues.size} residues")
    if period <= 0:
        raise MeasurementError(f"period {period:.6g} s is not positive")
    if np.ptp(residues) < 0.25:
        raise MeasurementError(f"the residues span {np.ptp(residues):.3f} of a period, too little for a slope")
    slope = np.polyfit(residues * period, delays, 1)[0]
    return float((slope - 1) * 100)


def pick_tap_band(frequencies, divisor_hz, word_range=(12.8, 13.44), fraction_range=(0.3, 0.7)):
    """The first tap, in the order given, at which pick_band finds a band, as (tap, band, word). frequencies
    maps each tap to its own map of band to frequency (Hz) at that tap's voltage."""
    if not isinstance(frequencies, dict) or not frequencies:
        raise MeasurementError("frequencies must map at least one tap to its bands")
    for tap, bands in frequencies.items():
        try:
            band, word = pick_band(bands, divisor_hz, word_range, fraction_range)
        except MeasurementError as error:
            if "no band gives" not in str(error):
                raise
            continue
        return tap, band, word
    raise MeasurementError(f"no band at any of the taps {', '.join(map(str, frequencies))} gives a word in "
                           f"{word_range[0]:g} to {word_range[1]:g} with a fractional part in "
                           f"{fraction_range[0]:g} to {fraction_range[1]:g}")


def hold_frequency(time, differential, vtune, start, stop, preset, kv, minimum=20):
    """Oscillator frequency (Hz) at the preset control voltage (V), from a run's hold between start and stop (s):
    the mean frequency of the differential's rising zero crossings less kv (Hz/V) times the control voltage's
    mean offset from the preset over the same span. Returns the frequency and the offset (V)."""
    time, differential = _waveform(time, differential, "oscillator")
    vtune = _series("tuning voltage", vtune, time.size)
    if vtune.size != time.size:
        raise MeasurementError(f"tuning voltage holds {vtune.size} values for {time.size} time points")
    start, stop = _number("start", start), _number("stop", stop)
    preset, kv = _number("preset voltage", preset), _number("oscillator gain", kv)
    if not start < stop:
        raise MeasurementError(f"the hold from {start:.6g} s to {stop:.6g} s is empty")
    edges = crossings(time, differential, 0.0, "rise", minimum=0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum:
        raise MeasurementError(f"{edges.size} oscillator cycles in the hold, at least {minimum} are needed")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    offset = float(window_means(time, vtune, [edges[-1]], edges[-1] - edges[0])[0]) - preset
    return frequency - kv * offset, offset


def cycle_corrections(time, v2, v1, c2, c1, starts, errors, width, gap):
    """Cycles whose net charge on the loop filter does not follow the phase error (feedback late must add charge).
    The charge is c2 times v2 plus c1 times v1, each the mean over width (s) that ends gap (s) before a pulse
    starts, and a cycle's is the change from its pulse's start to the next one's, so that it holds the charge
    that the pump's switched nodes push out after the pulse and none that C2 and C1 share between them. starts
    holds one more pulse than errors. Returns the count and the charges (C)."""
    time, v2 = _waveform(time, v2, "tuning voltage")
    v1 = _series("C1 voltage", v1, time.size)
    if v1.size != time.size:
        raise MeasurementError(f"C1 voltage holds {v1.size} values for {time.size} time points")
    c2, c1 = _number("C2", c2), _number("C1", c1)
    starts = _increasing("pulse starts", starts, 2)
    errors = _series("phase errors", errors, 1)
    width, gap = _number("width", width), _number("gap", gap)
    if starts.size != errors.size + 1:
        raise MeasurementError(f"{starts.size} pulse starts for {errors.size} phase errors, where one more is needed")
    if c2 <= 0 or c1 <= 0 or width <= 0 or gap < 0:
        raise MeasurementError("the capacitances and width must be positive and the gap not negative")
    ends = starts - gap
    charges = c2 * window_means(time, v2, ends, width) + c1 * window_means(time, v1, ends, width)
    steps = np.diff(charges)
    wrong = ((errors > 0) & (steps <= 0)) | ((errors < 0) & (steps >= 0))
    return int(np.count_nonzero(wrong)), steps
