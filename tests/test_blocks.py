import numpy as np
import pytest

from suisen import blocks, spice, vco
from suisen.measure import MeasurementError

PS = 1e-12
NS = 1e-9
PF = 1e-12
FC = 1e-15


# capacitance from an admittance

def test_capacitance_from_admittance():
    omega = 2 * np.pi * 10e6
    admittances = [1e-6 + 1j * omega * 1.3 * PF, 2e-6 + 1j * omega * 0.65 * PF]
    assert blocks.capacitance(10e6, admittances) == pytest.approx([1.3 * PF, 0.65 * PF], rel=1e-9)


def test_capacitance_reads_the_frequency_it_is_given():
    admittance = [1j * 2 * np.pi * 10e6 * PF]
    assert blocks.capacitance(20e6, admittance)[0] == pytest.approx(0.5 * PF, rel=1e-9)


@pytest.mark.parametrize("admittances", [[-1j * 1e-4], [1e-4 + 0j], [complex(np.nan, 1)], None, [], [[1j, 1j]],
                                         ["garbled"]])
def test_capacitance_refuses_a_node_that_is_not_a_capacitor(admittances):
    with pytest.raises(MeasurementError):
        blocks.capacitance(10e6, admittances)


@pytest.mark.parametrize("frequency", [0, -10e6, float("nan"), None])
def test_capacitance_needs_a_positive_frequency(frequency):
    with pytest.raises(MeasurementError):
        blocks.capacitance(frequency, [1j])


def test_varactor_deck_holds_the_band_and_every_voltage(monkeypatch):
    monkeypatch.setattr(spice, "corner", lambda: dict(name="tt", vdd=1.2))
    text = blocks.varactor_deck("header.spice", "cells.spice", 5, [0.5, 0.6, 0.7])
    assert "xbank vdd 0 vdd 0 tank_p tank_n vdd25 vdd 0 capbank" in text
    assert "xvar vtune tank_p tank_n ib_var vdd25 0 varactor" in text
    assert " ib_mmd ib_var vdd25 vdd 0 bias" in text
    assert text.count("ac lin 1 1e+07 1e+07") == 3
    assert "alter vdrive dc = 0.700000" in text
    assert "set num_threads=1" in text


def test_control_capacitance_reads_the_printed_admittances(monkeypatch, tmp_path):
    omega = 2 * np.pi * blocks.CONTROL_HZ
    printed = "y0_re = 1.0e-06\ny0_im = {:.6e}\ny1_re = 1.0e-06\ny1_im = {:.6e}\n".format(omega * 1.4 * PF,
                                                                                          omega * 1.2 * PF)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: printed)
    farads = blocks.control_capacitance("h", "n", tmp_path, 3, [0.5, 0.7])
    assert farads == pytest.approx([1.4 * PF, 1.2 * PF], rel=1e-6)


def test_control_capacitance_fails_on_a_missing_print(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "y0_re = 1e-6\ny0_im = 1e-4\ny1_re = 1e-6\n")
    with pytest.raises(spice.SimulationError, match="y1_im"):
        blocks.control_capacitance("h", "n", tmp_path, 3, [0.5, 0.7])


@pytest.mark.parametrize("band", [-1, 16, 2.5, None])
def test_control_capacitance_refuses_a_band_that_does_not_exist(band, tmp_path):
    with pytest.raises(MeasurementError):
        blocks.control_capacitance("h", "n", tmp_path, band, [0.6])


# charge curve

def test_curve_offsets_reach_a_nanosecond_and_are_dense_near_balance():
    offsets = blocks.CURVE_OFFSETS
    assert offsets.min() == pytest.approx(-1 * NS) and offsets.max() == pytest.approx(1 * NS)
    assert 0.0 in offsets and np.all(np.diff(offsets) > 0)
    near = offsets[np.abs(offsets) <= 60 * PS]
    assert near.size >= 9 and np.diff(near).max() <= 20.5 * PS


def fake_sweep(shift=2 * PS):
    def sweep(header, netlist, folder, vout, trim, offsets, options):
        return dict(offsets=np.asarray(offsets) + shift, charges=150e-6 * np.asarray(offsets), edges=None, wave=None)
    return sweep


def test_charge_curve_keeps_the_offsets_at_the_pins(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.pfdcp, "sweep", fake_sweep())
    curve = blocks.charge_curve("h", "n", tmp_path, 16, offsets=[-100 * PS, 0, 100 * PS])
    assert curve["offsets"] == pytest.approx([-98 * PS, 2 * PS, 102 * PS], abs=1e-15)
    assert curve["charges"] == pytest.approx([-15 * FC, 0, 15 * FC], abs=1e-18)


@pytest.mark.parametrize("trim", [-1, 32, 1.5, None])
def test_charge_curve_refuses_a_trim_code_that_does_not_exist(monkeypatch, tmp_path, trim):
    monkeypatch.setattr(blocks.pfdcp, "sweep", fake_sweep())
    with pytest.raises(MeasurementError):
        blocks.charge_curve("h", "n", tmp_path, trim)


@pytest.mark.parametrize("offsets", [[0, -100 * PS, 100 * PS], [0, 100 * PS], None, [0, float("nan"), 1 * NS]])
def test_charge_curve_refuses_garbled_offsets(monkeypatch, tmp_path, offsets):
    monkeypatch.setattr(blocks.pfdcp, "sweep", fake_sweep())
    with pytest.raises(MeasurementError):
        blocks.charge_curve("h", "n", tmp_path, 16, offsets=offsets)


# bands

def band_frequency(band, vtune):
    """A tank of 1.5 nH whose bank adds 34 fF a band step and whose varactor falls 0.125 pF a volt."""
    return 1 / (2 * np.pi * np.sqrt(1.5e-9 * (1.3265 * PF + band * 34e-15 - 0.125 * PF * (vtune - 0.6))))


VTUNES = vco.usable_range(1.2, blocks.BAND_POINTS)


def every_band_ends():
    return {band: band_frequency(band, VTUNES[[0, -1]]) for band in range(vco.BANDS)}


def brute_force(low, high):
    return [band for band in range(vco.BANDS) if blocks.covers(band_frequency(band, VTUNES), low, high)]


def test_covers_needs_an_overlap_either_way():
    assert blocks.covers([3.1e9, 3.25e9], 3.2e9, 3.36e9)
    assert blocks.covers([3.3e9, 3.5e9], 3.2e9, 3.36e9)
    assert blocks.covers([3.1e9, 3.5e9], 3.2e9, 3.36e9)
    assert not blocks.covers([3.0e9, 3.19e9], 3.2e9, 3.36e9)
    assert not blocks.covers([3.37e9, 3.5e9], 3.2e9, 3.36e9)


def test_the_synthetic_bands_cover_a_few_bands_mid_range():
    assert brute_force(3.2e9, 3.36e9) == [4, 5, 6, 7, 8, 9, 10]


def test_next_bands_with_every_band_measured():
    covering, missing = blocks.next_bands(every_band_ends(), 3.2e9, 3.36e9)
    assert covering == brute_force(3.2e9, 3.36e9) and missing == []


def test_next_bands_asks_for_the_neighbours():
    ends = {band: value for band, value in every_band_ends().items() if band in (5, 6)}
    covering, missing = blocks.next_bands(ends, 3.2e9, 3.36e9)
    assert covering == [5, 6] and missing == [4, 7]


def test_next_bands_bounded_by_bands_that_miss():
    ends = {band: value for band, value in every_band_ends().items() if band in range(3, 12)}
    covering, missing = blocks.next_bands(ends, 3.2e9, 3.36e9)
    assert covering == [4, 5, 6, 7, 8, 9, 10] and missing == []


def test_next_bands_searches_between_bands_that_miss():
    ends = {band: value for band, value in every_band_ends().items() if band in (0, 15)}
    covering, missing = blocks.next_bands(ends, 3.2e9, 3.36e9)
    assert covering == [] and missing == [7]


def test_next_bands_fails_on_a_gap_between_bands():
    ends = {3: (3.4e9, 3.5e9), 4: (3.0e9, 3.1e9)}
    with pytest.raises(MeasurementError, match="no band"):
        blocks.next_bands(ends, 3.2e9, 3.36e9)


@pytest.mark.parametrize("ends", [
    {4: (3.3e9, 3.4e9), 5: (3.35e9, 3.45e9)},
    {5: (3.35e9, 3.45e9), 4: (3.3e9, 3.4e9)},
    {4: (3.4e9, 3.3e9)},
    {4: (3.3e9, float("nan"))},
    {4: None},
    {},
    {16: (3.3e9, 3.4e9)},
])
def test_next_bands_refuses_garbled_bands(ends):
    with pytest.raises(MeasurementError):
        blocks.next_bands(ends, 3.2e9, 3.36e9)


def test_predicted_bands_from_two_bands():
    ends = {band: value for band, value in every_band_ends().items() if band in blocks.SEED_BANDS}
    assert blocks.predicted_bands(ends, 3.2e9, 3.36e9) == (4, 10)


def test_predicted_bands_need_two_bands():
    with pytest.raises(MeasurementError):
        blocks.predicted_bands({4: band_frequency(4, VTUNES[[0, -1]])})


@pytest.fixture
def synthetic_bands(monkeypatch):
    asked = []

    def tuning_curve(header, netlist, folder, band, vtunes):
        asked.append((band, len(vtunes)))
        return band_frequency(band, np.asarray(vtunes))
    monkeypatch.setattr(spice, "corner", lambda: dict(name="tt", vdd=1.2))
    monkeypatch.setattr(vco, "tuning_curve", tuning_curve)
    return asked


@pytest.mark.parametrize("window", [(3.2e9, 3.36e9), (2.95e9, 3.01e9), (3.5e9, 3.7e9), (3.45e9, 3.46e9)])
def test_covering_bands_finds_every_band_and_measures_few(synthetic_bands, tmp_path, window):
    vtunes, curves = blocks.covering_bands("h", "n", tmp_path, *window)
    assert vtunes == pytest.approx(VTUNES)
    assert sorted(curves) == brute_force(*window)
    for band, curve in curves.items():
        assert curve == pytest.approx(band_frequency(band, VTUNES))
    points = sum(count for _, count in synthetic_bands)
    assert points <= len(curves) * VTUNES.size + 12


def test_covering_bands_fails_when_a_band_does_not_oscillate(synthetic_bands, monkeypatch, tmp_path):
    def dead(header, netlist, folder, band, vtunes):
        return np.full(len(vtunes), np.nan) if band == 7 else band_frequency(band, np.asarray(vtunes))
    monkeypatch.setattr(vco, "tuning_curve", dead)
    with pytest.raises(MeasurementError, match="band 7"):
        blocks.covering_bands("h", "n", tmp_path)


def test_covering_bands_fails_when_no_band_reaches_the_window(synthetic_bands, tmp_path):
    with pytest.raises(MeasurementError, match="no band"):
        blocks.covering_bands("h", "n", tmp_path, 4.0e9, 4.1e9)


# bank steps

FREQUENCY = 3.28e9


def switched_node(farads, stop, swing=0.3, conductance=2e-3, samples=40):
    """A node driven by a sine, its current that of a capacitance farads(t) and a loss."""
    time = np.arange(0, stop, 1 / (samples * FREQUENCY))
    omega = 2 * np.pi * FREQUENCY
    volts = swing * np.sin(omega * time + 0.3)
    current = farads(time) * swing * omega * np.cos(omega * time + 0.3) + conductance * volts
    return time, volts, current


def test_sliding_capacitance_of_a_fixed_capacitor():
    time, volts, current = switched_node(lambda t: np.full(t.shape, 0.7 * PF), 10 * NS)
    centres, farads = blocks.sliding_capacitance(time, volts, current, FREQUENCY)
    assert farads == pytest.approx(0.7 * PF, rel=2e-3)
    assert centres[0] == pytest.approx(2 / FREQUENCY) and np.all(np.diff(centres) > 0)


def test_sliding_capacitance_follows_a_step_and_its_sign():
    time, volts, current = switched_node(lambda t: np.where(t < 20 * NS, 0.5 * PF, 1.0 * PF), 40 * NS)
    centres, farads = blocks.sliding_capacitance(time, volts, current, FREQUENCY)
    assert farads[centres < 19 * NS] == pytest.approx(0.5 * PF, rel=2e-3)
    assert farads[centres > 21 * NS] == pytest.approx(1.0 * PF, rel=2e-3)
    _, reversed_current = blocks.sliding_capacitance(time, volts, -current, FREQUENCY)
    assert reversed_current[0] == pytest.approx(-0.5 * PF, rel=2e-3)


def test_sliding_capacitance_on_uneven_time_points():
    time, volts, current = switched_node(lambda t: np.full(t.shape, 0.7 * PF), 10 * NS, samples=400)
    keep = np.sort(np.random.default_rng(5).choice(time.size, time.size // 8, replace=False))
    keep[0] = 0
    _, farads = blocks.sliding_capacitance(time[keep], volts[keep], current[keep], FREQUENCY)
    assert np.median(farads) == pytest.approx(0.7 * PF, rel=1e-2)


@pytest.mark.parametrize("garble", ["short", "flat", "nan", "missing", "mismatch"])
def test_sliding_capacitance_refuses_garbled_records(garble):
    time, volts, current = switched_node(lambda t: np.full(t.shape, 0.7 * PF), 10 * NS)
    if garble == "short":
        time, volts, current = time[:50], volts[:50], current[:50]
    elif garble == "flat":
        volts = np.zeros_like(volts)
    elif garble == "nan":
        current[100] = np.nan
    elif garble == "missing":
        current = None
    else:
        current = current[:-1]
    with pytest.raises(MeasurementError):
        blocks.sliding_capacitance(time, volts, current, FREQUENCY)


def exponential(start, end, edge, tau):
    return lambda t: start + (end - start) * np.where(t < edge, 0.0, 1 - np.exp(-(t - edge) / tau))


@pytest.mark.parametrize("start, end", [(0.5 * PF, 1.0 * PF), (1.0 * PF, 0.5 * PF)])
def test_step_share_of_an_exponential_in_both_directions(start, end):
    tau = 20 * NS
    time, volts, current = switched_node(exponential(start, end, 50 * NS, tau), 300 * NS, samples=16)
    centres, farads = blocks.sliding_capacitance(time, volts, current, FREQUENCY)
    times, share, change = blocks.step_share(centres, farads, 50 * NS, centres[-1])
    assert change == pytest.approx(end - start, rel=1e-3)
    assert share[0] == pytest.approx(0, abs=0.02) and share[-1] == pytest.approx(1, abs=0.01)
    assert blocks.transition(times, share) == pytest.approx(tau * np.log(9), rel=0.02)
    assert blocks.share_time(times, share, 0.5) == pytest.approx(tau * np.log(2), rel=0.03)


def test_step_share_refuses_a_step_that_falls_back():
    times = np.arange(0, 100) * NS
    farads = np.where(times < 30 * NS, 1 * PF, 2 * PF)
    farads[60] = 1.5 * PF
    with pytest.raises(MeasurementError, match="falls back"):
        blocks.step_share(times, farads, 30 * NS, 99 * NS)


def test_step_share_refuses_a_step_still_moving():
    times = np.arange(0, 100) * NS
    farads = PF * (1 + np.where(times < 30 * NS, 0.0, 1 - np.exp(-(times - 30 * NS) / (20 * NS))))
    with pytest.raises(MeasurementError, match="still moves"):
        blocks.step_share(times, farads, 30 * NS, 99 * NS)
    assert blocks.step_share(times, farads, 30 * NS, 99 * NS, span=2 * NS)[1][-1] == pytest.approx(1, abs=0.05)


def test_step_share_refuses_no_step_and_a_step_off_the_record():
    times = np.arange(0, 100) * NS
    with pytest.raises(MeasurementError, match="does not step"):
        blocks.step_share(times, np.full(100, PF), 30 * NS, 99 * NS)
    with pytest.raises(MeasurementError, match="does not fit"):
        blocks.step_share(times, np.where(times < 30 * NS, PF, 2 * PF), 5 * NS, 99 * NS)
    with pytest.raises(MeasurementError, match="does not fit"):
        blocks.step_share(times, np.where(times < 30 * NS, PF, 2 * PF), 30 * NS, 120 * NS)


def test_share_time_of_a_ramp():
    times = np.arange(0, 11) * NS
    share = np.linspace(0, 1, 11)
    assert blocks.share_time(times, share, 0.25) == pytest.approx(2.5 * NS)
    assert blocks.transition(times, share) == pytest.approx(8 * NS)
    with pytest.raises(MeasurementError, match="never reaches"):
        blocks.share_time(times, share * 0.8, 0.9)


def bank_record(path, taus, polarity=1, bits=blocks.BANK_BITS, off_at=15 * NS, on_at=120 * NS, stop=200 * NS,
                swapped=False):
    """A bank_steps record: each bit's differential swing, its current and its code, off at off_at and on again
    at on_at, the capacitance moving exponentially with taus[bit] = (off, on)."""
    time = np.arange(0, stop, 1 / (16 * FREQUENCY))
    omega = 2 * np.pi * FREQUENCY
    columns = []
    for bit in range(bits):
        change = (1 + bit) * 30e-15
        off = np.where(time < off_at, 0.0, 1 - np.exp(-(time - off_at) / taus[bit][0]))
        on = np.where(time < on_at, 0.0, 1 - np.exp(-(time - on_at) / taus[bit][1]))
        reached = 1 - np.exp(-(on_at - off_at) / taus[bit][0])
        farads = 100e-15 + change * (1 - off) + change * polarity * reached * on
        volts = 0.6 * np.sin(omega * time)
        current = farads * 0.6 * omega * np.cos(omega * time)
        code = 1.2 * ((time < off_at) | (time >= on_at))
        if swapped:
            code = 1.2 - code
        columns += [volts, current, code]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def fake_bank_run(taus, **options):
    def run(deck, folder, name):
        assert "set num_threads=1" in deck and deck.count("sg13g2_buf_2") == blocks.BANK_BITS
        folder.mkdir(parents=True, exist_ok=True)
        bank_record(folder / f"{name}.txt", taus, **options)
        return ""
    return run


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setattr(spice, "corner", lambda: dict(name="tt", vdd=1.2, vdd25=2.5))


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt capbank b0 b1 b2 b3 p n vdd25 vdd vss\n.ends capbank\n")
    return path


def test_bank_steps_of_known_time_constants(monkeypatch, tmp_path, corner, cells):
    taus = [(5 * NS, 2 * NS), (8 * NS, 3 * NS), (12 * NS, 4 * NS), (20 * NS, 6 * NS)]
    monkeypatch.setattr(spice, "run", fake_bank_run(taus))
    steps = blocks.bank_steps("h", cells, tmp_path)
    assert sorted(steps) == [0, 1, 2, 3]
    for bit, (off, on) in enumerate(taus):
        assert blocks.transition(*steps[bit]["off"]) == pytest.approx(off * np.log(9), rel=0.1)
        assert blocks.transition(*steps[bit]["on"]) == pytest.approx(on * np.log(9), rel=0.15)


def test_bank_steps_refuse_a_bit_that_loses_capacitance_when_on(monkeypatch, tmp_path, corner, cells):
    monkeypatch.setattr(spice, "run", fake_bank_run([(5 * NS, 2 * NS)] * 4, polarity=-1))
    with pytest.raises(MeasurementError, match="turning on by -"):
        blocks.bank_steps("h", cells, tmp_path)


def test_bank_steps_refuse_a_missing_bit(monkeypatch, tmp_path, corner, cells):
    monkeypatch.setattr(spice, "run", fake_bank_run([(5 * NS, 2 * NS)] * 3, bits=3))
    with pytest.raises(spice.SimulationError, match="vectors"):
        blocks.bank_steps("h", cells, tmp_path)


def test_bank_steps_refuse_codes_in_the_wrong_order(monkeypatch, tmp_path, corner, cells):
    monkeypatch.setattr(spice, "run", fake_bank_run([(5 * NS, 2 * NS)] * 4, swapped=True))
    with pytest.raises(MeasurementError, match="code edges"):
        blocks.bank_steps("h", cells, tmp_path)


# switching figures

def ramp(end):
    """A step reached linearly from the edge to end (s)."""
    times = np.linspace(0, 40 * NS, 401)
    return times, np.clip(times / end, 0, 1)


def ramps(ends):
    return {bit: {"off": ramp(off), "on": ramp(on)} for bit, (off, on) in enumerate(ends)}


def test_switching_times_of_ramps():
    times = blocks.switching_times(ramps([(10 * NS, 20 * NS), (4 * NS, 2 * NS)]))
    assert times[0]["off"] == pytest.approx(9 * NS) and times[0]["on"] == pytest.approx(18 * NS)
    assert times[1]["off"] == pytest.approx(3.6 * NS) and times[1]["on"] == pytest.approx(1.8 * NS)


@pytest.mark.parametrize("ends", [[(10 * NS, 20 * NS), (4 * NS, 2 * NS)], [(4 * NS, 2 * NS), (20 * NS, 10 * NS)]])
def test_switch_time_is_the_slowest_bit_either_way(ends):
    assert blocks.switch_time(ramps(ends)) == pytest.approx(18 * NS)


def test_switch_skew_pairs_a_bit_turning_on_with_any_bit_turning_off():
    # bit 0 on at 18 ns against bit 1 off at 3.6 ns, in both orders of the bits
    assert blocks.switch_skew(ramps([(10 * NS, 20 * NS), (4 * NS, 2 * NS)])) == pytest.approx(14.4 * NS)
    assert blocks.switch_skew(ramps([(4 * NS, 2 * NS), (10 * NS, 20 * NS)])) == pytest.approx(14.4 * NS)
    # off slower than on: bit 1 off at 18 ns against bit 0 on at 1.8 ns
    assert blocks.switch_skew(ramps([(4 * NS, 2 * NS), (20 * NS, 10 * NS)])) == pytest.approx(16.2 * NS)
    assert blocks.switch_skew(ramps([(5 * NS, 5 * NS)] * 4)) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("garble", ["empty", "no_on", "nan", "short", "never"])
def test_switching_figures_refuse_garbled_steps(garble):
    steps = ramps([(10 * NS, 20 * NS), (4 * NS, 2 * NS)])
    if garble == "empty":
        steps = {}
    elif garble == "no_on":
        del steps[1]["on"]
    elif garble == "nan":
        steps[0]["on"][1][5] = np.nan
    elif garble == "short":
        steps[0]["off"] = (steps[0]["off"][0][:-1], steps[0]["off"][1])
    else:
        steps[1]["off"] = (steps[1]["off"][0], steps[1]["off"][1] * 0.5)
    for figure in (blocks.switch_time, blocks.switch_skew):
        with pytest.raises(MeasurementError):
            figure(steps)


# quality at full swing

def lossy_node(farads, conductance, stop=12 * NS, samples=64):
    time = np.arange(0, stop, 1 / (samples * FREQUENCY))
    omega = 2 * np.pi * FREQUENCY
    volts = 0.8 * np.sin(omega * time + 0.4)
    return time, volts, farads * 0.8 * omega * np.cos(omega * time + 0.4) + conductance * volts


@pytest.mark.parametrize("conductance, expected", [(0.25e-3, 82.4), (0.5e-3, 41.2)])
def test_quality_of_a_lossy_capacitor(conductance, expected):
    time, volts, current = lossy_node(PF, conductance)
    assert blocks.quality(time, volts, current, FREQUENCY, 6 * NS) == pytest.approx(expected, rel=2e-3)


def test_quality_reads_only_after_its_start():
    time, volts, current = lossy_node(PF, 0.25e-3)
    current = np.where(time < 6 * NS, 3 * current, current)
    assert blocks.quality(time, volts, current, FREQUENCY, 6 * NS) == pytest.approx(82.4, rel=2e-3)


@pytest.mark.parametrize("garble", ["gain", "inductor", "late", "nan", "missing", "flat"])
def test_quality_refuses_garbled_records(garble):
    time, volts, current = lossy_node(PF, 0.25e-3)
    start = 6 * NS
    if garble == "gain":
        current = lossy_node(PF, -0.25e-3)[2]
    elif garble == "inductor":
        current = -current
    elif garble == "late":
        start = 20 * NS
    elif garble == "nan":
        current[700] = np.nan
    elif garble == "missing":
        current = None
    else:
        volts = np.zeros_like(volts)
    with pytest.raises(MeasurementError):
        blocks.quality(time, volts, current, FREQUENCY, start)


def fake_quality_run(off, on, columns=4):
    def run(deck, folder, name):
        assert "set num_threads=1" in deck and deck.count("capbank") == 2
        assert "xbank_off 0 0 0 0 " in deck and "xbank_on vdd vdd vdd vdd " in deck
        folder.mkdir(parents=True, exist_ok=True)
        stop = blocks.QUALITY_CYCLES / blocks.BANK_HZ
        records = [lossy_node(0.2 * PF, off, stop), lossy_node(0.6 * PF, on, stop)]
        values = [value for time, volts, current in records for value in (time, volts, time, current)]
        np.savetxt(folder / f"{name}.txt", np.column_stack(values[:2 * columns]))
        return ""
    return run


def test_bank_quality_reads_each_bank(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_quality_run(0.05e-3, 1e-3))
    found = blocks.bank_quality("h", "n", tmp_path)
    omega = 2 * np.pi * blocks.BANK_HZ
    assert found["off"] == pytest.approx(omega * 0.2 * PF / 0.05e-3, rel=2e-3)
    assert found["on"] == pytest.approx(omega * 0.6 * PF / 1e-3, rel=2e-3)


def test_bank_quality_refuses_a_missing_vector(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_quality_run(0.05e-3, 1e-3, columns=3))
    with pytest.raises(spice.SimulationError, match="vectors"):
        blocks.bank_quality("h", "n", tmp_path)


# all of it

@pytest.fixture
def every_block(monkeypatch):
    monkeypatch.setattr(blocks, "charge_curve", lambda h, n, f, trim, **plan: dict(
        offsets=np.array([-10e-12, 10e-12]) if trim == 16 else [trim],
        charges=np.array([-13 * FC, 7 * FC]) if trim == 16 else [trim * FC]))
    monkeypatch.setattr(blocks, "bank_steps", lambda h, n, f: {0: "bank"})
    monkeypatch.setattr(blocks, "bank_quality", lambda h, n, f: dict(off=80.0, on=20.0))
    monkeypatch.setattr(blocks, "covering_bands", lambda h, n, f, workers: (VTUNES, {6: "six", 7: "seven", 5: "five"}))
    monkeypatch.setattr(blocks, "control_capacitance", lambda h, n, f, band, vtunes: np.full(len(vtunes), band * PF))
    monkeypatch.setattr(blocks.dtc, "characterise", lambda h, n, f, fines: dict(
        range_ps=1000.0, fine=dict(delays_ps=[0.0, 0.7], codes=list(fines))))
    monkeypatch.setattr(blocks, "hold_taps", lambda f: dict(low=0.5, middle=0.6, high=0.7))
    monkeypatch.setattr(blocks.pump, "filter_values", lambda h, n, f: dict(r1=14e3, c1=30 * PF, c2=2.4 * PF))
    monkeypatch.setattr(blocks.arbiter, "trim_sweep", lambda h, n, f, trim, zero=False: dict(
        flip=trim * 0.7 * PS, span=(trim * 0.7 * PS - PS, trim * 0.7 * PS), **({"zero": 2 * PS} if zero else {})))
    monkeypatch.setattr(blocks, "zero_offset", lambda h, n, f, vout: vout * 1e-11)


def test_measure_gathers_every_block(every_block, tmp_path):
    result = blocks.measure("h", "n", tmp_path, trims=(31, 16))
    assert set(result) == {"filter", "taps", "varactor", "bands", "bank", "bank_quality", "charge", "dtc", "fine",
                           "arbiter", "zeros"}
    assert result["bank_quality"] == dict(off=80.0, on=20.0)
    assert result["charge"][31]["charges"] == [31 * FC] and list(result["charge"]) == [31, 16]
    assert result["zeros"]["volts"] == [0.43, 0.6, 0.77] and result["zeros"]["offsets"][2] == pytest.approx(7.7e-12)
    assert result["zeros"]["offsets"][1] == pytest.approx(3e-12)
    assert result["fine"]["delays_ps"][1] == 0.7 and result["arbiter"]["step_ps"] == pytest.approx(0.7)
    assert result["fine"]["codes"] == list(blocks.dtc.FINE_CODES) and "fine" not in result["dtc"]
    assert result["arbiter"]["offset_ps"] == pytest.approx(64 * 0.7 - 2)
    assert result["varactor"]["band"] == 6 and result["varactor"]["farads"][0] == pytest.approx(6 * PF)
    assert result["bands"]["freqs"][7] == "seven" and result["taps"]["high"] == 0.7


def test_measure_needs_the_curve_that_gives_the_middle_zero(every_block, tmp_path):
    with pytest.raises(MeasurementError, match="trim 16"):
        blocks.measure("h", "n", tmp_path, trims=(31, 0))


def test_measure_fails_with_any_block(every_block, monkeypatch, tmp_path):
    def broken(h, n, f, fines=()):
        raise spice.SimulationError("dtc deck failed")
    monkeypatch.setattr(blocks.dtc, "characterise", broken)
    with pytest.raises(spice.SimulationError, match="dtc deck failed"):
        blocks.measure("h", "n", tmp_path)


@pytest.mark.parametrize("curves, band", [({4: 0, 5: 0, 6: 0}, 5), ({6: 0, 4: 0, 5: 0, 7: 0}, 6), ({9: 0}, 9)])
def test_middle_band(curves, band):
    assert blocks.middle_band(curves) == band


@pytest.mark.parametrize("curves", [{}, None, {"x": 0}, {17: 0}])
def test_middle_band_refuses_garbled_bands(curves):
    with pytest.raises(MeasurementError):
        blocks.middle_band(curves)


def test_followers_start_once_their_blocks_are_in(every_block, tmp_path):
    seen = []

    def follower(results):
        seen.append(set(results))
        return results["taps"]["high"]
    figures, followed = blocks.measure_then("h", "n", tmp_path, [("after", ("taps", "filter"), follower)],
                                            trims=(31, 16))
    assert followed == {"after": 0.7} and {"taps", "filter"} <= seen[0]
    assert set(figures) == set(blocks.measure("h", "n", tmp_path, trims=(31, 16)))
    with pytest.raises(MeasurementError):
        blocks.measure_then("h", "n", tmp_path, [("never", ("nothing",), follower)], trims=(31, 16))

    def failing(results):
        raise MeasurementError("follower failed")
    with pytest.raises(MeasurementError, match="follower failed"):
        blocks.measure_then("h", "n", tmp_path, [("bad", ("taps",), failing)], trims=(31, 16))


def test_measure_loop_runs_the_linear_loop_alone(every_block, monkeypatch, tmp_path):
    def never(*args, **kwargs):
        raise AssertionError("a block that the linear loop does not need was measured")
    for module, name in ((blocks.dtc, "characterise"), (blocks.arbiter, "trim_sweep"), (blocks, "bank_steps"),
                         (blocks, "bank_quality"), (blocks, "zero_offset")):
        monkeypatch.setattr(module, name, never)
    result = blocks.measure_loop("h", "n", tmp_path, trims=(16, 24))
    assert set(result) == {"filter", "taps", "varactor", "bands", "charge"}
    assert sorted(result["charge"]) == [16, 24] and result["varactor"]["band"] == 6


def test_tasks_keep_to_the_workers_and_followers_go_first():
    import threading
    import time
    lock, running, most, order = threading.Lock(), [0], [0], []

    def task(name, seconds=0.02):
        def run(*_):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
                order.append(name)
            time.sleep(seconds)
            with lock:
                running[0] -= 1
            return name
        return run
    tasks = {name: task(name) for name in ("first", "second", "third", "fourth", "fifth", "sixth")}
    results, followed = blocks.run_tasks(tasks, [("after", ("first",), task("after"))], workers=2)
    assert most[0] == 2 and results["sixth"] == "sixth" and followed == {"after": "after"}
    assert order.index("after") < order.index("fourth")

    most[0] = 0
    blocks.run_tasks(tasks, workers=1)
    assert most[0] == 1
    with pytest.raises(MeasurementError):
        blocks.run_tasks(tasks, workers=0)


def test_tasks_take_the_core_budget(monkeypatch):
    monkeypatch.setattr(spice, "cores", lambda: 3)
    import threading
    seen = set()
    barrier = threading.Barrier(3, timeout=5)

    def task():
        seen.add(threading.get_ident())
        barrier.wait()
    blocks.run_tasks({index: task for index in range(3)})
    assert len(seen) == 3
