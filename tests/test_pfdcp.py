import numpy as np
import pytest

from suisen import pfdcp, spice
from suisen.measure import MeasurementError

PS = 1e-12
NS = 1e-9
FC = 1e-15
UA = 1e-6
VDD = 1.2
EDGE = 30 * PS


def trapezoids(time, pulses, high, low=0.0):
    """Pulses given as (start, stop) with 30 ps edges, so each edge crosses the middle 15 ps after it starts."""
    corners, levels = [time[0]], [low]
    for start, stop in pulses:
        corners += [start, start + EDGE, stop, stop + EDGE]
        levels += [low, high, high, low]
    return np.interp(time, corners + [time[-1]], levels + [low])


def charge_curve(offsets, at_zero, up, down):
    """Net charge of an ideal PFD and pump: the up current on the late side, the down current on the early side."""
    offsets = np.asarray(offsets)
    return at_zero + np.where(offsets > 0, up * offsets, down * offsets)


# charge per cycle

def pump_cycles(cycles, up_width=400 * PS, down_width=200 * PS, current=150 * UA):
    """Each 8 ns cycle: an up pulse from 1 ns, then a down pulse from 2 ns, both square."""
    time = np.linspace(0, cycles * 8 * NS, cycles * 8000 + 1)
    phase = np.mod(time, 8 * NS)
    up = (phase >= 1 * NS) & (phase < 1 * NS + up_width)
    down = (phase >= 2 * NS) & (phase < 2 * NS + down_width)
    return time, current * (up.astype(float) - down.astype(float))


def test_charge_of_each_cycle():
    time, current = pump_cycles(3)
    charges = pfdcp.cycle_charges(time, current, [0, 8 * NS, 16 * NS])
    assert charges == pytest.approx([30 * FC] * 3, abs=0.3 * FC)


def test_charge_window_may_start_anywhere_in_a_periodic_record():
    time, current = pump_cycles(3, up_width=100 * PS, down_width=300 * PS)
    charges = pfdcp.cycle_charges(time, current, [1.7 * NS, 9.2 * NS, 13 * NS])
    assert charges == pytest.approx([-30 * FC] * 3, abs=0.3 * FC)


def test_charge_of_part_of_a_cycle():
    time, current = pump_cycles(2)
    assert pfdcp.cycle_charges(time, current, [0.5 * NS], period=1.2 * NS)[0] == pytest.approx(60 * FC, abs=0.3 * FC)


def test_charge_interpolates_between_coarse_samples():
    time = np.array([0, 1, 3, 4]) * NS
    current = np.array([0, 2, 2, 0]) * UA
    assert pfdcp.cycle_charges(time, current, [0.5 * NS], period=3 * NS)[0] == pytest.approx(5.5 * FC, rel=1e-9)


@pytest.mark.parametrize("starts", [[-1 * NS], [17 * NS], [[0, 8 * NS]]])
def test_charge_window_outside_the_record_fails(starts):
    time, current = pump_cycles(3)
    with pytest.raises(MeasurementError):
        pfdcp.cycle_charges(time, current, starts)


@pytest.mark.parametrize("case", ["nan", "short", "time", "period", "starts"])
def test_garbled_charge_input_fails(case):
    time, current = pump_cycles(2)
    starts, period = [0.0], 8 * NS
    if case == "nan":
        current = current.copy()
        current[100] = np.nan
    elif case == "short":
        current = current[:-1]
    elif case == "time":
        time = time[::-1]
    elif case == "period":
        period = -8 * NS
    elif case == "starts":
        starts = None
    with pytest.raises(MeasurementError):
        pfdcp.cycle_charges(time, current, starts, period)


# settling

def test_settled_gives_the_last_cycle():
    assert pfdcp.settled([-31 * FC, -30.05 * FC, -30.0 * FC]) == pytest.approx(-30 * FC)


@pytest.mark.parametrize("pair", [(-30 * FC, -30.5 * FC), (-30.5 * FC, -30 * FC)])
def test_unsettled_step_fails_either_way(pair):
    with pytest.raises(MeasurementError):
        pfdcp.settled(pair)


@pytest.mark.parametrize("charges", [[1 * FC], [], [np.nan, 1 * FC], None, ["a", "b"]])
def test_garbled_step_fails(charges):
    with pytest.raises(MeasurementError):
        pfdcp.settled(charges)


# zero crossing

OFFSETS = np.array([-300, -150, -60, -15, 0, 15, 60, 150, 300]) * PS


def test_late_crossing_is_positive():
    charges = charge_curve(OFFSETS, -30 * FC, 130 * UA, 140 * UA)
    assert pfdcp.zero_crossing(OFFSETS, charges) == pytest.approx(30 * FC / (130 * UA), abs=0.01 * PS)


def test_early_crossing_is_negative():
    charges = charge_curve(OFFSETS, 10 * FC, 130 * UA, 140 * UA)
    assert pfdcp.zero_crossing(OFFSETS, charges) == pytest.approx(-10 * FC / (140 * UA), abs=0.01 * PS)


def test_crossing_near_zero_between_close_points():
    charges = charge_curve(OFFSETS, -1 * FC, 150 * UA, 150 * UA)
    assert pfdcp.zero_crossing(OFFSETS, charges) == pytest.approx(6.667 * PS, abs=0.01 * PS)


def test_crossing_exactly_on_a_point():
    charges = charge_curve(OFFSETS, -150 * UA * 60 * PS, 150 * UA, 150 * UA)
    assert pfdcp.zero_crossing(OFFSETS, charges) == pytest.approx(60 * PS, abs=1e-3 * PS)


def test_falling_charge_fails():
    with pytest.raises(MeasurementError, match="falls"):
        pfdcp.zero_crossing(OFFSETS, -charge_curve(OFFSETS, -30 * FC, 130 * UA, 140 * UA))


@pytest.mark.parametrize("at_zero", [-60 * FC, 60 * FC])
def test_no_crossing_in_the_sweep_fails(at_zero):
    with pytest.raises(MeasurementError, match="one sign"):
        pfdcp.zero_crossing(OFFSETS, charge_curve(OFFSETS, at_zero, 130 * UA, 140 * UA))


def test_several_crossings_fail():
    charges = charge_curve(OFFSETS, -1 * FC, 130 * UA, 140 * UA)
    charges[-2] = -1 * FC
    with pytest.raises(MeasurementError, match="3 times"):
        pfdcp.zero_crossing(OFFSETS, charges)


@pytest.mark.parametrize("case", ["length", "order", "nan", "one", "none"])
def test_garbled_sweep_fails(case):
    offsets = OFFSETS.copy()
    charges = charge_curve(OFFSETS, -30 * FC, 130 * UA, 140 * UA)
    if case == "length":
        charges = charges[:-1]
    elif case == "order":
        offsets[[3, 4]] = offsets[[4, 3]]
    elif case == "nan":
        charges[2] = np.nan
    elif case == "one":
        offsets, charges = offsets[:1], charges[:1]
    elif case == "none":
        charges = None
    with pytest.raises(MeasurementError):
        pfdcp.zero_crossing(offsets, charges)


# slopes

def test_side_slopes_are_up_then_down():
    charges = charge_curve(OFFSETS, -30 * FC, 130 * UA, 140 * UA)
    up, down = pfdcp.side_slopes(OFFSETS, charges)
    assert up == pytest.approx(130 * UA, rel=1e-6)
    assert down == pytest.approx(140 * UA, rel=1e-6)


def test_side_slopes_swapped_currents():
    charges = charge_curve(OFFSETS, -30 * FC, 140 * UA, 130 * UA)
    assert pfdcp.side_slopes(OFFSETS, charges) == pytest.approx((140 * UA, 130 * UA), rel=1e-6)


def test_slopes_ignore_points_beyond_the_span():
    charges = charge_curve(OFFSETS, -30 * FC, 130 * UA, 140 * UA)
    far = np.abs(OFFSETS) > 100 * PS
    charges[far] *= 3
    assert pfdcp.side_slopes(OFFSETS, charges) == pytest.approx((130 * UA, 140 * UA), rel=1e-6)


def test_slopes_with_skewed_offsets():
    offsets = OFFSETS + 2 * PS
    charges = charge_curve(OFFSETS, -30 * FC, 130 * UA, 140 * UA)
    assert pfdcp.side_slopes(offsets, charges) == pytest.approx((130 * UA, 140 * UA), rel=1e-6)


def test_near_slope_is_the_mean_of_both_sides():
    charges = charge_curve(OFFSETS, -30 * FC, 120 * UA, 160 * UA)
    assert pfdcp.near_slope(OFFSETS, charges) == pytest.approx(140 * UA, rel=1e-6)


def test_slope_of_a_reversed_pump_is_negative():
    charges = -charge_curve(OFFSETS, -30 * FC, 130 * UA, 130 * UA)
    assert pfdcp.near_slope(OFFSETS, charges) == pytest.approx(-130 * UA, rel=1e-6)


def test_slope_needs_two_points_a_side():
    offsets = np.array([-300, -150, 0, 15, 60]) * PS
    with pytest.raises(MeasurementError, match="early"):
        pfdcp.side_slopes(offsets, charge_curve(offsets, -30 * FC, 130 * UA, 140 * UA))


def test_slope_needs_a_point_near_zero():
    offsets = np.array([-60, -50, 50, 60]) * PS
    with pytest.raises(MeasurementError, match="zero"):
        pfdcp.side_slopes(offsets, charge_curve(offsets, -30 * FC, 130 * UA, 140 * UA))


# mismatch and worst picks

def test_mismatch_in_both_orders():
    assert pfdcp.mismatch_pct(130 * UA, 140 * UA) == pytest.approx(-7.1429, abs=1e-3)
    assert pfdcp.mismatch_pct(140 * UA, 130 * UA) == pytest.approx(7.6923, abs=1e-3)


@pytest.mark.parametrize("pair", [(0.0, 140 * UA), (140 * UA, -130 * UA), (np.nan, 1 * UA), ("x", 1 * UA),
                                  (None, 1 * UA)])
def test_garbled_mismatch_fails(pair):
    with pytest.raises(MeasurementError):
        pfdcp.mismatch_pct(*pair)


@pytest.mark.parametrize("values, expected", [([-3, 5], 5), ([5, -3], 5), ([-7, 5], -7), ([5, -7], -7),
                                              ([2, -1, 0.5], 2), ([0.5, -1, 2], 2)])
def test_worst_keeps_its_sign(values, expected):
    assert pfdcp.worst(values) == expected


@pytest.mark.parametrize("values", [[], None, [1, np.nan], [[1, 2]]])
def test_garbled_worst_fails(values):
    with pytest.raises(MeasurementError):
        pfdcp.worst(values)


# reset overlap

def gates(up_on, up_off, dn_on, dn_off, stop=8 * NS):
    time = np.arange(0, stop, 1 * PS)
    upb = VDD - trapezoids(time, [(up_on, up_off)], VDD)
    dn = trapezoids(time, [(dn_on, dn_off)], VDD)
    return time, upb, dn


def test_overlap_of_two_pulses():
    time, upb, dn = gates(1 * NS, 1.4 * NS, 1.1 * NS, 1.45 * NS)
    assert pfdcp.overlap(time, upb, dn, VDD / 2, 0, 8 * NS) == pytest.approx(300 * PS, abs=0.5 * PS)


def test_overlap_when_up_ends_last():
    time, upb, dn = gates(1.2 * NS, 1.7 * NS, 1 * NS, 1.45 * NS)
    assert pfdcp.overlap(time, upb, dn, VDD / 2, 0, 8 * NS) == pytest.approx(250 * PS, abs=0.5 * PS)


def test_overlap_counts_only_the_window():
    time = np.arange(0, 16 * NS, 1 * PS)
    upb = VDD - trapezoids(time, [(1 * NS, 1.4 * NS), (9 * NS, 9.2 * NS)], VDD)
    dn = trapezoids(time, [(1 * NS, 1.4 * NS), (9 * NS, 9.2 * NS)], VDD)
    assert pfdcp.overlap(time, upb, dn, VDD / 2, 8 * NS, 16 * NS - 1 * PS) == pytest.approx(200 * PS, abs=0.5 * PS)


def test_overlap_with_up_gate_of_the_wrong_polarity_fails():
    time, upb, dn = gates(1 * NS, 1.4 * NS, 1.1 * NS, 1.45 * NS)
    with pytest.raises(MeasurementError, match="up gate"):
        pfdcp.overlap(time, VDD - upb, dn, VDD / 2, 0, 8 * NS)


def test_overlap_with_swapped_gates_fails():
    time, upb, dn = gates(1 * NS, 1.4 * NS, 1.1 * NS, 1.45 * NS)
    with pytest.raises(MeasurementError):
        pfdcp.overlap(time, dn, upb, VDD / 2, 0, 8 * NS)


def test_pulses_apart_fail():
    time, upb, dn = gates(1 * NS, 1.4 * NS, 2 * NS, 2.4 * NS)
    with pytest.raises(MeasurementError, match="dead zone"):
        pfdcp.overlap(time, upb, dn, VDD / 2, 0, 8 * NS)


def test_two_pulses_in_the_window_fail():
    time = np.arange(0, 8 * NS, 1 * PS)
    upb = VDD - trapezoids(time, [(1 * NS, 1.4 * NS)], VDD)
    dn = trapezoids(time, [(1 * NS, 1.4 * NS), (3 * NS, 3.1 * NS)], VDD)
    with pytest.raises(MeasurementError, match="down gate"):
        pfdcp.overlap(time, upb, dn, VDD / 2, 0, 8 * NS)


def test_gate_that_never_switches_fails():
    time, upb, dn = gates(1 * NS, 1.4 * NS, 1.1 * NS, 1.45 * NS)
    with pytest.raises(MeasurementError, match="down gate"):
        pfdcp.overlap(time, upb, np.zeros_like(dn), VDD / 2, 0, 8 * NS)


@pytest.mark.parametrize("case", ["window", "short", "nan", "level"])
def test_garbled_overlap_input_fails(case):
    time, upb, dn = gates(1 * NS, 1.4 * NS, 1.1 * NS, 1.45 * NS)
    level, stop = VDD / 2, 8 * NS - 1 * PS
    if case == "window":
        stop = 9 * NS
    elif case == "short":
        dn = dn[:-5]
    elif case == "nan":
        upb = upb.copy()
        upb[10] = np.nan
    elif case == "level":
        level = "half"
    with pytest.raises(MeasurementError):
        pfdcp.overlap(time, upb, dn, level, 0, stop)


# stimulus and deck

def test_schedule_holds_each_offset():
    rises, held = pfdcp.schedule(np.array([-10, 0, 10]) * PS)
    assert rises.size == pfdcp.START_CYCLES + 3 * pfdcp.STEP_CYCLES
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, pfdcp.PERIOD))
    assert held[:pfdcp.START_CYCLES + pfdcp.STEP_CYCLES] == pytest.approx(-10 * PS)
    assert held[-pfdcp.STEP_CYCLES:] == pytest.approx(10 * PS)


def test_clock_pwl_edges():
    text = pfdcp.clock_pwl([4 * NS])
    points = text[len("pwl("):-1].split()
    times = [float(word) for word in points[0::2]]
    assert times == pytest.approx([0, 3.985 * NS, 4.015 * NS, 7.985 * NS, 8.015 * NS])
    assert points[1::2] == ["0", "0", "{vdd}", "{vdd}", "0"]


def subckt_ports(name):
    for line in (spice.ROOT / "analog" / f"{name}.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return len(words) - 2
    raise AssertionError(f"no .subckt {name}")


def test_deck_instances_match_the_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    text = pfdcp.deck(tmp_path / "header.spice", netlist, 0.6, 16, np.array([0.0]), "data.txt")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    for instance, block in (("xpfd", "pfd"), ("xcp", "cp"), ("xbias", "bias")):
        assert lines[instance][-1] == block
        assert len(lines[instance]) - 2 == subckt_ports(block)
    assert lines["xcp"][5:10] == ["0", "0", "0", "0", "vdd"]
    assert lines["xpfd"][4:11] == ["0"] * 6 + ["vdd"]
    assert "num_threads=1" in text


# figures from the sweeps

def fake_sweeps(broken=None):
    """Sweeps with known answers: crossings +10, +6.7 and -4.1 ps, the largest gain at 0.45 V, and the worst
    mismatch, +3.45%, at 0.77 V. The mismatch at 0.45 V is larger, but only 0.43, 0.6 and 0.77 V count."""
    at_zero = {0.45: -1.5 * FC, 0.6: -1 * FC, 0.75: 0.6 * FC}
    down = {0.45: 157 * UA, 0.77: 145 * UA}
    currents = {0: (80 * UA, 80 * UA), 31: (250 * UA, 250 * UA)}
    results = {}
    for vout, trim, offsets, _ in pfdcp.plan():
        if (vout, trim) == broken:
            results[(vout, trim)] = spice.SimulationError("ngspice failed")
            continue
        up, dn = currents.get(trim, (150 * UA, down.get(vout, 147 * UA)))
        edges = 100 * NS + 8 * NS * np.arange(len(offsets))
        time = np.linspace(edges[0] - 4 * NS, edges[-1] + 8 * NS, 200001)
        centre = edges[np.argmin(np.abs(offsets))]
        results[(vout, trim)] = dict(
            name=f"{vout} {trim}", offsets=offsets, edges=edges,
            charges=charge_curve(offsets, at_zero.get(vout, 0.0), up, dn),
            wave=dict(time=time, upb=VDD - trapezoids(time, [(centre + 0.1 * NS, centre + 0.5 * NS)], VDD),
                      dn=trapezoids(time, [(centre + 0.15 * NS, centre + 0.5 * NS)], VDD)))
    return results


def run_main(monkeypatch, tmp_path, capsys, broken=None):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SUISEN_DIR", str(tmp_path))
    monkeypatch.setattr(pfdcp, "run_all", lambda header, netlist, folder: fake_sweeps(broken))
    monkeypatch.setattr(pfdcp.pump, "filter_values", lambda header, netlist, folder: dict(r1=14.5e3, c1=22e-12, c2=2.4e-12))
    code = pfdcp.main()
    printed = capsys.readouterr().out
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def test_figures_from_known_sweeps(monkeypatch, tmp_path, capsys):
    code, figures = run_main(monkeypatch, tmp_path, capsys)
    assert code == 0
    assert figures["offset_ps"] == pytest.approx(10, abs=0.01)
    assert figures["slope_ua"] == pytest.approx(153.5, abs=0.01)
    assert figures["icp_r1_v"] == pytest.approx(153.5e-6 * 14.5e3, abs=1e-3)
    assert figures["icp_r1_error_pct"] == pytest.approx(100 * (153.5e-6 * 14.5e3 / 2.1 - 1), abs=0.01)
    assert figures["r1_kohm"] == pytest.approx(14.5, abs=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(100 * (150 / 145 - 1), abs=0.01)
    assert figures["overlap_ps"] == pytest.approx(350, abs=0.5)
    assert figures["slope_lo_ua"] == pytest.approx(80, abs=0.01)
    assert figures["slope_hi_ua"] == pytest.approx(250, abs=0.01)


def test_failed_deck_fails_the_bench(monkeypatch, tmp_path, capsys):
    code, figures = run_main(monkeypatch, tmp_path, capsys, broken=(0.77, pfdcp.TRIM_NOMINAL))
    assert code == 1
    assert "mismatch_pct" not in figures
    assert figures["offset_ps"] == pytest.approx(10, abs=0.01)
