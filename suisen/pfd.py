"""Figures of the PFD bench from the waves that benches/pfd.sp writes."""

import sys

import numpy as np

from suisen import measure, spice

DATA = "pfd_waves.txt"
COLUMNS = ["vdd", "ref", "fb", "sign", "win", "upb", "dn", "i_pfd"]

# the logic samples the held flags this long after the reference edge of each comparison
SAMPLE_DELAY = 7.5e-9
# comparisons nearer than this have no expected sign, and are kept for the reset overlap
DECISIVE = 10e-12
# The window flag trips near 80 ps, so a comparison must sit clearly on one side of it to be judged.
NEAR = 50e-12
WIDE = 100e-12
SUPPLY_WINDOW = (2e-9, 34e-9)


def read(path):
    """The bench's waves by name, from its wrdata file."""
    data = spice.read_wrdata(path)
    if data.shape[1] != len(COLUMNS) + 1:
        raise measure.MeasurementError(f"{path} has {data.shape[1] - 1} vectors, not {len(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} holds a value that is not finite")
    return {"time": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}


def supply(wave):
    vdd = float(np.median(wave["vdd"]))
    if not 0.5 < vdd < 2.0:
        raise measure.MeasurementError(f"the supply reads {vdd:.3f} V")
    return vdd


def comparisons(wave, vdd):
    """Reference edge times and feedback offsets (s, positive when the feedback is late), one a comparison."""
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise", minimum=2)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise", minimum=2)
    if len(ref) != len(fb):
        raise measure.MeasurementError(f"{len(ref)} reference edges and {len(fb)} feedback edges")
    offsets = fb - ref
    if np.any(np.abs(offsets) > 1e-9):
        raise measure.MeasurementError("a feedback edge lies over 1 ns from its reference edge")
    return ref, offsets


def held_errors(wave, vdd):
    """Held signs and window flags that differ from the comparison before them, sampled SAMPLE_DELAY after
    each decisive comparison's reference edge, as (sign errors, window errors, samples)."""
    ref, offsets = comparisons(wave, vdd)
    sign_errors = window_errors = samples = 0
    for edge, offset in zip(ref, offsets):
        if abs(offset) < DECISIVE:
            continue
        if NEAR < abs(offset) < WIDE:
            raise measure.MeasurementError(f"a comparison {offset * 1e12:.1f} ps apart is too near the window")
        at = edge + SAMPLE_DELAY
        if at > wave["time"][-1]:
            raise measure.MeasurementError(f"the record ends before the sample at {at * 1e9:.2f} ns")
        sign = np.interp(at, wave["time"], wave["sign"]) > vdd / 2
        wide = np.interp(at, wave["time"], wave["win"]) > vdd / 2
        sign_errors += int(sign != (offset > 0))
        window_errors += int(wide != (abs(offset) >= WIDE))
        samples += 1
    if samples == 0:
        raise measure.MeasurementError("no decisive comparison in the record")
    return sign_errors, window_errors, samples


def overlap(wave, vdd):
    """Reset overlap at the comparison nearest alignment: both pump switches on at the gates (upb low and dn
    high), and the skews of their turn-on and turn-off (up less dn), in seconds."""
    ref, offsets = comparisons(wave, vdd)
    nearest = int(np.argmin(np.abs(offsets)))
    start = min(ref[nearest], ref[nearest] + offsets[nearest])
    time = wave["time"]

    def first(volts, edge):
        found = measure.crossings(time, volts, vdd / 2, edge, minimum=0)
        found = found[found > start]
        if found.size == 0:
            raise measure.MeasurementError(f"no {edge} after the comparison at {start * 1e9:.2f} ns")
        return found[0]

    up_on, up_off = first(wave["upb"], "fall"), first(wave["upb"], "rise")
    dn_on, dn_off = first(wave["dn"], "rise"), first(wave["dn"], "fall")
    if up_off < up_on or dn_off < dn_on:
        raise measure.MeasurementError("a pump switch turns off before it turns on")
    return dict(reset=min(up_off, dn_off) - max(up_on, dn_on), on_skew=up_on - dn_on, off_skew=up_off - dn_off)


def supply_current(wave, window=SUPPLY_WINDOW):
    """Mean current (A) drawn from the PFD's own supply over the window."""
    start, stop = window
    return float(-measure.window_means(wave["time"], wave["i_pfd"], [stop], stop - start)[0])


def figures(path):
    wave = read(path)
    vdd = supply(wave)
    sign_errors, window_errors, _ = held_errors(wave, vdd)
    reset = overlap(wave, vdd)
    return dict(sign_errors=sign_errors, win_errors=window_errors, reset_ps=reset["reset"] * 1e12,
                on_skew_ps=reset["on_skew"] * 1e12, off_skew_ps=reset["off_skew"] * 1e12,
                pfd_supply_ua=supply_current(wave) * 1e6)


def main():
    try:
        found = figures(spice.workdir() / DATA)
    except (measure.MeasurementError, spice.SimulationError, OSError, ValueError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        return 1
    print(f"sign_errors = {found['sign_errors']}")
    print(f"win_errors = {found['win_errors']}")
    for name in ("reset_ps", "on_skew_ps", "off_skew_ps"):
        print(f"{name} = {found[name]:.2f}")
    print(f"pfd_supply_ua = {found['pfd_supply_ua']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
