import numpy as np
import pytest

from suisen import cosim, dtc, loop, pump, spice, vco
from suisen.measure import MeasurementError

REFERENCE = loop.REFERENCE_HZ
TAPS = {"middle": 0.6, "high": 0.7, "low": 0.5}
KV = 52.5e6
K2 = 8e6


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SUISEN_CORNER"):
        monkeypatch.delenv(name, raising=False)


def curves(kv=KV, k2=K2, dead=None):
    """Oscillator frequencies of band b, REFERENCE * (24 + 0.22 b) at 0.6 V, with the gain kv and the curvature k2
    at the divider input. dead maps a band to the voltage above which it does not oscillate."""
    calls = []

    def tuning_curve(header, cells, folder, band, volts):
        volts = np.asarray(volts, dtype=float)
        calls.append((band, volts.tolist()))
        half = REFERENCE * (12 + 0.11 * band) + kv * (volts - 0.6) + k2 * (volts - 0.6) ** 2
        if dead and band in dead:
            half = np.where(volts > dead[band], np.nan, half)
        return 2 * half

    return tuning_curve, calls


def landing(monkeypatch, taps=TAPS, **options):
    tuning_curve, calls = curves(**options)
    monkeypatch.setattr(vco, "tuning_curve", tuning_curve)
    return loop.landing("header", "cells", "folder", taps), calls


def quantised(word):
    return int(word) + cosim.frac_word(word) / (1 << 24)


# landing

@pytest.mark.parametrize("kv, k2", [(KV, K2), (-40e6, -5e6)])
def test_landing_at_the_middle_tap(monkeypatch, kv, k2):
    # at 0.6 V band 12 gives 13.32 and band 13 gives 13.43, whose fraction lies nearer the middle
    land, calls = landing(monkeypatch, kv=kv, k2=k2)
    assert (land["tap"], land["band"], land["vtune"]) == ("middle", 13, 0.6)
    assert land["word"] == pytest.approx(quantised(13.43), abs=1e-12)
    assert land["f0"] == pytest.approx(13.43 * REFERENCE, rel=1e-12)
    assert land["kv"] == pytest.approx(kv, rel=1e-6)
    assert land["k2"] == pytest.approx(k2, rel=1e-6)

    # every band at the taps in the order given, then the chosen band over the usable range
    assert sorted(calls[:16]) == [(band, [0.6, 0.7, 0.5]) for band in range(16)]
    assert calls[16:] == [(13, vco.usable_range(1.2).tolist())]


def test_local_curve_is_fitted_about_the_tap(monkeypatch):
    # at 0.7 V band 13 is past 13.44, so band 12 lands at 13.362 plus the curvature's share
    land, _ = landing(monkeypatch, taps={"high": 0.7, "middle": 0.6})
    assert (land["tap"], land["band"], land["vtune"]) == ("high", 12, 0.7)
    word = 12 + 0.11 * 12 + (KV * 0.1 + K2 * 0.01) / REFERENCE
    assert land["word"] == pytest.approx(quantised(word), abs=1e-12)
    assert land["kv"] == pytest.approx(KV + 2 * K2 * 0.1, rel=1e-6)
    assert land["k2"] == pytest.approx(K2, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_landing_takes_the_first_usable_tap_in_the_order_given(monkeypatch, order):
    taps = dict(list({"middle": 0.6, "high": 0.7}.items())[::order])
    land, _ = landing(monkeypatch, taps=taps)
    assert land["tap"] == list(taps)[0]
    assert (land["band"], land["vtune"]) == {"middle": (13, 0.6), "high": (12, 0.7)}[land["tap"]]


def test_landing_band_that_stops_oscillating_fails(monkeypatch):
    with pytest.raises(spice.SimulationError, match="band 13 does not oscillate"):
        landing(monkeypatch, dead={13: 0.85})


def test_landing_without_an_oscillating_band_fails(monkeypatch):
    with pytest.raises(MeasurementError):
        landing(monkeypatch, dead={band: 0.0 for band in range(16)})


# start values

def settled_values(vtune=0.6):
    values = {node: 0.1 + 0.01 * index for index, node in enumerate(loop.held_probes())}
    return values | {"vtune": vtune, "xcp.pbias": 0.62, "xcp.pcas": 0.35, "xcp.tap": vtune}


def plant(monkeypatch, lift, name="hold.txt"):
    """A run whose probed nodes end at their .ic start values plus lift (V), and plus vdd for the pump gates
    decoupled to vdd, written as the hold deck or the transistor run writes them."""
    starts = []

    def run(text, folder, deck_name):
        line = next(line for line in text.splitlines() if line.startswith(".ic "))
        start = {word[2:word.index(")")]: float(word.split("=")[1]) for word in line.split()[1:]}
        starts.append(start)
        reached = [value + lift + (1.2 if node.split(".")[-1] in ("pbias", "pcas") else 0.0)
                   for node, value in start.items()]
        if name == "hold.txt":
            reached.append(start["vtune"])
        time = np.linspace(0, 5e-9, 101)
        np.savetxt(folder / name, np.column_stack([part for value in reached for part in (time, np.full(101, value))]))
        return ""

    monkeypatch.setattr(spice, "run", run)
    return starts


@pytest.mark.parametrize("lift", [3e-3, -3e-3])
def test_start_values_take_the_ramp_out(monkeypatch, tmp_path, lift):
    settled = settled_values()
    starts = plant(monkeypatch, lift)
    start = loop.start_values(tmp_path, band=13, tap="middle", trim=16, settled=settled, passes=2)

    # the gates decoupled to vdd start a supply below, and every node but the off levels less the lift
    assert starts[0]["xcp.pbias"] == pytest.approx(0.62 - 1.2, abs=1e-6)
    assert start["vtune"] == pytest.approx(0.6 - lift, abs=1e-6)
    assert start["xcp.pbias"] == pytest.approx(0.62 - 1.2 - lift, abs=1e-6)
    assert start["xcp.up_off"] == pytest.approx(settled["xcp.up_off"], abs=1e-6)
    assert len(starts) == 2


def test_start_values_that_do_not_converge_fail(monkeypatch, tmp_path):
    plant(monkeypatch, 3e-3)
    with pytest.raises(spice.SimulationError, match="held nodes miss"):
        loop.start_values(tmp_path, band=13, tap="middle", trim=16, settled=settled_values(), passes=1)


def test_full_start_values_take_the_miss_out(monkeypatch, tmp_path):
    held = {"vtune": 0.6, "xtop.xlpf.c1_top": 0.6, "xtop.xcp.up_off": 0.8}
    monkeypatch.setattr(loop, "transistor_deck", lambda folder, settings, word, stop, probes: (
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in settings["start"].items())))
    starts = plant(monkeypatch, -2e-3, name="start.txt")
    (tmp_path / "start").mkdir()
    start = loop.full_start_values(tmp_path / "start", dict(start=held, word=13.43), held, passes=2)
    assert start == pytest.approx({"vtune": 0.602, "xtop.xlpf.c1_top": 0.602, "xtop.xcp.up_off": 0.8}, abs=1e-6)
    assert starts[1]["vtune"] == pytest.approx(0.602, abs=1e-6)


# preset

FINE_STEP = 0.7e-12


def fake_characterise(header, cells, folder):
    return dict(fine_step_ps=FINE_STEP * 1e12, tap_weight=94.6, range_ps=1088.0)


def preset(monkeypatch, tmp_path, kv, ramp):
    calls = []
    trims = {}

    def hold_state(folder, tap, band=0, trim=16):
        calls.append(("hold", tap, trim))
        trims[tap] = trim
        return settled_values(TAPS[tap]) | {"xlpf.c1_top": 0.5 + trim * 1e-3}

    def start_values(folder, band, tap, trim, settled):
        calls.append(("start", band, tap, trim, settled["xlpf.c1_top"]))
        return {node: value - 1e-3 for node, value in settled.items() if node != "xcp.tap"}

    def full_start_values(folder, settings, held):
        calls.append(("full", settings["gain"], settings["tap_weight"], held["xtop.xlpf.c1_top"]))
        return {node: value + 2e-3 for node, value in settings["start"].items()}

    tuning_curve, _ = curves(kv=kv)
    monkeypatch.setattr(vco, "tuning_curve", tuning_curve)
    monkeypatch.setattr(dtc, "characterise", fake_characterise)
    monkeypatch.setattr(loop, "hold_state", hold_state)
    monkeypatch.setattr(loop, "start_values", start_values)
    monkeypatch.setattr(loop, "full_start_values", full_start_values)
    monkeypatch.setattr(pump, "filter_values", lambda header, cells, folder: (14e3, 1e-10, 1e-11))
    return loop.preset("header", "cells", tmp_path, ramp=ramp), calls


@pytest.mark.parametrize("scale, expected", [(1.0, 16), (1.5, 5), (2.0, 0)])
def test_preset_trims_the_pump_from_the_measured_gain(monkeypatch, tmp_path, scale, expected):
    # 1.5 times the gain asks for two thirds of the current, twice the gain for less than code 0 gives
    kv = scale * loop.LOOP_GAIN_TARGET * 13.43 / loop.ICP_NOMINAL
    settings, calls = preset(monkeypatch, tmp_path, kv, ramp=False)
    assert settings["trim"] == expected
    assert calls[:3] == [("hold", tap, 16) for tap in TAPS]
    assert calls[3:] == [("hold", "middle", expected)]


def test_preset_values(monkeypatch, tmp_path):
    kv = loop.LOOP_GAIN_TARGET * 13.43 / loop.ICP_NOMINAL
    settings, _ = preset(monkeypatch, tmp_path, kv, ramp=False)
    assert (settings["tap"], settings["band"], settings["vtune"]) == ("middle", 13, 0.6)
    assert settings["gain"] == round(1 / (settings["word"] * REFERENCE * FINE_STEP))
    assert settings["gain"] == 851
    assert settings["tap_weight"] == 95
    assert settings["filter"] == (14e3, 1e-10, 1e-11)

    # without the ramp the run starts at the held state of the trim that was set, in the run's names
    assert settings["start"]["vtune"] == 0.6
    assert settings["start"]["xtop.xlpf.c1_top"] == pytest.approx(0.516)
    assert settings["start"]["xtop.xcp.pbias"] == 0.62
    assert set(settings["start"]) == set(loop.held_probes().values())


def test_preset_with_the_ramp_corrects_twice(monkeypatch, tmp_path):
    kv = loop.LOOP_GAIN_TARGET * 13.43 / loop.ICP_NOMINAL
    settings, calls = preset(monkeypatch, tmp_path, kv, ramp=True)
    assert calls[4] == ("start", 13, "middle", 16, pytest.approx(0.516))
    assert calls[5] == ("full", 0, 0, pytest.approx(0.516))
    assert settings["start"]["xtop.xlpf.c1_top"] == pytest.approx(0.516 - 1e-3 + 2e-3)
    assert settings["gain"] == 851


def test_preset_with_a_falling_gain_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        preset(monkeypatch, tmp_path, -KV, ramp=False)
