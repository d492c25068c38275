"""Phase noise and integrated jitter of the 1.6 GHz clock by source: the blocks' noise from .noise and the
oscillator's impulse sensitivity, each shaped by the loop model's transfer to the output. These are estimates
from simulated sensitivities and device noise; ngspice has no periodic noise analysis."""

import math

import numpy as np

from suisen import model

LOW_HZ = 10e3
HIGH_HZ = 50e6
POINTS = 2000

# The reference's own phase noise is an input of the IP. This profile is assumed, not simulated: a crystal
# oscillator at -120 dBc/Hz at 1 kHz, falling 20 dB a decade to a -150 dBc/Hz floor.
REFERENCE_AT_1K_DBC = -120.0
REFERENCE_FLOOR_DBC = -150.0

# the oscillator runs at twice the output, so the divider by two takes 6 dB off its phase noise
DIVIDE = 2

OSCILLATOR_GROUPS = ("tail", "pair", "bias", "coil", "varactor")
LOOP_CURRENTS = {"pump": "pump", "bias": "pump bias"}
LOOP_TIMINGS = {"reference": "reference buffer", "dtc": "DTC"}


class NoiseError(ValueError):
    pass


def density(name, entry):
    """(white, flicker) of a fitted noise line, each finite and not negative, not both zero."""
    try:
        white, flicker = float(entry["white"]), float(entry["flicker"])
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"{name}: the noise line is garbled or missing ({error})") from None
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0 or white + flicker == 0:
        raise NoiseError(f"{name}: white {white!r} and flicker {flicker!r} must be finite, not negative and not "
                         "both zero")
    return white, flicker


def reference_profile(frequencies):
    """Single-sided phase noise of the reference (rad^2/Hz at 125 MHz), twice its L(f)."""
    frequencies = np.asarray(frequencies, dtype=float)
    sideband = 10 ** (REFERENCE_AT_1K_DBC / 10) * (1e3 / frequencies) ** 2 + 10 ** (REFERENCE_FLOOR_DBC / 10)
    return 2 * sideband


def filter_transfer(loop_filter, frequencies):
    """Tuning voltage over a noise voltage in series with R1, with the pump as a current source."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    z_c1, z_c2 = 1 / (s * loop_filter.c1), 1 / (s * loop_filter.c2)
    return z_c2 / (z_c2 + loop_filter.r1 + z_c1)


def spectra(parts, codes, noise, frequencies):
    """Single-sided phase noise of the output (rad^2/Hz) at each frequency, by source.

    The loop's open-loop gain G is the sampled model's, linearised at the codes. Noise that enters at the PFD
    as time (the reference, its buffer, the DTC and its quantisation, and the pump's current over its gain)
    reaches the output through H = G / (1 + G); noise of the oscillator and of its tuning node through
    E = 1 / (1 + G)."""
    frequencies = model._finite("frequencies", frequencies, 1)
    output_hz = codes["word"] * model.REFERENCE_HZ
    loop_gain = model.open_loop(parts, codes, frequencies)
    tracked = np.abs(loop_gain / (1 + loop_gain)) ** 2
    rejected = np.abs(1 / (1 + loop_gain)) ** 2
    to_phase = (2 * np.pi * output_hz) ** 2
    detector = parts.pump.curve(codes["trim"]).gain()
    kv = parts.tank.gain(codes["band"], codes["vtune"])

    try:
        oscillator, loop = noise["oscillator"], noise["loop"]
        groups = oscillator["groups"]
    except (KeyError, TypeError) as error:
        raise NoiseError(f"the noise figures lack {error}") from None

    if not isinstance(groups, dict) or any(group not in groups for group in OSCILLATOR_GROUPS):
        raise NoiseError(f"the oscillator's noise needs the groups {', '.join(OSCILLATOR_GROUPS)}")
    lines = {}
    for group in groups:
        white, flicker = density(f"oscillator {group}", groups[group])
        free = white / frequencies ** 2 + flicker / frequencies ** 3
        lines[f"oscillator {group}"] = free / DIVIDE ** 2 * rejected

    for name, label in LOOP_CURRENTS.items():
        white, flicker = density(name, loop.get(name))
        current = white + flicker / frequencies
        lines[label] = to_phase * tracked * current * model.PERIOD ** 2 / detector ** 2

    white, flicker = density("R1", loop.get("r1"))
    voltage = white + flicker / frequencies
    lines["R1"] = (kv / frequencies) ** 2 * np.abs(filter_transfer(parts.filter, frequencies)) ** 2 * rejected \
        * voltage

    for name, label in LOOP_TIMINGS.items():
        white, flicker = density(name, loop.get(name))
        lines[label] = to_phase * tracked * (white + flicker / frequencies)

    # the residue rounded to the DTC's fine step, as white time noise at the reference rate
    step = parts.dtc.fine_step
    lines["DTC quantisation"] = to_phase * tracked * np.full(frequencies.size, 2 * step ** 2 / 12 * model.PERIOD)
    lines["reference (assumed)"] = codes["word"] ** 2 * tracked * reference_profile(frequencies)
    return lines


def integrate(frequencies, density_values):
    """The integral of a single-sided density over the frequencies (trapezoids)."""
    frequencies = model._finite("frequencies", frequencies, 2)
    values = model._finite("densities", density_values, 2)
    if values.size != frequencies.size or np.any(np.diff(frequencies) <= 0) or np.any(values < 0):
        raise NoiseError("a density needs one value, not negative, at each rising frequency")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequencies)) / 2)


def jitter(frequencies, density_values, output_hz):
    """RMS jitter (s) of a clock at output_hz from its single-sided phase noise (rad^2/Hz)."""
    return math.sqrt(integrate(frequencies, density_values)) / (2 * math.pi * output_hz)


def grid(low=LOW_HZ, high=HIGH_HZ, points=POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def budget(parts, codes, noise):
    """Integrated jitter (s) of the output from LOW_HZ to HIGH_HZ, by source and in all."""
    frequencies = grid()
    lines = spectra(parts, codes, noise, frequencies)
    output_hz = codes["word"] * model.REFERENCE_HZ
    by_source = {name: jitter(frequencies, values, output_hz) for name, values in lines.items()}
    total = jitter(frequencies, sum(lines.values()), output_hz)
    return total, by_source


def plot(path, parts, codes, noise, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.logspace(3, math.log10(model.REFERENCE_HZ / 2) - 0.01, 400)
    lines = spectra(parts, codes, noise, frequencies)
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    colours = plt.get_cmap("tab20").colors
    ordered = sorted(lines.items(), key=lambda item: -integrate(frequencies, item[1]))
    for index, (name, values) in enumerate(ordered):
        axes.semilogx(frequencies, 10 * np.log10(values / 2), lw=1, color=colours[index % len(colours)],
                      ls="-" if index < len(colours) else "--", label=name)
    axes.semilogx(frequencies, 10 * np.log10(sum(lines.values()) / 2), "k", lw=2, label="total")
    axes.axvspan(LOW_HZ, HIGH_HZ, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel(f"L(f) at {codes['word'] * model.REFERENCE_HZ / 1e9:.2f} GHz (dBc/Hz)")
    axes.set_ylim(-190, -80)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6.5, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
