"""The model bench: the blocks measured at the corner, the loop model fitted to them, and its rows."""

import argparse
import copy
import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from suisen import blocks, dtc, jitter, loopnoise, model, oscnoise, spice
from suisen.spice import log

SWEEP_STEP = 0.01
TRIM_ENDS = (0, 31)

# word changes of up to 1%: near integer words, at the range ends, and across each band boundary both ways
NAMED_CASES = [(12.90, 12.99), (13.10, 13.01), (13.00, 13.005), (12.80, 12.928), (13.44, 13.3056)]
BOUNDARY_STEP = 0.004
# the largest retune within a band, and the least span of landing points that a band needs to be used for one
WITHIN_STEP = 0.01
WITHIN_LEAST = 0.005


def landing_points(parts):
    """The controller's codes and the linear loop at each word from 12.8 to 13.44."""
    words = np.round(np.arange(model.WORD_RANGE[0], model.WORD_RANGE[1] + SWEEP_STEP / 2, SWEEP_STEP), 4)
    points = []
    for word in words:
        codes = model.landing(parts.tank, parts.taps, parts.usable, float(word))
        points.append(dict(codes=codes, **model.response(parts, codes)))
    return points


def trim_ends(parts, points):
    """The linear loop at the middle word with the trim at either end of its range."""
    middle = points[len(points) // 2]["codes"]
    return {trim: model.response(parts, dict(middle, trim=trim)) for trim in TRIM_ENDS}


def band_runs(points):
    """(band, words) of each run of landing points in one band, lowest words first."""
    runs = []
    for point in points:
        band, word = point["codes"]["band"], point["codes"]["word"]
        if runs and runs[-1][0] == band:
            runs[-1][1].append(word)
        else:
            runs.append((band, [word]))
    return runs


def within_cases(points, step=WITHIN_STEP, least=WITHIN_LEAST):
    """(old, new) word pairs between landing points of one band, both ways, in the lowest and the highest band whose
    landing points span at least least of the word: from the run's first point to its furthest within step, and
    from its last point down by as much."""
    runs = [words for _, words in band_runs(points) if words[-1] >= words[0] * (1 + least)]
    if not runs:
        raise model.ModelError(f"no band's landing points span {least:.1%} of the word")
    cases = []
    for words in (runs[0], runs[-1]) if len(runs) > 1 else runs:
        up = max(word for word in words if word <= words[0] * (1 + step))
        down = min(word for word in words if word >= words[-1] * (1 - step))
        cases += [(words[0], up), (up, words[0]), (words[-1], down), (down, words[-1])]
    # a band of at most step gives the same pair from either end
    return list(dict.fromkeys(cases))


def relock_cases(points):
    """(old, new) word pairs: the named cases, retunes of up to 1% within the bands at both ends of the range both
    ways, and a step of 0.4% either side of every band boundary."""
    cases = list(NAMED_CASES) + within_cases(points)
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


# fractional words for the spur: evenly over the range, the calibration word, words next to integers, and words
# whose spur falls near the loop's bandwidth (M7)
SPUR_WORDS = sorted(set(word for word in np.round(np.linspace(12.8, 13.44, 17), 4).tolist() if word % 1)
                    | {model.CALIBRATION_WORD, 13.001, 12.999, 13.0002, 13.016, 12.984, 13.012, 13.02, 13.208, 13.4})
# the output whose jitter the specification gives
JITTER_WORD = 12.8


def arbiter_of(figures):
    """The arbiter's decision point at its middle trim code, and its step, from the PFD bench's figures."""
    thresholds = {int(trim): float(value) for trim, value in figures["thresholds"].items()}
    codes = sorted(thresholds)
    middle = float(np.interp(model.Arbiter.MIDDLE, codes, [thresholds[code] for code in codes]))
    return model.Arbiter(middle * 1e-12, figures["step_ps"] * 1e-12)


def spurs(parts, arbiter, words=SPUR_WORDS):
    """The loop calibrated at the calibration word from the typical presets, then each word by a retune with the
    coefficients kept: the largest line of the output's phase spectrum at each."""
    calibrated = model.calibrate(parts, arbiter)
    lms = calibrated.lms
    log(f"calibrated at {model.CALIBRATION_WORD}: gain {lms.gain} (the DTC bench's {1 / (model.CALIBRATION_WORD * model.REFERENCE_HZ * parts.dtc.fine_step):.1f}), "
        f"tap weight {lms.tap_weight} (the DTC bench's {parts.tap_weight}), arbiter trim {lms.offset}, "
        f"calibration failure {lms.failed}")
    if lms.failed:
        raise model.ModelError(f"the calibration reached a rail: {lms.rail_edges}")
    results = []
    for word in words:
        loop = copy.deepcopy(calibrated)
        model.retune(loop, parts, word)
        dbc, frequency = model.spur_of(loop)
        log(f"spur at {word:.4f} (band {loop.codes['band']}, {loop.codes['vtune']:.3f} V): {dbc:.1f} dBc at "
            f"{frequency / 1e6:.3f} MHz, gain {loop.lms.gain}, arbiter trim {loop.lms.offset}")
        results.append(dict(word=word, dbc=dbc, frequency=frequency, failed=loop.lms.failed))
    return results


def noise_landing(bands, taps, vdd):
    """The 1.6 GHz output's landing point, which the measured bands and hold taps give."""
    tank = model.Tank(bands["vtunes"], bands["freqs"])
    return model.landing(tank, taps, (0.3, vdd - 0.3), JITTER_WORD)


def followers(header, netlist, folder, vdd):
    """The runs that start as soon as the blocks that they need are in: device noise at the 1.6 GHz output's
    landing point (the oscillator's by its impulse sensitivity, the loop blocks' by .noise) and the DTC's extra
    edges at each word of its residue sequences."""
    def oscillator(results):
        codes = noise_landing(results["bands"]["bands"], results["taps"], vdd)
        return oscnoise.measure(header, netlist, folder / "oscnoise", codes["band"], codes["vtune"])

    def loop(results):
        codes = noise_landing(results["bands"]["bands"], results["taps"], vdd)
        return loopnoise.measure(header, netlist, folder / "loopnoise", codes["trim"], codes["vtune"], workers=1)

    def edges(results, word):
        place = folder / f"edges_{word:.2f}".replace(".", "p")
        figures = results["dtc"]
        return dtc.extra_edges(header, netlist, place, word, gain=figures["gain"], tap_weight=figures["tap_weight"])
    runs = [("oscnoise", ("bands", "taps"), oscillator), ("loopnoise", ("bands", "taps"), loop)]
    return runs + [(f"edges {word}", ("dtc",), lambda results, word=word: edges(results, word)) for word in dtc.WORDS]


def loop_parts(measured, vdd):
    """The parts of the linear loop alone (pump curves, filter with the varactor folded into C2, bands and hold
    taps), as model.fit makes them, from blocks.measure_loop's figures."""
    try:
        values, varactor, bands = measured["filter"], measured["varactor"], measured["bands"]
        taps, charge = measured["taps"], measured["charge"]
    except (KeyError, TypeError) as error:
        raise model.ModelError(f"the block figures lack {error}") from None
    farads = model._finite("varactor control capacitance", varactor["farads"])
    if np.any(farads <= 0) or np.any(farads > 10e-12):
        raise model.ModelError("the varactor's control capacitance lies outside 0 to 10 pF")
    volts = model._finite("varactor control voltages", varactor["vtunes"], farads.size)
    if volts.size != farads.size:
        raise model.ModelError("the varactor's capacitance and voltages differ in length")
    landing = float(np.interp(taps["middle"], volts, farads))
    parts = model.Parts(model.Pump(charge), model.Filter(values["r1"], values["c1"], values["c2"] + landing),
                        model.Tank(bands["vtunes"], bands["freqs"]), None, taps, (0.3, vdd - 0.3))
    parts.varactor_farads = landing
    return parts


def bracketing(trims, used):
    """The measured trims that a model's curves at the used trims come from: each used trim, or the nearest
    measured trims either side of it."""
    trims = sorted(trims)
    needed = set()
    for trim in used:
        if trim in trims:
            needed.add(trim)
            continue
        below, above = [each for each in trims if each < trim], [each for each in trims if each > trim]
        needed |= ({below[-1]} if below else set()) | ({above[0]} if above else set())
    return needed


def loop_rows(points):
    bandwidths = [point["bandwidth"] for point in points]
    return dict(bandwidth_min_mhz=min(bandwidths) / 1e6, bandwidth_max_mhz=max(bandwidths) / 1e6,
                phase_margin_deg=min(point["phase_margin"] for point in points))


def log_points(points):
    for point in points:
        codes = point["codes"]
        log(f"word {codes['word']:.2f}: band {codes['band']} at {codes['vtune']:.3f} V, trim {codes['trim']}, "
            f"{codes['kv'] / 1e6:.1f} MHz/V (measured {codes['kv_measured'] / 1e6:.1f}), "
            f"{point['bandwidth'] / 1e6:.3f} MHz, {point['phase_margin']:.1f} deg, {point['peaking']:.2f} dB")


def margin(header, netlist, folder, corner):
    """The linear loop's rows from the blocks that it needs alone: bands, taps, charge curves at the trims that
    the landing points use, filter and varactor."""
    trims = set(blocks.LOOP_TRIMS)
    measured = blocks.measure_loop(header, netlist, folder, trims=sorted(trims))
    points = landing_points(loop_parts(measured, corner["vdd"]))
    wanted = bracketing(blocks.TRIMS, {point["codes"]["trim"] for point in points})
    if not wanted <= trims:
        log(f"landing trims beyond the curves at {sorted(trims)}, so trims {sorted(wanted - trims)} are measured too")
        more = blocks.measure_loop(header, netlist, folder, trims=sorted(wanted - trims))
        measured["charge"] |= more["charge"]
        points = landing_points(loop_parts(measured, corner["vdd"]))
    log_points(points)
    figures = loop_rows(points)
    print(f"bandwidth_min_mhz = {figures['bandwidth_min_mhz']:.4f}")
    print(f"bandwidth_max_mhz = {figures['bandwidth_max_mhz']:.4f}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.integer, np.floating)):
        return value.item()
    return value


# points kept of each bank bit's switching step in the written figures
STEP_POINTS = 200


def _resampled(times, shares, points=STEP_POINTS):
    times, shares = np.asarray(times, dtype=float), np.asarray(shares, dtype=float)
    grid = np.linspace(times[0], times[-1], points)
    return grid, np.interp(grid, times, shares)


def write_fit(path, measured, corner):
    """The block figures that the model is fitted from, for the logic bench, with the run that measured them.
    Each bank bit's switching step is kept at STEP_POINTS evenly spaced times."""
    measured = dict(measured, bank={bit: {direction: _resampled(*step) for direction, step in directions.items()}
                                    for bit, directions in measured["bank"].items()})
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=Path(__file__).resolve().parent.parent,
                          capture_output=True, text=True)
    commit = done.stdout.strip() if done.returncode == 0 else "unknown"
    run = (f"generated by python3 -m suisen.model_bench --fit (make logic-fit), corner {corner['name']}, schematic "
           f"blocks, commit {commit}, {time.strftime('%Y-%m-%d')}, bank steps at {STEP_POINTS} points")
    Path(path).write_text(json.dumps(dict(run=run, corner=corner, measured=_plain(measured)), indent=1) + "\n")


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--plot", help="draw the phase noise by source into this PNG, not the run folder's")
    arguments.add_argument("--fit", help="write the block figures that the model is fitted from to this file, and "
                                         "stop")
    arguments.add_argument("--margin", action="store_true",
                           help="measure only the blocks of the linear loop and print its bandwidth and phase margin")
    options = arguments.parse_args(argv)
    started = time.time()
    folder = spice.workdir()
    header, netlist = spice.header(folder).resolve(), spice.netlist(folder).resolve()
    corner = spice.corner()
    if options.margin:
        try:
            return margin(header, netlist, folder, corner)
        except (spice.SimulationError, model.ModelError, OSError, ValueError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1

    try:
        measured, followed = blocks.measure_then(header, netlist, folder,
                                                 () if options.fit else followers(header, netlist, folder,
                                                                                  corner["vdd"]))
        parts = model.fit(measured, corner["vdd"])
        if options.fit:
            write_fit(options.fit, measured, corner)
            log(f"block figures written to {options.fit} in {(time.time() - started) / 60:.1f} minutes")
            return 0
        landing = noise_landing(measured["bands"], measured["taps"], corner["vdd"])
        sources = dict(oscillator=followed["oscnoise"], loop=followed["loopnoise"])
        extra = sum(followed[f"edges {word}"] for word in dtc.WORDS)
        if landing != {key: value for key, value in model.choose(parts, JITTER_WORD).items() if key in landing}:
            raise model.ModelError("the noise ran at a landing point other than the fitted model's")
    except (spice.SimulationError, model.ModelError, jitter.NoiseError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    log(f"blocks and noise measured in {(time.time() - started) / 60:.1f} minutes")

    try:
        switch, skew = blocks.switch_time(measured["bank"]), blocks.switch_skew(measured["bank"])
        quality = measured["bank_quality"]
    except (ValueError, KeyError) as error:
        print(f"model: the bank's figures: {error}", file=sys.stderr)
        return 1
    print(f"bank_switch_ns = {switch * 1e9:.3f}")
    print(f"bank_skew_ns = {skew * 1e9:.3f}")
    print(f"bank_off_q = {quality['off']:.2f}")
    print(f"bank_on_q = {quality['on']:.2f}")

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
    log_points(points)

    rows = loop_rows(points)
    print(f"bandwidth_min_mhz = {rows['bandwidth_min_mhz']:.4f}")
    print(f"bandwidth_max_mhz = {rows['bandwidth_max_mhz']:.4f}")
    print(f"phase_margin_deg = {rows['phase_margin_deg']:.3f}")
    print(f"peaking_max_db = {max(point['peaking'] for point in points):.3f}")
    trims = [point["codes"]["trim"] for point in points]
    print(f"trim_min = {min(trims)}")
    print(f"trim_max = {max(trims)}")
    for trim, end in ends.items():
        print(f"bandwidth_trim{trim}_mhz = {end['bandwidth'] / 1e6:.4f}")
        print(f"phase_margin_trim{trim}_deg = {end['phase_margin']:.3f}")

    within = [result["relock"] for result in results if not result["crossing"]]
    across = [result["relock"] for result in results if result["crossing"]]
    print(f"relock_us = {max(result['relock'] for result in results) * 1e6:.4f}")
    print(f"relock_within_band_us = {max(within) * 1e6:.4f}")
    if across:
        print(f"relock_across_band_us = {max(across) * 1e6:.4f}")
    print(f"relock_ripple_ppm = {np.nanmax([result['ripple'] for result in results]):.3f}")
    print(f"lock_rise_us = {max(result['lock'] for result in results) * 1e6:.4f}")

    # estimates from the oscillator's impulse sensitivity and the blocks' .noise, not from a noisy transient
    try:
        total, by_source = jitter.budget(parts, landing, sources)
        arbiter = arbiter_of(measured["arbiter"])
        swept = spurs(parts, arbiter)
    except (model.ModelError, jitter.NoiseError, KeyError, TypeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    log(f"jitter estimate at {JITTER_WORD} (band {landing['band']}, {landing['vtune']:.3f} V, trim "
        f"{landing['trim']}), 10 kHz to 50 MHz, by source:")
    for name, value in sorted(by_source.items(), key=lambda item: -item[1]):
        log(f"  {name}: {value * 1e12:.3f} ps")
        print(f"jitter_{name.split(' (')[0].replace(' ', '_').lower()}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {total * 1e12:.4f}")
    worst = max(swept, key=lambda result: result["dbc"])
    log(f"worst spur {worst['dbc']:.1f} dBc at word {worst['word']:.4f}, {worst['frequency'] / 1e6:.3f} MHz")
    print(f"spur_dbc = {worst['dbc']:.2f}")
    print(f"spur_words = {len(swept)}")
    print(f"calibration_failures = {sum(result['failed'] for result in swept)}")
    jitter.plot(options.plot or folder / "phase_noise.png", parts, landing, sources,
                f"{corner['name']}, schematic blocks, estimate from .noise and impulse sensitivity: "
                f"{total * 1e12:.2f} ps rms, 10 kHz to 50 MHz")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    log(f"model bench took {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
