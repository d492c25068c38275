"""Tuning curves of the oscillator over its sixteen bands, at the corner of the run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from suisen import spice

BANDS = 16
POINTS = 7
SETTLE = 1.5e-9
WINDOW = 2e-9
STEP = 5e-12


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


def _includes(netlist):
    """The vco level and the kit's cells where the netlist does not carry them."""
    text = Path(netlist).read_text().lower()
    lines = []
    if ".subckt vco " not in text:
        lines.append(f".include {spice.ROOT / 'analog/vco.sp'}")
    if ".subckt sg13g2_buf_2 " not in text:
        lines.append(spice.stdcells())
    return lines


def deck(header, netlist, band, vtunes, stem):
    c = spice.corner()
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [f"suisen vco tuning curve, band {band}",
             f".include {header}", f".include {netlist}", *_includes(netlist), "",
             "vsup25 vdd25 0 {vdd25}", "vsup vdd 0 {vdd}", ""]

    # band bits through kit buffers
    for k, bit in enumerate(bits):
        lines.append(f"vcode{k} code{k} 0 {'{vdd}' if bit else 0}")
        lines.append(f"xbuf{k} band{k} code{k} vdd 0 sg13g2_buf_2")

    # tuning node through the filter's resistor and second capacitor
    lines += ["", f"vctl ctl 0 {vtunes[0]}",
              "xrctl ctl vtune 0 rppd w=1u l=38u",
              "xcfilt vtune 0 cap_cmim w=40u l=40u", ""]

    # reference current from vdd25
    lines += ["xrib vdd25 ib 0 rppd w=1u l=54u", ""]

    lines += ["xvco vtune band0 band1 band2 band3 outp outn ib vdd25 vdd 0 vco", ""]

    # div2 clock inputs: two hbt pairs, 2 ma each
    for latch in ("m", "s"):
        first, second = ("outp", "outn") if latch == "m" else ("outn", "outp")
        lines += [f"xclk_{latch}1 vdd25 {first} e{latch} 0 npn13G2 Nx=2",
                  f"xclk_{latch}2 vdd25 {second} e{latch} 0 npn13G2 Nx=2",
                  f"xrclk_{latch} e{latch} 0 0 rppd w=2u l=6u"]
    lines += ["cw_div2p outp 0 10f", "cw_div2n outn 0 10f", ""]

    # start-up kick. The operating point holds 20 mV across each half of the coil (1.55 ohm), which
    # starts the tank near its final swing. A kick of 0.25 V ends in a timestep failure in the pair.
    lines.append(f".ic v(outp)={c['vdd25'] + 0.02:.4f} v(outn)={c['vdd25'] - 0.02:.4f}")

    stop = SETTLE + WINDOW
    body = []
    for index, vtune in enumerate(vtunes):
        body += [f"alter vctl dc = {vtune}",
                 f"tran {STEP} {stop} {SETTLE} {STEP}",
                 f"wrdata {stem}_{index}.txt v(outp) v(outn)",
                 "destroy all"]
    lines += [spice.control(body), ".end", ""]
    return "\n".join(lines)


def tuning_curve(header, netlist, folder, band, vtunes):
    """Oscillator frequency in Hz of one band at each control voltage, from one ngspice run."""
    folder = Path(folder)
    stem = f"vco_band{band}"
    for old in folder.glob(f"{stem}_*.txt"):
        old.unlink()
    spice.run(deck(header, netlist, band, list(vtunes), stem), folder, stem)
    result = []
    for index in range(len(vtunes)):
        path = folder / f"{stem}_{index}.txt"
        if not path.exists():
            raise spice.SimulationError(f"{path} was not written")
        data = spice.read_wrdata(path)
        result.append(frequency(data[:, 0], data[:, 1] - data[:, 2]))
    return np.array(result)


def band_table(header, netlist, folder, vtunes, bands=range(BANDS)):
    """Frequencies in Hz, one row a band, one column a control voltage."""
    return np.array([tuning_curve(header, netlist, folder, band, vtunes) for band in bands])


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
    arguments = parser.parse_args(argv)

    folder = spice.workdir()
    vtunes = usable_range(spice.corner()["vdd"])
    try:
        table = band_table(spice.header(folder), spice.netlist(folder), folder, vtunes)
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
    if arguments.plot:
        plot(arguments.plot, vtunes, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
