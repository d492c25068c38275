"""Quadrature bench: spacing of the four output phases with div2 driven by the oscillator, as synth_top joins them.

The deck holds the bias block, the oscillator with its band bits through kit buffers and its tuning node held
through the filter's resistor, div2, the four output buffers into 150 fF a phase, the divider buffer into the
divider's first cell and the dummy buffer into its 10 fF. The band and control voltage put the oscillator near
3.2 GHz at the corner, and the bench fails when the output is not within 1% of 1.6 GHz."""

import argparse
import sys
from pathlib import Path

import numpy as np

from suisen import spice
from suisen.measure import MeasurementError, average_power, crossings

TARGET_PERIOD = 625e-12
PERIOD_TOLERANCE = 0.01
# div2's coupling networks settle over the first 10 ns: from 12 ns on, the spacing read over four cycles stayed
# within 0.01 ps of its value from 21 ns (three slow samples run to 25 ns by hand)
START = 12e-9
CYCLES = 4
WAVES = "quad_waves.txt"
COLUMNS = ("out_i_p", "out_i_n", "out_q_p", "out_q_n", "tank_p", "tank_n", "i_p", "i_n",
           "i_div2", "i_out", "i_aux")
# band and control voltage near 3.2 GHz at each corner, from the vco bench's curves
LANDING = {"tt": (9, 0.5), "slow": (5, 0.6), "fast": (14, 0.47)}
# 100 steps a tank cycle at 3.2 GHz: the spacing read within 0.01 ps and the period within 0.2 ps of 200 steps
# (two slow samples by hand), at about half the time
STEP = 3.125e-12
STOP = 15.25e-9
CELLS = ("vco", "bias", "div2", "outbuf", "div23_cml")


# Convergence aids for the operating point, tried in order until one converges: a resistance from every node to
# ground (ohm; at most 2.5 nA through the 1 Gohm) and whether each latch of the first divider cell is first guessed to
# one side. With the kit's mismatch that cell's latches sit balanced with no clock, and the operating point of a
# sample fails or passes with one aid or another in no pattern that was found.
AIDS = ((1e12, True), (1e10, True), (1e9, True), (1e10, False))


def deck(header, netlist, band, vtune, stop=STOP, step=STEP, aid=AIDS[0]):
    """The oscillator chain as synth_top joins it, each supply group on its own source for its current."""
    c = spice.corner()
    lines = [f"suisen quadrature, band {band} at {vtune} V", f".include {header}", f".include {netlist}",
             *spice.missing_cells(netlist, CELLS), "",
             "* supplies, one source a group for the currents",
             "vosc vdd25_osc 0 {vdd25}", "vdiv2 vdd25_div2 0 {vdd25}", "vbuf_out vdd25_out 0 {vdd25}",
             "vbuf_aux vdd25_aux 0 {vdd25}", "vbias25 vdd25_bias 0 {vdd25}", "vmmd25 vdd25_mmd 0 {vdd25}",
             "vsupply vdd 0 {vdd}", "",
             "* band bits through kit buffers"]
    for k in range(4):
        lines += [f"vcode{k} code{k} 0 {'{vdd}' if (band >> k) & 1 else 0}",
                  f"xcode{k} band{k} code{k} vdd 0 sg13g2_buf_2"]
    lines += ["", "* tuning node held through the filter's resistor and second capacitor",
              f"vctl ctl 0 {vtune}", "xrctl ctl vtune 0 rppd w=1u l=38u", "xcfilt vtune 0 cap_cmim w=40u l=40u", "",
              "* bias, the pump's output ending in its diode",
              "xbias vdd ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25_bias vdd 0 bias",
              spice.diode_loads(("cp",)), "",
              "xvco vtune band0 band1 band2 band3 tank_p tank_n ib_vco ib_var vdd25_osc vdd 0 vco",
              "xdiv2 tank_p tank_n i_p i_n q_p q_n ib_div2 vdd25_div2 0 div2", "",
              "* output buffers into the 150 fF a phase of the specification",
              "xbuf_i i_p i_n out_i_p out_i_n ib_bufi vdd25_out 0 outbuf",
              "xbuf_q q_p q_n out_q_p out_q_n ib_bufq vdd25_out 0 outbuf",
              *(f"cl_{node} {node} 0 150f" for node in ("out_i_p", "out_i_n", "out_q_p", "out_q_n")), "",
              "* divider buffer into the divider's first cell, dummy buffer into its 10 fF",
              "xbuf_div i_p i_n div_p div_n ib_bufd vdd25_aux 0 outbuf",
              "xbuf_dummy q_p q_n dummy_p dummy_n ib_bufx vdd25_aux 0 outbuf",
              "xdummy_p dummy_p 0 cap_cmim w=2.6u l=2.6u", "xdummy_n dummy_n 0 cap_cmim w=2.6u l=2.6u", "",
              "* first divider cell at a fixed divide by 2: p0 held low, so the modulus input has no effect",
              "xr_mi vdd mi 0 rppd w=0.5u l=10u", "xr_p0 p0 0 0 rppd w=0.5u l=10u",
              "xcell1 div_p div_n mi p0 fo1 ib_mmd vdd25_mmd vdd 0 div23_cml",
              "xclk_cell2 fo1 0 cap_cmim w=1.8u l=1.8u $ about 5 fF, the second cell's clock input", "",
              "* start. The operating point holds 20 mV across each half of the coil, which starts the tank near its",
              "* swing, as in the vco bench. div2 starts from its balanced point and is kicked by a few mV through a",
              "* small capacitor; the other three outputs get the same capacitor to ground.",
              f".ic v(tank_p)={c['vdd25'] + 0.02:.4f} v(tank_n)={c['vdd25'] - 0.02:.4f}",
              "vkick kick 0 pwl(0 0 100p 0 130p 0.1)",
              "xc_kick_ip kick i_p cap_cmim w=1.5u l=1.5u", "xc_kick_in i_n 0 cap_cmim w=1.5u l=1.5u",
              "xc_kick_qp q_p 0 cap_cmim w=1.5u l=1.5u", "xc_kick_qn q_n 0 cap_cmim w=1.5u l=1.5u", ""]
    saved = ["out_i_p", "out_i_n", "out_q_p", "out_q_n", "tank_p", "tank_n", "i_p", "i_n"]
    currents = ["vdiv2", "vbuf_out", "vbuf_aux"]
    body = [f"save {' '.join(saved)} {' '.join(name + '#branch' for name in currents)}",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"wrdata {WAVES} {' '.join(f'v({node})' for node in saved)} {' '.join(f'i({name})' for name in currents)}"]
    shunt, guess = aid
    nodeset = " ".join(f"v(xcell1.{latch}_p)={2.5 if high else 2.2} v(xcell1.{latch}_n)={2.2 if high else 2.5}"
                       for latch, high in (("f", True), ("a", False), ("b", True), ("s", False)))
    lines += [f".nodeset {nodeset}" if guess else "", f".option rshunt={shunt:.0e}", spice.control(body), ".end", ""]
    return "\n".join(lines)


def load(path):
    """The bench's wrdata file as a dict of named columns, with time under 'time'."""
    try:
        data = spice.read_wrdata(path)
    except (OSError, ValueError, spice.SimulationError) as error:
        raise MeasurementError(f"{path} can't be read: {error}") from None
    if data.shape[1] != len(COLUMNS) + 1:
        raise MeasurementError(f"{path} holds {data.shape[1] - 1} vectors, {len(COLUMNS)} are needed")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return dict(zip(("time",) + COLUMNS, data.T))


def _next(edges, after, name):
    later = edges[edges > after]
    if later.size == 0:
        raise MeasurementError(f"no {name} edge after {after:.6g} s")
    return later[0]


def phase_edges(time, out_i, out_q, start=START, cycles=CYCLES):
    """Edge times (s) in the order I rise, Q rise, I fall, Q fall, from the first I rise after start.

    Each edge is the first of its kind after the one before, so a Q that leads I shows as a spacing of
    three quarters.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of at least 1, not {cycles!r}")
    kinds = [("I rise", crossings(time, out_i, 0.0, "rise")), ("Q rise", crossings(time, out_q, 0.0, "rise")),
             ("I fall", crossings(time, out_i, 0.0, "fall")), ("Q fall", crossings(time, out_q, 0.0, "fall"))]
    found = [_next(kinds[0][1], start, "I rise")]
    for number in range(4 * cycles):
        name, edges = kinds[(number + 1) % 4]
        found.append(_next(edges, found[-1], name))
    return np.array(found)


def measured_period(time, out_i, out_q, first, last):
    """The output period (s) between two times: the median of the intervals between successive crossings of the
    same kind (I rise, I fall, Q rise, Q fall), so that one edge out of place does not move it and a Q that leads
    I still reads as a spacing of three quarters."""
    intervals = []
    for volts in (out_i, out_q):
        for direction in ("rise", "fall"):
            edges = crossings(time, volts, 0.0, direction)
            edges = edges[(edges >= first) & (edges <= last)]
            intervals.extend(np.diff(edges))
    if len(intervals) < 4:
        raise MeasurementError(f"{len(intervals)} whole periods between {first:.6g} and {last:.6g} s")
    return float(np.median(intervals))


def spacing_errors(time, out_i, out_q, start=START, cycles=CYCLES):
    """Each adjacent spacing less a quarter of the measured period (s), in edge order."""
    edges = phase_edges(time, out_i, out_q, start, cycles)
    return np.diff(edges) - measured_period(time, out_i, out_q, edges[0], edges[-1]) / 4


def swing(time, volts, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {start:.6g} and {stop:.6g} s")
    return float(np.ptp(volts[inside]))


def figures(data, vdd25):
    time = data["time"]
    out_i = data["out_i_p"] - data["out_i_n"]
    out_q = data["out_q_p"] - data["out_q_n"]
    edges = phase_edges(time, out_i, out_q)
    period = measured_period(time, out_i, out_q, edges[0], edges[-1])
    if abs(period / TARGET_PERIOD - 1) > PERIOD_TOLERANCE:
        raise MeasurementError(f"the output period is {period * 1e12:.2f} ps, not within "
                               f"{PERIOD_TOLERANCE:.0%} of {TARGET_PERIOD * 1e12:.0f} ps")
    errors = np.diff(edges) - period / 4
    first, last = edges[0], edges[-1]

    supplies = {name: (vdd25, data[name]) for name in ("i_div2", "i_out", "i_aux")}
    power = average_power(time, supplies, first, last, sign=-1)
    mean = {name: -np.mean(data[name][(time >= first) & (time <= last)]) for name in supplies}

    return dict(
        spacing_error_ps=np.max(np.abs(errors)) * 1e12,
        period_ps=period * 1e12,
        power_mw=power * 1e3,
        div2_ma=mean["i_div2"] * 1e3,
        outbuf_ma=(mean["i_out"] + mean["i_aux"]) / 4 * 1e3,
        tank_swing_mv=swing(time, data["tank_p"] - data["tank_n"], first, last) / 2 * 1e3,
        div2_swing_mv=swing(time, data["i_p"], first, last) * 1e3,
        out_swing_mv=swing(time, data["out_i_p"], first, last) * 1e3,
    ), errors


def landing(name, band=None, vtune=None):
    """The band and control voltage of the run: both given, or the corner's own."""
    if band is not None and vtune is not None:
        return band, vtune
    if band is not None or vtune is not None:
        raise MeasurementError("give both the band and the control voltage, or neither")
    if name not in LANDING:
        raise MeasurementError(f"no band is set for corner {name!r}; give --band and --vtune")
    return LANDING[name]


def simulate(folder, band, vtune, aids=AIDS):
    """One run of the deck, with each convergence aid in turn while the operating point fails."""
    header, netlist = spice.header(folder), spice.netlist(folder)
    for number, aid in enumerate(aids):
        try:
            spice.run(deck(header, netlist, band, vtune, aid=aid), folder, f"quad_{number}")
        except spice.SimulationError:
            log = (Path(folder) / f"quad_{number}.log").read_text()
            if "operating point could not be simulated" not in log:
                raise
            spice.log(f"operating point failed with {aid[0]:.0e} ohm to ground and the latch guess {aid[1]}")
            continue
        spice.log(f"operating point with {aid[0]:.0e} ohm to ground and the latch guess {aid[1]}")
        return
    raise spice.SimulationError(f"the operating point failed with every one of {len(aids)} convergence aids")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisen.quad", description=__doc__)
    parser.add_argument("--band", type=int, help="oscillator band, with --vtune, in place of the corner's own")
    parser.add_argument("--vtune", type=float, help="control voltage (V), with --band")
    parser.add_argument("--read", action="store_true", help="read the waves in the run folder without simulating")
    arguments = parser.parse_args(argv)
    folder = spice.workdir()
    c = spice.corner()
    if not arguments.read:
        band, vtune = landing(c["name"], arguments.band, arguments.vtune)
        spice.log(f"band {band} at {vtune} V")
        simulate(folder, band, vtune)
    found, errors = figures(load(folder / WAVES), c["vdd25"])
    print("spacing errors (ps) = " + " ".join(f"{e * 1e12:+.3f}" for e in errors), file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
