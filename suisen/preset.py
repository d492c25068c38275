"""The loop's preset: the codes, word, trim, start values and reference lead from the blocks measured at the
corner, as the controller would set them."""

import concurrent.futures
import multiprocessing
from pathlib import Path

import numpy as np

from suisen import blocks, cosim, dtc, measure, model, pump, spice, vco
from suisen.deck import REFERENCE_HZ, columns, path_deck
from suisen.hold import DRIFT_GATES, clamp_probes, held_probes, hold_state, hold_taps, output_probes
from suisen.spice import log

# The transistor run starts with the feedback this late at the PFD, early at fast, so that the corrections of
# both signs are judged. fast is the corner of the pump's largest up/down mismatch.
PHASE_STEPS = {"tt": 50e-12, "slow": 50e-12, "fast": -50e-12}
WORD_RANGE = (12.8, 13.44)
FRACTION_RANGE = (0.3, 0.7)
ICP_NOMINAL = model.ICP_NOMINAL


def controller_trim(kv, word):
    """Pump trim code that the controller sets from the measured oscillator gain kv (Hz/V at the divider input)
    and the nominal pump current."""
    try:
        return model.trim_for(kv, word)
    except (model.ModelError, TypeError) as error:
        raise spice.SimulationError(str(error)) from None


def dtc_gain(fine_step, word):
    """Fine steps in one divider input period at word, the gain that the LMS settles to. The DTC bench's gain
    is for its own 625 ps period, 4% too high at 13.34."""
    if not (np.isfinite(fine_step) and fine_step > 0 and np.isfinite(word) and word > 0):
        raise spice.SimulationError(f"no DTC gain from a fine step of {fine_step!r} s at word {word!r}")
    return 1 / (word * REFERENCE_HZ * fine_step)


def landing(header, cells, folder, taps, workers=1):
    """The tap, band and word whose settled frequency at the tap's voltage gives a usable fractional word, and
    the local curve of that band. taps maps each tap to its voltage, the preferred tap first. The bands run
    workers at a time."""
    names, volts = list(taps), [taps[name] for name in taps]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        curves = pool.map(lambda band: vco.tuning_curve(header, cells, folder, band, volts), range(vco.BANDS))
        table = dict(enumerate(curves))
    at_taps = {name: {band: float(table[band][index]) for band in table} for index, name in enumerate(names)}
    for name in names:
        log(f"words at the {name} tap ({taps[name]:.4f} V): " + " ".join(
            f"{band}:{frequency / (2 * REFERENCE_HZ):.3f}" for band, frequency in at_taps[name].items()))
    tap, band, word = measure.pick_tap_band(at_taps, 2 * REFERENCE_HZ, WORD_RANGE, FRACTION_RANGE)
    vtap = taps[tap]
    word = int(word) + cosim.frac_word(word) / (1 << 24)
    sweep = vco.usable_range(spice.corner()["vdd"])
    freqs = vco.tuning_curve(header, cells, folder, band, sweep)
    if not np.all(np.isfinite(freqs)):
        raise spice.SimulationError(f"band {band} does not oscillate over the whole usable range")
    fit = np.polyfit(sweep - vtap, freqs / 2, 2)
    return dict(tap=tap, band=band, word=word, vtune=vtap, f0=at_taps[tap][band] / 2, kv=float(fit[1]),
                k2=float(fit[0]), sweep=sweep, freqs=freqs)


def preset(header, cells, folder):
    """Codes, word, held start values and clamp targets from the blocks measured at this corner. The DTC and the
    reference path are measured in a process of their own beside the rest when the cores allow."""
    folder = Path(folder)
    cores = spice.cores()
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        beside = cores > 1
        if beside:
            dtc_run = pool.submit(dtc.characterise, header, cells, folder)
            path_run = pool.submit(reference_path, folder / "reference")
        taps = hold_taps(folder)
        log("taps " + ", ".join(f"{tap} {volts:.4f} V" for tap, volts in taps.items()))
        land = landing(header, cells, folder, taps, workers=max(1, cores - 1))
        log(f"{land['tap']} tap, band {land['band']}, word {land['word']:.6f}, {land['kv'] / 1e6:.2f} MHz/V at the "
            "divider input")
        trim = controller_trim(land["kv"], land["word"])
        log(f"pump trim {trim} from the measured gain and the nominal {ICP_NOMINAL * 1e6:.0f} uA")
        held = hold_state(folder, land["tap"], trim=trim)
        cvar = float(blocks.control_capacitance(header, cells, folder, land["band"], [land["vtune"]])[0])
        log(f"varactor control capacitance {cvar * 1e12:.3f} pF at band {land['band']} and {land['vtune']:.4f} V")
        filter_values = pump.filter_values(header, cells, folder)
        figures = dtc_run.result() if beside else dtc.characterise(header, cells, folder)
        path = path_run.result() if beside else reference_path(folder / "reference")
    vdd = spice.corner()["vdd"]
    start = {run: held[node] for node, run in held_probes().items()}
    clamp = {run: held[node] / vdd for node, run in clamp_probes().items()}
    fixed = {run: held[node] for node, run in output_probes().items()} | {"vtune": held["vtune"]}
    gates = {gate: held[f"xcp.{gate}"] for gate in DRIFT_GATES}
    gain = dtc_gain(figures["fine_step_ps"] * 1e-12, land["word"])
    log(f"dtc gain {gain:.1f} fine steps a period at the word, tap weight {figures['tap_weight']:.2f}")
    step = PHASE_STEPS[spice.corner()["name"]]
    lead = lead_ps(path, step)
    log(f"reference path {path * 1e12:.1f} ps, lead {lead} ps for a first error of {step * 1e12:+.0f} ps")
    return dict(land, trim=trim, start=start, clamp=clamp, fixed=fixed, cvar=cvar, taps=taps, gates=gates,
                gain=int(round(gain)), tap_weight=int(round(figures["tap_weight"])), dtc=figures,
                filter=filter_values, reference_path=path, lead_ps=lead, phase_step=step)


def lead_ps(path, step):
    """The wrapper's lead (whole ps) that puts the first reference edge at the PFD step (s) ahead of the
    feedback edge, from the measured reference path (s). A negative step puts the reference behind."""
    path, step = float(path), float(step)
    if not np.isfinite(path) or not 0 <= path < 1 / (4 * REFERENCE_HZ):
        raise spice.SimulationError(f"a reference path of {path!r} s is not a delay within a quarter period")
    if not np.isfinite(step) or abs(step) >= 1 / (4 * REFERENCE_HZ):
        raise spice.SimulationError(f"a first error of {step!r} s is not within a quarter period")
    lead = int(round((step + path) * 1e12))
    if lead < 0:
        raise spice.SimulationError(f"a first error of {step * 1e12:.1f} ps needs the reference "
                                    f"{-lead} ps later than the wrapper can place it")
    return lead


def reference_path(folder):
    """Time (s) by which the reference reaches the PFD later than the wrapper's lead sets it, at about the
    transistor run's step limit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / (50 * 2 * np.mean(WORD_RANGE) * REFERENCE_HZ)
    cosim.check_log(spice.run(path_deck(folder, step), folder, "reference_path"))
    return path_delay(folder / "path.txt", spice.corner()["vdd"])


def path_delay(path, vdd):
    """The reference edge at the PFD less the aligning feedback edge and one reference period, from a record of
    clk_fb and ref_in that holds one rising edge of each."""
    wave = columns(path, ["clk_fb", "ref_in"])
    feedback = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    reference = measure.crossings(wave["time"], wave["ref_in"], vdd / 2, "rise")
    if feedback.size != 1 or reference.size != 1:
        raise measure.MeasurementError(f"{path}: {feedback.size} feedback and {reference.size} reference edges, "
                                       "where one of each is needed")
    return float(reference[0] - feedback[0] - 1 / REFERENCE_HZ)
