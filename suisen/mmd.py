"""Multi-modulus divider bench: count of input cycles per output period under a changing ratio."""

import sys

import numpy as np

from suisen import dtc, spice

PERIOD = 625e-12
STEP = PERIOD / 50
SEQUENCE = [13, 13, 14, 12, 13, 14, 14, 12] * 2

# p0 and p1 may change anywhere in this window after the rising edge of out
WINDOW_EARLY = 0.0e-9
WINDOW_LATE = 3.0e-9

BUFFER_DELAY = 60e-12
EDGE = 30e-12

# the dtc load sits on its middle tap at mid fine code
LOAD_CODE = dtc.bits(dtc.MID_TAP, 64)

# vectors that the figures read
SAVED = ["inp", "inn", "out", "p0", "p1", "xdut.fo1", "vsup25#branch", "vsup#branch"]

# The reference is the first output edge after SETTLED, so the start-up run must hold two periods at 13
# beyond it.
SETTLED = 8e-9
START_STOP = SETTLED + 2 * 13 * PERIOD + 1e-9


def bits(ratio):
    code = ratio - 12
    return code & 1, code >> 1


def deck(title, stop, p0_points, p1_points, folder, data):
    def pwl(points):
        return " ".join(f"{t:.4e} {v}" for t, v in points)

    load_code = " ".join("vdd_load" if bit else "0" for bit in LOAD_CODE)
    pfd_trim = " ".join(["0"] * 7)
    loads = spice.diode_loads(("cp", "vco", "div2", "bufi", "bufq", "bufd", "bufx"))

    return f"""{title}
.include {spice.header(folder)}
{spice.includes(folder)}

* supplies
vsup25 vdd25 0 {{vdd25}}
vsup vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}
vbias25 vbias25 0 {{vdd25}}
vbias vbias 0 {{vdd}}

* cml source, 400 mV a side below vdd25
vsrcp srcp 0 pulse({{vdd25-0.5}} {{vdd25-0.1}} 100p {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
vsrcn srcn 0 pulse({{vdd25-0.1}} {{vdd25-0.5}} 100p {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
xrsrcp srcp inp 0 rppd w=1u l=1.7u
xrsrcn srcn inn 0 rppd w=1u l=1.7u

* bias block on supplies of its own, its other outputs ending in the diodes of their blocks
xbias vbias ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib ib_var vbias25 vbias 0 bias
{loads}

* modulus bits through kit buffers
vp0 p0_drive 0 pwl({pwl(p0_points)})
vp1 p1_drive 0 pwl({pwl(p1_points)})
xbuf_p0 p0 p0_drive vlogic 0 sg13g2_buf_2
xbuf_p1 p1 p1_drive vlogic 0 sg13g2_buf_2
xbuf_p2 p2 vlogic vlogic 0 sg13g2_buf_2

xdut inp inn p0 p1 p2 out ib vdd25 vdd 0 mmd

* the dtc at a middle code as the load, its output into the pfd and the logic's clock pin
* The load has a supply of its own, so that the power figure stays the divider's.
vsup_load vdd_load 0 {{vdd}}
xdtc out {load_code} dtc_out vdd_load 0 dtc
xpfd 0 dtc_out vdd_load {pfd_trim} up upb dn dnb sign win vdd_load 0 pfd
xclock_pin clock_root dtc_out vdd_load 0 sg13g2_buf_2

* The dynamic nodes of the tspc cells float at dc, so the operating point
* needs a path to ground at every node.
.option rshunt=1e10
.tran {STEP} {stop} 0 {STEP}
{spice.control([f"save {' '.join(SAVED)}", "run", f"wrdata {data} v(inp)-v(inn) v(out) v(p0) v(p1) v(xdut.fo1)",
                "meas tran i_vdd25 avg i(vsup25) from=10n to=" + f"{stop:.4e}",
                "meas tran i_vdd avg i(vsup) from=10n to=" + f"{stop:.4e}"])}
.end
"""


def crossings(time_axis, signal, threshold, rising=True):
    if not rising:
        signal, threshold = -signal, -threshold
    index = np.where((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def edges(path, vdd):
    data = spice.read_wrdata(path)
    if data.shape[1] < 6:
        raise spice.SimulationError(f"{path} lacks columns")
    time_axis = data[:, 0]
    return dict(
        input=crossings(time_axis, data[:, 1], 0.0),
        first_cell=crossings(time_axis, data[:, 5], vdd / 2),
        out=crossings(time_axis, data[:, 2], vdd / 2),
        p0=np.sort(np.concatenate([crossings(time_axis, data[:, 3], vdd / 2, rising)
                                   for rising in (True, False)])),
        p1=np.sort(np.concatenate([crossings(time_axis, data[:, 4], vdd / 2, rising)
                                   for rising in (True, False)])),
    )


def counts(input_edges, out_edges):
    return np.array([np.count_nonzero((input_edges > start) & (input_edges <= end))
                     for start, end in zip(out_edges[:-1], out_edges[1:])])


def schedule(reference, start_ratio):
    """Bit changes for each period after the reference edge, alternately at the early and late end of the window."""
    p0_points, p1_points = [], []
    previous = bits(start_ratio)
    edge_time = reference
    for number, ratio in enumerate(SEQUENCE):
        offset = WINDOW_EARLY if number % 2 == 0 else WINDOW_LATE
        change = edge_time + offset - BUFFER_DELAY
        for points, old, new in zip((p0_points, p1_points), previous, bits(ratio)):
            if old != new:
                points += [(change, old), (change + EDGE, new)]
        previous = bits(ratio)
        edge_time += ratio * PERIOD
    return p0_points, p1_points, edge_time


def levels(points, first, vdd):
    return [(0.0, first * vdd)] + [(t, v * vdd) for t, v in points]


def main():
    corner = spice.corner()
    folder = spice.workdir()
    vdd = corner["vdd"]
    start_p0, start_p1 = bits(13)

    # start-up run at 13 finds the phase of out
    text = deck("mmd start-up at ratio 13", START_STOP, [(0.0, start_p0 * vdd)], [(0.0, start_p1 * vdd)],
                folder, folder / "mmd_start.dat")
    spice.run(text, folder, "mmd_start")
    found = edges(folder / "mmd_start.dat", vdd)
    settled = found["out"][found["out"] > SETTLED]
    if len(settled) < 2 or np.any(counts(found["input"], settled) != 13):
        raise spice.SimulationError(f"start-up run does not divide by 13: {counts(found['input'], settled)}")
    reference = settled[0]

    # sequence run, the bits changing at both ends of the window
    p0_points, p1_points, last_edge = schedule(reference, 13)
    stop = last_edge + 2e-9
    text = deck("mmd ratio sequence", stop, levels(p0_points, start_p0, vdd), levels(p1_points, start_p1, vdd),
                folder, folder / "mmd_sequence.dat")
    log = spice.run(text, folder, "mmd_sequence")
    figures = spice.values(log)
    i_vdd25, i_vdd = spice.need(figures, "i_vdd25", "i_vdd")
    found = edges(folder / "mmd_sequence.dat", vdd)

    out = found["out"]
    first = np.argmin(np.abs(out - reference))
    if abs(out[first] - reference) > PERIOD / 4:
        raise spice.SimulationError("out lost the phase of the start-up run")
    measured = counts(found["input"], out[first:])
    expected = np.array(SEQUENCE[:len(measured)])
    if len(measured) < len(SEQUENCE) - 1:
        raise spice.SimulationError(f"only {len(measured)} output periods in the sequence run")
    errors = int(np.count_nonzero(measured != expected))

    bit_edges = np.sort(np.concatenate([found["p0"], found["p1"]]))
    offsets = np.array([t - out[np.argmin(np.abs(out - t))] for t in bit_edges if t > out[first]])
    if len(offsets) == 0:
        raise spice.SimulationError("no modulus bit changed")
    # The delay can exceed one input period at the slow corner, so it is taken
    # in two parts, each shorter than the period of its own clock.
    cell = np.array([found["first_cell"][found["first_cell"] < t].max() for t in out[first:]])
    delay = out[first:] - cell + np.array([t - found["input"][found["input"] < t].max() for t in cell])
    power = -(i_vdd25 * corner["vdd25"] + i_vdd * vdd) * 1e3

    print(f"counts: {' '.join(str(n) for n in measured)}", file=sys.stderr)
    print(f"count_errors = {errors}")
    print(f"delay_ps = {np.mean(delay) * 1e12:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"window_early_ns = {WINDOW_EARLY * 1e9:.2f}")
    print(f"window_late_ns = {WINDOW_LATE * 1e9:.2f}")
    print(f"bit_change_min_ns = {offsets.min() * 1e9:.3f}")
    print(f"bit_change_max_ns = {offsets.max() * 1e9:.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"mmd: {error}", file=sys.stderr)
        sys.exit(1)
