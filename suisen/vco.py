"""Tuning curves of the oscillator over its sixteen bands, at the corner of the run."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from suisen import spice
from suisen.measure import MeasurementError, crossings

BANDS = 16
POINTS = 7
SETTLE = 1.5e-9
WINDOW = 2e-9
STEP = 5e-12

# settled runs, against the bench's short reads
# The varactor gates and the tuning node settle with time constants of 56 to 121 ns, so the settled reading
# is taken after 600 ns, and its last two stretches must agree within SETTLED_DRIFT_PPM.
SETTLED_BANDS = (0, 15)
SETTLED_RUN = 600e-9
SETTLED_SAVE = 50e-9
STRETCH = 20e-9
SETTLED_DRIFT_PPM = 5.0

# the bench's own table
# Its reads run 1.2 to 2.7 ns into each run, which keeps every point within 100 ppm of the 1.5 to 3.5 ns read of
# tuning_curve at typical and slow and saves about a fifth of a band's Newton iterations. The step stays at
# STEP, because trap integration reads a tank slow by about (2 pi f STEP)^2 / 12, 1000 ppm at 3.6 GHz.
BENCH_START = 1.2e-9
BENCH_STOP = 2.7e-9
TANK = ("outp", "outn")

# supply pushing, one band near the landing window's middle at the middle control voltage
LANDING_MIDDLE = 3.28e9
PUSH = 0.05


def usable_range(vdd, points=POINTS):
    """Control voltages over the corner's own usable range, 0.3 V to vdd less 0.3 V."""
    return np.round(np.linspace(0.3, vdd - 0.3, points), 4)


def frequency(time, differential):
    """Mean frequency of a differential waveform from its rising zero crossings, or nan when it does not swing."""
    if len(time) < 3 or np.ptp(differential) < 0.05:
        return float("nan")
    above = differential > 0
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if len(rising) < 4:
        return float("nan")
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = differential[rising], differential[rising + 1]
    crossings = t0 - v0 * (t1 - t0) / (v1 - v0)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def _array(name, values):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None


def last_stretches(time, length, count=2):
    """Start and end times of the last count stretches of a record, each length long, oldest first."""
    time = _array("time", time)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be a finite, increasing record of at least two points")
    if not (np.isfinite(length) and length > 0) or int(count) != count or count < 1:
        raise MeasurementError(f"no stretches of {length!r} s, {count!r} of them")
    if time[-1] - time[0] < count * length * (1 - 1e-9):
        raise MeasurementError(f"the record is {(time[-1] - time[0]) * 1e9:.2f} ns long, "
                               f"{count} stretches of {length * 1e9:.2f} ns do not fit")
    ends = time[-1] - length * np.arange(count, -1, -1)
    return list(zip(ends[:-1], ends[1:]))


def stretch_frequency(time, differential, start, stop):
    """Mean frequency of a differential waveform between start and stop, from its rising zero crossings."""
    time, differential = _array("time", time), _array("differential", differential)
    if time.shape != differential.shape:
        raise MeasurementError(f"{differential.size} values for {time.size} time points")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or np.ptp(differential[inside]) < 0.05:
        raise MeasurementError(f"no swing between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    rising = crossings(time[inside], differential[inside], 0.0, "rise", minimum=4)
    return (len(rising) - 1) / (rising[-1] - rising[0])


def settled_frequency(time, differential, length=STRETCH, drift_ppm=SETTLED_DRIFT_PPM):
    """Frequency over the last stretch of a run, and its change in ppm from the stretch before. A run whose
    last two stretches differ by more than drift_ppm has not settled and raises."""
    (first, middle), (_, last) = last_stretches(time, length, 2)
    earlier = stretch_frequency(time, differential, first, middle)
    settled = stretch_frequency(time, differential, middle, last)
    drift = ppm(settled, earlier)
    if abs(drift) > drift_ppm:
        raise MeasurementError(f"the frequency still moves {drift:+.1f} ppm between the last two stretches "
                               f"of {length * 1e9:.0f} ns")
    return settled, drift


def ppm(reading, reference):
    """Difference of a reading from its reference in parts per million of the reference."""
    reading, reference = float(reading), float(reference)
    if not (np.isfinite(reading) and np.isfinite(reference) and reference > 0):
        raise MeasurementError(f"no ppm difference between {reading!r} and {reference!r}")
    return (reading - reference) / reference * 1e6


def worst(points):
    """The point whose short read lies furthest from its settled one, either way."""
    points = list(points)
    if not points:
        raise MeasurementError("no points to compare")
    differences = [point["ppm"] for point in points]
    if not np.all(np.isfinite(differences)):
        raise MeasurementError("a difference is not finite")
    return points[int(np.argmax(np.abs(differences)))]


def _includes(netlist):
    """The vco level, the blocks that load and bias it, and the kit's cells where the netlist does not carry
    them."""
    return spice.missing_cells(netlist, ("vco", "bias", "div2", "outbuf"))


def deck(header, netlist, band, vtunes, stem, start=SETTLE, stop=SETTLE + WINDOW, saved=None, vdd25=None):
    c = spice.corner()
    supply = c["vdd25"] if vdd25 is None else vdd25
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [f"suisen vco tuning curve, band {band}",
             f".include {header}", f".include {netlist}", *_includes(netlist), "",
             f"vsup25 vdd25 0 {'{vdd25}' if vdd25 is None else f'{vdd25:.6g}'}", "vsup vdd 0 {vdd}", ""]

    # band bits through kit buffers
    for k, bit in enumerate(bits):
        lines.append(f"vcode{k} code{k} 0 {'{vdd}' if bit else 0}")
        lines.append(f"xbuf{k} band{k} code{k} vdd 0 sg13g2_buf_2")

    # tuning node through the filter's resistor and second capacitor
    lines += ["", f"vctl ctl 0 {vtunes[0]}",
              "xrctl ctl vtune 0 rppd w=1u l=38u",
              "xcfilt vtune 0 cap_cmim w=40u l=40u", ""]

    # bias block, its pump and divider outputs ending in the diodes of their blocks
    lines += ["xbias vdd ib_cp ib ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd 0 bias",
              spice.diode_loads(("cp", "mmd")), ""]

    lines += ["xvco vtune band0 band1 band2 band3 outp outn ib ib_var vdd25 vdd 0 vco", ""]

    # div2 and its four buffers as the loop joins them, the outputs into 150 fF a phase
    lines += ["xdiv2 outp outn i_p i_n q_p q_n ib_div2 vdd25 0 div2",
              "xbuf_i i_p i_n out_i_p out_i_n ib_bufi vdd25 0 outbuf",
              "xbuf_q q_p q_n out_q_p out_q_n ib_bufq vdd25 0 outbuf",
              "xbuf_div i_p i_n div_p div_n ib_bufd vdd25 0 outbuf",
              "xbuf_dummy q_p q_n dummy_p dummy_n ib_bufx vdd25 0 outbuf",
              *(f"cl_{node} {node} 0 150f" for node in ("out_i_p", "out_i_n", "out_q_p", "out_q_n")),
              *(f"xc_{node} {node} 0 cap_cmim w=2.6u l=2.6u" for node in ("div_p", "div_n", "dummy_p", "dummy_n")),
              ""]

    # start-up kick. The operating point holds 20 mV across each half of the coil (1.55 ohm), which
    # starts the tank near its final swing. A kick of 0.25 V ends in a timestep failure in the pair.
    lines.append(f".ic v(outp)={supply + 0.02:.4f} v(outn)={supply - 0.02:.4f}")

    body = [f"save {' '.join(saved)}"] if saved else []
    for index, vtune in enumerate(vtunes):
        body += [f"alter vctl dc = {vtune}",
                 f"tran {STEP} {stop} {start} {STEP}",
                 f"wrdata {stem}_{index}.txt v(outp) v(outn)",
                 "destroy all"]
    lines += [spice.control(body), ".end", ""]
    return "\n".join(lines)


def _points(header, netlist, folder, band, vtunes, stem, read, **options):
    """One ngspice run of a band over the control voltages, each point's differential waveform read by read."""
    folder = Path(folder)
    for old in folder.glob(f"{stem}_*.txt"):
        old.unlink()
    spice.run(deck(header, netlist, band, list(vtunes), stem, **options), folder, stem)
    result = []
    for index in range(len(vtunes)):
        path = folder / f"{stem}_{index}.txt"
        if not path.exists():
            raise spice.SimulationError(f"{path} was not written")
        data = spice.read_wrdata(path)
        result.append(read(data[:, 0], data[:, 1] - data[:, 2]))
    return result


def tuning_curve(header, netlist, folder, band, vtunes):
    """Oscillator frequency in Hz of one band at each control voltage, from one ngspice run."""
    return np.array(_points(header, netlist, folder, band, vtunes, f"vco_band{band}", frequency))


def settled_curve(header, netlist, folder, band, vtunes):
    """Settled frequency in Hz of one band at each control voltage, and each one's last drift in ppm."""
    return _points(header, netlist, folder, band, vtunes, f"vco_settled_band{band}", settled_frequency,
                   start=SETTLED_RUN - SETTLED_SAVE, stop=SETTLED_RUN)


def compare(header, netlist, folder, vtunes, bands=SETTLED_BANDS):
    """Short and settled frequency of each band at each control voltage."""
    points = []
    for band in bands:
        short = tuning_curve(header, netlist, folder, band, vtunes)
        settled = settled_curve(header, netlist, folder, band, vtunes)
        for vtune, short_hz, (settled_hz, drift) in zip(vtunes, short, settled):
            points.append(dict(band=band, vtune=float(vtune), short=float(short_hz), settled=settled_hz,
                               ppm=ppm(short_hz, settled_hz), mhz=(short_hz - settled_hz) / 1e6, drift=drift))
    return points


def settled_report(points):
    """The comparison as a table, worst point last."""
    rows = [f"vco short reads ({SETTLE * 1e9:.1f} to {(SETTLE + WINDOW) * 1e9:.1f} ns) against settled runs "
            f"({SETTLED_RUN * 1e9:.0f} ns, last {STRETCH * 1e9:.0f} ns), corner {spice.corner()['name']}",
            "band  vtune_v   short_ghz  settled_ghz  short-settled_ppm  short-settled_mhz  last_drift_ppm"]
    for point in points:
        rows.append(f"{point['band']:4d}  {point['vtune']:7.3f}  {point['short'] / 1e9:10.6f}  "
                    f"{point['settled'] / 1e9:11.6f}  {point['ppm']:+17.1f}  {point['mhz']:+17.3f}  "
                    f"{point['drift']:+14.2f}")
    top = worst(points)
    rows.append(f"worst: band {top['band']} at {top['vtune']:.3f} V, {top['ppm']:+.1f} ppm, {top['mhz']:+.3f} MHz")
    return "\n".join(rows) + "\n"


def bench_curve(header, netlist, folder, band, vtunes):
    """Oscillator frequency in Hz of one band at each control voltage, read as the bench reads it."""
    return np.array(_points(header, netlist, folder, band, vtunes, f"vco_band{band}", frequency,
                            start=BENCH_START, stop=BENCH_STOP, saved=TANK))


def landing_band(vtunes, table, target=None):
    """The band whose frequency at the middle control voltage lies nearest the target (the landing window's
    middle unless given), and that voltage."""
    target = LANDING_MIDDLE if target is None else target
    vtunes, table = _array("control voltages", vtunes), _array("table", table)
    if vtunes.ndim != 1 or table.ndim != 2 or table.shape[1] != vtunes.size or vtunes.size < 1:
        raise MeasurementError(f"a table of shape {table.shape} for {vtunes.size} control voltages")
    middle = vtunes.size // 2
    column = table[:, middle]
    if not np.all(np.isfinite(column)):
        raise MeasurementError("a band has no frequency at the middle control voltage")
    return int(np.argmin(np.abs(column - target))), float(vtunes[middle])


def pushing(supplies, frequencies):
    """Frequency change over supply change (MHz/V) between two runs."""
    supplies, frequencies = _array("supplies", supplies), _array("frequencies", frequencies)
    if supplies.shape != (2,) or frequencies.shape != (2,):
        raise MeasurementError(f"two supplies and two frequencies, not {supplies.size} and {frequencies.size}")
    (low, high), (f_low, f_high) = supplies, frequencies
    if not np.all(np.isfinite([low, high, f_low, f_high])) or min(f_low, f_high) <= 0:
        raise MeasurementError(f"no pushing from {f_low!r} and {f_high!r} Hz")
    if not high > low:
        raise MeasurementError(f"supplies {low!r} and {high!r} V do not rise")
    return (f_high - f_low) / (high - low) / 1e6


def supply_pushing(header, netlist, folder, band, vtune):
    """Pushing (MHz/V) of one band at one control voltage, with vdd25 PUSH below and above the corner's value."""
    nominal = spice.corner()["vdd25"]
    supplies = [round(nominal * (1 - PUSH), 6), round(nominal * (1 + PUSH), 6)]

    def read(index):
        return _points(header, netlist, folder, band, [vtune], f"vco_push{index}", frequency, start=BENCH_START,
                       stop=BENCH_STOP, saved=TANK, vdd25=supplies[index])[0]

    with ThreadPoolExecutor(min(2, spice.cores())) as pool:
        frequencies = list(pool.map(read, range(2)))
    return pushing(supplies, frequencies)


def band_table(header, netlist, folder, vtunes, bands=range(BANDS)):
    """Frequencies in Hz, one row a band, one column a control voltage, from the bench's reads."""
    with ThreadPoolExecutor(spice.cores()) as pool:
        rows = pool.map(lambda band: bench_curve(header, netlist, folder, band, vtunes), bands)
        return np.array(list(rows))


def figures(vtunes, table):
    """Band edges, least overlap and worst gain ratio of a full table (band 0 first)."""
    low, high = table.min(axis=1), table.max(axis=1)
    centre = (low + high) / 2
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    step = np.abs(centre[:-1] - centre[1:])
    gains = np.diff(table, axis=1) / np.diff(vtunes)
    smallest, largest = gains.min(axis=1), gains.max(axis=1)
    ratio = np.where(smallest > 0, largest / np.where(smallest > 0, smallest, 1), np.inf)
    return dict(f_low_ghz=table[-1, 0] / 1e9, f_high_ghz=table[0, -1] / 1e9,
                overlap_min_pct=float(np.min(overlap / step * 100)), kvco_ratio=float(ratio.max()))


def plot(path, vtunes, table):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=90)
    for band, row in enumerate(table):
        axes.plot(vtunes, row / 1e9, marker=".", linewidth=0.8, label=str(band) if band in (0, 15) else None)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("oscillator (GHz)")
    axes.set_title(f"vco bands 0 to 15, corner {spice.corner()['name']}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(title="band", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisen.vco", description=__doc__)
    parser.add_argument("--plot", metavar="FILE.png", help="write the sixteen tuning curves as a small PNG")
    parser.add_argument("--settled", action="store_true",
                        help="compare the short reads of bands 0 and 15 at both ends of the range with settled runs")
    arguments = parser.parse_args(argv)

    folder = spice.workdir()
    vtunes = usable_range(spice.corner()["vdd"])
    if arguments.settled:
        return settled_main(folder, vtunes[[0, -1]])
    header, netlist = spice.header(folder), spice.netlist(folder)
    try:
        table = band_table(header, netlist, folder, vtunes)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    rows = ["band " + " ".join(f"{v:.3f}" for v in vtunes)]
    rows += [f"{band:4d} " + " ".join(f"{f / 1e9:.4f}" for f in row) for band, row in enumerate(table)]
    (folder / "vco_table.txt").write_text("\n".join(rows) + "\n")
    if not np.all(np.isfinite(table)):
        missing = [(band, float(vtunes[i])) for band, i in zip(*np.nonzero(~np.isfinite(table)))]
        print(f"no oscillation found at (band, vtune) {missing}", file=sys.stderr)
        return 1

    for name, value in figures(vtunes, table).items():
        print(f"{name} = {value:.4f}")
    try:
        band, vtune = landing_band(vtunes, table)
        spice.log(f"pushing read on band {band} at {vtune:.3f} V")
        print(f"pushing_mhz_per_v = "
              f"{supply_pushing(header, netlist, folder, band, vtune):.4f}")
    except (spice.SimulationError, MeasurementError) as error:
        print(error, file=sys.stderr)
        return 1
    if arguments.plot:
        plot(arguments.plot, vtunes, table)
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


def settled_main(folder, vtunes):
    try:
        points = compare(spice.header(folder), spice.netlist(folder), folder, vtunes)
        report = settled_report(points)
    except (spice.SimulationError, MeasurementError) as error:
        print(error, file=sys.stderr)
        return 1
    (folder / "vco_settled.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
