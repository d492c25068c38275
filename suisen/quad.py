"""Quadrature bench: spacing of the four output phases, from the waveforms that benches/div2_quad.sp writes."""

import sys

import numpy as np

from suisen import spice
from suisen.measure import MeasurementError, average_power, crossings

QUARTER = 156.25e-12
START = 6e-9
CYCLES = 4
WAVES = "quad_waves.txt"
COLUMNS = ("out_i_p", "out_i_n", "out_q_p", "out_q_n", "tank_p", "tank_n", "i_p", "i_n",
           "i_div2", "i_out", "i_aux")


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


def spacing_errors(time, out_i, out_q, quarter=QUARTER, start=START, cycles=CYCLES):
    """Each adjacent spacing less the quarter period (s), in edge order."""
    return np.diff(phase_edges(time, out_i, out_q, start, cycles)) - quarter


def tank_delay(time, tank, div2_i, after):
    """Time (s) from the last rising tank crossing to the first rising I crossing of the divider after a time."""
    edge = _next(crossings(time, div2_i, 0.0, "rise"), after, "divider I rise")
    tank_edges = crossings(time, tank, 0.0, "rise")
    before = tank_edges[tank_edges < edge]
    if before.size == 0:
        raise MeasurementError(f"no tank edge before {edge:.6g} s")
    return edge - before[-1]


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
    errors = np.diff(edges) - QUARTER
    first, last = edges[0], edges[-1]

    supplies = {name: (vdd25, data[name]) for name in ("i_div2", "i_out", "i_aux")}
    power = average_power(time, supplies, first, last, sign=-1)
    mean = {name: -np.mean(data[name][(time >= first) & (time <= last)]) for name in supplies}

    return dict(
        spacing_error_ps=np.max(np.abs(errors)) * 1e12,
        period_ps=(last - first) / CYCLES * 1e12,
        delay_ps=tank_delay(time, data["tank_p"] - data["tank_n"], data["i_p"] - data["i_n"], first) * 1e12,
        power_mw=power * 1e3,
        div2_ma=mean["i_div2"] * 1e3,
        outbuf_ma=(mean["i_out"] + mean["i_aux"]) / 4 * 1e3,
        div2_swing_mv=swing(time, data["i_p"], first, last) * 1e3,
        out_swing_mv=swing(time, data["out_i_p"], first, last) * 1e3,
    ), errors


def main():
    folder = spice.workdir()
    vdd25 = spice.corner()["vdd25"]
    found, errors = figures(load(folder / WAVES), vdd25)
    print("spacing errors (ps) = " + " ".join(f"{e * 1e12:+.3f}" for e in errors), file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
