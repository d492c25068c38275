"""Net charge a reference cycle of the PFD driving the pump, against phase offset, at the corner."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from suisen import measure, pump, spice
from suisen.measure import MeasurementError

PERIOD = 8e-9
EDGE = 30e-12
ENABLE_AT = 1e-9
FIRST_EDGE = 4e-9
START_CYCLES = 4
STEP_CYCLES = 3
MAX_STEP = 400e-12

# The default trtol of 7 lets the steps grow across the PFD's reset and bends the charge curve by several fC
# within 30 ps of zero. With trtol=1 a cycle's charge is within 0.1 fC of a run at 20 ps steps and reltol 1e-4,
# which is enough for the offset and the mean slope. The up and down slopes differ by a few percent, so the
# decks that give them also take reltol 1e-4, at twice the cost.
COARSE = ".option trtol=1"
FINE = ".option trtol=1 reltol=1e-4"

# the whole sweep at the middle tap, the crossing alone at the other taps, the slopes alone elsewhere
OFFSETS = np.array([-300, -150, -60, -15, 0, 15, 60, 150, 300]) * 1e-12
CROSSING_OFFSETS = np.array([-300, -150, -60, 0, 60, 150, 300]) * 1e-12
NEAR_OFFSETS = np.array([-60, 0, 60]) * 1e-12

# the slopes take the points within 60 ps of zero, with room for the skew of the edges at the pins
NEAR = 70e-12

# two cycles of one offset may differ by this much before the step counts as unsettled
SETTLED = 0.2e-15

ICP_NOMINAL = 150e-6
R1_NOMINAL = 14e3
TRIM_NOMINAL = 16
TRIM_ENDS = (0, 31)
PFD_TRIM = 64

BALANCE_VOLTS = (0.45, 0.6, 0.75)
MISMATCH_VOLTS = (0.43, 0.6, 0.77)
MIDDLE = 0.6

NODES = ["ref", "fb", "upb", "dn"]


def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# measurements

def _offsets_and_charges(offsets, charges, minimum=2):
    offsets = measure._increasing("offsets", offsets, minimum)
    charges = measure._series("charges", charges, minimum)
    if charges.size != offsets.size:
        raise MeasurementError(f"{charges.size} charges for {offsets.size} offsets")
    return offsets, charges


def cycle_charges(time, current, starts, period=PERIOD):
    """Charge (C) that the current (A) carries over each window [start, start + period]."""
    starts = measure._series("window starts", starts, 1)
    period = measure._number("period", period)
    if period <= 0:
        raise MeasurementError(f"the period must be positive, not {period:g}")
    return measure.window_means(time, current, starts + period, period) * period


def settled(charges, tolerance=SETTLED):
    """The last of a step's cycle charges, once the last two agree within the tolerance."""
    charges = measure._series("step charges", charges, 2)
    if abs(charges[-1] - charges[-2]) > tolerance:
        raise MeasurementError(f"the charge still moves by {(charges[-1] - charges[-2]) * 1e15:.3f} fC a cycle")
    return float(charges[-1])


def zero_crossing(offsets, charges):
    """The offset (s) at which the net charge crosses zero, linearly interpolated.

    The charge must rise with the offset through exactly one crossing, since a loop settles only there.
    """
    offsets, charges = _offsets_and_charges(offsets, charges)
    positive = charges > 0
    changes = np.flatnonzero(positive[:-1] != positive[1:])
    if changes.size == 0:
        raise MeasurementError(f"the charge keeps one sign from {offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")
    if changes.size > 1:
        raise MeasurementError(f"the charge crosses zero {changes.size} times")
    index = changes[0]
    if positive[index]:
        raise MeasurementError(f"the charge falls through zero near {offsets[index] * 1e12:.0f} ps")
    before, after = charges[index], charges[index + 1]
    fraction = -before / (after - before)
    return float(offsets[index] + fraction * (offsets[index + 1] - offsets[index]))


def _fit_slope(offsets, charges, side):
    if offsets.size < 2:
        raise MeasurementError(f"{offsets.size} offsets on the {side} side, at least 2 are needed")
    return float(np.polyfit(offsets, charges, 1)[0])


def side_slopes(offsets, charges, span=NEAR):
    """Slopes (A) of charge against offset within span of zero, late side (fb late) and early side.

    With the feedback late by D the up pulse is D longer than the down pulse, so the late side's slope is the
    up current and the early side's the down current. The point nearest zero belongs to both sides.
    """
    offsets, charges = _offsets_and_charges(offsets, charges, 3)
    span = measure._number("span", span)
    centre = int(np.argmin(np.abs(offsets)))
    if abs(offsets[centre]) > span / 2:
        raise MeasurementError(f"no offset within {span / 2 * 1e12:.0f} ps of zero")
    late = (offsets >= offsets[centre]) & (offsets <= span)
    early = (offsets <= offsets[centre]) & (offsets >= -span)
    return _fit_slope(offsets[late], charges[late], "late"), _fit_slope(offsets[early], charges[early], "early")


def near_slope(offsets, charges, span=NEAR):
    """The gain (A) near zero offset, the mean of the up and down slopes."""
    up, down = side_slopes(offsets, charges, span)
    return 0.5 * (up + down)


def mismatch_pct(up, down):
    """Up against down current, I_up / I_down - 1, in percent."""
    up = measure._number("up current", up)
    down = measure._number("down current", down)
    if up <= 0 or down <= 0:
        raise MeasurementError(f"the up and down slopes must both be positive, not {up:.4g} and {down:.4g} A")
    return 100 * (up / down - 1)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = measure._series("values", values, 1)
    return float(values[np.argmax(np.abs(values))])


def _pulse(time, volts, level, on, name):
    edges = {edge: measure.crossings(time, volts, level, edge, minimum=0) for edge in ("rise", "fall")}
    starts, stops = (edges["rise"], edges["fall"]) if on == "high" else (edges["fall"], edges["rise"])
    if starts.size != 1 or stops.size != 1:
        raise MeasurementError(f"{name} holds {starts.size} turn-ons and {stops.size} turn-offs in the window, "
                               f"not one pulse")
    if stops[0] <= starts[0]:
        raise MeasurementError(f"{name} turns off before it turns on in the window")
    return float(starts[0]), float(stops[0])


def overlap(time, up_gate, dn_gate, level, start, stop):
    """Time (s) within [start, stop] in which both pump switches are on: up_gate is the up switch's
    gate (on below the level), dn_gate the down switch's (on above it). Each must pulse once in the window."""
    time, up_gate = measure._waveform(time, up_gate, "up gate")
    dn_gate = measure._waveform(time, dn_gate, "down gate")[1]
    level = measure._number("level", level)
    start = measure._number("start", start)
    stop = measure._number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s does not lie inside the record")
    inside = (time >= start) & (time <= stop)
    window = time[inside]
    up_on, up_off = _pulse(window, up_gate[inside], level, "low", "the up gate")
    dn_on, dn_off = _pulse(window, dn_gate[inside], level, "high", "the down gate")
    both = min(up_off, dn_off) - max(up_on, dn_on)
    if both <= 0:
        raise MeasurementError("the up and down pulses do not overlap, so the pump sees a dead zone")
    return both


# decks

def schedule(offsets, cycles=STEP_CYCLES):
    """Reference edge times and the feedback offset of each, cycles an offset: the first offset also over the
    start cycles."""
    offsets = measure._series("offsets", offsets, 1)
    held = np.concatenate([np.full(START_CYCLES, offsets[0]), np.repeat(offsets, cycles)])
    return FIRST_EDGE + PERIOD * np.arange(held.size), held


def clock_pwl(rises):
    """A square wave at the vdd level with a rising edge at each time and a falling edge half a period later."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [f"{rise - EDGE / 2:.6e} 0", f"{rise + EDGE / 2:.6e} {{vdd}}",
                   f"{fall - EDGE / 2:.6e} {{vdd}}", f"{fall + EDGE / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def _cells(netlist):
    text = Path(netlist).read_text().lower()
    return "" if ".subckt sg13g2_buf_2 " in text else spice.stdcells()


def deck(header, netlist, vout, trim, offsets, data, options=FINE, pfd_trim=PFD_TRIM, cycles=STEP_CYCLES,
         nodes=NODES):
    """The bias, the PFD at an arbiter trim and the pump, with the pump output held at vout, cycles an offset."""
    rises, held = schedule(offsets, cycles)
    stop = rises[-1] + PERIOD
    rail = {1: "vdd", 0: "0"}
    cp_trim = " ".join(rail[(trim >> bit) & 1] for bit in range(5))
    arbiter_trim = " ".join(rail[(pfd_trim >> bit) & 1] for bit in range(7))
    loads = spice.diode_loads(("vco", "div2", "bufi", "bufq", "bufd", "bufx", "mmd"))
    probes = " ".join(f"v({node})" for node in nodes)
    return f"""pfd and pump, net charge against offset at {vout} V, trim {trim}, arbiter trim {pfd_trim}
.include {header}
.include {netlist}
{_cells(netlist)}
vsupply vdd 0 {{vdd}}
vsupply25 vdd25 0 {{vdd25}}

* edges and enable through kit buffers
vref_source ref_source 0 {clock_pwl(rises)}
vfb_source fb_source 0 {clock_pwl(rises + held)}
ven_source en_source 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + EDGE:.3e} {{vdd}})
xdrive_ref ref ref_source vdd 0 sg13g2_buf_2
xdrive_fb fb fb_source vdd 0 sg13g2_buf_2
xdrive_en en en_source vdd 0 sg13g2_buf_2

* bias, its other outputs ending in the diodes of their blocks
xbias vdd ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd 0 bias
{loads}

* codes strapped, pump hold off
xpfd ref fb en {arbiter_trim} up upb dn dnb sign win vdd 0 pfd
xcp up upb dn dnb {cp_trim} 0 0 0 out ib_cp vdd 0 cp

* the logic's inputs on sign and win
xsample_sign sign_seen sign vdd 0 sg13g2_buf_2
xsample_win win_seen win vdd 0 sg13g2_buf_2

* output held through a kit resistor
xsense out held 0 rppd w=10u l=1u
vheld held 0 {vout}
{options}
* KLU runs these transients about a tenth faster, with the same charges to 0.001 fC
.option klu

{spice.control(["set numdgt=12", "save i(vheld) " + probes, f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
                f"wrdata {data} i(vheld) {probes}"])}
.end
"""


def columns(path, nodes=NODES):
    data = spice.read_wrdata(path)
    names = ["current", *nodes]
    if data.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"{path} has {data.shape[1] - 1} vectors, not {len(names)}")
    return {"time": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(names)}


def pin_edges(wave, rises, held, name):
    """Reference edges at the PFD's pins and the feedback's offset from each, checked against the schedule."""
    vdd = spice.corner()["vdd"]
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise", minimum=rises.size)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise", minimum=rises.size)
    edges, errors = measure.phase_errors(ref, fb, minimum=rises.size)
    if edges.size != rises.size or np.any(np.abs(edges - rises) > PERIOD / 4):
        raise MeasurementError(f"{name}: {edges.size} reference edges at the pins for {rises.size} cycles")
    if np.any(np.abs(errors - held) > 20e-12):
        raise MeasurementError(f"{name}: a feedback offset at the pins is over 20 ps from the one applied")
    return edges, errors


def sweep(header, netlist, folder, vout, trim, offsets, options=FINE):
    """One deck: the offsets measured at the PFD's pins (s), the settled net charge at each (C), the last
    reference edge of each offset and the record."""
    name = f"pfdcp_{int(round(vout * 1000))}mv_trim{trim}"
    folder = Path(folder) / name
    spice.run(deck(header, netlist, vout, trim, offsets, f"{name}.txt", options), folder, name)
    wave = columns(folder / f"{name}.txt")
    edges, errors = pin_edges(wave, *schedule(offsets), name)

    # windows start a quarter period ahead of each reference edge, where the output current is quiet
    charges = cycle_charges(wave["time"], wave["current"], edges - PERIOD / 4)
    last = START_CYCLES + STEP_CYCLES * np.arange(1, len(offsets) + 1) - 1
    settled_charges = []
    for step, index in enumerate(last):
        try:
            settled_charges.append(settled(charges[index - 1:index + 1]))
        except MeasurementError as error:
            raise MeasurementError(f"{name} at {offsets[step] * 1e12:.0f} ps: {error}") from None
    return dict(name=name, offsets=errors[last], charges=np.array(settled_charges), edges=edges[last], wave=wave)


# figures

def plan():
    """Each deck as (tuning voltage, pump trim, offsets, options), the longest first."""
    decks = [(MIDDLE, TRIM_NOMINAL, OFFSETS, FINE)]
    decks += [(vout, TRIM_NOMINAL, CROSSING_OFFSETS, COARSE) for vout in BALANCE_VOLTS if vout != MIDDLE]
    decks += [(vout, TRIM_NOMINAL, NEAR_OFFSETS, FINE) for vout in MISMATCH_VOLTS if vout != MIDDLE]
    decks += [(MIDDLE, trim, NEAR_OFFSETS, COARSE) for trim in TRIM_ENDS]
    return decks


def run_all(header, netlist, folder):
    """Every deck, as many at a time as the bench's core budget; a failed deck is kept as its error."""
    def one(item):
        try:
            return sweep(header, netlist, folder, *item)
        except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
            return error
    decks = plan()
    with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
        results = list(pool.map(one, decks))
    return {(vout, trim): result for (vout, trim, *_), result in zip(decks, results)}


def main():
    folder = spice.workdir().resolve()
    header, netlist = spice.header(folder).resolve(), spice.netlist(folder).resolve()
    vdd = spice.corner()["vdd"]
    failures = []

    def attempt(label, compute):
        try:
            return compute()
        except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
            failures.append(f"{label}: {error}")
            return None

    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    values = attempt("filter", lambda: pump.filter_values(header, netlist, folder))
    results = run_all(header, netlist, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started

    sweeps = {}
    for key, result in results.items():
        if isinstance(result, Exception):
            failures.append(f"{key[0]} V, trim {key[1]}: {result}")
            continue
        sweeps[key] = result
        offsets, charges = result["offsets"], result["charges"]
        label = f"{key[0]} V, trim {key[1]}"
        log(f"{label}: " + ", ".join(f"{offset * 1e12:.1f} ps {charge * 1e15:.2f} fC"
                                     for offset, charge in zip(offsets, charges)))
        slopes = attempt(label, lambda: side_slopes(offsets, charges))
        if slopes:
            centre = int(np.argmin(np.abs(offsets)))
            log(f"{label}: {charges[centre] * 1e15:.2f} fC at zero, up {slopes[0] * 1e6:.1f} uA, "
                f"down {slopes[1] * 1e6:.1f} uA")

    def at(vout, trim=TRIM_NOMINAL):
        if (vout, trim) not in sweeps:
            raise MeasurementError(f"no sweep at {vout} V, trim {trim}")
        return sweeps[(vout, trim)]

    # static offset, the worst zero crossing over the tuning range
    def balance():
        crossings = [zero_crossing(at(vout)["offsets"], at(vout)["charges"]) for vout in BALANCE_VOLTS]
        for vout, crossing in zip(BALANCE_VOLTS, crossings):
            log(f"{vout} V: zero charge at {crossing * 1e12:+.1f} ps")
        return worst(crossings)
    offset = attempt("offset", balance)

    # gain against Icp R1 at the corner's own R1, the worst over the tuning range
    def gain():
        slopes = np.array([near_slope(at(vout)["offsets"], at(vout)["charges"]) for vout in BALANCE_VOLTS])
        errors = 100 * (slopes * values["r1"] / (ICP_NOMINAL * R1_NOMINAL) - 1)
        index = int(np.argmax(np.abs(errors)))
        return slopes[index], errors[index]
    slope, error = (attempt("icp_r1", gain) if values else None) or (None, None)

    # The late side's slope is the up current and the early side's the down current, since a late feedback
    # edge lengthens the up pulse alone. Mismatch is up over down less one, the worst of 0.43, 0.6 and 0.77 V.
    def mismatch():
        return worst([mismatch_pct(*side_slopes(at(vout)["offsets"], at(vout)["charges"])) for vout in MISMATCH_VOLTS])
    imbalance = attempt("mismatch", mismatch)

    # reset overlap at the pump's switch gates, in the last cycle at zero offset
    def reset_overlap():
        record = at(MIDDLE)
        index = int(np.argmin(np.abs(record["offsets"])))
        edge = record["edges"][index]
        wave = record["wave"]
        return overlap(wave["time"], wave["upb"], wave["dn"], vdd / 2, edge - PERIOD / 4, edge + 3 * PERIOD / 4)
    both_on = attempt("overlap", reset_overlap)

    def end_slope(trim):
        return near_slope(at(MIDDLE, trim)["offsets"], at(MIDDLE, trim)["charges"])
    ends = [attempt(f"trim {trim}", lambda trim=trim: end_slope(trim)) for trim in TRIM_ENDS]

    figures = dict(offset_ps=offset, icp_r1_error_pct=None if error is None else abs(error),
                   slope_ua=slope, icp_r1_v=None if slope is None else slope * values["r1"],
                   r1_kohm=values["r1"] * 1e-3 if values else None,
                   mismatch_pct=None if imbalance is None else abs(imbalance), overlap_ps=both_on,
                   slope_lo_ua=ends[0], slope_hi_ua=ends[1])
    scale = dict(offset_ps=1e12, slope_ua=1e6, overlap_ps=1e12, slope_lo_ua=1e6, slope_hi_ua=1e6)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value * scale.get(name, 1):.4g}")
    log(f"{len(sweeps)} decks in {cpu / 60:.2f} CPU minutes")
    for failure in failures:
        print(f"pfdcp: {failure}", file=sys.stderr)
    return 1 if failures or any(value is None for value in figures.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
