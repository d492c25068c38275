import numpy as np
import pytest

from suisen import loopnoise
from suisen.measure import MeasurementError

NS = 1e-9
PS = 1e-12
FREQUENCIES = np.logspace(3, 8, 26)
TIMING_FREQUENCIES = np.logspace(3, 11, 33)


def write_raw(path, names, columns, flags="real"):
    """An ASCII raw file as ngspice writes it: the frequency scale first, then the vectors."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    lines = ["Title: synthetic", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {columns[0].size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(columns[0].size):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def device(name, density):
    """A device's total and two of its generators, as ngspice names them with a summary of every device."""
    return [(f"onoise_{name}", density), (f"onoise_{name}_idid", 0.75 * density),
            (f"onoise_{name}_flicker", 0.25 * density)]


def noise_table(tmp_path, parts, extra=0.0):
    vectors = [vector for name, density in parts.items() for vector in device(name, density)]
    output = sum(parts.values()) + extra
    names = ["frequency"] + [name for name, _ in vectors] + ["onoise_spectrum"]
    columns = [FREQUENCIES] + [density for _, density in vectors] + [output]
    return write_raw(tmp_path / "table.raw", names, columns)


# tables

def test_raw_file_reads_back(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["frequency", "onoise_n.xr.nr1_body 1/f noise", "onoise_spectrum"],
                     [FREQUENCIES, 2e-16 + 0 * FREQUENCIES, 3e-16 / FREQUENCIES])
    names, values = loopnoise.read_raw(path)
    assert names == ["frequency", "onoise_n.xr.nr1_body 1/f noise", "onoise_spectrum"]
    assert loopnoise.column(names, values, "frequency") == pytest.approx(FREQUENCIES, rel=1e-12)
    assert loopnoise.column(names, values, "onoise_spectrum") == pytest.approx(3e-16 / FREQUENCIES, rel=1e-12)


def test_shares_split_by_instance(tmp_path):
    pump = 3e-23 + 1e-15 / FREQUENCIES
    bias = 1e-24 + 2e-18 / FREQUENCIES
    sense = 1e-27 + 0 * FREQUENCIES
    names, values = loopnoise.read_raw(noise_table(tmp_path, {
        "n.xcp.xsrc_up.nsg13_lv_pmos": pump, "n.xbias.xcp_out.nsg13_lv_pmos": bias, "n.xsense.nr1": sense}))
    totals = loopnoise.device_totals(names, values)
    assert set(totals) == {"xcp.xsrc_up", "xbias.xcp_out", "xsense"}
    assert loopnoise.share(totals, "xcp") == pytest.approx(pump, rel=1e-9)
    assert loopnoise.share(totals, "xbias") == pytest.approx(bias, rel=1e-9)
    assert loopnoise.share(totals, "xcp", "xbias") == pytest.approx(pump + bias, rel=1e-9)
    with pytest.raises(MeasurementError):
        loopnoise.share(totals, "xlpf")


def test_missing_contribution_fails(tmp_path):
    names, values = loopnoise.read_raw(noise_table(tmp_path, {"n.xcp.xsrc_up.nsg13_lv_pmos": 1e-22 + 0 * FREQUENCIES},
                                                   extra=1e-23))
    with pytest.raises(MeasurementError):
        loopnoise.device_totals(names, values)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        loopnoise.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("case", ["short", "text", "index", "count", "complex", "no_values"])
def test_garbled_table_fails(tmp_path, case):
    path = write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], [FREQUENCIES, 1e-16 + 0 * FREQUENCIES],
                     flags="complex" if case == "complex" else "real")
    text = path.read_text()
    if case == "short":
        text = text[:text.rindex(" 25\t")]
    elif case == "text":
        text = text.replace("1.000000000000000e-16", "nan-ish", 1)
    elif case == "index":
        text = text.replace(" 3\t", " 4\t", 1)
    elif case == "count":
        text = text.replace("No. Variables: 2", "No. Variables: 3")
    elif case == "no_values":
        text = text.replace("Values:", "")
    path.write_text(text)
    with pytest.raises(MeasurementError):
        loopnoise.read_raw(path)


# fits

@pytest.mark.parametrize("white, flicker", [(3e-23, 1e-15), (6e-23, 1e-15), (3e-23, 2e-15), (2.3e-16, 1e-9)])
def test_fit_returns_white_and_flicker(white, flicker):
    found = loopnoise.fit(FREQUENCIES, white + flicker / FREQUENCIES)
    assert found["white"] == pytest.approx(white, rel=1e-6)
    assert found["flicker"] == pytest.approx(flicker, rel=1e-6)
    assert found["misfit"] == pytest.approx(1, abs=1e-6)


def test_fit_of_white_alone_has_no_flicker():
    found = loopnoise.fit(FREQUENCIES, 2.3e-16 * (1 + 1e-9 * np.sin(np.arange(FREQUENCIES.size))))
    assert found["white"] == pytest.approx(2.3e-16, rel=1e-6)
    assert 0 <= found["flicker"] / FREQUENCIES[0] < 1e-6 * found["white"]


def test_fit_keeps_the_power_of_a_band():
    band = 2e-22 * np.exp(-np.log(FREQUENCIES / 3.5e6) ** 2) + 1e-18 / FREQUENCIES
    found = loopnoise.fit(FREQUENCIES, band)
    model = found["white"] + found["flicker"] / FREQUENCIES
    assert loopnoise._trapezoid(FREQUENCIES, model) == pytest.approx(loopnoise._trapezoid(FREQUENCIES, band), rel=1e-9)
    assert found["misfit"] > 10


@pytest.mark.parametrize("density", [1e-25 * FREQUENCIES, -(1e-23 + 1e-15 / FREQUENCIES),
                                     np.where(FREQUENCIES > 1e6, 0, 1e-23), 1e-15 / FREQUENCIES - 5e-24])
def test_fit_that_is_not_positive_fails(density):
    with pytest.raises(MeasurementError):
        loopnoise.fit(FREQUENCIES, density)


def test_fit_with_the_node_shape():
    shape = 1 / (1 + (TIMING_FREQUENCIES / 5e8) ** 2)
    found = loopnoise.fit(TIMING_FREQUENCIES, (4e-14 + 7e-7 / TIMING_FREQUENCIES) * shape, shape)
    assert found["white"] == pytest.approx(4e-14, rel=1e-6)
    assert found["flicker"] == pytest.approx(7e-7, rel=1e-6)


def test_duty_weighting():
    weighted = loopnoise.duty_weighted(1e-22, 1e-15, 200 * PS / (8 * NS))
    assert weighted["white"] == pytest.approx(2.5e-24, rel=1e-12)
    assert weighted["flicker"] == pytest.approx(6.25e-19, rel=1e-12)


@pytest.mark.parametrize("duty", [0, -0.1, 1.5, np.nan])
def test_duty_outside_a_cycle_fails(duty):
    with pytest.raises(MeasurementError):
        loopnoise.duty_weighted(1e-22, 1e-15, duty)


@pytest.mark.parametrize("exponent", [0, -1, -2])
def test_power_law_integral(exponent):
    density = 1e-20 * (FREQUENCIES / 1e3) ** exponent
    exact = {0: 1e-20 * (1e8 - 1e3), -1: 1e-17 * np.log(1e5), -2: 1e-14 * (1 / 1e3 - 1 / 1e8)}[exponent]
    assert loopnoise.power_law_integral(FREQUENCIES, density) == pytest.approx(exact, rel=1e-9)


# timing

def test_stage_timing_of_a_one_pole_node():
    pole, slew = 5e8, 30e9
    impedance = 1e10 / (1 + (TIMING_FREQUENCIES / pole) ** 2)
    density = (4e-14 + 7e-7 / TIMING_FREQUENCIES) * impedance / 1e10
    stage = loopnoise.stage_timing(TIMING_FREQUENCIES, density, impedance, slew)

    # white over a one-pole node's noise bandwidth, pi / 2 times its pole
    assert stage["variance"] == pytest.approx(4e-14 * np.pi / 2 * pole / slew ** 2, rel=0.02)
    assert stage["flicker"] == pytest.approx(7e-7 / slew ** 2, rel=1e-6)
    assert loopnoise.stage_timing(TIMING_FREQUENCIES, density, impedance, -slew)["variance"] == stage["variance"]


def test_stage_whose_bandwidth_passes_the_sweep_fails():
    impedance = 1e10 / (1 + (TIMING_FREQUENCIES / 1e11) ** 2)
    with pytest.raises(MeasurementError):
        loopnoise.stage_timing(TIMING_FREQUENCIES, 4e-14 * impedance / 1e10, impedance, 30e9)


def test_sampled_white_density():
    assert loopnoise.sampled_white((100 * 1e-15) ** 2) == pytest.approx(2 * 1e-26 * 8e-9, rel=1e-12)
    assert loopnoise.sampled_white(1e-26, period=4 * NS) == pytest.approx(8e-35, rel=1e-12)
    with pytest.raises(MeasurementError):
        loopnoise.sampled_white(-1e-26)


def test_integrated_density():
    assert loopnoise.integrated(1e-33, 1e-26) == pytest.approx(1e-33 * (50e6 - 10e3) + 1e-26 * np.log(5000), rel=1e-12)


def trapezoid_wave(time, rise_at, rise, fall_at, fall, high=1.2):
    return np.interp(time, [0, rise_at, rise_at + rise, fall_at, fall_at + fall, time[-1]], [0, 0, high, high, 0, 0])


def test_edge_slews_of_known_ramps():
    time = np.arange(0, 5 * NS, 1 * PS)
    wave = trapezoid_wave(time, 1 * NS, 40 * PS, 3 * NS, 100 * PS)
    assert loopnoise.edge_slews(time, wave, 0.6, "rise", 0.18) == pytest.approx([30e9], rel=1e-6)
    assert loopnoise.edge_slews(time, wave, 0.6, "fall", 0.18) == pytest.approx([12e9], rel=1e-6)


def test_edge_slew_on_coarse_samples_uses_the_bracketing_pair():
    time = np.array([0, 10, 20, 30, 40]) * PS
    wave = np.array([0, 0, 0.3, 0.9, 1.2])
    assert loopnoise.edge_slews(time, wave, 0.6, "rise", 0.01) == pytest.approx([60e9], rel=1e-9)


def test_edge_slew_of_a_missing_edge_fails():
    time = np.arange(0, 5 * NS, 1 * PS)
    falling = 1.2 - trapezoid_wave(time, 1 * NS, 40 * PS, 6 * NS, 100 * PS)
    with pytest.raises(MeasurementError):
        loopnoise.edge_slews(time, falling, 0.6, "rise", 0.18)


def test_threshold_deck_holds_the_neighbours_of_each_stage(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("")
    path = ["a", "b", "c", "d", "e", "load"]
    deck, measured = loopnoise.threshold_deck("h.spice", netlist, lambda forced: [], path, 1, 1.2)
    assert measured == [1, 3]
    lines = deck.splitlines()
    assert [line.split()[1] for line in lines if line.startswith("eforce")] == ["a", "c", "e"]
    assert "alter eforce0 gain = $&trip1" in lines
    assert "alter eforce2 gain = $&trip3" in lines
    assert "alter eforce4 gain = 0.60000" in lines
    assert "noise v(d) iprobe3 dec 4 1k 100g" in lines

    deck, measured = loopnoise.threshold_deck("h.spice", netlist, lambda forced: [], path, 0, 1.2)
    assert measured == [2, 4]
    assert [line.split()[1] for line in deck.splitlines() if line.startswith("eforce")] == ["b", "d", "load"]


def test_noise_decks_square_their_densities_on_the_sparse_solver(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    for deck in (loopnoise.pump_deck("h.spice", netlist, 4, 0.5, 1.2), loopnoise.r1_deck("h.spice", netlist, 0.5),
                 loopnoise.threshold_deck("h.spice", netlist, lambda forced: [], ["a", "b", "c"], 1, 1.2)[0]):
        lines = deck.splitlines()
        assert ".option sparse" in lines
        assert "set sqrnoise" in lines
        assert lines.index("set sqrnoise") < min(index for index, line in enumerate(lines) if line.startswith("noise "))
