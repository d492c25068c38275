"""The model bench: the blocks measured at the corner, the loop model fitted to them, and its rows."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from suisen import blocks, dtc, model, spice
from suisen.loop import log

BACKGROUND_NICE = 10
WORKERS = 3
SWEEP_STEP = 0.01
TRIM_ENDS = (0, 31)

# word changes of up to 1%: near integer words, at the range ends, and across each band boundary both ways
NAMED_CASES = [(12.90, 12.99), (13.10, 13.01), (13.00, 13.005), (12.80, 12.928), (13.44, 13.3056)]
BOUNDARY_STEP = 0.004


def landing_points(parts):
    """The controller's codes and the linear loop at each word from 12.8 to 13.44."""
    words = np.round(np.arange(model.WORD_RANGE[0], model.WORD_RANGE[1] + SWEEP_STEP / 2, SWEEP_STEP), 4)
    points = []
    for word in words:
        codes = model.choose(parts, float(word))
        points.append(dict(codes=codes, **model.response(parts, codes)))
    return points


def trim_ends(parts, points):
    """The linear loop at the middle word with the trim at either end of its range."""
    middle = points[len(points) // 2]["codes"]
    return {trim: model.response(parts, dict(middle, trim=trim)) for trim in TRIM_ENDS}


def relock_cases(points):
    """(old, new) word pairs: the named cases and a step of 0.4% either side of every band boundary."""
    cases = list(NAMED_CASES)
    for before, after in zip(points, points[1:]):
        if before["codes"]["band"] != after["codes"]["band"]:
            middle = 0.5 * (before["codes"]["word"] + after["codes"]["word"])
            low, high = middle * (1 - BOUNDARY_STEP), middle * (1 + BOUNDARY_STEP)
            cases += [(round(low, 5), round(high, 5)), (round(high, 5), round(low, 5))]
    return cases


def relocks(parts, cases):
    results = []
    for old_word, new_word in cases:
        old, new = model.choose(parts, old_word), model.choose(parts, new_word)
        crossing = old["band"] != new["band"]
        try:
            found = model.relock(parts, old, new)
            relock, lock = found["relock"], found["lock"]
            note = f"peak {found['peak'] * 1e12:.0f} ps, ripple {found['ripple']:.2f} ppm, lock after " \
                   f"{lock * 1e6:.2f} us"
        except model.ModelError as error:
            # a run that has not relocked by its end counts as its whole length, and says so
            relock = lock = model.RELOCK_CYCLES * model.PERIOD
            found = dict(ripple=float("nan"))
            note = f"not relocked: {error}"
        log(f"relock {old_word:.5f} (band {old['band']}, trim {old['trim']}) to {new_word:.5f} (band {new['band']}, "
            f"trim {new['trim']}): {relock * 1e6:.3f} us, {note}")
        results.append(dict(old=old_word, new=new_word, crossing=crossing, relock=relock, lock=lock,
                            ripple=found["ripple"]))
    return results


def extra_edges(header, netlist, folder, figures):
    """Extra DTC output edges over the three words' residue sequences, the words side by side."""
    def one(word):
        place = folder / f"edges_{word:.2f}".replace(".", "p")
        return dtc.extra_edges(header, netlist, place, word, gain=figures["gain"], tap_weight=figures["tap_weight"])
    with ThreadPoolExecutor(max_workers=len(dtc.WORDS)) as pool:
        return sum(pool.map(one, dtc.WORDS))


def main():
    os.nice(BACKGROUND_NICE)
    started = time.time()
    folder = spice.workdir()
    header, netlist = spice.header(folder).resolve(), spice.netlist(folder).resolve()
    vdd = spice.corner()["vdd"]
    try:
        measured = blocks.measure(header, netlist, folder, workers=WORKERS)
        parts = model.fit(measured, vdd)
        extra = extra_edges(header, netlist, folder, measured["dtc"])
    except (spice.SimulationError, model.ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    log(f"blocks measured in {(time.time() - started) / 60:.1f} minutes")

    figures = measured["dtc"]
    print(f"dtc_range_ps = {figures['range_ps']:.3f}")
    print(f"dtc_fine_span = {figures['fine_span']:.4f}")
    print(f"dtc_extra_edges = {extra}")

    values = measured["filter"]
    print(f"r1_kohm = {values['r1'] / 1e3:.3f}")
    print(f"c2_pf = {values['c2'] * 1e12:.3f}")
    print(f"varactor_pf = {parts.varactor_farads * 1e12:.3f}")
    print(f"c2_total_pf = {parts.filter.c2 * 1e12:.3f}")
    print(f"tap_spacing_mv = {(parts.taps['high'] - parts.taps['low']) / 2 * 1e3:.2f}")
    # the detector's gain near balance over its gain at large errors, at the middle measured trim
    trims = sorted(measured["charge"])
    curve = parts.pump.curve(trims[len(trims) // 2])
    wide = (curve.charge(300e-12) - curve.charge(150e-12)) / 150e-12
    print(f"balance_gain_ratio = {curve.gain() / wide:.4f}")

    try:
        points = landing_points(parts)
        ends = trim_ends(parts, points)
        results = relocks(parts, relock_cases(points))
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for point in points:
        codes = point["codes"]
        log(f"word {codes['word']:.2f}: band {codes['band']} at {codes['vtune']:.3f} V, trim {codes['trim']}, "
            f"{codes['kv'] / 1e6:.1f} MHz/V (measured {codes['kv_measured'] / 1e6:.1f}), "
            f"{point['bandwidth'] / 1e6:.3f} MHz, {point['phase_margin']:.1f} deg, {point['peaking']:.2f} dB")

    bandwidths = [point["bandwidth"] for point in points]
    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.4f}")
    print(f"phase_margin_deg = {min(point['phase_margin'] for point in points):.3f}")
    print(f"peaking_max_db = {max(point['peaking'] for point in points):.3f}")
    trims = [point["codes"]["trim"] for point in points]
    print(f"trim_min = {min(trims)}")
    print(f"trim_max = {max(trims)}")
    for trim, found in ends.items():
        print(f"bandwidth_trim{trim}_mhz = {found['bandwidth'] / 1e6:.4f}")
        print(f"phase_margin_trim{trim}_deg = {found['phase_margin']:.3f}")

    within = [result["relock"] for result in results if not result["crossing"]]
    across = [result["relock"] for result in results if result["crossing"]]
    print(f"relock_us = {max(result['relock'] for result in results) * 1e6:.4f}")
    print(f"relock_within_band_us = {max(within) * 1e6:.4f}")
    if across:
        print(f"relock_across_band_us = {max(across) * 1e6:.4f}")
    print(f"relock_ripple_ppm = {np.nanmax([result['ripple'] for result in results]):.3f}")
    print(f"lock_rise_us = {max(result['lock'] for result in results) * 1e6:.4f}")
    log(f"model bench took {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
