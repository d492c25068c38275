"""The loop's preset: the codes, word, trim, start values and reference lead from the blocks measured at the
corner, as the controller would set them."""

import concurrent.futures
import multiprocessing
from pathlib import Path

import numpy as np

from suisen import blocks, cosim, dtc, measure, model, pump, spice, vco
from suisen.deck import KICK, REFERENCE_HZ, columns, path_deck, transistor_deck
from suisen.hold import (DRIFT_GATES, PUMP_GATES, RIPPLE_WINDOW, held_means, held_probes, held_values, hold_deck,
                         hold_state, hold_taps)
from suisen.spice import log

PHASE_STEP = 50e-12
START_PASSES = 6
FULL_PASSES = 2
START_CHECK = 5e-9
START_TOLERANCE = 2e-3
WORD_RANGE = (12.8, 13.44)
FRACTION_RANGE = (0.3, 0.7)

# the sixteen bands' curves at the taps run two at a time, since the landing holds up the transistor run
LANDING_WORKERS = 2
ICP_NOMINAL = model.ICP_NOMINAL
PUMP_TOLERANCE = 20e-3

# The off levels end about 10 mV from their settled values after the ramp whatever they start from, and a
# correction of them moves the tuning node, so they start at their settled values and settle in the run.
UNCORRECTED = ("xcp.up_off", "xcp.dn_off")


def start_values(folder, band, tap, trim, settled, passes=START_PASSES):
    """Start values of the held nodes for the supply ramp, so that each sits at its settled value once the
    supplies are up. The ramp couples through the pump into the tuning node, so each pass runs the ramp and
    takes the miss off the start values. The operating point has vdd at zero, so a gate decoupled to vdd
    starts a supply below its settled value."""
    vdd = spice.corner()["vdd"]
    probes = list(held_probes())
    start = {node: settled[node] for node in probes}
    start |= {f"xcp.{node}": settled[f"xcp.{node}"] - vdd for node, rail in PUMP_GATES.items() if rail == "vdd"}
    for index in range(passes):
        spice.run(hold_deck(folder, band, tap, ramp=True, start=start, stop=START_CHECK, trim=trim), folder,
                  f"hold_ramp{index}")
        reached = held_values(Path(folder) / "hold.txt", probes + ["xcp.tap"], row=-1)
        miss = {node: reached[node] - settled[node] for node in probes}
        start = corrected(start, miss)
        if converged(miss, PUMP_TOLERANCE):
            break
    check_misses(miss)
    return start


def converged(miss, gates):
    """Whether the held nodes miss by at most a quarter of START_TOLERANCE and the pump's corrected gates by at
    most gates (V), so that a further pass would gain little."""
    held = max((abs(value) for node, value in miss.items() if "xcp." not in node), default=0.0)
    pump_gates = max((abs(value) for node, value in miss.items() if "xcp." in node and not node.endswith(UNCORRECTED)),
                     default=0.0)
    return held <= START_TOLERANCE / 4 and pump_gates <= gates


def corrected(start, miss):
    """Start values less their misses, the pump's off levels left as they are, in the hold deck's names or the
    transistor run's."""
    return {node: value - (0.0 if node.endswith(UNCORRECTED) else miss[node]) for node, value in start.items()}


def check_misses(miss):
    """The held nodes must end within START_TOLERANCE of their settled values, the pump's corrected gates within
    PUMP_TOLERANCE. The off levels are not corrected, so their misses are logged and left to settle in the run,
    where loop_start_hold judges their effect on the tuning node."""
    held = max(abs(value) for node, value in miss.items() if "xcp." not in node)
    gates = max(abs(value) for node, value in miss.items() if "xcp." in node and not node.endswith(UNCORRECTED))
    off = ", ".join(f"{node} {value * 1e3:+.2f} mV" for node, value in miss.items() if node.endswith(UNCORRECTED))
    log(f"start values miss their settled values by {held * 1e3:.2f} mV at most after the ramp, the pump's gates "
        f"by {gates * 1e3:.2f} mV, the off levels by {off}")
    if held > START_TOLERANCE:
        raise spice.SimulationError(f"the start values of the held nodes miss by {held * 1e3:.1f} mV after the ramp")
    if gates > PUMP_TOLERANCE:
        raise spice.SimulationError(f"the start values of the pump's gates miss by {gates * 1e3:.1f} mV after the ramp")


def full_start_values(folder, settings, held, passes=FULL_PASSES):
    """The start values corrected on the transistor run's own deck, run to just before the kick, because its
    pump drive and hold couple into the tuning node differently from the hold deck's. held maps the transistor
    run's nodes to their settled values."""
    folder = Path(folder)
    start = dict(settings["start"])
    for index in range(passes):
        deck = transistor_deck(folder, dict(settings, start=start), settings["word"], KICK - 0.5e-9,
                               probes=list(start))
        spice.run(deck, folder, f"start{index}")
        reached = held_means(folder / "start.txt", list(start), RIPPLE_WINDOW)
        miss = {node: reached[node] - held[node] for node in start}
        log(f"start pass {index}: the tuning node misses by {miss['vtune'] * 1e3:.2f} mV")
        start = corrected(start, miss)
        if converged(miss, PUMP_TOLERANCE / 4):
            break
    return start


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


def landing(header, cells, folder, taps):
    """The tap, band and word whose settled frequency at the tap's voltage gives a usable fractional word, and
    the local curve of that band. taps maps each tap to its voltage, the preferred tap first."""
    names, volts = list(taps), [taps[name] for name in taps]
    with concurrent.futures.ThreadPoolExecutor(max_workers=LANDING_WORKERS) as pool:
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


def preset(header, cells, folder, ramp=True):
    """Codes, word and held start values from the blocks measured at this corner. The DTC is measured in a
    process of its own beside the rest."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        dtc_run = pool.submit(dtc.characterise, header, cells, folder)
        path_run = pool.submit(reference_path, Path(folder) / "reference")
        taps = hold_taps(folder)
        log("taps " + ", ".join(f"{tap} {volts:.4f} V" for tap, volts in taps.items()))
        land = landing(header, cells, folder, taps)
        log(f"{land['tap']} tap, band {land['band']}, word {land['word']:.6f}, {land['kv'] / 1e6:.2f} MHz/V at the "
            "divider input")
        trim = controller_trim(land["kv"], land["word"])
        log(f"pump trim {trim} from the measured gain and the nominal {ICP_NOMINAL * 1e6:.0f} uA")
        held = hold_state(folder, land["tap"], trim=trim)
        if ramp:
            start = start_values(folder, land["band"], land["tap"], trim, held)
        else:
            start = {node: held[node] for node in held_probes()}
        start = {held_probes()[node]: value for node, value in start.items()}
        cvar = float(blocks.control_capacitance(header, cells, folder, land["band"], [land["vtune"]])[0])
        log(f"varactor control capacitance {cvar * 1e12:.3f} pF at band {land['band']} and {land['vtune']:.4f} V")
        gates = {gate: held[f"xcp.{gate}"] for gate in DRIFT_GATES}
        settings = dict(land, trim=trim, start=start, cvar=cvar, taps=taps, gates=gates)
        if ramp:
            # The DTC's codes do not move and the reference does not start before the kick, so these passes
            # run with the DTC's presets and the lead at zero.
            held = {held_probes()[node]: held[node] for node in held_probes()}
            settings["start"] = full_start_values(Path(folder) / "start",
                                                  dict(settings, gain=0, tap_weight=0, lead_ps=0), held)
        filter_values = pump.filter_values(header, cells, folder)
        figures = dtc_run.result()
        path = path_run.result()
    gain = dtc_gain(figures["fine_step_ps"] * 1e-12, land["word"])
    log(f"dtc gain {gain:.1f} fine steps a period at the word, tap weight {figures['tap_weight']:.2f}")
    lead = lead_ps(path)
    log(f"reference path {path * 1e12:.1f} ps, lead {lead} ps")
    settings |= dict(gain=int(round(gain)), tap_weight=int(round(figures["tap_weight"])), dtc=figures,
                     filter=filter_values, reference_path=path, lead_ps=lead)
    return settings


def lead_ps(path):
    """The wrapper's lead (whole ps) that puts the first reference edge at the PFD PHASE_STEP ahead of the
    feedback edge, from the measured reference path (s)."""
    path = float(path)
    if not np.isfinite(path) or not 0 <= path < 1 / (4 * REFERENCE_HZ):
        raise spice.SimulationError(f"a reference path of {path!r} s is not a delay within a quarter period")
    return int(round((PHASE_STEP + path) * 1e12))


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
