"""Delay, range, fine span and edge count of the DTC at the corner of the run."""

import resource
import sys
from pathlib import Path

import numpy as np

from suisen import cosim, spice

PERIOD = 7.5e-9
INPUT_PERIOD = 625e-12
PULSE_WIDTH = 2.5e-9
EDGE = 30e-12
COARSE = 32
FINE = 128
MID_TAP = 16
CODE_SETTLE = 1.0e-9
WORDS = (12.8, 12.99, 13.44)
EDGES = 24
# ngspice keeps its step at these limits through every edge here, so they set the timing accuracy
TIMING_STEP = 10e-12
COUNT_STEP = 50e-12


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
    """The dtc and the kit's cells where the netlist does not carry them."""
    text = Path(netlist).read_text().lower()
    lines = []
    if ".subckt dtc " not in text:
        lines.append(f".include {spice.ROOT / 'analog/dtc.sp'}")
    if ".subckt sg13g2_buf_2 " not in text:
        lines.append(spice.stdcells())
    return lines


def code_sources(code_times, codes):
    """PWL code words through kit resistors, each word held from its time until the next."""
    vdd = spice.corner()["vdd"]
    words = [bits(*code) for code in codes]
    lines = []
    for k in range(12):
        levels = [word[k] for word in words]
        lines.append(f"vcode{k} logic{k} 0 pwl({pwl(code_times, levels, vdd)})")
        lines.append(f"xcode_res{k} logic{k} code{k} 0 rppd w=0.5u l=2u")
    return lines


def deck(header, netlist, title, rises, width, drive, stop, data, step):
    """A DTC deck: input edges at the given times, code pins driven by the lines in drive, waveforms to data."""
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

    # pfd input and clock bridge as the load
    lines += ["xdtc in " + " ".join(f"code{k}" for k in range(12)) + " out vdd 0 dtc",
              "xload_cap out 0 cap_cmim w=2.6u l=2.6u", "xload_inv fb out vdd 0 sg13g2_inv_1", ""]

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


def characterise(header, netlist, folder):
    """Delays over all coarse taps at fine 0, and at fine 127 on a middle tap and the last one."""
    folder = Path(folder)
    vdd = spice.corner()["vdd"]

    # the first edge runs on the code the latches start with
    codes = [(0, 0)] + [(tap, 0) for tap in range(COARSE)] + [(MID_TAP, FINE - 1), (COARSE - 1, FINE - 1)]
    rises = [1e-9 + n * PERIOD for n in range(len(codes))]
    code_times = [rise + CODE_SETTLE for rise in rises[:-1]]
    data = folder / "dtc_taps.data"
    text = deck(header, netlist, "suisen dtc tap delays", rises, PULSE_WIDTH, code_sources(code_times, codes),
                rises[-1] + PERIOD - 2e-9, data.name, TIMING_STEP)
    spice.run(text, folder, "dtc_taps")

    inputs, groups = edge_pairs(data, vdd, rises)
    if any(len(group) != 1 for group in groups):
        raise spice.SimulationError(f"{data}: output edges per input edge {[len(g) for g in groups]}")
    delays = np.array([group[0] for group in groups]) - inputs
    taps = delays[1:COARSE + 1]
    mid_fine, last_fine = delays[COARSE + 1:]

    steps = np.diff(taps)
    fine_step = (mid_fine - taps[MID_TAP]) / (FINE - 1)
    return dict(taps_ps=taps * 1e12, tap_steps_ps=steps * 1e12,
                range_ps=(last_fine - taps[0]) * 1e12,
                fine_step_ps=fine_step * 1e12,
                fine_span=(mid_fine - taps[MID_TAP]) / steps.max(),
                tap_weight=steps.mean() / fine_step,
                gain=INPUT_PERIOD / fine_step)


def ratios(word, count):
    """Divider ratios of a first-order modulator on word, edge by edge."""
    fraction = word - np.floor(word)

    # one step ahead, so that the edges line up with the codes of the logic out of reset
    phase = np.floor(np.arange(1, count + 2) * fraction + 1e-9)
    return np.floor(word) + np.diff(phase)


def extra_edges(header, netlist, folder, word, gain=1562.0, tap_weight=50.0, width=3e-9):
    """Output edges beyond exactly one per input edge, missing ones counted too, with the code from the
    co-simulated logic at word and the input edges of the divider dithered by the same word."""
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    steps = ratios(word, EDGES)
    rises = 1e-9 + np.concatenate([[0.0], np.cumsum(steps[:-1])]) * INPUT_PERIOD

    # logic presets from the measured gain and tap weight
    logic = folder / "logic"
    vvp = cosim.build(logic, frac_word=cosim.frac_word(word), int_word=int(word), dtc_gain=int(round(gain)),
                      tap_weight=int(round(tap_weight)))
    nodes = dict(clk_fb="out", rst_n="rst_n", vdd="vdd", vss="0")
    nodes.update({f"code{k}": f"code{k}" for k in range(12)})
    drive = ["vreset rst_n 0 pwl(0 0 0.5n 0 0.53n {vdd})",
             cosim.deck_lines(vvp.relative_to(folder), nodes)]

    name = f"dtc_edges_{word:.2f}".replace(".", "p")
    data = folder / f"{name}.data"
    text = deck(header, netlist, f"suisen dtc edges at word {word:g}", list(rises), width, drive,
                rises[-1] + PERIOD, data.name, COUNT_STEP)
    cosim.check_log(spice.run(text, folder, name))

    _, groups = edge_pairs(data, vdd, rises)
    return int(sum(abs(len(group) - 1) for group in groups))


def main():
    folder = spice.workdir()
    header, netlist = spice.header(folder), spice.netlist(folder)
    try:
        start = cpu_seconds()
        figures = characterise(header, netlist, folder)
        middle = cpu_seconds()
        errors = sum(extra_edges(header, netlist, folder, word, figures["gain"], figures["tap_weight"])
                     for word in WORDS)
        end = cpu_seconds()
    except (spice.SimulationError, cosim.BuildError) as error:
        print(error, file=sys.stderr)
        return 1

    print("taps_ps:", " ".join(f"{d:.1f}" for d in figures["taps_ps"]), file=sys.stderr)
    print("tap_steps_ps:", " ".join(f"{d:.1f}" for d in figures["tap_steps_ps"]), file=sys.stderr)
    print(f"cpu_s: characterise {middle - start:.0f}, extra_edges {end - middle:.0f}", file=sys.stderr)
    print(f"dtc_range_ps = {figures['range_ps']:.1f}")
    print(f"dtc_fine_span = {figures['fine_span']:.3f}")
    print(f"dtc_extra_edges = {errors}")
    print(f"dtc_gain = {figures['gain']:.1f}")
    print(f"dtc_tap_weight = {figures['tap_weight']:.2f}")
    print(f"dtc_fine_step_ps = {figures['fine_step_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
