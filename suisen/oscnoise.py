"""Free-running phase noise of the oscillator by source group, from its impulse sensitivity function (ISF) and the
noise of its devices at bias points across the cycle, after Hajimiri and Lee.

ngspice devices are silent in a transient, so every figure here is an estimate built from simulated
sensitivities and the small-signal noise of the devices at frozen bias points, never a noisy transient.

Phase convention: x is the phase of the differential tank voltage v_d = v(outp) - v(outn) = A cos(x), so x = 0
at its positive peak, pi/2 at its falling zero crossing and 3*pi/2 at its rising one. Charge and noise current
are differential, pushed into outp and drawn out of outn by a floating source. With this convention an ideal
tank gives Gamma(x) = -sin(x).
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from suisen import spice, vco
from suisen.measure import MeasurementError, _increasing, _number, _series, crossings

BOLTZMANN = 1.380649e-23

# transient
STEPS_PER_CYCLE = 200
PROBE_STEP = 5e-12
PROBE_WINDOW = (1.5e-9, 3.5e-9)

# kicks
KICKS = 24
KICK_SPACING = 8
KICK_CHARGE = 5e-15
KICK_RISE = 1e-12
KICK_TOP = 2e-12
FIRST_KICK = 6e-9
# A kick's amplitude disturbance decays with about 0.8 ns (2.6 cycles) at typical, so its crossings are read
# from the fifth cycle after it on.
SKIP_CYCLES = 4
TAIL_CYCLES = 10
SETTLED_AMPLITUDE = 0.005
# the crossings of a kick-free stretch stray about 2e-6 of a period from a quadratic trend at typical
ROUGH_CROSSINGS = 1e-4

# bias points and noise sweep
PHASES = 16
SWEEP = (10, 1e3, 3e10)
HARMONICS = 6
FLICKER_BAND = (1e3, 1e6)
# An inductor this large holds a node at its bias point at dc and leaves it free at 1 kHz and above.
FEED_HENRY = 1e3

# ladder sensitivity, a current into each tap of the varactor's bias ladder
TAPS = ("vb1", "vb2", "vb3")
TAP_CURRENT = 1e-6

# nodes held at their bias points besides the tank
HELD = ["xvco.bp", "xvco.bn", "xvco.tail",
        *(f"xvco.xvar.g{side}{pair}" for pair in (1, 2, 3) for side in "pn"),
        *(f"xvco.xbank.d{side}{bit}" for bit in range(4) for side in "pn"),
        "xdiv2.clkp", "xdiv2.clkn", "i_p", "i_n", "q_p", "q_n"]

# device groups by instance path
# The filter resistor and capacitor, the band buffers, the diode loads on unused bias outputs and the buffers'
# output loads belong to the testbench and to no group. The pair's coupling capacitors count with the pair and
# the fixed capacitor with the bank.
GROUPS = ("tail", "pair", "bias", "coil", "varactor", "capbank", "load")
VCO_PARTS = {"xtail": "tail", "xrtail": "tail", "xqref": "tail", "xrref": "tail",
             "xq_p": "pair", "xq_n": "pair", "xrb_p": "pair", "xrb_n": "pair",
             "xrbias_top": "pair", "xrbias_bot": "pair", "xcc_p": "pair", "xcc_n": "pair",
             "xcoil": "coil", "xvar": "varactor", "xbank": "capbank", "xcfix": "capbank"}
TOP_PARTS = {"xbias": "bias", "xdiv2": "load", "xbuf_i": "load", "xbuf_q": "load", "xbuf_div": "load",
             "xbuf_dummy": "load"}
BENCH_PARTS = {"xrctl", "xcfilt", "xbuf0", "xbuf1", "xbuf2", "xbuf3", "xload_cp", "xload_mmd", "xc_div_p",
               "xc_div_n", "xc_dummy_p", "xc_dummy_n"}
# groups whose noise reaches the tank through the tail node, whose share to either side changes sign
THROUGH_TAIL = ("tail", "bias")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def cpu_seconds():
    """CPU time of this process and its finished children (the ngspice runs)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# tank

def spice_number(text):
    """A SPICE value such as 0.75n, 1.55 or 2meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(text).strip().lower())
    if not found:
        raise MeasurementError(f"not a SPICE value: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def subcircuit(text, name):
    """Body lines of one .subckt in a netlist's text, continuation lines joined, comments dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[0] == ".ends":
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line.lower())
    raise MeasurementError(f"no complete subcircuit {name} in the netlist")


def coil_series(netlist):
    """Differential inductance (H) and series loss (ohm) of the coil: the sums of its inductors and resistors,
    read from the netlist, or from analog/coil.sp where the netlist does not carry it."""
    text = Path(netlist).read_text()
    if ".subckt coil " not in text.lower():
        text = (spice.ROOT / "analog" / "coil.sp").read_text()
    body = subcircuit(text, "coil")
    if any(line.startswith("k") for line in body):
        raise MeasurementError("the coil has coupled inductors, which this reading does not handle")
    inductance = sum(spice_number(line.split()[3]) for line in body if line.startswith("l"))
    resistance = sum(spice_number(line.split()[3]) for line in body if line.startswith("r"))
    if not inductance > 0:
        raise MeasurementError("the coil has no inductance")
    return inductance, resistance


def tank_capacitance(frequency, inductance, resistance=0.0):
    """Differential capacitance (F) that resonates with a coil of series inductance and loss at the frequency:
    the zero-phase point of C against R + jwL, C = L / (R^2 + (wL)^2)."""
    frequency, inductance, resistance = (_number(name, value) for name, value in
                                         (("frequency", frequency), ("inductance", inductance),
                                          ("resistance", resistance)))
    if frequency <= 0 or inductance <= 0 or resistance < 0:
        raise MeasurementError(f"no tank at {frequency:g} Hz with {inductance:g} H and {resistance:g} ohm")
    reactance = 2 * np.pi * frequency * inductance
    return inductance / (resistance ** 2 + reactance ** 2)


def trap_frequency(frequency, step):
    """The frequency (Hz) of a lossless tank whose trap integration at a fixed step (s) reads the given one:
    trap turns w into w_num with tan(w_num h/2) = w h/2, so its reading at the vco bench's step is a few
    hundred ppm low."""
    frequency, step = _number("frequency", frequency), _number("step", step)
    if frequency <= 0 or step <= 0 or frequency * step >= 0.5:
        raise MeasurementError(f"no trap correction for {frequency:g} Hz at a {step:g} s step")
    return float(np.tan(np.pi * frequency * step) / (np.pi * step))


# kicks and the ISF

def kick_times(first, period, count=KICKS, spacing=KICK_SPACING):
    """Start times of count kicks, spacing and 1/count cycles apart, so that their phases step through one
    cycle."""
    first, period = _number("first kick", first), _number("period", period)
    if period <= 0 or count < 1 or spacing < 1:
        raise MeasurementError(f"no kicks for period {period:g} s, count {count}, spacing {spacing}")
    return first + np.arange(count) * (spacing + 1 / count) * period


def kick_centre(start, rise=KICK_RISE, top=KICK_TOP):
    return np.asarray(start) + rise + top / 2


def kick_source(name, plus, minus, starts, charge, rise=KICK_RISE, top=KICK_TOP):
    """A PWL current source that pushes charge into plus and draws it out of minus, in one trapezoid of rise,
    top and fall at each start."""
    current = charge / (rise + top)
    points = [(0.0, 0.0)]
    for start in np.sort(np.asarray(starts, dtype=float)):
        points += [(start, 0.0), (start + rise, current), (start + rise + top, current), (start + 2 * rise + top, 0.0)]
    return f"{name} {minus} {plus} pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def zero_crossings(time, differential):
    """All zero crossings of a differential waveform in time order, and whether each one rises."""
    rises = crossings(time, differential, 0.0, "rise", minimum=2)
    falls = crossings(time, differential, 0.0, "fall", minimum=2)
    both = np.concatenate([rises, falls])
    order = np.argsort(both)
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    both = both[order]
    if np.any(rising[1:] == rising[:-1]):
        index = int(np.argmax(rising[1:] == rising[:-1]))
        raise MeasurementError(f"two zero crossings of one direction in a row near {both[index]:.6g} s")
    return both, rising


def phase_at(times, rises, period):
    """Phase x (rad, 0 to 2*pi) of each time, from the last rising zero crossing before it, which lies at
    x = 3*pi/2."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("a time lies before the first rising zero crossing")
    return np.mod(1.5 * np.pi + 2 * np.pi * (times - rises[index]) / period, 2 * np.pi)


def crossing_step(edges, centre, before, after, minimum=6):
    """Step (s) in zero-crossing times across one kick, and the rms residual (s) of the fit. edges are all
    crossings in order. The crossings in the before and after windows (start, stop) are fitted with one
    quadratic trend for the drift of the period, one offset between rising and falling crossings, and the
    step."""
    index = np.arange(edges.size)
    early = (edges > before[0]) & (edges < before[1])
    late = (edges > after[0]) & (edges < after[1])
    if np.count_nonzero(early) < minimum or np.count_nonzero(late) < minimum:
        raise MeasurementError(f"the kick at {centre:.6g} s has {np.count_nonzero(early)} crossings before and "
                               f"{np.count_nonzero(late)} after it, at least {minimum} each are needed")
    used = early | late
    middle = index[early][-1] + 0.5
    count = (index[used] - middle) / 10
    columns = np.column_stack([np.ones(count.size), count, count ** 2, (-1.0) ** index[used], late[used]])
    coefficients, *_ = np.linalg.lstsq(columns, edges[used], rcond=None)
    residual = edges[used] - columns @ coefficients
    return float(coefficients[-1]), float(np.sqrt(np.mean(residual ** 2)))


def isf(time, differential, starts, charge, q_max, skip=SKIP_CYCLES, rise=KICK_RISE, top=KICK_TOP):
    """Impulse sensitivity Gamma(x) at the phase of each kick, from the step dt in the zero crossings across it:
    Gamma = -2*pi * dt/T * q_max/q, with dt positive when the crossings come later. Returns the phases (rad,
    0 to 2*pi) and Gamma, in the order of the kicks, and the period T (s) of the kick-free cycles.

    Each kick's crossings are fitted from skip cycles after it to the start of the next, and from skip cycles
    after the kick before it (or a spacing's length) to its own start."""
    time = _increasing("time", time, 10)
    differential = _series("differential", differential, 10)
    if differential.size != time.size:
        raise MeasurementError(f"{differential.size} values for {time.size} time points")
    starts = _increasing("kick starts", starts, 1)
    charge, q_max = _number("charge", charge), _number("q_max", q_max)
    if charge == 0 or q_max <= 0:
        raise MeasurementError(f"no ISF for a kick of {charge:g} C against q_max {q_max:g} C")
    edges, rising = zero_crossings(time, differential)
    rises = edges[rising]
    if rises[0] >= starts[0]:
        raise MeasurementError("the record has no rising crossing before the first kick")
    period = float(np.median(np.diff(rises[rises < starts[0]]))) if np.count_nonzero(rises < starts[0]) > 2 else \
        float(np.median(np.diff(rises)))
    width = 2 * rise + top
    guard = width + period / 8
    reach = np.min(np.diff(starts)) if starts.size > 1 else (time[-1] - starts[0]) / 2
    centres = kick_centre(starts, rise, top)
    phases, gamma = [], []
    for k, start in enumerate(starts):
        before_start = starts[k - 1] + skip * period if k else start - reach + skip * period
        after_stop = starts[k + 1] - guard if k + 1 < starts.size else min(time[-1], start + reach)
        step, residual = crossing_step(edges, centres[k], (before_start, start - guard / 2),
                                       (start + skip * period, after_stop))
        if residual > ROUGH_CROSSINGS * period:
            raise MeasurementError(f"the crossings around the kick at {centres[k]:.6g} s stray {residual:.3g} s "
                                   "from a steady period")
        phases.append(phase_at(centres[k], rises, period)[0])
        gamma.append(-2 * np.pi * step / period * q_max / charge)
    return np.array(phases), np.array(gamma), period


def amplitude(time, differential, start, stop):
    """Half the peak-to-peak of a waveform between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"too few points between {start:.6g} and {stop:.6g} s for an amplitude")
    return float(np.ptp(differential[inside]) / 2)


def settled_amplitude(time, differential, first_start, period, tolerance=SETTLED_AMPLITUDE):
    """Amplitude of the last whole cycle before the first kick, which must lie within tolerance of that of the
    last cycle of the record, TAIL_CYCLES after the last kick. A run whose amplitude still moved at the first
    kick raises."""
    early = amplitude(time, differential, first_start - 1.5 * period, first_start - 0.25 * period)
    late = amplitude(time, differential, time[-1] - 1.25 * period, time[-1])
    if abs(early - late) > tolerance * late:
        raise MeasurementError(f"the amplitude moves from {early:.4f} V before the first kick to {late:.4f} V at "
                               f"the end, more than {tolerance * 100:.1f}%, so the oscillator had not settled")
    return early, late


def bias_points(time, columns, differential, before, period, count=PHASES):
    """Values of the saved nodes at count phases x = 2*pi*m/count, m = 0 to count-1, across the last whole
    cycle that ends before the time before (s). columns maps each node to its waveform."""
    edges, rising = zero_crossings(time, differential)
    rises = edges[rising]
    rises = rises[rises < before - period]
    if rises.size < 1:
        raise MeasurementError(f"no whole cycle before {before:.6g} s")
    phases = 2 * np.pi * np.arange(count) / count
    times = rises[-1] + np.mod(phases - 1.5 * np.pi, 2 * np.pi) / (2 * np.pi) * period
    return phases, {node: np.interp(times, time, wave) for node, wave in columns.items()}


# ngspice output

def read_table(path, names):
    """A wrdata file written with one time column, as the time and one column per name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path} holds {data.shape[1]} columns of {data.shape[0]} rows, "
                               f"{len(names) + 1} columns are needed")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def read_raw(path):
    """An ASCII rawfile of one plot as a map of vector name to values (real vectors only)."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    text = path.read_text()
    header, _, values = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    listed = header.partition("\nVariables:\n")[2]
    if not values or not count or not points or not listed or "Flags: complex" in header:
        raise MeasurementError(f"{path} is not an ASCII rawfile of real vectors")
    count, points = int(count.group(1)), int(points.group(1))
    names = [line.split()[1] for line in listed.strip().splitlines()]
    if len(names) != count:
        raise MeasurementError(f"{path} lists {len(names)} vectors, its header says {count}")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if numbers.size != points * (count + 1):
        raise MeasurementError(f"{path} holds {numbers.size} numbers, {points} points of {count} vectors need "
                               f"{points * (count + 1)}")
    table = numbers.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} is garbled: its point numbers or values are wrong")
    return {name.lower(): table[:, k + 1] for k, name in enumerate(names)}


def device_totals(vectors, prefix="onoise_"):
    """Each device's noise density, from the vectors named prefix + device. The per-mechanism vectors, named
    after their device with a suffix, are left out."""
    names = [name for name in vectors if name.startswith(prefix) and name != prefix + "spectrum"]
    devices = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        devices[name[len(prefix):]] = vectors[name]
    if not devices:
        raise MeasurementError("the noise table holds no device's noise")
    return devices


def group_of(device):
    """The group of a device from its flattened name (type letter, instance path, element), or None for the
    testbench's own parts. A device of no known part raises."""
    path = device.lower().split(".")[1:-1]
    if not path:
        raise MeasurementError(f"the device {device} belongs to no group")
    if path[0] == "xvco" and len(path) > 1 and path[1] in VCO_PARTS:
        return VCO_PARTS[path[1]]
    if path[0] in TOP_PARTS:
        return TOP_PARTS[path[0]]
    if path[0] in BENCH_PARTS:
        return None
    raise MeasurementError(f"the device {device} belongs to no group")


# fits and the phase noise

def fit_flicker(frequency, density, band=FLICKER_BAND):
    """White and flicker parts a (A^2/Hz) and b (A^2) of a noise density S(f) = a + b/f, fitted over the band
    with equal weight on each point's relative error. Both are kept at zero or above."""
    frequency = _increasing("frequency", frequency, 2)
    density = _series("density", density, frequency.size)
    if density.size != frequency.size:
        raise MeasurementError(f"{density.size} densities for {frequency.size} frequencies")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{np.count_nonzero(inside)} points in {band[0]:g} to {band[1]:g} Hz, at least 3 "
                               "are needed")
    f, s = frequency[inside], density[inside]
    if not np.any(s > 0):
        return 0.0, 0.0
    weight = 1 / np.where(s > 0, s, s[s > 0].min())
    columns = np.column_stack([np.ones(f.size), 1 / f]) * weight[:, None]
    white, flicker = np.linalg.lstsq(columns, s * weight, rcond=None)[0]
    if white < 0:
        white, flicker = 0.0, float(np.sum(s * weight ** 2 / f) / np.sum((weight / f) ** 2))
    elif flicker < 0:
        white, flicker = float(np.sum(s * weight ** 2) / np.sum(weight ** 2)), 0.0
    return float(white), float(flicker)


def density_at(frequency, density, target):
    """A noise density at the target frequency, interpolated on log-log axes."""
    frequency = _increasing("frequency", frequency, 2)
    density = _series("density", density, frequency.size)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    floor = np.maximum(density, 1e-300)
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(floor))))


def periodic(phases, values, grid):
    """Linear interpolation of samples over one cycle (rad), wrapped at 2*pi."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=2 * np.pi)


def phase_noise(gamma_phases, gamma, noise_phases, white, flicker, q_max, sign=None, harmonics=HARMONICS,
                grid=720):
    """White and flicker coefficients of the free-running phase noise from one group's devices.

    Hajimiri's excess phase is phi(t) = (1/q_max) * integral of Gamma(w0 t) i(t) dt. A device's differential
    noise current into the tank at phase x has the single-sided density S_i(x, f) = a(x) + b(x)/f (A^2/Hz), so
    its current is s(x) * sqrt(S_i(x, f)/S_i,max) times a stationary noise of density S_i,max. The effective ISF
    is Gamma_eff(x) = Gamma(x) * alpha(x) with alpha(x) = s(x) * sqrt(S_i(x)/S_i,max), where s(x) is the sign
    of the device's transfer to the tank (+1 unless given). The single-sided phase-noise density of the
    oscillator at its own frequency is then

        S_phi(f) = white / f^2 + flicker / f^3   (rad^2/Hz),
        white   = Gamma_rms^2 * a_max / (4 pi^2 q_max^2),
        flicker = Gamma_dc^2 * b_max / (4 pi^2 q_max^2),

    with Gamma_rms and Gamma_dc the rms and the mean of Gamma_eff over one cycle, and a_max, b_max the largest
    white and flicker levels over the cycle. Writing b = a * f_c for a flicker corner f_c, the flicker term is
    the white term of Gamma_dc times f_c / f. S_phi is twice Hajimiri's single-sideband
    L(df) = Gamma_rms^2 * (i_n^2/df) / (2 q_max^2 (2 pi df)^2), whose 1/2 is the split between the sidebands.

    The white term is summed by harmonic, because the noise near each harmonic n*f0 folds to the carrier through
    the n-th Fourier coefficient of Gamma_eff: with m_n = <Gamma(x) s(x) sqrt(a_n(x)) exp(-j n x)>, the mean
    over one cycle and a_n the device's white density near n*f0 (a_0 its low-frequency white level),

        white = sum over devices of (|m_0|^2 + 2 * sum over n >= 1 of |m_n|^2) / (4 pi^2 q_max^2),

    which is the formula above when a_n is the same for every n (Parseval). Devices are independent, so their
    flicker terms add as <Gamma(x) s(x) sqrt(b(x))>^2.

    white maps each device to its densities at noise_phases, one column a harmonic from 0 to harmonics, or a
    single column for a density that is the same near every harmonic. flicker maps each device to its b.
    Returns white (rad^2 Hz), flicker (rad^2 Hz^2), Gamma_rms and Gamma_dc of the group."""
    gamma_phases = _series("ISF phases", gamma_phases, 3)
    gamma = _series("ISF", gamma, gamma_phases.size)
    noise_phases = _series("noise phases", noise_phases, 2)
    q_max = _number("q_max", q_max)
    if gamma.size != gamma_phases.size or q_max <= 0:
        raise MeasurementError(f"{gamma.size} ISF values for {gamma_phases.size} phases, q_max {q_max:g} C")
    if not isinstance(white, dict) or not isinstance(flicker, dict) or not white or set(white) != set(flicker):
        raise MeasurementError("white and flicker must map the same devices to their noise")
    count = noise_phases.size
    sign = np.ones(count) if sign is None else _series("sign", sign, count)
    if sign.size != count:
        raise MeasurementError(f"{sign.size} signs for {count} noise phases")
    x = 2 * np.pi * (np.arange(grid) + 0.5) / grid
    shape = periodic(gamma_phases, gamma, x)
    order = np.arange(harmonics + 1)
    rotation = np.exp(-1j * np.outer(order, x))
    folding = np.where(order == 0, 1.0, 2.0)

    white_sum = flicker_sum = 0.0
    white_top, flicker_top = np.zeros(count), np.zeros(count)
    for device in white:
        try:
            a = np.asarray(white[device], dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{device} white noise is not numeric") from None
        if a.ndim == 1:
            a = np.repeat(a[:, None], harmonics + 1, axis=1)
        b = _series(f"{device} flicker", flicker[device], count)
        if a.shape != (count, harmonics + 1) or b.size != count or not np.all(np.isfinite(a)):
            raise MeasurementError(f"{device} needs {harmonics + 1} white densities and one flicker level at each "
                                   f"of {count} phases")
        if np.any(a < 0) or np.any(b < 0):
            raise MeasurementError(f"{device} has a negative noise level")
        amplitude = np.array([periodic(noise_phases, sign * np.sqrt(a[:, n]), x) for n in order])
        coefficients = np.mean(shape * amplitude * rotation, axis=1)
        white_sum += float(np.sum(folding * np.abs(coefficients) ** 2))
        flicker_sum += float(np.mean(shape * periodic(noise_phases, sign * np.sqrt(b), x)) ** 2)
        white_top += a[:, 1]
        flicker_top += b
    scale = 4 * np.pi ** 2 * q_max ** 2
    a_max, b_max = float(np.max(white_top)), float(np.max(flicker_top))
    gamma_rms = np.sqrt(white_sum / a_max) if a_max > 0 else 0.0
    gamma_dc = np.sqrt(flicker_sum / b_max) if b_max > 0 else 0.0
    return white_sum / scale, flicker_sum / scale, float(gamma_rms), float(gamma_dc)


def ssb_dbc(white, flicker, offset):
    """Single-sideband phase noise L(f) = S_phi(f) / 2 in dBc/Hz at the offset (Hz)."""
    return float(10 * np.log10((white / offset ** 2 + flicker / offset ** 3) / 2))


def fm_noise(frequency, density, band=FLICKER_BAND):
    """White (rad^2 Hz) and flicker (rad^2 Hz^2) phase-noise coefficients of a frequency-noise density
    S_df(f) = a + b/f (Hz^2/Hz): phi = 2*pi * integral of df, so S_phi(f) = S_df(f) / f^2 = a/f^2 + b/f^3."""
    return fit_flicker(frequency, density, band)


# decks

def oscillator(header, netlist, band, vtune, keep_start=True):
    """The vco bench's deck (bias block, div2 and its buffers, band bits through kit buffers, the tuning node
    through the filter's resistor and a capacitor) without its control block, and without its start-up .ic
    unless keep_start."""
    text = vco.deck(header, netlist, band, [vtune], "unused")
    body = text[:text.index(".control")].rstrip().splitlines()
    body[0] = f"suisen oscillator phase noise, band {band} at {vtune:g} V"
    if not keep_start:
        body = [line for line in body if not line.startswith(".ic ")]
    return body


def probe_deck(header, netlist, band, vtune, stem):
    """Short runs at the vco bench's step: one as it is, then one with TAP_CURRENT into each tap of the
    varactor's bias ladder in turn."""
    lines = oscillator(header, netlist, band, vtune)
    lines += ["", "* ladder taps pushed one at a time",
              *(f"itap_{tap} 0 xvco.xvar.{tap} dc 0" for tap in TAPS), ""]
    nodes = " ".join(f"v(xvco.xvar.{tap})" for tap in TAPS)
    body = ["set wr_singlescale", "save outp outn " + " ".join(f"xvco.xvar.{tap}" for tap in TAPS)]
    for index, pushed in enumerate([None, *TAPS]):
        body += [f"alter itap_{tap} dc = {TAP_CURRENT if tap == pushed else 0}" for tap in TAPS]
        body += [f"tran {PROBE_STEP} {PROBE_WINDOW[1]} {PROBE_WINDOW[0]} {PROBE_STEP}",
                 f"wrdata {stem}_{index}.txt v(outp) v(outn) {nodes}", "destroy all"]
    return "\n".join([*lines, ".option klu", spice.control(body), ".end", ""])


def kick_deck(header, netlist, band, vtune, starts, step, stop, stem):
    """The oscillator with a differential kick at each start, run with trap integration at the given step. The
    tank and the held nodes are written to stem.txt."""
    lines = oscillator(header, netlist, band, vtune)
    lines += ["", "* test charge, kicks across the tank",
              kick_source("ikick", "outp", "outn", starts, KICK_CHARGE), ""]
    saved = ["outp", "outn", *HELD]
    body = ["set wr_singlescale", "save " + " ".join(saved),
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata {stem}.txt " + " ".join(f"v({node})" for node in saved)]
    return "\n".join([lines[0], ".option method=trap klu", *lines[1:], spice.control(body), ".end", ""])


def noise_deck(header, netlist, band, vtune, points, sensitivities, stem):
    """The oscillator frozen at each bias point: the tank held by two sources whose currents give the
    differential short-circuit noise current 0.5 * (i(outp) - i(outn)) as v(sense), every other node of HELD
    held at dc through FEED_HENRY. At each point one .noise sweep and one ac point at 10 kHz, whose sign gives the
    tail node's share to the tank. At the first point a .noise of v(fm), the frequency shift (Hz) that the gate
    voltages of the varactor pairs give through the sensitivities (Hz/V) of their ladder taps."""
    lines = oscillator(header, netlist, band, vtune, keep_start=False)
    first = {node: values[0] for node, values in points.items()}
    lines += ["", "* tank held at the bias point, its differential current read as a voltage",
              f"vhold_p outp 0 dc {first['outp']:.6f}", f"vhold_n outn 0 dc {first['outn']:.6f}",
              "hsense_p sense sense_mid vhold_p 0.5", "hsense_n sense_mid 0 vhold_n -0.5", "",
              "* other nodes held at dc only"]
    for index, node in enumerate(HELD):
        lines += [f"vfeed{index} feed{index} 0 dc {first[node]:.6f}", f"lfeed{index} feed{index} {node} {FEED_HENRY:g}"]
    terms = " + ".join(f"{k:.6e} * (v(xvco.xvar.gp{pair}) + v(xvco.xvar.gn{pair})) / 2"
                       for pair, k in zip((1, 2, 3), sensitivities))
    lines += ["", "* input of the noise runs, apart from the circuit", "vnoise_in noise_in 0 dc 0 ac 1",
              "cnoise_in noise_in 0 1p", "",
              "* tail node's share to the tank", "iprobe 0 xvco.tail dc 0 ac 1", "",
              "* frequency shift from the varactor gates", f"bfm fm 0 v = {terms}", ""]
    count = len(points["outp"])
    sweep = f"dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}"
    body = ["set filetype=ascii"]
    for m in range(count):
        body += [f"alter vhold_p dc = {points['outp'][m]:.6f}", f"alter vhold_n dc = {points['outn'][m]:.6f}"]
        body += [f"alter vfeed{index} dc = {points[node][m]:.6f}" for index, node in enumerate(HELD)]
        body += [f"noise v(sense) vnoise_in {sweep} 1", "setplot noise1", f"write {stem}_{m}.raw", "destroy all",
                 "ac lin 1 1e4 1e4", f"let tail_share_{m} = real(v(sense))", f"print tail_share_{m}",
                 "destroy all"]
        if m == 0:
            body += [f"noise v(fm) vnoise_in dec {SWEEP[0]} {FLICKER_BAND[0]:g} {FLICKER_BAND[1]:g} 1",
                     "setplot noise1", f"write {stem}_fm.raw", "destroy all"]
    return "\n".join([*lines, spice.control(body), ".end", ""])


# runs

def probe(header, netlist, folder, band, vtune):
    """Oscillator frequency (Hz) over the vco bench's window, and the frequency's sensitivity (Hz/V) to the
    voltage of each tap of the varactor's bias ladder, from four short runs."""
    folder = Path(folder)
    stem = f"oscnoise_probe_band{band}"
    for old in folder.glob(f"{stem}_*.txt"):
        old.unlink()
    spice.run(probe_deck(header, netlist, band, vtune, stem), folder, stem)
    readings = []
    for index in range(len(TAPS) + 1):
        time, columns = read_table(folder / f"{stem}_{index}.txt", ["outp", "outn", *TAPS])
        differential = columns["outp"] - columns["outn"]
        frequency = vco.stretch_frequency(time, differential, *PROBE_WINDOW)
        readings.append((frequency, np.array([columns[tap].mean() for tap in TAPS])))
    return readings[0][0], ladder_sensitivity(readings)


def ladder_sensitivity(readings):
    """Sensitivity (Hz/V) of the frequency to each tap voltage, from a nominal reading and one reading with
    each tap pushed, each a (frequency, tap voltages) pair: the solution of df = K . dv over the pushed runs."""
    if len(readings) != len(TAPS) + 1:
        raise MeasurementError(f"{len(readings)} readings, {len(TAPS) + 1} are needed")
    nominal, taps = readings[0]
    shifts = np.array([np.asarray(v, dtype=float) - taps for _, v in readings[1:]])
    changes = np.array([f - nominal for f, _ in readings[1:]])
    if not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(changes)):
        raise MeasurementError("a ladder reading is not finite")
    if abs(np.linalg.det(shifts)) < 1e-12 * np.max(np.abs(shifts)) ** len(TAPS):
        raise MeasurementError("the pushed taps did not move apart, so their sensitivities cannot be told apart")
    return np.linalg.solve(shifts, changes)


def kicked(header, netlist, folder, band, vtune, frequency):
    """One transient with KICKS kicks at STEPS_PER_CYCLE steps a cycle, scheduled from an estimate of the
    frequency: its waveforms, kick starts, settled swing and the coil's series inductance and loss."""
    folder = Path(folder)
    period = 1 / frequency
    starts = kick_times(FIRST_KICK, period)
    stop = starts[-1] + (KICK_SPACING + TAIL_CYCLES) * period
    stem = f"oscnoise_kicks_band{band}"
    (folder / f"{stem}.txt").unlink(missing_ok=True)
    spice.run(kick_deck(header, netlist, band, vtune, starts, period / STEPS_PER_CYCLE, stop, stem), folder, stem)
    time, columns = read_table(folder / f"{stem}.txt", ["outp", "outn", *HELD])
    differential = columns["outp"] - columns["outn"]
    swing, end_swing = settled_amplitude(time, differential, starts[0], period)
    inductance, resistance = coil_series(netlist)
    return dict(time=time, columns=columns, differential=differential, starts=starts, swing=swing,
                end_swing=end_swing, inductance=inductance, resistance=resistance)


def frozen_noise(header, netlist, folder, band, vtune, points, sensitivities, frequency):
    """At each bias point, each device's white density at low frequency and near each harmonic of the
    frequency, and its flicker coefficient, by group. Also the tail node's share to the tank at each point, and
    each varactor device's frequency-noise fit."""
    folder = Path(folder)
    stem = f"oscnoise_noise_band{band}"
    for old in folder.glob(f"{stem}_*.raw"):
        old.unlink()
    text = spice.run(noise_deck(header, netlist, band, vtune, points, sensitivities, stem), folder, stem)
    if "Using SPARSE" not in text or "Using KLU" in text:
        raise MeasurementError("the noise runs did not use the sparse solver, and KLU breaks .noise")
    found = spice.values(text)
    count = len(points["outp"])
    shares = np.array(spice.need(found, *(f"tail_share_{m}" for m in range(count))))
    white, flicker = {}, {}
    for m in range(count):
        vectors = read_raw(folder / f"{stem}_{m}.raw")
        if "frequency" not in vectors:
            raise MeasurementError(f"{stem}_{m}.raw has no frequency")
        for device, density in device_totals(vectors).items():
            group = group_of(device)
            if group is None:
                continue
            power = density ** 2
            level, slope = fit_flicker(vectors["frequency"], power)
            near = [density_at(vectors["frequency"], power, n * frequency) for n in range(1, HARMONICS + 1)]
            white.setdefault(group, {}).setdefault(device, np.zeros((count, HARMONICS + 1)))[m] = [level, *near]
            flicker.setdefault(group, {}).setdefault(device, np.zeros(count))[m] = slope
    # The ladder is fed from the bias block, so the bias devices' noise reaches the gates as the ladder's does.
    vectors = read_raw(folder / f"{stem}_fm.raw")
    fm = {}
    for device, density in device_totals(vectors).items():
        if group_of(device) is not None:
            fm[device] = fm_noise(vectors["frequency"], density ** 2)
    if not any(group_of(device) == "varactor" for device in fm):
        raise MeasurementError("the frequency-noise run holds no device of the varactor")
    return white, flicker, shares, fm


def measure(header, netlist, folder, band, vtune):
    """Free-running phase noise of the oscillator at one band and control voltage, by source group.

    Returns dict(frequency (Hz), phases (rad) and gamma of the ISF, q_max (C), groups mapping each group to
    dict(white (rad^2 Hz), flicker (rad^2 Hz^2), gamma_rms, gamma_dc)) with S_phi(f) = white/f^2 +
    flicker/f^3, and the figures the estimate rests on. Each group adds the frequency modulation that its devices
    give through the varactor's ladder and gates (white_fm, flicker_fm, already in white and flicker).

    q_max is the tank capacitance times the differential amplitude of the last cycle before the first kick.
    The capacitance is computed from the frequency of the kick-free cycles and the coil's series inductance and
    loss, not measured. The frequency is that of the transient at 200 steps a cycle, which reads about 80 ppm
    low under trap integration."""
    band = int(band)
    vtune = _number("vtune", vtune)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    cpu = {}
    start = cpu_seconds()
    frequency, sensitivities = probe(header, netlist, folder, band, vtune)
    cpu["probe"] = cpu_seconds() - start
    run = kicked(header, netlist, folder, band, vtune, trap_frequency(frequency, PROBE_STEP))
    cpu["kicks"] = cpu_seconds() - start - cpu["probe"]
    time, differential = run["time"], run["differential"]
    edges, rising = zero_crossings(time, differential)
    rises = edges[rising]
    quiet = rises[rises < run["starts"][0]]
    period = float(np.median(np.diff(quiet[-6:])))
    frequency = 1 / period
    capacitance = tank_capacitance(frequency, run["inductance"], run["resistance"])
    q_max = capacitance * run["swing"]
    phases, gamma, _ = isf(time, differential, run["starts"], KICK_CHARGE, q_max)

    noise_phases, points = bias_points(time, run["columns"], differential, run["starts"][0], period)
    white, flicker, shares, fm = frozen_noise(header, netlist, folder, band, vtune, points, sensitivities,
                                              frequency)
    cpu["noise"] = cpu_seconds() - start - cpu["probe"] - cpu["kicks"]

    groups = {}
    for group in GROUPS:
        if group not in white:
            raise MeasurementError(f"the noise runs hold no device of the {group} group")
        sign = np.sign(shares) if group in THROUGH_TAIL else None
        result = phase_noise(phases, gamma, noise_phases, white[group], flicker[group], q_max, sign)
        groups[group] = dict(zip(("white", "flicker", "gamma_rms", "gamma_dc"), result))
    add_ladder_fm(groups, fm)
    return dict(frequency=frequency, phases=phases, gamma=gamma, q_max=q_max, groups=groups,
                swing=run["swing"], end_swing=run["end_swing"], capacitance=capacitance,
                noise_phases=noise_phases, tail_share=shares, ladder_hz_per_volt=sensitivities, cpu_seconds=cpu)


def add_ladder_fm(groups, fm):
    """Add each device's frequency modulation through the varactor's ladder, fm mapping a device to its (white,
    flicker) pair, to its group's white and flicker, and keep each group's share as white_fm and flicker_fm."""
    for name, group in groups.items():
        shares = [value for device, value in fm.items() if group_of(device) == name]
        group.update(white_fm=sum(a for a, _ in shares), flicker_fm=sum(b for _, b in shares))
        group["white"] += group["white_fm"]
        group["flicker"] += group["flicker_fm"]
    return groups


def report(result, offset=1e6):
    rows = [f"oscillator {result['frequency'] / 1e9:.4f} GHz, swing {result['swing']:.4f} V differential "
            f"({result['end_swing']:.4f} V at the end), tank {result['capacitance'] * 1e12:.3f} pF, "
            f"q_max {result['q_max'] * 1e12:.4f} pC",
            "ladder sensitivity MHz/V: " + " ".join(f"{k / 1e6:.2f}" for k in result["ladder_hz_per_volt"]),
            "isf: " + " ".join(f"{x:.2f}:{g:+.3f}" for x, g in sorted(zip(result["phases"], result["gamma"]))),
            "group      gamma_rms  gamma_dc   white_rad2hz  flicker_rad2hz2  L(1MHz)_dbc"]
    total_white = total_flicker = 0.0
    for name, group in result["groups"].items():
        rows.append(f"{name:9s}  {group['gamma_rms']:9.4f}  {group['gamma_dc']:8.4f}  {group['white']:13.4e}  "
                    f"{group['flicker']:15.4e}  {ssb_dbc(group['white'], group['flicker'], offset):11.1f}")
        total_white += group["white"]
        total_flicker += group["flicker"]
    rows.append(f"{'total':9s}  {'':9s}  {'':8s}  {total_white:13.4e}  {total_flicker:15.4e}  "
                f"{ssb_dbc(total_white, total_flicker, offset):11.1f}")
    for name, group in result["groups"].items():
        if group["white_fm"] or group["flicker_fm"]:
            rows.append(f"{name} through the varactor's ladder alone: white {group['white_fm']:.4e}, flicker "
                        f"{group['flicker_fm']:.4e}, {ssb_dbc(group['white_fm'], group['flicker_fm'], offset):.1f} "
                        "dBc/Hz")
    rows.append("cpu_s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in result["cpu_seconds"].items()))
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisen.oscnoise",
                                     description="Free-running phase noise of the oscillator by source group.")
    parser.add_argument("--band", type=int, default=9)
    parser.add_argument("--vtune", type=float, default=0.5)
    arguments = parser.parse_args(argv)
    folder = spice.workdir()
    start = cpu_seconds()
    try:
        result = measure(spice.header(folder), spice.netlist(folder), folder, arguments.band, arguments.vtune)
    except (spice.SimulationError, MeasurementError) as error:
        print(error, file=sys.stderr)
        return 1
    text = report(result)
    (folder / "oscnoise.txt").write_text(text)
    print(text, end="")
    print(f"cpu_s = {cpu_seconds() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
