"""The loop bench: the preset, the settling run and the closed loop on transistors, their figures and the
model's replay of each."""

import argparse
import concurrent.futures
import json
import multiprocessing
import resource
import sys
import time
from pathlib import Path

import numpy as np

from suisen import blocks, measure, model, pfdcp, spice
from suisen.deck import ALIGN_EDGE, KICK, NAMES, REFERENCE_HZ, START_CYCLES, columns, settling_deck, transistor_deck
from suisen.hold import DRIFT_GATES, RIPPLE_WINDOW
from suisen.preset import preset
from suisen.spice import log

# The loop closed at 32.3, 38.2 and 41.9 ns at fast, tt and slow, so the run ends 12 or more reference edges
# after that. 20 ns here gave three edges more than the figures need, about 6% of the transistor run.
OSCILLATOR_START = 10e-9
SUPPLY_UP = 2e-9
SETTLE_CYCLES = 100
TRANSISTOR_CYCLES = 10
KVCO_NOMINAL = model.KVCO_NOMINAL
LOOP_GAIN_TARGET = model.LOOP_GAIN_TARGET

# the model's charge curve at the loop's trim, over the errors that the two runs reach
AGREEMENT_OFFSETS = np.array([-1000, -300, -150, -60, -30, -15, 0, 15, 30, 60, 150, 300, 1000]) * 1e-12
RESET_RELEASE = 3.1e-9


def run_stop(build, cycles):
    """End of a run that goes on for cycles reference periods after the loop closes."""
    if build is transistor_deck:
        return KICK + OSCILLATOR_START + (ALIGN_EDGE + 1 + cycles) / REFERENCE_HZ + 2e-9
    return (START_CYCLES + cycles) / REFERENCE_HZ


def closed_run(build, folder, name, settings, word, cycles, vdd):
    """One run: the logic starts, the loop closes on an aligning feedback edge, and the run goes on for cycles
    reference periods after that. Run in a process of its own, its CPU time is that of its ngspice alone."""
    transistors = build is transistor_deck
    names = NAMES if transistors else [n for n in NAMES if n != "osc"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / ("transistor.txt" if transistors else "settle.txt")
    stop = run_stop(build, cycles)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(build(folder, settings, word, stop), folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    log(f"{name}: {stop * 1e9:.0f} ns in {cpu / 60:.1f} CPU minutes")
    if transistors and "Using SPARSE" not in text:
        raise spice.SimulationError(f"{name}: ngspice did not use its sparse solver")
    wave = columns(data, names)
    if "osc" in wave and len(measure.crossings(wave["time"], wave["osc"], 0.0, "rise", minimum=0)) < 100:
        raise spice.SimulationError(f"{name}: the oscillator and divide-by-2 did not start after the supplies came up")
    enable_at = measure.crossings(wave["time"], wave["pfd_en"], vdd / 2, "rise")[0]
    return wave, enable_at, cpu


def side_by_side(jobs, workers):
    """Each job (function, arguments) in a process of its own, at most workers at once in the order given, or
    one after the other in this process with one worker. Returns their results in order."""
    if workers <= 1:
        return [function(*arguments) for function, arguments in jobs]
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=context) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def phase_figures(wave, vdd, enable_at, minimum):
    """Phase error of each reference edge after the loop closes, feedback less reference (positive: late)."""
    ref = measure.crossings(wave["time"], wave["ref_in"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    return measure.phase_errors(ref[ref > enable_at], fb[fb > enable_at], minimum=minimum)


def count_figure(wave, vdd, enable_at):
    """Divider periods, from the first one that starts after the loop closes, whose count of divider input
    cycles differs from the ratio that the modulator set for them (sampled 1 ns before the period ends). A
    divider edge that comes after the record's last divider input edge ends a period that the record does not
    hold whole, so it is left out."""
    osc = measure.crossings(wave["time"], wave["osc"], 0.0, "rise")
    divider = measure.crossings(wave["time"], wave["mmd_out"], vdd / 2, "rise")
    divider = divider[(divider > enable_at - 1 / REFERENCE_HZ) & (divider <= osc[-1])]
    ratios = measure.ratios_at(divider[1:] - 1e-9, wave["time"], [wave["p0"], wave["p1"], wave["p2"]], vdd / 2)
    return measure.count_errors(osc, divider, ratios, minimum=TRANSISTOR_CYCLES - 1), len(ratios)


def power(wave, vdd, vdd25, start, stop):
    return measure.average_power(wave["time"], {"vdd": (vdd, wave["idd"]), "vdd25": (vdd25, wave["idd25"])},
                                 start, stop, sign=-1)


def plot(runs, vtune_time, vtune, path, word):
    """Phase error of both runs with the model's replay of each, and the settling run's tuning voltage. runs
    maps a run's name to its reference edges, its errors and the model's errors (s)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.4), dpi=100)
    for axis, (name, (times, errors, replayed)) in zip(axes, runs.items()):
        axis.plot(times * 1e9, errors * 1e12, ".-", markersize=3, label=name)
        axis.plot(times * 1e9, replayed * 1e12, linewidth=0.9, label="model")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_ylabel("phase error (ps)")
        axis.legend(fontsize=8)
    axes[0].set_title(f"word {word:.4f}, schematic; model fitted to the loop bench's blocks", fontsize=10)
    axes[1].set_xlabel("time (ns)")
    axes[2].plot(vtune_time * 1e9, vtune * 1e3, linewidth=0.8)
    axes[2].set_ylabel("vtune (mV), settling run")
    axes[2].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)


def plot_folder(folder, path):
    """The lock-transient plot from a loop bench's run folder: both runs' phase errors with the model's replay,
    and the settling run's tuning voltage."""
    folder = Path(folder)
    runs = {}
    for name, stem in (("settling run", "phase_error.txt"), ("transistor run", "transistor_phase_error.txt")):
        lines = (folder / stem).read_text().splitlines()
        if not lines or not lines[0].startswith("# word "):
            raise measure.MeasurementError(f"{folder / stem} does not name its word")
        word = float(lines[0].split()[2])
        data = np.loadtxt(folder / stem, ndmin=2)
        if data.shape[1] != 3 or data.shape[0] < 2:
            raise measure.MeasurementError(f"{folder / stem} holds no three columns of phase errors")
        runs[name] = (data[:, 0], data[:, 1], data[:, 2])
    settle = columns(folder / "settle" / "settle.txt", [name for name in NAMES if name != "osc"])
    plot(runs, settle["time"], settle["vtune"], path, word)


def mean_distance(wave, node, level, start, stop, width, span):
    """Largest distance (V) of a node's means over width (s) from level (V), the means ending every quarter width
    from start + width to before stop (s); span names the stretch for the error when it holds too few."""
    ends = np.arange(start + width, stop, width / 4)
    if ends.size < 2:
        raise measure.MeasurementError(f"the record holds no {span}")
    return float(np.max(np.abs(measure.window_means(wave["time"], wave[node], ends, width) - level)))


def hold_error(wave, preset, settled_at, enable_at, width=RIPPLE_WINDOW):
    """Largest distance (V) of the tuning node from its preset between settled_at and the loop's closing, in
    means over width (s) that take out the ripple at the oscillator's harmonics."""
    return mean_distance(wave, "vtune", preset, settled_at, enable_at + width / 4, width,
                         "tuning voltage before the loop closes")


def gate_drift(wave, settled, enable_at, width=RIPPLE_WINDOW):
    """Largest distance (V) of the pump's mirror gates from their settled values (settled maps each of
    DRIFT_GATES to volts) from the loop's closing to the record's end, in means over width (s)."""
    return max(mean_distance(wave, gate, settled[gate], enable_at, wave["time"][-1], width,
                             "closed loop to read the pump's gates over") for gate in DRIFT_GATES)


# The tuning node is read over two divider input periods, which null its ripple at the divider's input and the
# oscillator, and 0.2 ns clear of the pulse's switching edges.
PULSE_WINDOW_PERIODS = 2
PULSE_GAP = 0.2e-9


def correction_figure(wave, vdd, enable_at, word, cycles=TRANSISTOR_CYCLES):
    """Wrong corrections over the first cycles reference cycles after the loop closes, from the tuning node's step
    across each cycle's pump pulse."""
    times, errors = phase_figures(wave, vdd, enable_at, cycles + 1)
    starts, ends = pulses(wave, vdd, times[:cycles])
    width = PULSE_WINDOW_PERIODS / (word * REFERENCE_HZ)
    count, steps = measure.wrong_corrections(wave["time"], wave["vtune"], starts, ends, errors[:cycles], width,
                                             PULSE_GAP)
    return count, times, errors, steps


def pulses(wave, vdd, times):
    """Start and end (s) of the pump's pulse at each of the reference edges times (s)."""
    flags = {f"{name}_{edge}": measure.crossings(wave["time"], wave[name], vdd / 2, edge)
             for name in ("up", "dn") for edge in ("rise", "fall")}
    return measure.pump_pulses(times, flags["up_rise"], flags["up_fall"], flags["dn_rise"], flags["dn_fall"])


def cycle_figure(wave, vdd, times, errors, settings, cycles=TRANSISTOR_CYCLES):
    """Wrong corrections over the first cycles reference cycles, from the filter's net charge over each cycle,
    pulse to pulse, and the charges (C)."""
    starts, _ = pulses(wave, vdd, times[:cycles + 1])
    width = PULSE_WINDOW_PERIODS / (settings["word"] * REFERENCE_HZ)
    values = settings["filter"]
    return measure.cycle_corrections(wave["time"], wave["vtune"], wave["c1_top"], values["c2"] + settings["cvar"],
                                     values["c1"], starts, errors[:cycles], width, PULSE_GAP)


def dtc_figure(wave, vdd, word, start):
    """Percent by which the DTC's delay (clk_fb less mmd_out) rises faster than the modulator's residue times the
    divider input period, over the divider edges from start (s) that have their feedback edge in the record."""
    divider = measure.crossings(wave["time"], wave["mmd_out"], vdd / 2, "rise")
    feedback = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    limit = 1 / (2 * REFERENCE_HZ)
    divider = divider[(divider >= start) & (divider < wave["time"][-1] - limit)]
    if divider.size < 2:
        raise measure.MeasurementError(f"{divider.size} divider edges after {start:.6g} s")
    ratios = measure.ratios_at(divider[1:] - 1e-9, wave["time"], [wave["p0"], wave["p1"], wave["p2"]], vdd / 2)
    delays = measure.following_delays(divider, feedback, limit)
    period = (divider[-1] - divider[0]) / ratios.sum()
    return measure.dtc_slope(delays, measure.modulator_residues(ratios, word), period)


def model_parts(settings, curve):
    """The loop model fitted from the loop bench's own block figures at the corner."""
    values = settings["filter"]
    # the landing band's law as the behavioural oscillator has it, about the frequency read at the tap
    offsets = np.asarray(settings["sweep"]) - settings["vtune"]
    law = settings["f0"] + settings["kv"] * offsets + settings["k2"] * offsets ** 2
    tank = model.Tank(settings["sweep"], {settings["band"]: 2 * law})
    parts = model.Parts(model.Pump({settings["trim"]: curve}),
                        model.Filter(values["r1"], values["c1"], values["c2"] + settings["cvar"]), tank,
                        model.Dtc(np.asarray(settings["dtc"]["taps_ps"]) * 1e-12, settings["dtc"]["fine_step_ps"] * 1e-12),
                        settings["taps"], (settings["sweep"][0], settings["sweep"][-1]))
    parts.tap_weight = settings["tap_weight"]
    return parts


def run_start(wave, vdd, times, errors, word):
    """The modulator's residue and the tuning voltage at a run's first compared edge: the logic leaves reset
    with its accumulator at zero and adds the fractional word at every clk_fb edge before that one."""
    feedback = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    first = times[0] + errors[0]
    edges = int(np.count_nonzero((feedback > RESET_RELEASE) & (feedback < first - 0.5 / (word * REFERENCE_HZ))))
    if edges < 3:
        raise measure.MeasurementError(f"{edges} feedback edges before the first compared one")
    residue = (edges * model.frac_word(word)) & 0xFFFFFF
    vtune = float(measure.window_means(wave["time"], wave["vtune"], [times[0]], RIPPLE_WINDOW)[0])
    return residue, vtune


def agreement(parts, settings, wave, vdd, times, errors, judge=model.agreement_pct):
    """The model replayed from a run's measured start over the run's cycles, its agreement (percent) by judge,
    and the replay's inputs."""
    residue, vtune = run_start(wave, vdd, times, errors, settings["word"])
    codes = dict(word=settings["word"], band=settings["band"], trim=settings["trim"], gain=settings["gain"],
                 vtune=vtune)
    replayed = model.replay(parts, codes, errors, residue, vtune)
    return judge(replayed, errors), replayed, dict(codes=codes, residue=residue)


def hold_figure(wave, settings, enable_at):
    """The landing band's frequency (Hz, divider input) at the preset voltage, read from the transistor run's
    hold between the oscillator's start and the loop's close."""
    return measure.hold_frequency(wave["time"], wave["osc"], wave["vtune"], KICK + OSCILLATOR_START, enable_at,
                                  settings["vtune"], settings["kv"])


REPLAY_KEYS = ("word", "band", "trim", "gain", "tap_weight", "vtune", "f0", "kv", "k2", "sweep", "cvar", "filter",
               "taps", "dtc")


def replay_record(settings, curve, start, times, errors):
    """What the model needs to replay the transistor run, with the run's phase errors, as JSON."""
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(item) for item in value]
        if isinstance(value, np.generic):
            return value.item()
        return value

    record = {key: settings[key] for key in REPLAY_KEYS}
    record |= dict(curve=curve, residue=start["residue"], start_vtune=start["codes"]["vtune"], times=times,
                   errors=errors)
    return json.dumps(plain(record), indent=1)


def settling_figures(wave, vdd, enable_at, word):
    """Phase error and DTC slope of a settling run over its last 32 reference cycles, printed with its first
    error; returns the reference edges and the phase errors."""
    times, errors = phase_figures(wave, vdd, enable_at, 32)
    print(f"phase_error_ps = {measure.settled_phase_error(errors, 32) * 1e12:.3f}")
    print(f"dtc_slope_pct = {dtc_figure(wave, vdd, word, times[-32] - 1 / (2 * REFERENCE_HZ)):.3f}")
    print(f"settle_first_error_ps = {errors[0] * 1e12:.2f}")
    return times, errors


def loop_bench(folder, full=False, plot_path=None):
    """The preset and both closed runs, with their figures printed. Returns each run's reference edges and phase
    errors (s)."""
    corner = spice.corner()
    vdd, vdd25 = corner["vdd"], corner["vdd25"]
    folder = Path(folder)
    settings = preset(spice.header(folder), spice.netlist(folder), folder)
    log(f"preset: {spice.cpu_minutes():.1f} CPU minutes")
    word = settings["word"]
    print(f"word = {word:.6f}")
    print(f"landing_band = {settings['band']}")
    print(f"preset_vtune_v = {settings['vtune']:.4f}")
    print(f"pump_trim = {settings['trim']}")
    print(f"reference_path_ps = {settings['reference_path'] * 1e12:.2f}")
    print(f"varactor_pf = {settings['cvar'] * 1e12:.4f}")

    # the model's charge curve at the loop's trim and preset tuning voltage, measured once a run has left a core
    charge = (blocks.charge_curve, (spice.header(folder), spice.netlist(folder), folder / "charge", settings["trim"],
                                    settings["vtune"], AGREEMENT_OFFSETS, pfdcp.COARSE))
    if full:
        (wave, enable_at, cpu), curve = side_by_side([
            (closed_run, (transistor_deck, folder / "transistor_full", "transistor_full", settings, word,
                          SETTLE_CYCLES, vdd)), charge], spice.cores())
        print(f"full_cpu_min = {cpu / 60:.2f}")
        settle, settle_enable = wave, enable_at
    else:
        (wave, enable_at, cpu), (settle, settle_enable, settle_cpu), curve = side_by_side([
            (closed_run, (transistor_deck, folder / "transistor", "transistor", settings, word, TRANSISTOR_CYCLES,
                          vdd)),
            (closed_run, (settling_deck, folder / "settle", "settle", settings, word, SETTLE_CYCLES, vdd)),
            charge], spice.cores())
        print(f"transistor_cpu_min = {cpu / 60:.2f}")
        print(f"settle_cpu_min = {settle_cpu / 60:.2f}")

    times, errors = settling_figures(settle, vdd, settle_enable, word)

    print(f"hold_error_mv = {hold_error(wave, settings['vtune'], SUPPLY_UP, enable_at) * 1e3:.3f}")
    print(f"gate_drift_mv = {gate_drift(wave, settings['gates'], enable_at) * 1e3:.3f}")
    errors_count, periods = count_figure(wave, vdd, enable_at)
    print(f"count_errors = {errors_count}")
    print(f"count_periods = {periods}")

    wrong, step_times, step_errors, steps = correction_figure(wave, vdd, enable_at, word)
    log("tuning steps across the pump pulses (mV): " + " ".join(f"{step * 1e3:.2f}" for step in steps))
    print(f"wrong_corrections = {wrong}")
    wrong_cycles, charges = cycle_figure(wave, vdd, step_times, step_errors, settings)
    log("net charge of each cycle (fC): " + " ".join(f"{charge * 1e15:.2f}" for charge in charges))
    print(f"wrong_cycles = {wrong_cycles}")
    print(f"first_error_ps = {step_errors[0] * 1e12:.2f}")
    print(f"step_end_ps = {step_errors[TRANSISTOR_CYCLES - 1] * 1e12:.2f}")
    stop = wave["time"][-1]
    print(f"power_mw = {power(wave, vdd, vdd25, stop - 4 / REFERENCE_HZ, stop) * 1e3:.3f}")

    # the transistor run's replay on the frequency that its own oscillator holds at the preset
    held, offset = hold_figure(wave, settings, enable_at)
    log(f"hold: {held / 1e6:.4f} MHz at the preset, the tuning node {offset * 1e3:+.2f} mV off it")
    print(f"f0_residual_ppm = {(held - settings['f0']) / settings['f0'] * 1e6:.1f}")
    pump_curve = model.PumpCurve(curve["offsets"], curve["charges"])
    parts = model_parts(settings, pump_curve)
    transistor_parts = model_parts(dict(settings, f0=held), pump_curve)
    settle_pct, settle_model, _ = agreement(transistor_parts if full else parts, settings, settle, vdd, times,
                                            errors)
    transistor_pct, transistor_model, start = agreement(transistor_parts, settings, wave, vdd, step_times,
                                                        step_errors, judge=model.change_agreement_pct)
    print(f"agreement_settle_pct = {settle_pct:.3f}")
    print(f"agreement_transistor_pct = {transistor_pct:.3f}")
    print(f"agreement_pct = {max(settle_pct, transistor_pct):.3f}")
    header = f"word {word:.6f}\nreference edge (s), feedback less reference (s), model (s)"
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors, settle_model]), header=header)
    np.savetxt(folder / "transistor_phase_error.txt", np.column_stack([step_times, step_errors, transistor_model]),
               header=header)
    (folder / "transistor_replay.json").write_text(
        replay_record(dict(settings, f0=held), curve, start, step_times, step_errors))
    if plot_path:
        plot_folder(folder, plot_path)
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return dict(settle=(times, errors), transistor=(step_times, step_errors))


def settle_bench(folder):
    """The settling run alone, with its preset, for work on the loop while the transistor run does not start."""
    vdd = spice.corner()["vdd"]
    settings = preset(spice.header(folder), spice.netlist(folder), folder)
    print(f"word = {settings['word']:.6f}")
    settle, settle_enable, cpu = closed_run(settling_deck, folder, "settle", settings, settings["word"], SETTLE_CYCLES,
                                            vdd)
    print(f"settle_cpu_min = {cpu / 60:.2f}")
    settling_figures(settle, vdd, settle_enable, settings["word"])
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "full", "settle", "plot"])
    parser.add_argument("--plot", help="PNG of both runs' phase errors with the model, and the settling run's "
                                       "tuning voltage")
    parser.add_argument("--folder", help="with plot: a loop bench's run folder to draw from")
    arguments = parser.parse_args()
    if arguments.bench == "plot":
        if not (arguments.folder and arguments.plot):
            parser.error("plot needs --folder and --plot")
        plot_folder(arguments.folder, arguments.plot)
        return 0
    folder = spice.workdir()
    started = time.time()
    if arguments.bench == "settle":
        settle_bench(folder)
    else:
        loop_bench(folder, full=arguments.bench == "full", plot_path=arguments.plot)
    log(f"{arguments.bench} bench took {(time.time() - started) / 60:.1f} minutes")


if __name__ == "__main__":
    sys.exit(main())
