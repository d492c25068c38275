"""Delay, range, fine span, edge count and delay pattern of the DTC at the corner of the run."""

import resource
import sys
from pathlib import Path

import numpy as np

from suisen import cosim, measure, spice

PERIOD = 7.5e-9
INPUT_PERIOD = 625e-12
# the divider's output is high for four input periods (2.45 to 2.48 ns measured on mmd.sp at slow and fast)
PULSE_WIDTH = 2.5e-9
EDGE = 30e-12
COARSE = 16
FINE = 128
MID_TAP = 8
# Codes change through kit buffers after the slowest output edge (2.4 ns at slow) and before the
# trailing edge leaves the chain, as the logic changes them in the loop.
CODE_CHANGE = 2.6e-9
WORDS = (12.8, 12.99, 13.44)
EDGES = 24
PATTERN_WORD = 12.8
PATTERN_EDGES = 30
# edges before the logic's codes follow the dithered input (reset synchroniser and coder pipeline)
PATTERN_SKIP = 5
# ngspice keeps its step at these limits through every edge here, so they set the timing accuracy
TIMING_STEP = 10e-12
COUNT_STEP = 50e-12
# With the co-simulated logic, ngspice's step can collapse at an input edge at one step limit and not at a
# nearby one (timestep too small on vsup), so such a run is repeated at these limits in turn.
PATTERN_STEPS = (10e-12, 9e-12, 11e-12)
WIRE_LOAD = "5f"


def cpu_seconds():
    """CPU time used by finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bits(coarse, fine):
    """The twelve code bits, code0 first: fine in code6..code0, coarse in code11..code7."""
    word = (coarse << 7) | fine
    return [(word >> k) & 1 for k in range(12)]


def crossings(time, wave, level):
    """Times at which a waveform rises through level, linearly interpolated."""
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pwl(times, levels, vdd):
    """A PWL list for a logic level held between changes, with 30 ps edges."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{t:.5e} {level * vdd:g}" for t, level in points)


def includes(netlist):
    """The dtc, the pfd that loads it and the kit's cells where the netlist does not carry them."""
    text = Path(netlist).read_text().lower()
    lines = [f".include {spice.ROOT / 'analog' / (cell + '.sp')}" for cell in ("dtc", "pfd")
             if f".subckt {cell} " not in text]
    if ".subckt sg13g2_buf_2 " not in text:
        lines.append(spice.stdcells())
    return lines


def code_sources(code_times, codes):
    """Code words as the logic drives them, each bit through a kit buffer with its wire, held from its time
    until the next word."""
    vdd = spice.corner()["vdd"]
    words = [bits(*code) for code in codes]
    lines = []
    for k in range(12):
        levels = [word[k] for word in words]
        lines.append(f"vcode{k} logic{k} 0 pwl({pwl(code_times, levels, vdd)})")
        lines.append(f"xcode_driver{k} code{k} logic{k} vdd 0 sg13g2_buf_2")
        lines.append(f"cw_code_driver{k} code{k} 0 {WIRE_LOAD}")
    return lines


def deck(header, netlist, title, rises, width, drive, stop, data, step, clock_pin=True):
    """A DTC deck: input edges at the given times, code pins driven by the lines in drive, waveforms to data.
    The output drives the pfd's fb input, and the logic's clock pin unless the logic in drive brings its own."""
    vdd = spice.corner()["vdd"]
    lines = [title, f".include {header}", f".include {netlist}", *includes(netlist), "",
             "vsup vdd 0 {vdd}", ""]

    # divider output through a kit buffer
    source = []
    for rise in rises:
        source += [(rise, 0), (rise + EDGE, 1), (rise + width, 1), (rise + width + EDGE, 0)]
    text = " ".join(f"{t:.5e} {level * vdd:g}" for t, level in [(0.0, 0)] + source)
    lines += [f"vdiv div 0 pwl({text})", "xdiv_buf in div vdd 0 sg13g2_buf_2", ""]

    lines += [*drive, ""]

    # pfd with its reference idle as the load
    lines += ["xdtc in " + " ".join(f"code{k}" for k in range(12)) + " out vdd 0 dtc",
              "xpfd 0 out vdd " + " ".join(["0"] * 7) + " up upb dn dnb sign win vdd 0 pfd"]
    if clock_pin:
        lines.append("xclock_pin clock_root out vdd 0 sg13g2_buf_2")

    # KLU runs these transients about a tenth faster, with the same delays to 0.01 ps
    lines.append(".option klu")
    lines.append(spice.control([f"tran 20p {stop:.4e} 0 {step:.1e}",
                                f"wrdata {data} v(in) v(out)"]))
    return "\n".join(lines + [".end", ""])


def edge_pairs(path, vdd, rises):
    """Rising input and output crossings at vdd/2, grouped by input edge."""
    time, vin, vout = spice.read_wrdata(path).T
    inputs = crossings(time, vin, vdd / 2)
    outputs = crossings(time, vout, vdd / 2)
    if len(inputs) != len(rises):
        raise spice.SimulationError(f"{path}: {len(inputs)} input edges, {len(rises)} expected")
    bounds = np.append(inputs, time[-1])
    groups = [outputs[(outputs >= bounds[n]) & (outputs < bounds[n + 1])] for n in range(len(inputs))]
    return inputs, groups


def single_delays(path, vdd, rises):
    """Delay of each input edge to its one output edge."""
    inputs, groups = edge_pairs(path, vdd, rises)
    if any(len(group) != 1 for group in groups):
        raise spice.SimulationError(f"{path}: output edges per input edge {[len(g) for g in groups]}")
    return np.array([group[0] for group in groups]) - inputs


def tap_figures(taps, mid_fine, last_fine):
    """Range, fine step and span, and the coder's presets, from the delays at fine 0 on every tap and at
    fine 127 on the middle and the last tap.

    The tap weight is the slope of a straight line through the taps that one input period needs, because
    those are the ones the coder uses."""
    taps = np.asarray(taps, dtype=float)
    if len(taps) != COARSE or not np.all(np.isfinite(taps)) or not np.isfinite(mid_fine + last_fine):
        raise spice.SimulationError(f"tap delays garbled: {len(taps)} taps, fine {mid_fine}, {last_fine}")
    steps = np.diff(taps)
    if np.any(steps <= 0):
        raise spice.SimulationError(f"tap delays do not rise: {np.round(taps * 1e12, 1)} ps")
    fine_step = (mid_fine - taps[MID_TAP]) / (FINE - 1)
    if fine_step <= 0:
        raise spice.SimulationError(f"fine code 127 does not add delay: step {fine_step * 1e12:.3f} ps")
    used = min(COARSE, int(np.searchsorted(taps - taps[0], INPUT_PERIOD)) + 1)
    slope = np.polyfit(np.arange(used), taps[:used], 1)[0]
    return dict(taps_ps=taps * 1e12, tap_steps_ps=steps * 1e12,
                range_ps=(last_fine - taps[0]) * 1e12,
                fine_step_ps=fine_step * 1e12,
                fine_span=(mid_fine - taps[MID_TAP]) / steps.max(),
                tap_weight=slope / fine_step,
                gain=INPUT_PERIOD / fine_step)


def characterise(header, netlist, folder, fines=()):
    """Delays over all coarse taps at fine 0, and at fine 127 on a middle tap and the last one. Fine codes given
    in fines are run on the middle tap after those, in the same deck, and their table (see fine_table) comes
    under "fine"."""
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    extra = [fine for fine in dict.fromkeys(measure._whole("fine code", fine, 0) for fine in fines)
             if fine not in (0, FINE - 1)]
    if any(fine >= FINE for fine in extra):
        raise measure.MeasurementError(f"a fine code lies outside 0 to {FINE - 1}: {extra}")

    # the first edge runs on the code the latches start with
    codes = [(0, 0)] + [(tap, 0) for tap in range(COARSE)] + [(MID_TAP, FINE - 1), (COARSE - 1, FINE - 1)]
    codes += [(MID_TAP, fine) for fine in extra]
    rises = [1e-9 + n * PERIOD for n in range(len(codes))]
    code_times = [rise + CODE_CHANGE for rise in rises[:-1]]
    data = folder / "dtc_taps.data"
    text = deck(header, netlist, "suisen dtc tap delays", rises, PULSE_WIDTH, code_sources(code_times, codes),
                rises[-1] + PERIOD - 2e-9, data.name, TIMING_STEP)
    spice.run(text, folder, "dtc_taps")

    delays = single_delays(data, vdd, rises)
    if delays.max() > CODE_CHANGE:
        raise spice.SimulationError(f"{data}: an output edge {delays.max() * 1e9:.2f} ns after its input comes "
                                    f"after the code change at {CODE_CHANGE * 1e9:.2f} ns")
    figures = tap_figures(delays[1:COARSE + 1], *delays[COARSE + 1:COARSE + 3])
    if extra:
        middle = [0, FINE - 1, *extra]
        figures["fine"] = fine_table(middle, [delays[1 + MID_TAP], delays[COARSE + 1], *delays[COARSE + 3:]])
    return figures


def ratios(word, count):
    """Divider ratios of a first-order modulator on word, edge by edge."""
    fraction = word - np.floor(word)

    # one step ahead, so that the edges line up with the codes of the logic out of reset
    phase = np.floor(np.arange(1, count + 2) * fraction + 1e-9)
    return np.floor(word) + np.diff(phase)


def residues(word, count):
    """The delay in input periods that lines each divider edge up with evenly spaced ones at word,
    the smallest being zero."""
    steps = ratios(word, count)
    behind = np.arange(count) * word - np.concatenate([[0.0], np.cumsum(steps[:-1])])
    return behind - behind.min()


def pattern_figures(delays, residue):
    """Peak deviation of delay - residue * 625 ps from its mean, in ps, and the gain error in percent from
    a straight line of delay against residue."""
    delays = np.asarray(delays, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if delays.shape != residue.shape or delays.ndim != 1 or len(delays) < 5:
        raise spice.SimulationError(f"pattern needs matching delays and residues, got {delays.shape} and "
                                    f"{residue.shape}")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(residue))):
        raise spice.SimulationError("pattern delays or residues are not finite")
    if np.ptp(residue) < 0.25:
        raise spice.SimulationError(f"residues span {np.ptp(residue):.3f} of a period, too little for a gain")
    error = delays - residue * INPUT_PERIOD
    return dict(pattern_ps=float(np.max(np.abs(error - error.mean())) * 1e12),
                gain_error_pct=measure.dtc_slope(delays, residue, INPUT_PERIOD))


def logic_drive(folder, word, gain, tap_weight):
    """The co-simulated logic at word with the measured presets, clocked by the DTC output."""
    vvp = cosim.build(Path(folder) / "logic", frac_word=cosim.frac_word(word), int_word=int(word),
                      dtc_gain=int(round(gain)), tap_weight=int(round(tap_weight)))
    nodes = dict(clk_fb="out", rst_n="rst_n", vdd="vdd", vss="0")
    nodes.update({f"code{k}": f"code{k}" for k in range(12)})
    return ["vreset rst_n 0 pwl(0 0 0.5n 0 0.53n {vdd})",
            cosim.deck_lines(vvp.relative_to(folder), nodes)]


def dithered(header, netlist, folder, word, count, gain, tap_weight, width, name, limits):
    """Run the DTC on input edges dithered as the divider's at word, with the codes from the co-simulated
    logic, at each step limit in turn while ngspice's step collapses; return the data file and the input
    edges."""
    folder = Path(folder)
    steps = ratios(word, count)
    rises = list(1e-9 + np.concatenate([[0.0], np.cumsum(steps[:-1])]) * INPUT_PERIOD)
    data = folder / f"{name}.data"
    drive = logic_drive(folder, word, gain, tap_weight)
    for number, limit in enumerate(limits):
        text = deck(header, netlist, f"suisen dtc at word {word:g}", rises, width, drive, rises[-1] + PERIOD,
                    data.name, limit, clock_pin=False)
        try:
            cosim.check_log(spice.run(text, folder, name))
            return data, rises
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or number == len(limits) - 1:
                raise
            print(f"# {name}: timestep too small at a {limit * 1e12:.0f} ps step limit, run again", file=sys.stderr)


def extra_edges(header, netlist, folder, word, gain=1562.0, tap_weight=50.0, width=PULSE_WIDTH):
    """Output edges beyond exactly one per input edge, missing ones counted too, with the code from the
    co-simulated logic at word and the input edges of the divider dithered by the same word."""
    name = f"dtc_edges_{word:.2f}".replace(".", "p")
    data, rises = dithered(header, netlist, folder, word, EDGES, gain, tap_weight, width, name, (COUNT_STEP,))
    vdd = spice.corner()["vdd"]
    _, groups = edge_pairs(data, vdd, rises)
    return int(sum(abs(len(group) - 1) for group in groups))


def pattern(header, netlist, folder, gain, tap_weight, word=PATTERN_WORD, width=PULSE_WIDTH):
    """Delay pattern as the loop sees it: the logic's codes at word with the given presets, input edges
    dithered as the divider's, each edge's delay against its residue times one input period."""
    name = f"dtc_pattern_{word:.2f}".replace(".", "p")
    data, rises = dithered(header, netlist, folder, word, PATTERN_EDGES, gain, tap_weight, width, name,
                           PATTERN_STEPS)
    vdd = spice.corner()["vdd"]
    delays = single_delays(data, vdd, rises)
    figures = pattern_figures(delays[PATTERN_SKIP:], residues(word, PATTERN_EDGES)[PATTERN_SKIP:])
    return dict(figures, delays_ps=delays * 1e12)


# Fine codes on the middle tap for its table. The single bits and 127 fix the weights, the codes either side of
# the major carries and the rest the curvature.
FINE_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127, 7, 31, 48, 63, 80, 95, 96, 112)
FINE_BITS = 7


def fine_columns(codes):
    """Least-squares columns of the fine model at each code: the seven bits, then the code squared."""
    codes = np.asarray(codes, dtype=int)
    return np.column_stack([(codes >> bit) & 1 for bit in range(FINE_BITS)] + [codes.astype(float) ** 2])


def fine_table(codes, delays):
    """Delay (ps) above fine 0 at every fine code, from the delays (s) at the measured codes, code 0 among them.

    Each bit has its own weight, and the fall node's nonlinearity is a term in the code squared, since the
    node's load grows with the code. The table is fitted by least squares, and the largest misfit at a
    measured code is returned with it."""
    if codes is None:
        raise measure.MeasurementError("fine codes are missing")
    listed = list(codes)
    for code in listed:
        measure._whole("fine code", code, 0)
        if code >= FINE:
            raise measure.MeasurementError(f"fine code {code} lies outside 0 to {FINE - 1}")
    measured = np.array(listed, dtype=int)
    delays = measure._series("fine delays", delays, 1)
    if delays.size != measured.size:
        raise measure.MeasurementError(f"{delays.size} delays for {measured.size} fine codes")
    if np.unique(measured).size != measured.size:
        raise measure.MeasurementError("a fine code is listed twice")
    if 0 not in measured:
        raise measure.MeasurementError("fine 0, the reference of every delay, was not measured")

    order = np.argsort(measured)
    measured, delays = measured[order], delays[order] - delays[measured == 0][0]
    columns = fine_columns(measured)
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise measure.MeasurementError(f"codes {measured.tolist()} do not fix every bit weight and the curvature")
    solution = np.linalg.lstsq(columns, delays, rcond=None)[0]
    weights = solution[:FINE_BITS]
    if np.any(weights <= 0):
        bit = int(np.argmax(weights <= 0))
        raise measure.MeasurementError(f"fine bit {bit} adds {weights[bit] * 1e12:.3f} ps, where every bit must "
                                       "add delay")

    everything = np.arange(FINE)
    return dict(codes=everything, delays_ps=fine_columns(everything) @ solution * 1e12, measured=measured,
                measured_ps=delays * 1e12, residual_ps=float(np.max(np.abs(columns @ solution - delays)) * 1e12),
                weights_ps=weights * 1e12, curvature_ps=float(solution[FINE_BITS] * 1e12))


def main():
    folder = spice.workdir()
    header, netlist = spice.header(folder), spice.netlist(folder)
    try:
        start = cpu_seconds()
        figures = characterise(header, netlist, folder)
        middle = cpu_seconds()
        errors = sum(extra_edges(header, netlist, folder, word, figures["gain"], figures["tap_weight"])
                     for word in WORDS)
        edges_done = cpu_seconds()
        shape = pattern(header, netlist, folder, figures["gain"], figures["tap_weight"])
        end = cpu_seconds()
    except (spice.SimulationError, cosim.BuildError) as error:
        print(error, file=sys.stderr)
        return 1

    print("taps_ps:", " ".join(f"{d:.1f}" for d in figures["taps_ps"]), file=sys.stderr)
    print("tap_steps_ps:", " ".join(f"{d:.1f}" for d in figures["tap_steps_ps"]), file=sys.stderr)
    print("pattern_delays_ps:", " ".join(f"{d:.1f}" for d in shape["delays_ps"]), file=sys.stderr)
    print(f"cpu_s: characterise {middle - start:.0f}, extra_edges {edges_done - middle:.0f}, "
          f"pattern {end - edges_done:.0f}", file=sys.stderr)
    print(f"dtc_range_ps = {figures['range_ps']:.1f}")
    print(f"dtc_fine_span = {figures['fine_span']:.3f}")
    print(f"dtc_extra_edges = {errors}")
    print(f"dtc_gain = {figures['gain']:.1f}")
    print(f"dtc_tap_weight = {figures['tap_weight']:.2f}")
    print(f"dtc_fine_step_ps = {figures['fine_step_ps']:.3f}")
    print(f"dtc_pattern_ps = {shape['pattern_ps']:.2f}")
    print(f"dtc_gain_error_pct = {shape['gain_error_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
