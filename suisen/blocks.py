"""Block figures at the corner for the sampled loop model: varactor load, charge transfer, bands and bank steps."""

from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from suisen import arbiter, dtc, hold, pfdcp, pump, spice, vco
from suisen import measure as waveforms
from suisen.measure import MeasurementError

CONTROL_HZ = 10e6


def _band(band):
    band = waveforms._whole("band", band, 0)
    if band >= vco.BANDS:
        raise MeasurementError(f"band {band} is outside 0 to {vco.BANDS - 1}")
    return band


def _cells(netlist):
    text = Path(netlist).read_text().lower()
    return "" if ".subckt sg13g2_buf_2 " in text else spice.stdcells()


# varactor load on the tuning node

def capacitance(frequency, admittances):
    """Capacitance (F) of each admittance (S) at frequency (Hz), Im(Y) / omega. A reading that is not positive
    is not a capacitor, so it raises."""
    frequency = waveforms._number("frequency", frequency)
    if frequency <= 0:
        raise MeasurementError(f"the frequency must be positive, not {frequency:g} Hz")
    if admittances is None:
        raise MeasurementError("admittances are missing")
    try:
        admittance = np.asarray(admittances, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"admittances are not numeric: {error}") from None
    if admittance.ndim != 1 or admittance.size < 1:
        raise MeasurementError(f"admittances must be a series of at least one value, not shape {admittance.shape}")
    if not np.all(np.isfinite(admittance)):
        raise MeasurementError("an admittance is not finite")
    farads = admittance.imag / (2 * np.pi * frequency)
    if np.any(farads <= 0):
        raise MeasurementError(f"the node is not capacitive at {frequency:g} Hz: {farads.min():.4g} F")
    return farads


def varactor_deck(header, netlist, band, vtunes):
    """The tank as the loop's hold deck has it, its tuning node driven by an AC source at each voltage."""
    band_wires = " ".join("vdd" if (band >> bit) & 1 else "0" for bit in range(4))
    lines = []
    for index, vtune in enumerate(vtunes):
        lines += [f"alter vdrive dc = {vtune:.6f}", f"ac lin 1 {CONTROL_HZ:g} {CONTROL_HZ:g}",
                  f"let y{index}_re = -real(i(vdrive))", f"let y{index}_im = -imag(i(vdrive))",
                  f"print y{index}_re", f"print y{index}_im"]
    return f"""varactor load on the tuning node, band {band}
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vsupply25 vdd25 0 {{vdd25}}
vdrive vtune 0 dc {vtunes[0]:.6f} ac 1
xbias vdd ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd 0 bias
xcoil tank_p tank_n vdd25 0 coil
xbank {band_wires} tank_p tank_n vdd25 vdd 0 capbank
xvar vtune tank_p tank_n ib_var vdd25 0 varactor
{hold.fixed_capacitor()}
{spice.control(lines)}
.end
"""


def control_capacitance(header, netlist, folder, band, vtunes):
    """Capacitance (F) that the varactor presents on the tuning node at 10 MHz at each control voltage, from one
    AC run of the tank at the band."""
    band = _band(band)
    vtunes = waveforms._series("control voltages", vtunes, 1)
    name = f"varactor_band{band}"
    text = spice.run(varactor_deck(header, netlist, band, vtunes), Path(folder) / name, name)
    names = [f"y{index}_{part}" for index in range(vtunes.size) for part in ("re", "im")]
    parts = spice.need(spice.values(text), *names)
    return capacitance(CONTROL_HZ, [complex(real, imag) for real, imag in zip(parts[::2], parts[1::2])])


# charge a reference cycle against feedback offset

# dense within 60 ps of balance, where the PFD's time gain is not one, coarser out to 1 ns
CURVE_OFFSETS = np.array([-1000, -300, -150, -90, -60, -40, -25, -15, -5, 0, 5, 15, 25, 40, 60, 90, 150, 300,
                          1000]) * 1e-12


def charge_curve(header, netlist, folder, trim, vout=0.6, offsets=CURVE_OFFSETS, options=pfdcp.FINE):
    """Settled net charge (C) a reference cycle against the feedback offset at the PFD's pins (s), at a pump trim
    code with the pump output held at vout."""
    trim = waveforms._whole("trim", trim, 0)
    if trim > 31:
        raise MeasurementError(f"trim code {trim} is outside 0 to 31")
    offsets = waveforms._increasing("offsets", offsets, 3)
    result = pfdcp.sweep(header, netlist, folder, waveforms._number("vout", vout), trim, offsets, options)
    measured = waveforms._increasing("offsets at the pins", result["offsets"], offsets.size)
    return dict(offsets=measured, charges=waveforms._series("charges", result["charges"], offsets.size))


# The controller's trims land between 16 and 24, so those two take the dense sweep; 0 and 31 give the ends of the
# range for the model's figures at the trim ends. Every curve runs at trtol=1 alone, which read each
# charge within 0.04 fC of reltol 1e-4 at typical and moved the model's bandwidth by 0.13%, at half the cost.
END_OFFSETS = np.array([-1000, -300, -60, -15, -5, 0, 5, 15, 60, 300, 1000]) * 1e-12
FINE_OFFSETS = np.array([-1000, -300, -150, -60, -25, -10, 0, 10, 25, 60, 150, 300, 1000]) * 1e-12
CURVE_PLAN = {0: (END_OFFSETS, pfdcp.COARSE), 16: (FINE_OFFSETS, pfdcp.COARSE), 24: (FINE_OFFSETS, pfdcp.COARSE),
              31: (END_OFFSETS, pfdcp.COARSE)}


# The pump's zero-charge offset across the landing window, at the trim the controller sets most. The charge
# curve at that trim gives the middle point, and its offsets either side of zero are these. They take the
# curve's options, since only the shift from its zero is used.

ZERO_ENDS = (0.43, 0.77)
ZERO_OFFSETS = np.array([-10, 0, 10]) * 1e-12
ZERO_TRIM = 16


def zero_offset(header, netlist, folder, vout, trim=ZERO_TRIM, offsets=ZERO_OFFSETS):
    """Feedback offset (s) at zero net charge a cycle, with the pump output held at vout."""
    options = CURVE_PLAN[ZERO_TRIM][1]
    result = pfdcp.sweep(header, netlist, folder, waveforms._number("vout", vout), trim, offsets, options)
    return pfdcp.zero_crossing(result["offsets"], result["charges"])


# bands over the usable control range

# five points a band carry the model's quadratic fit
BAND_POINTS = 5
WINDOW_LOW = 3.2e9
WINDOW_HIGH = 3.36e9
# the first bands measured, either side of the window's middle at tt
SEED_BANDS = (4, 9)


def covers(freqs, low=WINDOW_LOW, high=WINDOW_HIGH):
    """Whether a band's frequencies (Hz) over the control range reach into low to high."""
    freqs = waveforms._series("frequencies", freqs, 2)
    if not low < high:
        raise MeasurementError(f"the window {low:g} to {high:g} Hz is empty")
    return bool(freqs.min() <= high and freqs.max() >= low)


def _band_ends(ends):
    """Bands in order with the lowest and highest frequency of each, checked to fall as the code rises."""
    if not isinstance(ends, dict) or not ends:
        raise MeasurementError("no measured bands")
    bands = sorted(_band(band) for band in ends)
    spans = np.array([waveforms._series(f"band {band}", ends[band], 2)[[0, -1]] for band in bands])
    if np.any(spans[:, 1] <= spans[:, 0]):
        raise MeasurementError("a band's frequency does not rise with the control voltage")
    if np.any(np.diff(spans, axis=0) >= 0):
        raise MeasurementError("the bands' frequencies do not fall as the band code rises")
    return bands, spans


def predicted_bands(ends, low=WINDOW_LOW, high=WINDOW_HIGH):
    """First and last band expected to reach into low to high, from 1/f^2 linear in the band code (the bank adds
    equal capacitance steps) through the bands measured at both ends of the control range."""
    bands, spans = _band_ends(ends)
    if len(bands) < 2:
        raise MeasurementError("two bands are needed to predict the others")
    code = np.arange(vco.BANDS)
    lowest = np.polyval(np.polyfit(bands, spans[:, 0] ** -2.0, 1), code) ** -0.5
    highest = np.polyval(np.polyfit(bands, spans[:, 1] ** -2.0, 1), code) ** -0.5
    inside = np.flatnonzero((lowest <= high) & (highest >= low))
    if inside.size == 0:
        nearest = int(np.argmin(np.minimum(np.abs(lowest - high), np.abs(highest - low))))
        return nearest, nearest
    return int(inside[0]), int(inside[-1])


def next_bands(ends, low=WINDOW_LOW, high=WINDOW_HIGH):
    """The bands that reach into low to high, once the measured bands bound them, and the bands still to measure.

    ends maps each measured band to its frequencies in the order of the control voltages. Since the frequency
    falls as the code rises, the covering bands are contiguous, and they are complete when the band above them
    and the band below them are measured and miss the window (or do not exist).
    """
    bands, spans = _band_ends(ends)
    if not low < high:
        raise MeasurementError(f"the window {low:g} to {high:g} Hz is empty")
    reach = {band: bool(span[0] <= high and span[1] >= low) for band, span in zip(bands, spans)}
    covering = [band for band in bands if reach[band]]
    if not covering:
        above = [band for band, span in zip(bands, spans) if span[0] > high]
        below = [band for band, span in zip(bands, spans) if span[1] < low]
        first = max(above) + 1 if above else 0
        last = min(below) - 1 if below else vco.BANDS - 1
        if first > last:
            where = (f"band {first} ends below it" if first == 0 else f"band {last} ends above it"
                     if last == vco.BANDS - 1 else f"band {last} ends above it and band {first} below it")
            raise MeasurementError(f"no band reaches into {low / 1e9:.4g} to {high / 1e9:.4g} GHz: {where}")
        return [], [(first + last) // 2]
    wanted = [band for band in range(covering[0] - 1, covering[-1] + 2) if 0 <= band < vco.BANDS]
    return covering, [band for band in wanted if band not in reach]


def covering_bands(header, netlist, folder, low=WINDOW_LOW, high=WINDOW_HIGH, workers=None):
    """The control voltages of the usable range and the curve (Hz) of every band that reaches into low to high
    over it. Bands are measured at the two ends of the range until the covering ones are bounded, and only those
    get the whole range."""
    vtunes = vco.usable_range(spice.corner()["vdd"], BAND_POINTS)
    folder = Path(folder)
    workers = spice.cores() if workers is None else waveforms._whole("workers", workers, 1)
    found = {}

    def fill(wanted):
        jobs = [(band, [index for index in indices if index not in found.get(band, {})])
                for band, indices in wanted.items()]
        jobs = [(band, indices) for band, indices in jobs if indices]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            curves = list(pool.map(lambda job: vco.tuning_curve(header, netlist, folder, job[0], vtunes[job[1]]),
                                   jobs))
        for (band, indices), curve in zip(jobs, curves):
            if not np.all(np.isfinite(curve)):
                raise MeasurementError(f"band {band} does not oscillate over the usable range")
            found.setdefault(band, {}).update(zip(indices, curve))

    def ends():
        return {band: (points[0], points[vtunes.size - 1]) for band, points in found.items()
                if 0 in points and vtunes.size - 1 in points}

    every, both = list(range(vtunes.size)), [0, vtunes.size - 1]
    fill({band: both for band in SEED_BANDS})
    first, last = predicted_bands(ends(), low, high)
    guess = {band: every for band in range(first, last + 1)}
    guess |= {band: both for band in (first - 1, last + 1) if 0 <= band < vco.BANDS}
    fill(guess)
    for _ in range(vco.BANDS):
        covering, missing = next_bands(ends(), low, high)
        if not missing:
            break
        fill({band: both for band in missing})
    else:
        raise MeasurementError("the covering bands were not bounded after measuring every band")
    fill({band: every for band in covering})
    curves = {band: np.array([found[band][index] for index in every]) for band in covering}
    stray = [band for band, curve in curves.items() if not covers(curve, low, high)]
    if stray:
        raise MeasurementError(f"bands {stray} miss the window over the whole range though their ends reach it")
    return vtunes, curves


# bank switching steps

BANK_BITS = 4
BANK_HZ = 3.28e9
# single-ended peak swing of each tank node about vdd25, as the oscillator's (0.30 V at tt, band 6)
BANK_SWING = 0.31
BANK_SAMPLES = 16
BANK_CYCLES = 4
OFF_AT = 15e-9
# every bit reaches 99% of its step within 30 ns of its edge at every corner
OFF_HOLD = 0.2e-6
ON_HOLD = 0.2e-6
# The settled level of each state is its mean over SETTLED_SPAN before the next edge, which must lie within
# SETTLED_SHARE of the step from the mean over the span before it.
SETTLED_SPAN = 10e-9
SETTLED_SHARE = 0.01
# a step may fall back from its highest share so far by this much
MONOTONIC = 0.02


def phasors(time, wave, frequency, cycles=BANK_CYCLES, samples=BANK_SAMPLES):
    """Complex amplitude of a waveform at frequency over each sliding window of whole cycles, one window a cycle,
    and the window centres (s). The waveform is resampled to samples a cycle from the start of its record."""
    time, wave = waveforms._waveform(time, wave, "waveform")
    frequency = waveforms._number("frequency", frequency)
    cycles = waveforms._whole("cycles", cycles, 1)
    samples = waveforms._whole("samples", samples, 4)
    if frequency <= 0:
        raise MeasurementError(f"the frequency must be positive, not {frequency:g} Hz")
    count = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if count < cycles:
        raise MeasurementError(f"the record holds {count} cycles, a window needs {cycles}")
    grid = time[0] + np.arange(count * samples) / (samples * frequency)
    values = np.interp(grid, time, wave).reshape(count, samples)
    each = values @ np.exp(-2j * np.pi * np.arange(samples) / samples) * 2 / samples
    each *= np.exp(-2j * np.pi * frequency * time[0])
    sums = np.concatenate([[0], np.cumsum(each)])
    windows = (sums[cycles:] - sums[:-cycles]) / cycles
    centres = time[0] + (np.arange(windows.size) + cycles / 2) / frequency
    return centres, windows


def sliding_capacitance(time, volts, current, frequency, cycles=BANK_CYCLES):
    """Capacitance (F) of a node from its voltage and the current into it, Im(I / V) / omega over each sliding
    window, and the window centres (s)."""
    centres, voltage = phasors(time, volts, frequency, cycles)
    _, flow = phasors(time, current, frequency, cycles)
    if np.any(np.abs(voltage) < 1e-3 * np.abs(voltage).max()) or not np.abs(voltage).max() > 0:
        raise MeasurementError(f"the node does not swing at {frequency:g} Hz through the whole record")
    return centres, (flow / voltage).imag / (2 * np.pi * frequency)


def step_share(times, farads, edge, end, span=SETTLED_SPAN, monotonic=MONOTONIC):
    """Share (0 to 1) of a capacitance step reached against time after the edge (s), from the windows between
    the edge and end, and the step (F). The state before is the mean over span before the edge, the state after
    the mean over span before end. A step still moving at the end, or one that falls back by more than monotonic
    from its highest share so far, raises."""
    times, farads = waveforms._waveform(times, farads, "capacitance")
    edge, end, span = (waveforms._number(name, value) for name, value in (("edge", edge), ("end", end),
                                                                        ("span", span)))
    if not times[0] <= edge - span or not edge + 2 * span <= end <= times[-1]:
        raise MeasurementError(f"the step from {edge * 1e9:.2f} to {end * 1e9:.2f} ns with {span * 1e9:.1f} ns "
                               "settled either side does not fit the record")
    before = farads[(times >= edge - span) & (times < edge)].mean()
    after = farads[(times > end - span) & (times <= end)].mean()
    if abs(after - before) < 1e-18:
        raise MeasurementError(f"the capacitance does not step at {edge * 1e9:.2f} ns")
    earlier = farads[(times > end - 2 * span) & (times <= end - span)].mean()
    if abs(after - earlier) > SETTLED_SHARE * abs(after - before):
        moving = abs(after - earlier) / abs(after - before)
        raise MeasurementError(f"the step from {edge * 1e9:.2f} ns still moves by {moving:.3f} of itself in the "
                               f"last {span * 1e9:.0f} ns before {end * 1e9:.2f} ns")
    inside = (times >= edge) & (times <= end)
    share = (farads[inside] - before) / (after - before)
    fallback = np.maximum.accumulate(share) - share
    if fallback.max() > monotonic:
        index = int(np.argmax(fallback))
        raise MeasurementError(f"the step falls back by {fallback[index]:.3f} of itself "
                               f"{(times[inside][index] - edge) * 1e9:.2f} ns after the edge")
    return times[inside] - edge, share, after - before


def share_time(times, share, level):
    """First time (s) at which a step's share reaches the level, linearly interpolated."""
    times, share = waveforms._waveform(times, share, "share")
    level = waveforms._number("level", level)
    reached = np.flatnonzero(share >= level)
    if reached.size == 0:
        raise MeasurementError(f"the step never reaches {level:g} of itself")
    index = int(reached[0])
    if index == 0:
        return float(times[0])
    fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def transition(times, share):
    """The 10 to 90% time (s) of a step."""
    return share_time(times, share, 0.9) - share_time(times, share, 0.1)


def tank_drive(name, swing, frequency):
    """A tank node pair tank_p{name}, tank_n{name} driven by a differential sine about vdd25 through kit resistors
    (the swing falls 7% with bit 3 on), and the control lines that make vd{name} and id{name}, the differential
    voltage and current into it. Returns (netlist lines, control lines)."""
    lines = [f"vdrive_p{name} drive_p{name} 0 sin({{vdd25}} {swing} {frequency:.6e} 0 0 0)",
             f"vdrive_n{name} drive_n{name} 0 sin({{vdd25}} {swing} {frequency:.6e} 0 0 180)",
             f"xfeed_p{name} drive_p{name} tank_p{name} 0 rppd w=30u l=1u",
             f"xfeed_n{name} drive_n{name} tank_n{name} 0 rppd w=30u l=1u"]
    control = [f"let vd{name} = v(tank_p{name}) - v(tank_n{name})",
               f"let id{name} = (i(vdrive_n{name}) - i(vdrive_p{name})) / 2"]
    return lines, control


def bank_deck(header, netlist, data, swing=BANK_SWING, frequency=BANK_HZ):
    """One bank a bit, its tank nodes driven by a differential sine through kit resistors, each bit's code on at
    the start, off at OFF_AT and on again OFF_HOLD later through a kit buffer. The other bits of each bank are
    off."""
    off, on = OFF_AT, OFF_AT + OFF_HOLD
    stop = on + ON_HOLD
    vdd = spice.corner()["vdd"]
    edge = 30e-12
    code = f"pwl(0 {vdd} {off:.4e} {vdd} {off + edge:.4e} 0 {on:.4e} 0 {on + edge:.4e} {vdd})"
    lines = [f"bank switching steps at {frequency / 1e9:.2f} GHz", f".include {header}", f".include {netlist}",
             _cells(netlist), "vsupply vdd 0 {vdd}", "vsupply25 vdd25 0 {vdd25}", "",
             f"vcode_source code_source 0 {code}"]
    step = 1 / (BANK_SAMPLES * frequency)
    control, vectors = [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}"], []
    for bit in range(BANK_BITS):
        wires = " ".join(f"code{bit}" if other == bit else "0" for other in range(BANK_BITS))
        drive, lets = tank_drive(bit, swing, frequency)
        lines += ["", f"* bit {bit}",
                  f"xcode_driver{bit} code{bit} code_source vdd 0 sg13g2_buf_2",
                  f"cw_code{bit} code{bit} 0 5f", *drive,
                  f"xbank{bit} {wires} tank_p{bit} tank_n{bit} vdd25 vdd 0 capbank"]
        control += lets
        vectors += [f"vd{bit}", f"id{bit}", f"v(code{bit})"]
    control.append(f"wrdata {data} " + " ".join(vectors))
    lines += ["", ".option interp klu", spice.control(control), ".end", ""]
    return "\n".join(lines)


def bank_steps(header, netlist, folder, swing=BANK_SWING, frequency=BANK_HZ):
    """Each bank bit's share of its capacitance step against time after its code input changes, turning off and
    turning on, as {bit: {"off": (times, share), "on": (times, share)}}."""
    folder = Path(folder) / "bank"
    name = "bank_steps"
    spice.run(bank_deck(header, netlist, f"{name}.txt", swing, frequency), folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt")
    if data.shape[1] != 3 * BANK_BITS + 1:
        raise spice.SimulationError(f"{folder / name}.txt has {data.shape[1] - 1} vectors, not {3 * BANK_BITS}")
    time, vdd = data[:, 0], spice.corner()["vdd"]
    steps = {}
    for bit in range(BANK_BITS):
        volts, current, code = data[:, 3 * bit + 1], data[:, 3 * bit + 2], data[:, 3 * bit + 3]
        off = waveforms.crossings(time, code, vdd / 2, "fall")
        on = waveforms.crossings(time, code, vdd / 2, "rise")
        if off.size != 1 or on.size != 1 or not off[0] < on[0]:
            raise MeasurementError(f"bit {bit}: {off.size} falling and {on.size} rising code edges, not one each")
        centres, farads = sliding_capacitance(time, volts, current, frequency)
        # the last windows of the off step end before the on edge
        before_on = on[0] - BANK_CYCLES / 2 / frequency
        off_times, off_share, off_change = step_share(centres, farads, off[0], before_on)
        on_times, on_share, on_change = step_share(centres, farads, on[0], centres[-1])
        if not (off_change < 0 < on_change):
            raise MeasurementError(f"bit {bit}: turning off changes the capacitance by {off_change * 1e15:+.1f} fF "
                                   f"and turning on by {on_change * 1e15:+.1f} fF")
        spice.log(f"bank bit {bit}: {on_change * 1e15:.1f} fF, off in {transition(off_times, off_share) * 1e9:.1f} ns, "
            f"on in {transition(on_times, on_share) * 1e9:.1f} ns (10 to 90%), 90% of its step "
            f"{share_time(off_times, off_share, SWITCHED) * 1e9:.1f} ns after turning off and "
            f"{share_time(on_times, on_share, SWITCHED) * 1e9:.1f} ns after turning on")
        steps[bit] = {"off": (off_times, off_share), "on": (on_times, on_share)}
    return steps


# a bit counts as switched at this share of its step
SWITCHED = 0.9


def switching_times(steps, level=SWITCHED):
    """Time (s) from each bit's code edge to level of its step, as {bit: {"on": time, "off": time}}, from
    bank_steps' steps."""
    if not steps:
        raise MeasurementError("the bank's steps are missing")
    times = {}
    for bit, directions in steps.items():
        try:
            times[bit] = {direction: share_time(*directions[direction], level) for direction in ("on", "off")}
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"bit {bit}: its steps are not a pair of times and shares each way: {error}") \
                from None
    return times


def switch_time(steps, level=SWITCHED):
    """The slowest bit's on or off time (s) to level of its step."""
    return max(max(each.values()) for each in switching_times(steps, level).values())


def switch_skew(steps, level=SWITCHED):
    """The largest difference (s) between one bit's on time and the same or another bit's off time, which is how
    far apart the bits of a band change can settle."""
    times = switching_times(steps, level).values()
    on, off = [each["on"] for each in times], [each["off"] for each in times]
    return max(max(on) - min(off), max(off) - min(on))


# off-state quality at full swing

# single-ended peak, above the oscillator's largest (0.37 V at tt, band 0)
QUALITY_SWING = 0.4
QUALITY_SAMPLES = 64
QUALITY_CYCLES = 40
# cycles read at the end of the run
QUALITY_READ = 20


def quality(time, volts, current, frequency, start):
    """Quality factor Im(Y) / Re(Y) of a node's admittance at frequency, from its voltage and the current into it
    over the whole cycles from start. A node that is not a lossy capacitor raises."""
    time, volts = waveforms._waveform(time, volts, "voltage")
    _, current = waveforms._waveform(time, current, "current")
    start = waveforms._number("start", start)
    inside = time >= start
    if inside.sum() < 2:
        raise MeasurementError(f"the record ends before {start * 1e9:.2f} ns")
    time, volts, current = time[inside], volts[inside], current[inside]
    cycles = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    _, voltage = phasors(time, volts, frequency, cycles, QUALITY_SAMPLES)
    _, flow = phasors(time, current, frequency, cycles, QUALITY_SAMPLES)
    if not abs(voltage[0]) > 0:
        raise MeasurementError(f"the node does not swing at {frequency:g} Hz")
    admittance = flow[0] / voltage[0]
    if not admittance.imag > 0 or not admittance.real > 0:
        raise MeasurementError(f"the node is not a lossy capacitor at {frequency:g} Hz: {admittance:.4g} S")
    return float(admittance.imag / admittance.real)


def bank_quality_deck(header, netlist, data, swing=QUALITY_SWING, frequency=BANK_HZ):
    """Two banks, every bit off in one and on in the other, each driven by a differential sine of swing through
    kit resistors."""
    step = 1 / (QUALITY_SAMPLES * frequency)
    lines = [f"bank quality at {frequency / 1e9:.2f} GHz", f".include {header}", f".include {netlist}",
             "vsupply vdd 0 {vdd}", "vsupply25 vdd25 0 {vdd25}"]
    control, vectors = [f"tran {step:.6e} {QUALITY_CYCLES / frequency:.6e} 0 {step:.6e}"], []
    for state, code in (("off", "0"), ("on", "vdd")):
        drive, lets = tank_drive(f"_{state}", swing, frequency)
        lines += ["", f"* every bit {state}", *drive,
                  f"xbank_{state} {' '.join([code] * BANK_BITS)} tank_p_{state} tank_n_{state} vdd25 vdd 0 capbank"]
        control += lets
        vectors += [f"vd_{state}", f"id_{state}"]
    control.append(f"wrdata {data} " + " ".join(vectors))
    lines += ["", spice.control(control), ".end", ""]
    return "\n".join(lines)


def bank_quality(header, netlist, folder, swing=QUALITY_SWING, frequency=BANK_HZ):
    """Quality factor of the whole bank with every bit off and with every bit on, at swing, as {"off": q, "on": q}."""
    folder = Path(folder) / "bank"
    name = "bank_quality"
    spice.run(bank_quality_deck(header, netlist, f"{name}.txt", swing, frequency), folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt")
    if data.shape[1] != 5:
        raise spice.SimulationError(f"{folder / name}.txt has {data.shape[1] - 1} vectors, not 4")
    start = (QUALITY_CYCLES - QUALITY_READ) / frequency
    found = {state: quality(data[:, 0], data[:, 1 + 2 * index], data[:, 2 + 2 * index], frequency, start)
             for index, state in enumerate(("off", "on"))}
    spice.log(f"bank quality at {swing:.2f} V of peak swing a side: {found['off']:.1f} with every bit off, "
              f"{found['on']:.1f} with every bit on")
    return found


# everything the loop model needs, at the corner

TRIMS = tuple(CURVE_PLAN)
# the trims that the controller lands on, without the ends of the range
LOOP_TRIMS = (16, 24)


def hold_taps(folder):
    """The hold ladder's taps (V) as the preset takes them, low to high."""
    place = Path(folder) / "hold"
    place.mkdir(parents=True, exist_ok=True)
    taps = hold.hold_taps(place)
    return {tap: taps[tap] for tap in ("low", "middle", "high")}


def middle_band(curves):
    """The covering band in the middle of the covering codes, the lower-frequency one of two."""
    if not isinstance(curves, dict) or not curves:
        raise MeasurementError("no covering bands")
    bands = sorted(_band(band) for band in curves)
    return bands[len(bands) // 2]


def run_tasks(tasks, follow=(), workers=None):
    """Run the tasks (key: function) and the followers (name, the keys that it needs, function of the results so
    far), at most workers at once (the bench's core budget unless given). A follower starts ahead of the tasks
    still waiting as soon as its keys are in, and the tasks start in the order given. Returns the results by key
    and the followers' results by name; the first failure raises once the runs under way have ended."""
    workers = spice.cores() if workers is None else waveforms._whole("workers", workers, 1)
    queue, waiting, ready = list(tasks.items()), list(follow), []
    results, followed, running = {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while True:
            for entry in list(waiting):
                name, needs, function = entry
                if all(need in results for need in needs):
                    waiting.remove(entry)
                    ready.append((("follow", name), lambda function=function, found=dict(results): function(found)))
            while (ready or queue) and len(running) < workers:
                key, task = (ready or queue).pop(0)
                running[pool.submit(task)] = key
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                key = running.pop(future)
                value = future.result()
                if isinstance(key, tuple) and key[0] == "follow":
                    followed[key[1]] = value
                else:
                    results[key] = value
    if waiting:
        raise MeasurementError(f"followers never started: {', '.join(name for name, _, _ in waiting)}")
    return results, followed


def loop_tasks(header, netlist, folder, trims):
    """The blocks of the linear loop: bands with the varactor's load, hold taps, charge curves and filter."""
    def bands_and_varactor():
        vtunes, freqs = covering_bands(header, netlist, folder / "bands", workers=1)
        band = middle_band(freqs)
        farads = control_capacitance(header, netlist, folder / "varactor", band, vtunes)
        return dict(bands=dict(vtunes=vtunes, freqs=freqs), varactor=dict(band=band, vtunes=vtunes, farads=farads))

    def curve(trim):
        offsets, options = CURVE_PLAN.get(trim, (CURVE_OFFSETS, pfdcp.FINE))
        return charge_curve(header, netlist, folder / "charge", trim, offsets=offsets, options=options)
    tasks = {"bands": bands_and_varactor}
    tasks |= {("charge", trim): (lambda trim=trim: curve(trim)) for trim in trims}
    return tasks | {"taps": lambda: hold_taps(folder),
                    "filter": lambda: pump.filter_values(header, netlist, folder / "filter")}


def loop_figures(results, trims):
    return dict(filter=results["filter"], taps=results["taps"], varactor=results["bands"]["varactor"],
                bands=results["bands"]["bands"], charge={trim: results[("charge", trim)] for trim in trims})


def measure_loop(header, netlist, folder, trims=LOOP_TRIMS, workers=None):
    """The block figures of the linear loop alone (filter, taps, varactor, bands and charge curves at the
    trims), as measure gives them."""
    folder, trims = Path(folder), list(trims)
    results, _ = run_tasks(loop_tasks(header, netlist, folder, trims), workers=workers)
    return loop_figures(results, trims)


def measure(header, netlist, folder, trims=TRIMS, workers=None):
    """Every block figure of the loop model at the corner, workers decks at a time. Any that fails raises."""
    return measure_then(header, netlist, folder, (), trims=trims, workers=workers)[0]


def measure_then(header, netlist, folder, follow, trims=TRIMS, workers=None):
    """As measure, and each follower (name, the blocks it needs, function of the results so far) started in the
    same budget of workers as soon as those blocks are measured. Returns the block figures and the followers'
    results by name."""
    folder = Path(folder)
    trims = list(trims)
    if ZERO_TRIM not in trims:
        raise MeasurementError(f"the charge curves must include trim {ZERO_TRIM}, whose zero is the middle of the "
                               "landing window's")

    # The DTC first, which the edge counts wait for, then the bands, which the noise runs wait for, then the
    # longest. Each task is one chain of decks, so the budget of workers holds.
    loop = loop_tasks(header, netlist, folder, trims)
    tasks = {"dtc": lambda: dtc.characterise(header, netlist, folder / "dtc", fines=dtc.FINE_CODES),
             "bands": loop.pop("bands")}
    tasks |= {key: loop.pop(key) for key in [("charge", trim) for trim in trims]}
    tasks |= {("arbiter", trim): (lambda trim=trim: arbiter.trim_sweep(header, netlist, folder / "arbiter", trim,
                                                                       trim == pfdcp.PFD_TRIM))
              for trim in arbiter.TRIMS}
    tasks |= {"bank": lambda: bank_steps(header, netlist, folder),
              "bank_quality": lambda: bank_quality(header, netlist, folder)}
    tasks |= {("zero", vout): (lambda vout=vout: zero_offset(header, netlist, folder / "zeros", vout))
              for vout in ZERO_ENDS}
    tasks |= loop
    started = dtc.cpu_seconds()
    results, followed = run_tasks(tasks, follow, workers)
    spice.log(f"blocks measured in {(dtc.cpu_seconds() - started) / 60:.2f} CPU minutes"
              + (f", with {', '.join(followed)}" if followed else ""))
    curve = results[("charge", ZERO_TRIM)]
    middle_zero = pfdcp.zero_crossing(curve["offsets"], curve["charges"])
    loop = loop_figures(results, trims)
    figures = dict(filter=loop["filter"], taps=loop["taps"], varactor=loop["varactor"], bands=loop["bands"],
                   bank=results["bank"], bank_quality=results["bank_quality"], charge=loop["charge"],
                   dtc={key: value for key, value in results["dtc"].items() if key != "fine"},
                   fine=results["dtc"]["fine"],
                   arbiter=arbiter.figures({trim: results[("arbiter", trim)] for trim in arbiter.TRIMS}),
                   zeros=dict(volts=[ZERO_ENDS[0], pfdcp.MIDDLE, ZERO_ENDS[1]],
                              offsets=[results[("zero", ZERO_ENDS[0])], middle_zero,
                                       results[("zero", ZERO_ENDS[1])]],
                              reference=pfdcp.MIDDLE))
    return figures, followed
