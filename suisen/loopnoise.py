"""Device noise of the loop's blocks at the corner, as densities that the loop model shapes to the output.

Every figure is an estimate from ngspice's .noise at operating points of the transistor blocks, since the
devices are silent in a transient. Spectra are fitted to white + flicker / f.

Charge pump and bias. The pump's output current is taken into its output, held at the tuning voltage, with
both switches on through kit buffers at static levels, as during the reset overlap in lock. The output noise
is split by instance into the pump's own devices and the bias block's. Both legs conduct in lock only during
the overlap, so the noise is weighted to a cycle average by the duty d = overlap / 8 ns. The white part is
weighted by d, since its samples are uncorrelated from cycle to cycle, and the flicker part by d^2, since it
is correlated over many cycles and passes as the mean current of each pulse. The overlap is measured on the
PFD and pump at zero offset. The off state (both switches open) is run too and neglected. Weighted by 1 - d,
it reached at most 0.5% of the on state's density at tt and fast and 3.6% at slow, and a share over
OFF_SHARE raises. Noise of the pump's reference reaches both legs alike and cancels at low frequency, so the
bias block's share is a band of a few MHz rather than white plus flicker. Its fit keeps its power over the
sweep, and the misfit is logged.

Loop filter. R1 (two kit rppd resistors in series) is held at the tuning voltage at both ends, and its noise
is referred to a voltage in series with it. R1 carries no DC current in lock, so the model's current-driven
1/f noise is zero at that operating point and only 4kTR remains.

Reference and DTC timing. The IP has no reference buffer of its own. The benches drive the PFD's ref pin
through a kit sg13g2_buf_2, and that buffer, loaded by the PFD, is taken as the reference input buffer. The
DTC is taken at a middle code (coarse tap 8, fine 64) from its input pin to its output, loaded by the PFD's
fb input, with its code latches held open so that they pass the code in an operating point.

Each inverting stage along the edge's path is held at its switching threshold. Its input node is held by a
source at the level that puts its output at vdd / 2, found by a DC sweep, and the next node is held too, so
that the following stage's Miller gain does not load it. The output noise density is fitted to
(white + flicker / f) g(f), where g is the node's impedance shape, read with a probe current at the node.
The white part is integrated over the node's bandwidth (white times the integral of g). The voltage variance
and the flicker coefficient are divided by the square of the edge's slew at that node, from a transient of
one edge, and summed over the stages, whose devices are independent. The white sum is the variance sigma^2
of each edge's time, independent from edge to edge, so sampled at 125 MHz it has the one-sided density
2 sigma^2 T with T = 8 ns. The flicker sum is the 1/f coefficient of the edge's slow wander. A node held at
threshold keeps its full small-signal gain and time constant, while a real edge passes the threshold within
its transition time, so these figures are upper estimates.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from suisen import dtc, pfdcp, spice
from suisen.spice import log
from suisen import measure as checks
from suisen.measure import MeasurementError

PERIOD = pfdcp.PERIOD

SWEEP = "dec 5 1k 100meg"
TIMING_SWEEP = "dec 4 1k 100g"

# KLU breaks .noise, so every noise deck asks for the sparse solver
SOLVER = ".option sparse"

OFF_SHARE = 0.1
DTC_CODE = (8, 64)
TIMING_STEP = 5e-12
LEVEL_TOLERANCE = 0.01

# edge records after the bench's edge, the DTC's as long as its slowest output (2.4 ns at slow)
REFERENCE_STOP = 1e-9
DTC_STOP = dtc.CODE_CHANGE

# the node's impedance must fall this far within the sweep for its bandwidth to be counted
BANDWIDTH_FLOOR = 1e-3

# a negative flicker part this small against the white part at the sweep's first point counts as zero
FLICKER_FLOOR = 1e-3

# orientation: the integration band, and the pump's charge per cycle per second of offset near balance
BAND = (10e3, 50e6)
PUMP_GAIN = 180e-6
R1_NOMINAL = pfdcp.R1_NOMINAL


# tables

def read_raw(path):
    """Vector names and values (points x vectors) of an ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()

    def field(label):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(label)]
        if len(found) != 1:
            raise MeasurementError(f"{path}: no single '{label}' line")
        return found[0]

    if field("Flags:").lower() != "real":
        raise MeasurementError(f"{path}: not a real plot")
    try:
        count, points = int(field("No. Variables:")), int(field("No. Points:"))
        start, values_at = lines.index("Variables:"), lines.index("Values:")
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled header: {error}") from None
    if count < 2 or points < 1 or values_at != start + count + 1:
        raise MeasurementError(f"{path}: {values_at - start - 1} variable lines for {count} variables")

    names = []
    for index, line in enumerate(lines[start + 1:values_at]):
        parts = line.strip("\n").split("\t")
        if len(parts) < 3 or parts[1] != str(index) or not parts[2]:
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        names.append(parts[2])

    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(tokens)} numbers for {points} points of {count} vectors")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(table[point, 0] != str(point) for point in range(points)):
        raise MeasurementError(f"{path}: the points are not numbered in order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    return names, values


def column(names, values, name):
    """The one vector of that name."""
    found = [index for index, each in enumerate(names) if each == name]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} vectors named {name}, not one")
    return values[:, found[0]]


def device_totals(names, values):
    """Each device's total output noise, keyed by its instance path (xcp.xsrc_up), from a table with a
    summary of every device. They must add up to the output noise."""
    # a device's total is the vector whose name, with an underscore, starts its generators' names
    stems = {name[:cut] for name in names for cut, letter in enumerate(name) if letter == "_"}
    totals = {}
    prefix = "onoise_"
    for index, name in enumerate(names):
        if not name.startswith(prefix) or name == "onoise_spectrum" or name not in stems:
            continue
        parts = name[len(prefix):].split(".")
        path = ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]
        totals[path] = totals.get(path, 0.0) + values[:, index]
    output = column(names, values, "onoise_spectrum")
    summed = sum(totals.values()) if totals else np.zeros_like(output)
    if np.any(np.abs(summed - output) > 1e-6 * np.abs(output)):
        raise MeasurementError("the device contributions do not add up to the output noise")
    return totals


def _under(path, *instances):
    return any(path == instance or path.startswith(instance + ".") for instance in instances)


def share(totals, *instances):
    """The summed noise of the devices under any of the given instance paths (xcp, xlpf.xr1_a)."""
    chosen = [noise for path, noise in totals.items() if _under(path, *instances)]
    if not chosen:
        raise MeasurementError(f"no device under {', '.join(instances)} in the table")
    return sum(chosen)


# fits

def _trapezoid(frequency, density):
    return float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


def fit(frequency, density, shape=None):
    """White (unit^2/Hz) and flicker (unit^2) parts of density = (white + flicker / f) shape, and the misfit,
    the largest factor between the fit and the density at any point.

    The flicker part comes from a fit of least relative error at every point. The white part is then the one
    that keeps the density's integral over the sweep, so a spectrum of another form (a band) keeps its power.
    The shape defaults to 1 (white plus flicker).
    """
    frequency = checks._increasing("frequencies", frequency, 3)
    density = checks._series("density", density, 3)
    shape = np.ones_like(frequency) if shape is None else checks._series("shape", shape, 3)
    if density.size != frequency.size or shape.size != frequency.size:
        raise MeasurementError(f"{density.size} densities and {shape.size} shape values for "
                               f"{frequency.size} frequencies")
    if np.any(density <= 0) or np.any(shape <= 0) or frequency[0] <= 0:
        raise MeasurementError("a frequency, density or shape value is not positive")

    rows = np.column_stack([shape, shape / frequency]) / density[:, None]
    scale = np.max(np.abs(rows), axis=0)
    white, flicker = np.linalg.lstsq(rows / scale, np.ones(frequency.size), rcond=None)[0] / scale
    if flicker < 0:
        if -flicker / frequency[0] > FLICKER_FLOOR * white:
            raise MeasurementError(f"the fit's flicker part is negative ({flicker:.3g})")
        flicker = 0.0

    # the same quadrature on the density and on the shapes, so that a density of exactly this form fits exactly
    rest = _trapezoid(frequency, density) - flicker * _trapezoid(frequency, shape / frequency)
    white = rest / _trapezoid(frequency, shape)
    if white <= 0:
        raise MeasurementError(f"the fit's white part is not positive ({white:.3g})")
    model = (white + flicker / frequency) * shape
    misfit = float(np.max(np.maximum(model / density, density / model)))
    return dict(white=float(white), flicker=float(flicker), misfit=misfit)


def duty_weighted(white, flicker, duty):
    """A density present for a fraction duty of each cycle, averaged over the cycle: the white part scales
    with the duty and the flicker part with its square."""
    duty = checks._number("duty", duty)
    if not 0 < duty <= 1:
        raise MeasurementError(f"the duty must lie in (0, 1], not {duty:g}")
    return dict(white=white * duty, flicker=flicker * duty ** 2)


def power_law_integral(frequency, density):
    """Integral of a density over frequency, each segment taken as a power law (exact for white, 1/f, 1/f^2)."""
    frequency = checks._increasing("frequencies", frequency, 2)
    density = checks._series("density", density, 2)
    if density.size != frequency.size or np.any(density <= 0) or frequency[0] <= 0:
        raise MeasurementError("the density must be positive, one value for each frequency")
    total = 0.0
    for low, high, left, right in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        exponent = np.log(right / left) / np.log(high / low)
        if abs(exponent + 1) < 1e-9:
            total += left * low * np.log(high / low)
        else:
            total += left * low * ((high / low) ** (exponent + 1) - 1) / (exponent + 1)
    return float(total)


def stage_timing(frequency, density, impedance, slew):
    """Edge-time variance (s^2) and flicker coefficient (s^2) of one stage: its output noise density (V^2/Hz)
    fitted with the node's impedance shape, the white part integrated over the node's bandwidth, both divided
    by the slew (V/s) squared."""
    impedance = checks._series("impedance", impedance, 3)
    slew = abs(checks._number("slew", slew))
    if slew == 0:
        raise MeasurementError("the slew is zero")
    if np.any(impedance <= 0):
        raise MeasurementError("the node's impedance is not positive")
    shape = impedance / impedance[0]
    if shape[-1] > BANDWIDTH_FLOOR:
        raise MeasurementError(f"the node's impedance falls only to {shape[-1]:.2g} of its low-frequency value "
                               "within the sweep")
    parts = fit(frequency, density, shape)
    bandwidth = power_law_integral(frequency, shape)
    return dict(variance=parts["white"] * bandwidth / slew ** 2, flicker=parts["flicker"] / slew ** 2,
                bandwidth=bandwidth, misfit=parts["misfit"])


def sampled_white(variance, period=PERIOD):
    """One-sided density (s^2/Hz) of independent edge times of the given variance, one edge a period."""
    variance = checks._number("variance", variance)
    period = checks._number("period", period)
    if variance < 0 or period <= 0:
        raise MeasurementError(f"no density for a variance of {variance:g} s^2 and a period of {period:g} s")
    return 2 * variance * period


def integrated(white, flicker, low=BAND[0], high=BAND[1]):
    """Integral of white + flicker / f from low to high."""
    return white * (high - low) + flicker * np.log(high / low)


def edge_slews(time, volts, level, edge, span):
    """Slope magnitude (V/s) of each crossing of the level in the direction edge, from a straight line through
    the samples within span of the level and the two that bracket the crossing."""
    time, volts = checks._waveform(time, volts)
    found = checks.crossings(time, volts, level, edge, minimum=1)
    above = volts >= level
    change = np.flatnonzero(above[:-1] != above[1:])
    change = change[above[change + 1] == (edge == "rise")]
    slews = []
    for index in change:
        first, last = index, index + 1
        while first > 0 and abs(volts[first - 1] - level) <= span:
            first -= 1
        while last < volts.size - 1 and abs(volts[last + 1] - level) <= span:
            last += 1
        slope = np.polyfit(time[first:last + 1], volts[first:last + 1], 1)[0]
        if (slope > 0) != (edge == "rise"):
            raise MeasurementError(f"the {edge} edge near {time[index]:.6g} s slopes the other way")
        slews.append(abs(slope))
    if len(slews) != found.size:
        raise MeasurementError("the crossings and their slopes do not pair up")
    return np.array(slews)


# decks

def _cells(netlist):
    return "" if ".subckt sg13g2_buf_2 " in Path(netlist).read_text().lower() else spice.stdcells()


def _raw(name):
    return ["set filetype=ascii", f"write {name}"]


def pump_deck(header, netlist, trim, vtune, vdd):
    """Bias and pump with both switches on, then off, through kit buffers, output held at vtune; the noise
    of the current into the held node, with every device's share, to on.raw and off.raw."""
    rail = {1: "vdd", 0: "0"}
    cp_trim = " ".join(rail[(trim >> bit) & 1] for bit in range(5))
    asserted = {"up": True, "upb": False, "dn": True, "dnb": False}
    lines = [f"pump and bias noise at {vtune} V, trim {trim}", f".include {header}", f".include {netlist}",
             _cells(netlist), "vsupply vdd 0 {vdd}", "vsupply25 vdd25 0 {vdd25}", "",
             "* switch levels through kit buffers"]
    for pin, high in asserted.items():
        lines += [f"v{pin}_level {pin}_level 0 dc {vdd if high else 0}",
                  f"xdrive_{pin} {pin} {pin}_level vdd 0 sg13g2_buf_2"]
    lines += ["", "* bias, its other outputs ending in the diodes of their blocks",
              "xbias vdd ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd 0 bias",
              spice.diode_loads(("vco", "div2", "bufi", "bufq", "bufd", "bufx", "mmd")), "", "* pump, hold off",
              f"xcp up upb dn dnb {cp_trim} 0 0 0 out ib_cp vdd 0 cp", "",
              "* output held through a kit resistor, its current read as a voltage",
              "xsense out held 0 rppd w=10u l=1u", f"vheld held 0 dc {vtune} ac 1", "hprobe probe 0 vheld 1",
              SOLVER, ""]
    steps = ["set sqrnoise", f"noise v(probe) vheld {SWEEP} 1", "setplot noise1", *_raw("on.raw")]
    steps += [f"alter v{pin}_level dc = {0 if high else vdd}" for pin, high in asserted.items()]
    steps += [f"noise v(probe) vheld {SWEEP} 1", "setplot noise3", *_raw("off.raw")]
    return "\n".join(lines + [spice.control(steps), ".end", ""])


def r1_deck(header, netlist, vtune):
    """The loop filter with both ends of R1 held at vtune; the noise of R1's current referred to the
    source in series with it, with every device's share, to r1.raw."""
    steps = ["set sqrnoise", f"noise v(probe) vdrive {SWEEP} 1", "setplot noise1", *_raw("r1.raw")]
    return f"""loop filter R1 noise at {vtune} V
.include {header}
.include {netlist}
vdrive vtune 0 dc {vtune} ac 1
xlpf vtune 0 lpf

* C1's plate held, so that R1's noise current flows through vhold
vhold xlpf.c1_top 0 dc {vtune}
hprobe probe 0 vhold 1
{SOLVER}

{spice.control(steps)}
.end
"""


def reference_path():
    """The reference edge's nodes: the kit buffer's input, its inner node, the PFD's ref pin, then the first
    node inside the PFD, which is only ever held."""
    return ["ref_source", "xdrive_ref.net1", "ref", "xpfd.ref_n"]


def reference_circuit(forced, edge=None):
    """The kit buffer driving the PFD's ref input, its input from the bench's source unless held."""
    pfd_trim = " ".join("vdd" if (pfdcp.PFD_TRIM >> bit) & 1 else "0" for bit in range(7))
    lines = ["vsupply vdd 0 {vdd}"]
    if "ref_source" not in forced:
        lines.append(f"vref_source ref_source 0 {edge or 'dc 0'}")
    return lines + ["xdrive_ref ref ref_source vdd 0 sg13g2_buf_2",
                    f"xpfd ref 0 vdd {pfd_trim} up upb dn dnb sign win vdd 0 pfd"]


def dtc_path():
    """The DTC's edge at coarse tap 8: input pin, both inverters of stages 0 to 8, the selected tap through the
    multiplexer, the fine stage, the output pin, then the first node inside the PFD, which is only ever held."""
    nodes = ["in"]
    for stage in range(DTC_CODE[0] + 1):
        nodes += [f"xdtc.xstage{stage}.half", f"xdtc.link{stage}"]
    return nodes + ["xdtc.picked", "xdtc.rise", "xdtc.fall", "out", "xpfd.fb_n"]


def dtc_circuit(forced, edge=None):
    """The DTC at its middle code with its codes through kit buffers, its input through a kit buffer from the
    bench's divider edge, and the PFD's fb input as its load."""
    return ["vsupply vdd 0 {vdd}", f"vdiv div 0 {edge or 'dc 0'}", "xdiv_buf in div vdd 0 sg13g2_buf_2",
            *dtc.code_sources([], [DTC_CODE]),
            "xdtc in " + " ".join(f"code{bit}" for bit in range(12)) + " out vdd 0 dtc",
            "* The code latches are dynamic and their held nodes float in an operating point (at fast they lose",
            "* the code), so the latches are held open and pass the code from its buffers.",
            "vlatch_open xdtc.load 0 dc {vdd}",
            "xpfd 0 out vdd " + " ".join(["0"] * 7) + " up upb dn dnb sign win vdd 0 pfd",
            "xclock_pin clock_root out vdd 0 sg13g2_buf_2"]


def _includes(netlist):
    return [f".include {netlist}", *dtc.includes(netlist)]


def threshold_deck(header, netlist, circuit, path, parity, vdd):
    """Stages whose output index has the given parity, each held at its switching threshold: every node of
    the other parity is held by a source (its level from one DC sweep of them all), and each stage's output
    noise is written to stage<index>.raw with a probe current at that node as the input, so that onoise over
    inoise is the node's impedance squared."""
    last = len(path) - 2
    measured = [index for index in range(1, last + 1) if index % 2 == parity]
    forced = [index for index in range(len(path)) if index % 2 != parity]
    middle = vdd / 2
    lines = [f"stages at threshold, parity {parity}", f".include {header}", *_includes(netlist),
             *circuit({path[index] for index in forced}), "", "* held nodes and probes", "vcommon common 0 dc 0"]
    lines += [f"eforce{index} {path[index]} 0 common 0 1" for index in forced]
    lines += [f"iprobe{index} 0 {path[index]} dc 0 ac 0" for index in measured]
    lines.append(SOLVER)

    steps = ["set sqrnoise", f"dc vcommon {0.25 * vdd:.4f} {0.75 * vdd:.4f} {vdd / 400:.5f}"]
    steps += [f"meas dc trip{index} when v({path[index]})={middle:.5f}" for index in measured]
    steps.append("alter vcommon dc = 1")
    steps += [f"alter eforce{index} gain = " + (f"$&trip{index + 1}" if index + 1 in measured else f"{middle:.5f}")
              for index in forced]
    steps.append("op")
    for index in measured:
        steps += [f"let level{index} = v({path[index]})", f"print level{index}"]
    for count, index in enumerate(measured):
        steps += [f"alter @iprobe{index}[acmag] = 1", f"noise v({path[index]}) iprobe{index} {TIMING_SWEEP}",
                  f"setplot noise{2 * count + 1}", *_raw(f"stage{index}.raw"), f"alter @iprobe{index}[acmag] = 0"]
    return "\n".join(lines + ["", spice.control(steps), ".end", ""]), measured


def slew_deck(header, netlist, circuit, path, stop):
    """One rising edge from the bench's source along the path, every node to slew.txt."""
    vdd = spice.corner()["vdd"]
    start = 1e-9
    edge = (f"pwl(0 0 {start - pfdcp.EDGE / 2:.5e} 0 {start + pfdcp.EDGE / 2:.5e} {vdd} "
            f"{start + stop:.5e} {vdd})")
    probes = " ".join(f"v({node})" for node in path[:-1])
    steps = [f"tran 1p {start + stop:.4e} 0 {TIMING_STEP:.1e}", f"wrdata slew.txt {probes}"]
    lines = ["edge slews along the path", f".include {header}", *_includes(netlist), *circuit(set(), edge),
             spice.control(steps), ".end", ""]
    return "\n".join(lines)


# runs

def pump_noise(header, netlist, folder, trim, vtune):
    """Pump, bias and other output noise (A^2/Hz) with both switches on and with both off, on the sweep."""
    name = f"loopnoise_pump_{int(round(vtune * 1000))}mv_trim{trim}"
    where = Path(folder) / name
    spice.run(pump_deck(header, netlist, trim, vtune, spice.corner()["vdd"]), where, name)
    result = {}
    for state in ("on", "off"):
        names, values = read_raw(where / f"{state}.raw")
        totals = device_totals(names, values)
        output = column(names, values, "onoise_spectrum")
        rest = [noise for path, noise in totals.items() if not _under(path, "xcp", "xbias")]
        result[state] = dict(frequency=column(names, values, "frequency"), output=output,
                             pump=share(totals, "xcp"), bias=share(totals, "xbias"), other=sum(rest))
    return result


def r1_noise(header, netlist, folder, vtune):
    """R1's noise as a voltage in series with it (V^2/Hz), on the sweep."""
    name = f"loopnoise_r1_{int(round(vtune * 1000))}mv"
    where = Path(folder) / name
    spice.run(r1_deck(header, netlist, vtune), where, name)
    names, values = read_raw(where / "r1.raw")
    totals = device_totals(names, values)
    output, referred = column(names, values, "onoise_spectrum"), column(names, values, "inoise_spectrum")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasurementError("R1's noise table holds a density that is not positive")
    gain = output / referred
    return column(names, values, "frequency"), share(totals, "xlpf.xr1_a", "xlpf.xr1_b") / gain


def reset_overlap(header, netlist, folder, trim, vtune):
    """In-lock on-time (s) of both pump legs, from the PFD and pump at zero offset, in the last cycle."""
    name = f"loopnoise_overlap_{int(round(vtune * 1000))}mv_trim{trim}"
    where = Path(folder) / name
    spice.run(pfdcp.deck(header, netlist, vtune, trim, [0.0], f"{name}.txt", pfdcp.COARSE), where, name)
    wave = pfdcp.columns(where / f"{name}.txt")
    vdd = spice.corner()["vdd"]
    rises = checks.crossings(wave["time"], wave["ref"], vdd / 2, "rise", minimum=2)
    whole = rises[rises + 3 * PERIOD / 4 <= wave["time"][-1]]
    if whole.size == 0:
        raise MeasurementError(f"{name}: no whole cycle after a reference edge")
    edge = whole[-1]
    return pfdcp.overlap(wave["time"], wave["upb"], wave["dn"], vdd / 2, edge - PERIOD / 4, edge + 3 * PERIOD / 4)


def slews(header, netlist, folder, block, circuit, path, stop):
    """Slew (V/s) at the vdd / 2 crossing of each node after the first, the stages inverting in turn."""
    name = f"loopnoise_{block}_slew"
    where = Path(folder) / name
    spice.run(slew_deck(header, netlist, circuit, path, stop), where, name)
    data = spice.read_wrdata(where / "slew.txt")
    if data.shape[1] != len(path):
        raise MeasurementError(f"{name}: {data.shape[1] - 1} vectors for {len(path) - 1} nodes")
    vdd = spice.corner()["vdd"]
    found = {}
    for index in range(1, len(path) - 1):
        edge = "rise" if index % 2 == 0 else "fall"
        each = edge_slews(data[:, 0], data[:, index + 1], vdd / 2, edge, 0.15 * vdd)
        if each.size != 1:
            raise MeasurementError(f"{name}: {each.size} {edge} edges at {path[index]}, not one")
        found[index] = float(each[0])
    return found


def threshold_noise(header, netlist, folder, block, circuit, path, parity):
    """Output density and impedance squared of each stage of one parity, held at its threshold."""
    vdd = spice.corner()["vdd"]
    name = f"loopnoise_{block}_stages{parity}"
    where = Path(folder) / name
    deck, measured = threshold_deck(header, netlist, circuit, path, parity, vdd)
    found = spice.values(spice.run(deck, where, name))
    levels = spice.need(found, *[f"level{index}" for index in measured])
    for index, level in zip(measured, levels):
        if abs(level - vdd / 2) > LEVEL_TOLERANCE:
            raise MeasurementError(f"{name}: {path[index]} sits at {level:.4f} V at its threshold, "
                                   f"not within {LEVEL_TOLERANCE * 1e3:.0f} mV of {vdd / 2:.4f} V")
    result = {}
    for index in measured:
        names, values = read_raw(where / f"stage{index}.raw")
        output, referred = column(names, values, "onoise_spectrum"), column(names, values, "inoise_spectrum")
        if np.any(referred <= 0):
            raise MeasurementError(f"{name}: a stage's noise table holds a density that is not positive")
        result[index] = dict(frequency=column(names, values, "frequency"), density=output,
                             impedance=output / referred)
    return result


def edge_timing(slew_by_stage, noise_by_stage, path, block):
    """White (s^2/Hz at 125 MHz) and flicker (s^2) timing noise of the edge, summed over the stages."""
    if set(slew_by_stage) != set(noise_by_stage):
        raise MeasurementError(f"{block}: slews and noise for different stages")
    variance, flicker = 0.0, 0.0
    for index in sorted(noise_by_stage):
        spectrum = noise_by_stage[index]
        stage = stage_timing(spectrum["frequency"], spectrum["density"], spectrum["impedance"],
                             slew_by_stage[index])
        variance += stage["variance"]
        flicker += stage["flicker"]
        log(f"{block} {path[index]}: {np.sqrt(stage['variance']) * 1e15:.1f} fs rms white, flicker "
            f"{stage['flicker']:.3g} s^2, slew {slew_by_stage[index] * 1e-9:.1f} V/ns, "
            f"bandwidth {stage['bandwidth'] * 1e-9:.2f} GHz, misfit x{stage['misfit']:.2f}")
    return dict(white=sampled_white(variance), flicker=flicker)


def measure(header, netlist, folder, trim, vtune, workers=None):
    """Noise of the pump, the bias, R1, the reference input buffer and the DTC at the corner, at a pump trim
    and a tuning voltage, as densities for the loop model (see the module's description), workers decks at a
    time (the bench's core budget unless given)."""
    if not 0 <= trim <= 31:
        raise ValueError(f"trim code {trim} is outside 0..31")
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    workers = spice.cores() if workers is None else checks._whole("workers", workers, 1)

    jobs = dict(
        dtc_odd=lambda: threshold_noise(header, netlist, folder, "dtc", dtc_circuit, dtc_path(), 1),
        dtc_even=lambda: threshold_noise(header, netlist, folder, "dtc", dtc_circuit, dtc_path(), 0),
        overlap=lambda: reset_overlap(header, netlist, folder, trim, vtune),
        dtc_slew=lambda: slews(header, netlist, folder, "dtc", dtc_circuit, dtc_path(), DTC_STOP),
        pump=lambda: pump_noise(header, netlist, folder, trim, vtune),
        reference_odd=lambda: threshold_noise(header, netlist, folder, "reference", reference_circuit,
                                              reference_path(), 1),
        reference_even=lambda: threshold_noise(header, netlist, folder, "reference", reference_circuit,
                                               reference_path(), 0),
        reference_slew=lambda: slews(header, netlist, folder, "reference", reference_circuit, reference_path(),
                                     REFERENCE_STOP),
        r1=lambda: r1_noise(header, netlist, folder, vtune))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        runs = {key: future.result() for key, future in futures.items()}

    # pump and bias, cycle-averaged
    both_on = runs["overlap"]
    duty = both_on / PERIOD
    on, off = runs["pump"]["on"], runs["pump"]["off"]
    parts = {}
    for part in ("pump", "bias"):
        found = fit(on["frequency"], on[part])
        log(f"{part} with both switches on: white {found['white']:.3g} A^2/Hz, flicker {found['flicker']:.3g} A^2, "
            f"misfit x{found['misfit']:.2f}")
        parts[part] = duty_weighted(found["white"], found["flicker"], duty)
    left_out = _trapezoid(on["frequency"], on["other"]) / _trapezoid(on["frequency"], on["output"])
    log(f"kit buffers, sense resistor and diode loads, left out: {left_out * 100:.3f}% of the output noise power")
    frequency = on["frequency"]
    if not np.array_equal(frequency, off["frequency"]):
        raise MeasurementError("the on and off states were swept at different frequencies")
    busy = sum(parts[part]["white"] + parts[part]["flicker"] / frequency for part in ("pump", "bias"))
    idle_share = float(np.max((1 - duty) * (off["pump"] + off["bias"]) / busy))
    log(f"off state against on state, cycle-weighted, at most {idle_share * 100:.3f}%")
    if idle_share > OFF_SHARE:
        raise MeasurementError(f"the pump's off-state noise reaches {idle_share * 100:.1f}% of its on-state noise, "
                               f"over the {OFF_SHARE * 100:.0f}% that may be neglected")

    # loop filter
    frequency, series = runs["r1"]
    r1 = fit(frequency, series)
    log(f"r1: misfit x{r1['misfit']:.2f}")

    # timing
    reference = edge_timing(runs["reference_slew"], runs["reference_odd"] | runs["reference_even"],
                            reference_path(), "reference")
    delay = edge_timing(runs["dtc_slew"], runs["dtc_odd"] | runs["dtc_even"], dtc_path(), "dtc")

    return dict(overlap=both_on, pump=parts["pump"], bias=parts["bias"],
                r1=dict(white=r1["white"], flicker=r1["flicker"]), reference=reference, dtc=delay)


def orientation(figures, low=BAND[0], high=BAND[1]):
    """Rms jitter (s) that each figure would give if it reached the output unfiltered over the band: the
    pump's and bias's current through the pump gain near balance, R1's voltage as a pump current through R1."""
    per_current = PERIOD / PUMP_GAIN
    scale = dict(pump=per_current, bias=per_current, r1=per_current / R1_NOMINAL, reference=1.0, dtc=1.0)
    return {key: float(np.sqrt(integrated(figures[key]["white"], figures[key]["flicker"], low, high)) * factor)
            for key, factor in scale.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trim", type=int, default=4)
    parser.add_argument("--vtune", type=float, default=0.5)
    arguments = parser.parse_args()
    folder = spice.workdir()
    header, netlist = spice.header(folder), spice.netlist(folder)
    started = dtc.cpu_seconds()
    try:
        figures = measure(header, netlist, folder, arguments.trim, arguments.vtune)
    except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"loopnoise: {error}", file=sys.stderr)
        return 1
    cpu = dtc.cpu_seconds() - started

    print(f"overlap_ps = {figures['overlap'] * 1e12:.1f}")
    units = dict(pump="a2", bias="a2", r1="v2", reference="s2", dtc="s2")
    for key, unit in units.items():
        print(f"{key}_white_{unit}_per_hz = {figures[key]['white']:.4g}")
        print(f"{key}_flicker_{unit} = {figures[key]['flicker']:.4g}")
    for key, jitter in orientation(figures).items():
        print(f"{key}_unfiltered_jitter_ps = {jitter * 1e12:.4f}")
    log(f"{cpu:.0f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
