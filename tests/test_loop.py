import numpy as np
import pytest

from suisen import blocks, cosim, deck, dtc, hold, loop, model, preset, pump, spice, vco
from suisen.measure import MeasurementError

REFERENCE = deck.REFERENCE_HZ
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
    return preset.landing("header", "cells", "folder", taps), calls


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
    values = {node: 0.1 + 0.01 * index for index, node in enumerate(hold.held_probes())}
    return values | {"vtune": vtune, "xcp.pbias": 0.62, "xcp.pcas": 0.35, "xcp.tap": vtune}


def plant(monkeypatch, lift, name="hold.txt"):
    """A run whose probed nodes end at their .ic start values plus lift (V), and plus vdd for the pump gates
    decoupled to vdd, written as the hold deck or the transistor run writes them."""
    starts = []

    def run(text, folder, deck_name):
        line = next(line for line in text.splitlines() if line.startswith(".ic "))
        start = {word[2:word.index(")")]: float(word.split("=")[1]) for word in line.split()[1:]}
        starts.append(start)
        reached = [value + lift + (1.2 if hold.PUMP_GATES.get(node.split(".")[-1]) == "vdd" else 0.0)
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
    start = preset.start_values(tmp_path, band=13, tap="middle", trim=16, settled=settled, passes=2)

    # the gates decoupled to vdd start a supply below, and every node but the off levels less the lift
    assert starts[0]["xcp.pbias"] == pytest.approx(0.62 - 1.2, abs=1e-6)
    assert start["vtune"] == pytest.approx(0.6 - lift, abs=1e-6)
    assert start["xcp.pbias"] == pytest.approx(0.62 - 1.2 - lift, abs=1e-6)
    assert start["xcp.up_off"] == pytest.approx(settled["xcp.up_off"], abs=1e-6)
    assert len(starts) == 2


def test_start_values_stop_once_converged(monkeypatch, tmp_path):
    # 0.3 mV is within a quarter of the tolerance, so one pass is enough; 0.6 mV is not
    starts = plant(monkeypatch, 0.3e-3)
    preset.start_values(tmp_path, band=13, tap="middle", trim=16, settled=settled_values(), passes=6)
    assert len(starts) == 1
    starts = plant(monkeypatch, 0.6e-3)
    preset.start_values(tmp_path, band=13, tap="middle", trim=16, settled=settled_values(), passes=6)
    assert len(starts) == 2


def test_converged_judges_the_held_nodes_and_the_gates_apart():
    assert preset.converged({"vtune": 0.4e-3, "xcp.ncas": 15e-3, "xcp.up_off": 30e-3}, 20e-3)
    assert not preset.converged({"vtune": 0.4e-3, "xcp.ncas": 15e-3}, 5e-3)
    assert not preset.converged({"vtune": 0.4e-3, "xlpf.c1_top": -0.6e-3, "xcp.ncas": 1e-3}, 20e-3)


def test_start_values_that_do_not_converge_fail(monkeypatch, tmp_path):
    plant(monkeypatch, 3e-3)
    with pytest.raises(spice.SimulationError, match="held nodes miss"):
        preset.start_values(tmp_path, band=13, tap="middle", trim=16, settled=settled_values(), passes=1)


def test_full_start_values_take_the_miss_out(monkeypatch, tmp_path):
    held = {"vtune": 0.6, "xtop.xlpf.c1_top": 0.6, "xtop.xcp.up_off": 0.8}
    monkeypatch.setattr(preset, "transistor_deck", lambda folder, settings, word, stop, probes: (
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in settings["start"].items())))
    starts = plant(monkeypatch, -2e-3, name="start.txt")
    (tmp_path / "start").mkdir()
    start = preset.full_start_values(tmp_path / "start", dict(start=held, word=13.43), held, passes=3)
    assert start == pytest.approx({"vtune": 0.602, "xtop.xlpf.c1_top": 0.602, "xtop.xcp.up_off": 0.8}, abs=1e-6)
    assert starts[1]["vtune"] == pytest.approx(0.602, abs=1e-6)

    # the second pass finds no miss, so there is no third
    assert len(starts) == 2


# preset

FINE_STEP = 0.7e-12


def fixed_path(folder):
    return 131.6e-12


def fake_characterise(header, cells, folder):
    return dict(fine_step_ps=FINE_STEP * 1e12, tap_weight=94.6, range_ps=1088.0)


def run_preset(monkeypatch, tmp_path, kv, ramp):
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
        calls.append(("full", settings["gain"], settings["tap_weight"], settings["lead_ps"],
                      held["xtop.xlpf.c1_top"]))
        return {node: value + 2e-3 for node, value in settings["start"].items()}

    def control_capacitance(header, netlist, folder, band, vtunes):
        calls.append(("cvar", band, list(vtunes)))
        return np.array([1.25e-12])

    tuning_curve, _ = curves(kv=kv)
    monkeypatch.setattr(vco, "tuning_curve", tuning_curve)
    monkeypatch.setattr(dtc, "characterise", fake_characterise)
    monkeypatch.setattr(hold, "hold_state", hold_state)
    monkeypatch.setattr(preset, "hold_state", hold_state)
    monkeypatch.setattr(preset, "start_values", start_values)
    monkeypatch.setattr(preset, "full_start_values", full_start_values)
    monkeypatch.setattr(pump, "filter_values", lambda header, cells, folder: (14e3, 1e-10, 1e-11))
    monkeypatch.setattr(blocks, "control_capacitance", control_capacitance)
    monkeypatch.setattr(preset, "reference_path", fixed_path)
    return preset.preset("header", "cells", tmp_path, ramp=ramp), calls


@pytest.mark.parametrize("scale, expected", [(1.0, 16), (1.5, 5), (2.0, 0)])
def test_preset_trims_the_pump_from_the_measured_gain(monkeypatch, tmp_path, scale, expected):
    # 1.5 times the gain asks for two thirds of the current, twice the gain for less than code 0 gives
    kv = scale * loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, calls = run_preset(monkeypatch, tmp_path, kv, ramp=False)
    assert settings["trim"] == expected
    assert calls[:3] == [("hold", tap, 16) for tap in TAPS]
    assert calls[3:] == [("hold", "middle", expected), ("cvar", 13, [0.6])]


def test_preset_values(monkeypatch, tmp_path):
    kv = loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, _ = run_preset(monkeypatch, tmp_path, kv, ramp=False)
    assert (settings["tap"], settings["band"], settings["vtune"]) == ("middle", 13, 0.6)
    assert settings["gain"] == round(1 / (settings["word"] * REFERENCE * FINE_STEP))
    assert settings["gain"] == 851
    assert settings["tap_weight"] == 95
    assert settings["filter"] == (14e3, 1e-10, 1e-11)

    # the varactor at the landing band and voltage, and the lead of 50 ps past the reference path
    assert settings["cvar"] == 1.25e-12
    assert settings["reference_path"] == 131.6e-12
    assert settings["lead_ps"] == 182

    # without the ramp the run starts at the held state of the trim that was set, in the run's names
    assert settings["start"]["vtune"] == 0.6
    assert settings["start"]["xtop.xlpf.c1_top"] == pytest.approx(0.516)
    assert settings["start"]["xtop.xcp.pbias"] == 0.62
    assert set(settings["start"]) == set(hold.held_probes().values())


def test_preset_with_the_ramp_corrects_twice(monkeypatch, tmp_path):
    kv = loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, calls = run_preset(monkeypatch, tmp_path, kv, ramp=True)
    assert calls[4] == ("start", 13, "middle", 16, pytest.approx(0.516))
    assert calls[5] == ("cvar", 13, [0.6])
    assert calls[6] == ("full", 0, 0, 0, pytest.approx(0.516))
    assert settings["lead_ps"] == 182
    assert settings["start"]["xtop.xlpf.c1_top"] == pytest.approx(0.516 - 1e-3 + 2e-3)
    assert settings["gain"] == 851


def test_preset_with_a_falling_gain_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        run_preset(monkeypatch, tmp_path, -KV, ramp=False)


# decks

def deck_settings():
    start = {"vtune": 0.6, "xtop.xlpf.c1_top": 0.6}
    return dict(word=13.34, gain=854, tap_weight=95, band=6, trim=8, tap="high", f0=1.6675e9, kv=7.4e7, k2=-3e6,
                vtune=0.695, cvar=1.2e-12, lead_ps=237, start=start)


def test_settling_deck_carries_the_varactor_lead_and_clock_pin(tmp_path):
    text = deck.settling_deck(tmp_path, deck_settings(), 13.34, 100e-9)
    assert "cvar=1.2000e-12" in text
    assert "xlogic_clock_pin logic_clock_pin clk_fb vdd 0 sg13g2_buf_2" in text
    assert "clk_fb 0 5f" not in text
    assert "save ref_in clk_fb vtune mmd_out" in text
    with pytest.raises(KeyError):
        deck.settling_deck(tmp_path, {key: value for key, value in deck_settings().items() if key != "lead_ps"},
                           13.34, 100e-9)


def test_transistor_deck_straps_the_bands_on_the_bench_supply(tmp_path):
    text = deck.transistor_deck(tmp_path, deck_settings(), 13.34, 60e-9)
    start = text.index("xtop ref_in")
    top = text[start:text.index("synth_top", start)].split()
    assert top[17:21] == ["0", "vbench", "vbench", "0"]
    assert "xlogic_clock_pin logic_clock_pin clk_fb vdd 0 sg13g2_buf_2" in text


def test_lead_reaches_the_reference_module(tmp_path):
    deck.transistor_deck(tmp_path, dict(deck_settings(), lead_ps=237), 13.34, 60e-9)
    compiled = (tmp_path / "loop_bench.vvp").read_text()
    assert "7763" in compiled


# the model's replay of a run

def square_wave(edges, stop, vdd=1.2, step=5e-12):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + 0.3e-9)] = vdd
    return time, level


def test_run_start_counts_the_feedback_edges_since_reset():
    word = 13.25
    edges = 3.5e-9 + np.arange(8) * 8e-9
    time, clk_fb = square_wave(np.concatenate([[1e-9], edges]), 70e-9)
    vtune = np.full_like(time, 0.61)
    wave = dict(time=time, clk_fb=clk_fb, vtune=vtune)
    # the sixth edge after reset is the first compared one; the edge before reset does not clock the logic
    first = edges[5]
    times, errors = np.array([first - 40e-12, first + 8e-9]), np.array([40e-12, 30e-12])
    residue, held = loop.run_start(wave, 1.2, times, errors, word)
    assert residue == (5 * cosim.frac_word(word)) & 0xFFFFFF
    assert held == pytest.approx(0.61)


def test_run_start_needs_edges_before_the_first_compared_one():
    time, clk_fb = square_wave([3.5e-9, 11.5e-9], 30e-9)
    wave = dict(time=time, clk_fb=clk_fb, vtune=np.full_like(time, 0.6))
    with pytest.raises(MeasurementError):
        loop.run_start(wave, 1.2, np.array([11.5e-9]), np.array([0.0]), 13.25)


def test_model_parts_take_the_varactor_into_c2():
    settings = dict(filter=dict(r1=14e3, c1=22e-12, c2=1.1e-12), cvar=1.3e-12, band=6, vtune=0.6,
                    sweep=np.linspace(0.3, 0.9, 7), f0=1.65e9, kv=70e6, k2=-5e6, trim=3, dtc=dict(taps_ps=np.arange(16) * 66.6 + 500, fine_step_ps=0.7), tap_weight=95, taps=TAPS)
    offsets = np.array([-1000, -60, -15, 0, 15, 60, 1000]) * 1e-12
    parts = loop.model_parts(settings, model.PumpCurve(offsets, 150e-6 * offsets))
    assert parts.filter.c2 == pytest.approx(2.4e-12)
    assert parts.tank.frequency(6, 0.6) == pytest.approx(1.65e9, rel=1e-9)
    assert parts.tank.gain(6, 0.6) == pytest.approx(70e6, rel=1e-6)
    assert parts.tank.gain(6, 0.7) == pytest.approx(70e6 - 2 * 5e6 * 0.1, rel=1e-6)
    assert parts.pump.curve(3).gain() == pytest.approx(150e-6)


def write_run_folder(folder, word_line="# word 13.342947"):
    edges = np.arange(5) * 8e-9
    for stem in ("phase_error.txt", "transistor_phase_error.txt"):
        rows = "\n".join(f"{edge:.6e} {50e-12 - index * 1e-12:.6e} {50e-12 - index * 2e-12:.6e}"
                         for index, edge in enumerate(edges))
        (folder / stem).write_text(f"{word_line}\n# reference edge (s), feedback less reference (s), model (s)\n{rows}\n")
    (folder / "settle").mkdir()
    names = [name for name in deck.NAMES if name != "osc"]
    time = np.linspace(0, 40e-9, 50)
    pairs = np.column_stack([np.column_stack([time, np.full_like(time, 0.6)]) for _ in names])
    np.savetxt(folder / "settle" / "settle.txt", pairs)


def test_plot_folder_draws_both_runs(tmp_path):
    write_run_folder(tmp_path)
    loop.plot_folder(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_plot_folder_refuses_a_record_without_its_word(tmp_path):
    write_run_folder(tmp_path, word_line="# reference edge (s)")
    with pytest.raises(MeasurementError):
        loop.plot_folder(tmp_path, tmp_path / "lock.png")
