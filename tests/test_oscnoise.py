import numpy as np
import pytest

from suisen import oscnoise, spice
from suisen.measure import MeasurementError

# Ideal tank: Q of 10 at 3.2 GHz, 0.5 V amplitude, and a van der Pol conductance of 1.5 times the tank's loss.
# A van der Pol ISF leans off -sin(x) by a phase that grows with the excess gain (0.04 rad at twice the loss).
INDUCTANCE = 1.5e-9
CAPACITANCE = 1.65e-12
RESISTANCE = 300.0
SWING = 0.5
TEMPERATURE = 300.0


def tank_frequency():
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE))


def ideal_tank_deck(starts, stop, step, stem):
    gain = 1.5 / RESISTANCE
    cubic = 4 * (gain - 1 / RESISTANCE) / (3 * SWING ** 2)
    lines = ["ideal lc tank with a limited negative conductance",
             ".option method=trap",
             f"ltank p 0 {INDUCTANCE}", f"ctank p 0 {CAPACITANCE}", f"rtank p 0 {RESISTANCE}",
             f"bneg 0 p i = {gain} * v(p) - {cubic} * v(p) * v(p) * v(p)",
             oscnoise.kick_source("ikick", "p", "0", starts, oscnoise.KICK_CHARGE),
             f".ic v(p)={SWING}",
             spice.control(["set wr_singlescale", f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
                            f"wrdata {stem}.txt v(p)"]),
             ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def ideal_isf(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    period = 1 / tank_frequency()
    starts = oscnoise.kick_times(3e-9, period)
    stop = starts[-1] + (oscnoise.KICK_SPACING + oscnoise.TAIL_CYCLES) * period
    spice.run(ideal_tank_deck(starts, stop, period / oscnoise.STEPS_PER_CYCLE, "tank"), folder, "tank")
    time, columns = oscnoise.read_table(folder / "tank.txt", ["p"])
    swing, _ = oscnoise.settled_amplitude(time, columns["p"], starts[0], period)
    q_max = CAPACITANCE * swing
    phases, gamma, measured = oscnoise.isf(time, columns["p"], starts, oscnoise.KICK_CHARGE, q_max)
    return dict(phases=phases, gamma=gamma, q_max=q_max, swing=swing, period=measured)


# the ISF on an ideal tank

def test_ideal_tank_isf_is_minus_sine(ideal_isf):
    phases, gamma = ideal_isf["phases"], ideal_isf["gamma"]
    assert len(gamma) == oscnoise.KICKS
    assert np.ptp(np.sort(phases)) > 1.8 * np.pi
    assert np.max(np.abs(gamma + np.sin(phases))) < 0.04


def test_ideal_tank_runs_at_its_frequency_and_swing(ideal_isf):
    assert 1 / ideal_isf["period"] == pytest.approx(tank_frequency(), rel=2e-3)
    assert ideal_isf["swing"] == pytest.approx(SWING, rel=0.02)


def test_ideal_tank_phase_noise_of_a_white_current(ideal_isf):
    density = 1e-22
    offset = 1e6
    phases = 2 * np.pi * np.arange(16) / 16
    white, flicker, gamma_rms, gamma_dc = oscnoise.phase_noise(
        ideal_isf["phases"], ideal_isf["gamma"], phases, {"source": np.full(16, density)},
        {"source": np.zeros(16)}, ideal_isf["q_max"])
    closed = 0.5 * density / (2 * ideal_isf["q_max"] ** 2 * (2 * np.pi * offset) ** 2)
    assert 10 ** (oscnoise.ssb_dbc(white, flicker, offset) / 10) == pytest.approx(closed, rel=0.05)
    assert gamma_rms == pytest.approx(np.sqrt(0.5), rel=0.03)
    assert flicker == 0 and gamma_dc == 0


def test_ideal_tank_thermal_noise_meets_leeson(ideal_isf):
    offset = 1e6
    frequency = 1 / ideal_isf["period"]
    thermal = 4 * oscnoise.BOLTZMANN * TEMPERATURE / RESISTANCE
    phases = 2 * np.pi * np.arange(16) / 16
    white, flicker, _, _ = oscnoise.phase_noise(ideal_isf["phases"], ideal_isf["gamma"], phases,
                                                {"rtank": np.full(16, thermal)}, {"rtank": np.zeros(16)},
                                                ideal_isf["q_max"])
    power = ideal_isf["swing"] ** 2 / (2 * RESISTANCE)
    quality = RESISTANCE * 2 * np.pi * frequency * CAPACITANCE
    leeson = 2 * oscnoise.BOLTZMANN * TEMPERATURE / power * (frequency / (2 * quality * offset)) ** 2
    assert 10 ** (oscnoise.ssb_dbc(white, flicker, offset) / 10) == pytest.approx(leeson, rel=0.05)


# the ISF reading on made-up waveforms

def stepped_sine(steps, period=312.5e-12, swing=0.55, stop=40e-9, dt=1.5e-12):
    """A cosine whose phase jumps by each (time, radians) step, as a kick would move it."""
    time = np.arange(0, stop, dt)
    phase = 2 * np.pi * time / period
    for at, jump in steps:
        phase = phase + jump * (time > at)
    return time, swing * np.cos(phase)


@pytest.mark.parametrize("jump", [2e-3, -3e-3])
def test_isf_reads_a_phase_step(jump):
    period = 312.5e-12
    starts = np.array([10e-9, 20e-9])
    time, wave = stepped_sine([(oscnoise.kick_centre(start), jump) for start in starts], period)
    q_max = 1e-12
    phases, gamma, found = oscnoise.isf(time, wave, starts, 5e-15, q_max)
    # a phase that jumps ahead by jump makes the crossings early, which is Gamma = jump * q_max / q
    assert gamma == pytest.approx(np.full(2, jump * q_max / 5e-15), rel=0.01)
    expected = np.mod(2 * np.pi * oscnoise.kick_centre(starts) / period, 2 * np.pi)
    assert phases == pytest.approx(expected, abs=0.02)
    assert found == pytest.approx(period, rel=1e-6)


def test_isf_without_crossings_after_a_kick_fails():
    time, wave = stepped_sine([], stop=10.2e-9)
    with pytest.raises(MeasurementError, match="crossings"):
        oscnoise.isf(time, wave, np.array([10e-9]), 5e-15, 1e-12)


@pytest.mark.parametrize("case", ["time missing", "nan", "lengths differ", "no charge", "flat"])
def test_isf_of_garbled_input_fails(case):
    time, wave = stepped_sine([], stop=20e-9)
    starts, charge = np.array([10e-9]), 5e-15
    if case == "time missing":
        time = None
    elif case == "nan":
        wave[100] = np.nan
    elif case == "lengths differ":
        wave = wave[:-1]
    elif case == "no charge":
        charge = 0.0
    elif case == "flat":
        wave = np.full(time.size, 0.1)
    with pytest.raises(MeasurementError):
        oscnoise.isf(time, wave, starts, charge, 1e-12)


def test_settled_amplitude_fails_while_it_grows():
    time = np.arange(0, 30e-9, 1.5e-12)
    wave = 0.5 * (1 - 0.5 * np.exp(-time / 10e-9)) * np.cos(2 * np.pi * time / 312.5e-12)
    with pytest.raises(MeasurementError, match="had not settled"):
        oscnoise.settled_amplitude(time, wave, 6e-9, 312.5e-12)
    steady = 0.5 * np.cos(2 * np.pi * time / 312.5e-12)
    assert oscnoise.settled_amplitude(time, steady, 6e-9, 312.5e-12)[0] == pytest.approx(0.5, rel=1e-3)


def test_kick_source_carries_its_charge_into_plus():
    line = oscnoise.kick_source("ikick", "outp", "outn", [1e-9, 2e-9], 5e-15)
    name, minus, plus = line.split()[:3]
    assert (name, minus, plus) == ("ikick", "outn", "outp")
    values = np.array(line[line.index("(") + 1:line.index(")")].split(), dtype=float).reshape(-1, 2)
    charge = np.sum(np.diff(values[:, 0]) * (values[1:, 1] + values[:-1, 1]) / 2)
    assert charge == pytest.approx(10e-15, rel=1e-6)


def test_kick_phases_step_through_one_cycle():
    period = 312.5e-12
    starts = oscnoise.kick_times(6e-9, period)
    fractions = np.sort(np.mod((starts - 6e-9) / period, 1))
    assert np.diff(fractions) == pytest.approx(np.full(oscnoise.KICKS - 1, 1 / oscnoise.KICKS), abs=1e-9)
    assert np.min(np.diff(starts)) > oscnoise.KICK_SPACING * period


def test_bias_points_sit_at_their_phases():
    period = 312.5e-12
    time = np.arange(0, 10e-9, 1e-12)
    wave = 0.5 * np.cos(2 * np.pi * time / period)
    phases, points = oscnoise.bias_points(time, {"outp": 2.5 + wave / 2}, wave, 6e-9, period, count=8)
    assert points["outp"] == pytest.approx(2.5 + 0.25 * np.cos(phases), abs=2e-4)


# tank and trap

def test_coil_reads_its_inductance_and_loss(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a\n.ends\n")
    inductance, resistance = oscnoise.coil_series(netlist)
    assert inductance == pytest.approx(1.5e-9) and resistance == pytest.approx(3.1)


def test_coil_without_inductors_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt coil p n ct vss\nr1 p n 1\n.ends coil\n")
    with pytest.raises(MeasurementError, match="no inductance"):
        oscnoise.coil_series(netlist)


def test_tank_capacitance():
    assert oscnoise.tank_capacitance(tank_frequency(), INDUCTANCE) == pytest.approx(CAPACITANCE, rel=1e-9)
    assert oscnoise.tank_capacitance(tank_frequency(), INDUCTANCE, 3.1) == pytest.approx(
        CAPACITANCE / (1 + 3.1 ** 2 * CAPACITANCE / INDUCTANCE), rel=1e-9)


def test_trap_frequency_undoes_the_trap_reading():
    step, true = 5e-12, 3.2e9
    numeric = 2 * np.arctan(np.pi * true * step) / (2 * np.pi * step)
    assert numeric < true * (1 - 5e-4)
    assert oscnoise.trap_frequency(numeric, step) == pytest.approx(true, rel=1e-12)


def test_ladder_sensitivity_solves_the_pushed_taps():
    sensitivity = np.array([-40e6, -70e6, -11e6])
    taps = np.array([1.0, 1.35, 1.68])
    pushes = np.array([[0.024, 0.019, 0.013], [0.018, 0.025, 0.017], [0.013, 0.018, 0.022]])
    readings = [(3.2e9, taps)] + [(3.2e9 + sensitivity @ push, taps + push) for push in pushes]
    assert oscnoise.ladder_sensitivity(readings) == pytest.approx(sensitivity, rel=1e-6)
    with pytest.raises(MeasurementError, match="did not move apart"):
        oscnoise.ladder_sensitivity([(3.2e9, taps)] + [(3.2e9, taps + pushes[0])] * 3)


# fits

def test_fit_flicker_recovers_white_and_flicker():
    frequency = np.logspace(3, 10, 71)
    density = 2e-22 + 3e-17 / frequency
    assert oscnoise.fit_flicker(frequency, density) == pytest.approx((2e-22, 3e-17), rel=1e-6)
    assert oscnoise.fit_flicker(frequency, np.full(71, 4e-23)) == pytest.approx((4e-23, 0), abs=1e-30)


@pytest.mark.parametrize("case", ["negative", "nan", "few points", "lengths differ", "text"])
def test_fit_flicker_of_garbled_input_fails(case):
    frequency = np.logspace(3, 10, 71)
    density = 2e-22 + 3e-17 / frequency
    if case == "negative":
        density[3] = -1e-22
    elif case == "nan":
        density[3] = np.nan
    elif case == "few points":
        frequency, density = frequency[35:], density[35:]
    elif case == "lengths differ":
        density = density[:-1]
    elif case == "text":
        density = ["noisy"] * 71
    with pytest.raises(MeasurementError):
        oscnoise.fit_flicker(frequency, density)


def test_density_at_interpolates_on_log_axes():
    frequency = np.logspace(9, 10, 11)
    assert oscnoise.density_at(frequency, 1e-20 / frequency ** 2, 3.2e9) == pytest.approx(1e-20 / 3.2e9 ** 2)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        oscnoise.density_at(frequency, 1e-20 / frequency ** 2, 2e10)


# phase noise of modulated sources

X = 2 * np.pi * np.arange(64) / 64
MINUS_SINE = -np.sin(X)


def group(white, flicker, sign=None, q_max=1e-12):
    return oscnoise.phase_noise(X, MINUS_SINE, X, {"device": white}, {"device": flicker}, q_max, sign)


def test_white_noise_gated_by_cosine():
    # alpha = |cos|, so Gamma_eff = -sin |cos| with rms^2 = 1/8
    white, _, gamma_rms, _ = group(1e-22 * np.cos(X) ** 2, np.zeros(64))
    assert gamma_rms == pytest.approx(np.sqrt(1 / 8), rel=0.01)
    assert white == pytest.approx(1e-22 / 8 / (4 * np.pi ** 2 * 1e-24), rel=0.01)


def test_flicker_follows_the_mean_of_the_effective_isf():
    # alpha = (1 + sin)/2, so Gamma_eff = -sin (1 + sin)/2 with mean -1/4
    _, flicker, _, gamma_dc = group(np.zeros(64), 1e-15 * ((1 + np.sin(X)) / 2) ** 2)
    assert gamma_dc == pytest.approx(0.25, rel=0.01)
    assert flicker == pytest.approx(1e-15 / 16 / (4 * np.pi ** 2 * 1e-24), rel=0.02)
    _, mirrored, _, _ = group(np.zeros(64), 1e-15 * ((1 - np.sin(X)) / 2) ** 2)
    assert mirrored == pytest.approx(flicker, rel=0.02)


def test_flicker_through_a_sign_that_follows_the_isf():
    steered = group(np.zeros(64), np.full(64, 1e-15), sign=np.sign(np.sin(X) + 1e-12))[3]
    assert steered == pytest.approx(2 / np.pi, rel=0.01)
    assert group(np.zeros(64), np.full(64, 1e-15))[3] == pytest.approx(0, abs=1e-9)


def test_white_noise_folds_from_the_fundamental_only_for_a_sine():
    near_carrier = np.zeros((64, oscnoise.HARMONICS + 1))
    near_carrier[:, 1] = 1e-22
    elsewhere = np.full((64, oscnoise.HARMONICS + 1), 1e-22)
    elsewhere[:, 1] = 0
    assert group(near_carrier, np.zeros(64))[0] == pytest.approx(group(np.full(64, 1e-22), np.zeros(64))[0],
                                                                rel=1e-3)
    assert group(elsewhere, np.zeros(64))[0] < 1e-3 * group(near_carrier, np.zeros(64))[0]


@pytest.mark.parametrize("case", ["negative", "short", "names differ", "no devices", "no q_max"])
def test_phase_noise_of_garbled_input_fails(case):
    white, flicker, q_max = {"device": np.full(64, 1e-22)}, {"device": np.zeros(64)}, 1e-12
    if case == "negative":
        white["device"][5] = -1e-22
    elif case == "short":
        white["device"] = white["device"][:-1]
    elif case == "names differ":
        flicker = {"other": np.zeros(64)}
    elif case == "no devices":
        white, flicker = {}, {}
    elif case == "no q_max":
        q_max = 0.0
    with pytest.raises(MeasurementError):
        oscnoise.phase_noise(X, MINUS_SINE, X, white, flicker, q_max)


def test_ssb_is_half_the_phase_density():
    assert oscnoise.ssb_dbc(2.0, 0.0, 1e6) == pytest.approx(-120.0)
    assert oscnoise.ssb_dbc(0.0, 2e6, 1e6) == pytest.approx(-120.0)


# noise tables

FREQUENCIES = [1e3, 1e4, 1e5, 1e6, 1e9, 1e10, 3e10]


def raw_text(columns):
    """An ASCII rawfile of a noise plot with the given vectors (name to values), frequency first."""
    names = ["frequency", *columns]
    rows = ["Title: noise check", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCIES)}", "Variables:"]
    rows += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    rows.append("Values:")
    for point, frequency in enumerate(FREQUENCIES):
        rows.append(f" {point}\t{frequency:.6e}")
        rows += [f"\t{values[point]:.6e}" for values in columns.values()]
        rows.append("")
    return "\n".join(rows) + "\n"


RAW = raw_text({"onoise_q.xvco.xq_p.qnpn13g2": [2e-11] * 7, "onoise_q.xvco.xq_p.qnpn13g2_ic": [1e-11] * 7,
                "onoise_n.xbias.xr_bm_a.nr1": [3e-11] * 7, "onoise_spectrum": [4e-11] * 7})


def test_read_raw_and_device_totals(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = oscnoise.read_raw(path)
    assert vectors["frequency"] == pytest.approx(FREQUENCIES)
    devices = oscnoise.device_totals(vectors)
    assert sorted(devices) == ["n.xbias.xr_bm_a.nr1", "q.xvco.xq_p.qnpn13g2"]
    assert devices["q.xvco.xq_p.qnpn13g2"] == pytest.approx([2e-11] * 7)


@pytest.mark.parametrize("case", ["missing", "text value", "value dropped", "no values", "complex", "count"])
def test_garbled_noise_table_fails(tmp_path, case):
    path = tmp_path / "noise.raw"
    text = RAW
    if case == "text value":
        text = text.replace("3.000000e-11", "3.000000e-1x", 1)
    elif case == "value dropped":
        text = text.replace("\t3.000000e-11\n", "", 1)
    elif case == "no values":
        text = text[:text.index("Values:")]
    elif case == "complex":
        text = text.replace("Flags: real", "Flags: complex")
    elif case == "count":
        text = text.replace("No. Variables: 5", "No. Variables: 6")
        assert text != RAW
    if case != "missing":
        path.write_text(text)
    with pytest.raises(MeasurementError):
        oscnoise.read_raw(path)


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="was not written"):
        oscnoise.read_table(tmp_path / "none.txt", ["outp", "outn"])
    path = tmp_path / "wave.txt"
    path.write_text("0 2.5 2.4\n1e-12 2.6\n")
    with pytest.raises(MeasurementError):
        oscnoise.read_table(path, ["outp", "outn"])
    path.write_text("0 2.5 2.4\n1e-12 2.6 nan\n")
    with pytest.raises(MeasurementError, match="not finite"):
        oscnoise.read_table(path, ["outp", "outn"])


@pytest.mark.parametrize("device, expected", [("q.xvco.xq_p.qnpn13g2", "pair"), ("r.xvco.xcoil.rloss_n", "coil"),
                                              ("q.xvco.xtail.qnpn13g2", "tail"), ("n.xbias.xr_vbe3.nr1", "bias"),
                                              ("n.xvco.xvar.xrg_p1.nr1", "varactor"),
                                              ("n.xvco.xbank.xsw_band3.nsg13_hv_nmos", "capbank"),
                                              ("q.xdiv2.xref.qnpn13g2", "load"), ("n.xrctl.nr1", None)])
def test_group_of_devices(device, expected):
    assert oscnoise.group_of(device) == expected


@pytest.mark.parametrize("device", ["q.xvco.xnew.qnpn13g2", "r.xnokit.r1", "rstray"])
def test_device_of_no_group_fails(device):
    with pytest.raises(MeasurementError, match="no group"):
        oscnoise.group_of(device)


# noise runs with made-up output

def frozen_points(count=2):
    nodes = ["outp", "outn", *oscnoise.HELD]
    return {node: np.full(count, 1.0) for node in nodes}


def fake_noise_run(write_raw=True, log="Using SPARSE 1.3 as Direct Linear Solver\n", garble=False):
    def run(deck, folder, name):
        if write_raw:
            for stem in ("0", "1", "fm"):
                text = RAW.replace("xvco.xq_p", "xvco.xvar.xrg_p1") if stem == "fm" else RAW
                (folder / f"{name}_{stem}.raw").write_text(text.replace("4.000000e-11", "4.0e-1q") if garble else text)
        return log + "tail_share_0 = -0.5\ntail_share_1 = 0.5\n"
    return run


@pytest.fixture
def cells(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SUISEN_CORNER"):
        monkeypatch.delenv(name, raising=False)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a\n.ends\n.subckt bias a\n.ends\n.subckt div2 a\n.ends\n"
                       ".subckt outbuf a\n.ends\n.subckt sg13g2_buf_2 x a\n.ends\n")
    return netlist


def test_noise_deck_holds_every_node_at_each_point(cells):
    points = frozen_points(3)
    points["outp"] = np.array([2.7, 2.5, 2.3])
    text = oscnoise.noise_deck("header.spice", cells, 9, 0.5, points, [-4e7, -7e7, -1e7], "noise")
    assert text.count("alter vhold_p dc =") == 3 and "alter vhold_p dc = 2.300000" in text
    assert text.count("lfeed") == len(oscnoise.HELD)
    assert text.count("\nnoise v(sense) vnoise_in") == 3 and text.count("\nnoise v(fm) vnoise_in") == 1
    assert ".ic " not in text and "klu" not in text.lower()


def test_frozen_noise_reads_fake_tables(cells, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_noise_run())
    white, flicker, shares, fm = oscnoise.frozen_noise("h.spice", cells, tmp_path, 9, 0.5, frozen_points(),
                                                       [-4e7, -7e7, -1e7], 3.2e9)
    assert shares == pytest.approx([-0.5, 0.5])
    assert set(white) == {"pair", "bias"}
    assert white["pair"]["q.xvco.xq_p.qnpn13g2"][:, 0] == pytest.approx([4e-22, 4e-22], rel=1e-6)
    assert sorted(fm) == ["n.xbias.xr_bm_a.nr1", "q.xvco.xvar.xrg_p1.qnpn13g2"]
    assert fm["q.xvco.xvar.xrg_p1.qnpn13g2"] == pytest.approx((4e-22, 0), abs=1e-27)
    assert fm["n.xbias.xr_bm_a.nr1"] == pytest.approx((9e-22, 0), abs=1e-27)


def test_ladder_fm_goes_to_each_device_s_group():
    groups = {name: dict(white=1.0, flicker=10.0) for name in ("bias", "varactor", "pair")}
    fm = {"n.xbias.xout_var.nsg13_hv_pmos": (2.0, 30.0), "n.xvco.xvar.xr_21.nr1": (0.5, 4.0),
          "n.xvco.xvar.xrg_p1.nr1": (0.25, 1.0)}
    oscnoise.add_ladder_fm(groups, fm)
    assert groups["bias"] == dict(white=3.0, flicker=40.0, white_fm=2.0, flicker_fm=30.0)
    assert groups["varactor"] == dict(white=1.75, flicker=15.0, white_fm=0.75, flicker_fm=5.0)
    assert groups["pair"] == dict(white=1.0, flicker=10.0, white_fm=0, flicker_fm=0)
    with pytest.raises(MeasurementError, match="no group"):
        oscnoise.add_ladder_fm(groups, {"q.xvco.xnew.qnpn13g2": (1.0, 1.0)})


@pytest.mark.parametrize("case", ["no tables", "garbled table", "klu"])
def test_frozen_noise_without_good_tables_fails(cells, tmp_path, monkeypatch, case):
    if case == "no tables":
        monkeypatch.setattr(spice, "run", fake_noise_run(write_raw=False))
    elif case == "garbled table":
        monkeypatch.setattr(spice, "run", fake_noise_run(garble=True))
    else:
        monkeypatch.setattr(spice, "run", fake_noise_run(log="Using KLU as Direct Linear Solver\n"))
    with pytest.raises(MeasurementError):
        oscnoise.frozen_noise("h.spice", cells, tmp_path, 9, 0.5, frozen_points(), [-4e7, -7e7, -1e7], 3.2e9)


def test_measure_without_run_output_fails(cells, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    with pytest.raises(MeasurementError, match="was not written"):
        oscnoise.measure("header.spice", cells, tmp_path / "run", 9, 0.5)
