"""Decision point of the PFD's sign arbiter against the pump's zero-charge offset, at the corner of the run."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from suisen import dtc, pfd, pfdcp, spice
from suisen import measure as waveforms
from suisen.measure import MeasurementError

PERIOD = pfdcp.PERIOD
START_CYCLES = pfdcp.START_CYCLES

# the pump as the loop has it in lock
PUMP_TRIM = 4
VOUT = 0.5
TRIMS = (64, 80)
TRIM_CODES = 128

# One cycle an offset is enough, because two cycles at one offset differed by under 0.03 fC at typical and the
# held sign is written afresh every cycle.
COARSE_OFFSETS = np.arange(-60, 61, 10) * 1e-12
STEP = 1e-12
# fine sweep reach beyond the coarse flip estimate, and beyond the coarse zero-charge estimate
FLIP_REACH = 7e-12
ZERO_REACH = 3e-12

# a held sign between these fractions of vdd at the sample is still moving
LOW = 0.1
HIGH = 0.9

NODES = ["ref", "fb", "sign_seen"]


# measurements

def held_signs(time, volts, edges, vdd, delay=pfd.SAMPLE_DELAY):
    """The held sign (1 for feedback late) as the logic reads it, delay after each reference edge."""
    time, volts = waveforms._waveform(time, volts, "sign")
    edges = waveforms._increasing("reference edges", edges, 1)
    vdd = waveforms._number("vdd", vdd)
    at = edges + waveforms._number("sample delay", delay)
    if at[-1] > time[-1]:
        raise MeasurementError(f"the record ends before the sample at {at[-1] * 1e9:.2f} ns")
    level = np.interp(at, time, volts) / vdd
    moving = (level > LOW) & (level < HIGH)
    if np.any(moving):
        index = int(np.argmax(moving))
        raise MeasurementError(f"the held sign sits at {level[index] * vdd:.3f} V at the sample at "
                               f"{at[index] * 1e9:.2f} ns")
    return (level >= HIGH).astype(int)


def _signs(offsets, signs):
    offsets = waveforms._series("offsets", offsets, 2)
    signs = waveforms._series("signs", signs, 2)
    if signs.size != offsets.size:
        raise MeasurementError(f"{signs.size} signs for {offsets.size} offsets")
    if np.any((signs != 0) & (signs != 1)):
        raise MeasurementError("a held sign is neither 0 nor 1")
    order = np.argsort(offsets, kind="stable")
    offsets, signs = offsets[order], signs[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two signs share one offset")
    if np.all(signs == signs[0]):
        raise MeasurementError(f"the sign stays {int(signs[0])} from {offsets[0] * 1e12:.1f} to "
                               f"{offsets[-1] * 1e12:.1f} ps")
    if signs[0] != 0 or signs[-1] != 1:
        raise MeasurementError(f"the sign reads {int(signs[0])} at {offsets[0] * 1e12:.1f} ps and {int(signs[-1])} "
                               f"at {offsets[-1] * 1e12:.1f} ps, where a late feedback must read 1 and an early 0")
    return offsets, signs


def flip_point(offsets, signs):
    """The offset (s) at which the held sign reads 1 half the time, from one sign a cycle over a sweep in
    either direction that runs from all 0 (feedback early) to all 1.

    Each rise of the sign between neighbouring offsets counts at their midpoint and each fall against it, so a
    clean flip gives the midpoint of its step and a ragged one the mean of its transitions."""
    offsets, signs = _signs(offsets, signs)
    middles = 0.5 * (offsets[1:] + offsets[:-1])
    return float(np.sum(middles * np.diff(signs)))


def flip_span(offsets, signs):
    """The offsets (s) of the last 0 and the first 1 of the held sign around its flips."""
    offsets, signs = _signs(offsets, signs)
    return float(offsets[np.flatnonzero(signs == 1)[0] - 1]), float(offsets[np.flatnonzero(signs == 0)[-1] + 1])


def trim_step(thresholds):
    """The flip point's slope a trim code, in the unit of the flip points, from a straight line through every
    trim."""
    if not isinstance(thresholds, dict) or len(thresholds) < 2:
        raise MeasurementError("a slope needs flip points at two trims or more")
    codes = np.array([waveforms._whole("trim", trim, 0) for trim in thresholds], dtype=float)
    if np.any(codes >= TRIM_CODES):
        raise MeasurementError(f"a trim lies outside 0 to {TRIM_CODES - 1}")
    points = waveforms._series("flip points", list(thresholds.values()), 2)
    return float(np.polyfit(codes, points, 1)[0])


def fine_offsets(flip, zero=None, step=STEP):
    """Offsets (s) of the fine sweep, a whole number of steps, reaching past the coarse flip estimate and the
    coarse zero-charge estimate when one is given."""
    ends = [waveforms._number("flip", flip) - FLIP_REACH, flip + FLIP_REACH]
    if zero is not None:
        ends += [waveforms._number("zero", zero) - ZERO_REACH, zero + ZERO_REACH]
    first, last = np.floor(min(ends) / step + 1e-6), np.ceil(max(ends) / step - 1e-6)
    return np.arange(first, last + 1) * step


# decks

def schedule(offsets):
    """Reference edge times and the feedback offset of each: one cycle an offset, the first also over the start
    cycles."""
    return pfdcp.schedule(offsets, cycles=1)


def deck(header, netlist, trim, offsets, data, options=pfdcp.FINE, pump_trim=PUMP_TRIM, vout=VOUT):
    """The bias, the PFD at an arbiter trim and the pump, with the pump output held at vout, one cycle an
    offset."""
    return pfdcp.deck(header, netlist, vout, pump_trim, offsets, data, options, pfd_trim=trim, cycles=1, nodes=NODES)


def sweep(header, netlist, folder, trim, offsets, name, options=pfdcp.FINE):
    """One deck: the offsets at the PFD's pins (s), the held sign and the net charge (C) of each cycle after
    the start."""
    folder = Path(folder) / name
    spice.run(deck(header, netlist, trim, offsets, f"{name}.txt", options), folder, name)
    wave = pfdcp.columns(folder / f"{name}.txt", NODES)
    edges, errors = pfdcp.pin_edges(wave, *schedule(offsets), name)
    signs = held_signs(wave["time"], wave["sign_seen"], edges, spice.corner()["vdd"])
    charges = pfdcp.cycle_charges(wave["time"], wave["current"], edges - PERIOD / 4)
    kept = slice(START_CYCLES, None)
    return dict(offsets=errors[kept], signs=signs[kept], charges=charges[kept])


def trim_sweep(header, netlist, folder, trim, zero=False):
    """The coarse sweep that finds the flip (and the zero charge if asked), then the fine sweep across them."""
    trim = waveforms._whole("trim", trim, 0)
    if trim >= TRIM_CODES:
        raise MeasurementError(f"trim {trim} lies outside 0 to {TRIM_CODES - 1}")
    coarse = sweep(header, netlist, folder, trim, COARSE_OFFSETS, f"arbiter_coarse_trim{trim}", pfdcp.COARSE)
    try:
        flip = flip_point(coarse["offsets"], coarse["signs"])
        near = pfdcp.zero_crossing(coarse["offsets"], coarse["charges"]) if zero else None
    except MeasurementError as error:
        raise MeasurementError(f"coarse sweep at trim {trim}: {error}") from None

    # trtol=1 alone moved the flip by under 0.07 ps at typical, against the sweep's 1 ps step, at half the cost
    fine = sweep(header, netlist, folder, trim, fine_offsets(flip, near), f"arbiter_fine_trim{trim}", pfdcp.COARSE)
    try:
        result = dict(flip=flip_point(fine["offsets"], fine["signs"]), span=flip_span(fine["offsets"], fine["signs"]))
        if zero:
            result["zero"] = pfdcp.zero_crossing(fine["offsets"], fine["charges"])
    except MeasurementError as error:
        raise MeasurementError(f"fine sweep at trim {trim}: {error}") from None
    return result | dict(fine)


def measure(header, netlist, folder, trims=TRIMS, workers=None):
    """Flip point of the held sign at each arbiter trim, its slope a trim code, and the pump's zero-charge
    offset from the cycle charges of the deck at the loop's strapped trim, all in ps; see figures."""
    trims = [waveforms._whole("trim", trim, 0) for trim in trims]
    if len(set(trims)) < 2 or pfdcp.PFD_TRIM not in trims:
        raise MeasurementError(f"the trims must include {pfdcp.PFD_TRIM} and one more, not {trims}")
    workers = spice.cores() if workers is None else waveforms._whole("workers", workers, 1)
    folder = Path(folder)

    # the loop's trim first, since its fine sweep also reaches the zero charge
    order = sorted(trims, key=lambda trim: trim != pfdcp.PFD_TRIM)
    started = dtc.cpu_seconds()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {trim: pool.submit(trim_sweep, header, netlist, folder, trim, trim == pfdcp.PFD_TRIM)
                   for trim in order}
        results = {trim: future.result() for trim, future in futures.items()}
    spice.log(f"arbiter measured, with {dtc.cpu_seconds() - started:.0f} CPU seconds of ngspice runs ended meanwhile "
        "(those of other threads too)")
    return figures(results)


def figures(results):
    """The flip points, their step a trim code and the zero charge (ps) from trim_sweep's result at each trim,
    the loop's strapped trim among them with its zero charge."""
    if not isinstance(results, dict) or pfdcp.PFD_TRIM not in results or "zero" not in results[pfdcp.PFD_TRIM]:
        raise MeasurementError(f"the sweeps need trim {pfdcp.PFD_TRIM} with its zero charge")
    thresholds = {trim: results[trim]["flip"] * 1e12 for trim in sorted(results)}
    zero = results[pfdcp.PFD_TRIM]["zero"] * 1e12
    return dict(zero_ps=zero, thresholds=thresholds, step_ps=trim_step(thresholds),
                offset_ps=thresholds[pfdcp.PFD_TRIM] - zero,
                spans_ps={trim: tuple(np.array(results[trim]["span"]) * 1e12) for trim in sorted(results)})


def main():
    folder = spice.workdir()
    header, netlist = spice.header(folder).resolve(), spice.netlist(folder).resolve()
    try:
        found = measure(header, netlist, folder)
    except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"arbiter: {error}", file=sys.stderr)
        return 1
    for trim, threshold in found["thresholds"].items():
        low, high = found["spans_ps"][trim]
        spice.log(f"trim {trim}: flip at {threshold:+.2f} ps, between {low:+.2f} and {high:+.2f} ps")
    print(f"arbiter_zero_ps = {found['zero_ps']:.2f}")
    print(f"arbiter_offset_ps = {found['offset_ps']:.2f}")
    print(f"arbiter_step_ps = {found['step_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
