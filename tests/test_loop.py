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


def settled_values(vtune=0.6):
    probes = [*hold.held_probes(), *hold.clamp_probes(), *hold.output_probes()]
    values = {node: 0.1 + 0.01 * index for index, node in enumerate(probes)}
    return values | {"vtune": vtune, "xcp.pbias": 0.62, "xcp.nbias": 0.48, "xcp.tap": vtune}


# preset

FINE_STEP = 0.7e-12


def fixed_path(folder):
    return 131.6e-12


def fake_characterise(header, cells, folder):
    return dict(fine_step_ps=FINE_STEP * 1e12, tap_weight=94.6, range_ps=1088.0)


def settled_up_drain():
    return settled_values()["xcp.up_drain"]


def settled_dn_drain():
    return settled_values()["xcp.dn_drain"]


def run_preset(monkeypatch, tmp_path, kv, corner="tt"):
    calls = []

    def hold_state(folder, tap, band=0, trim=16):
        calls.append(("hold", tap, trim))
        return settled_values(TAPS[tap]) | {"xlpf.c1_top": 0.5 + trim * 1e-3}

    def control_capacitance(header, netlist, folder, band, vtunes):
        calls.append(("cvar", band, list(vtunes)))
        return np.array([1.25e-12])

    tuning_curve, _ = curves(kv=kv)
    monkeypatch.setenv("SUISEN_CORNER", corner)
    monkeypatch.setattr(vco, "tuning_curve", tuning_curve)
    monkeypatch.setattr(dtc, "characterise", fake_characterise)
    monkeypatch.setattr(hold, "hold_state", hold_state)
    monkeypatch.setattr(preset, "hold_state", hold_state)
    monkeypatch.setattr(pump, "filter_values", lambda header, cells, folder: (14e3, 1e-10, 1e-11))
    monkeypatch.setattr(blocks, "control_capacitance", control_capacitance)
    monkeypatch.setattr(preset, "reference_path", fixed_path)
    return preset.preset("header", "cells", tmp_path), calls


@pytest.mark.parametrize("scale, expected", [(1.0, 16), (1.5, 5), (2.0, 0)])
def test_preset_trims_the_pump_from_the_measured_gain(monkeypatch, tmp_path, scale, expected):
    # 1.5 times the gain asks for two thirds of the current, twice the gain for less than code 0 gives
    kv = scale * loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, calls = run_preset(monkeypatch, tmp_path, kv)
    assert settings["trim"] == expected
    assert calls[:3] == [("hold", tap, 16) for tap in TAPS]
    assert calls[3:] == [("hold", "middle", expected), ("cvar", 13, [0.6])]


def test_preset_values(monkeypatch, tmp_path):
    kv = loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, _ = run_preset(monkeypatch, tmp_path, kv)
    assert (settings["tap"], settings["band"], settings["vtune"]) == ("middle", 13, 0.6)
    assert settings["gain"] == round(1 / (settings["word"] * REFERENCE * FINE_STEP))
    assert settings["gain"] == 851
    assert settings["tap_weight"] == 95
    assert settings["filter"] == (14e3, 1e-10, 1e-11)

    # the varactor at the landing band and voltage, and the lead of 50 ps past the reference path
    assert settings["cvar"] == 1.25e-12
    assert settings["reference_path"] == 131.6e-12
    assert settings["lead_ps"] == 182

    # the run starts at the held state of the trim that was set, in the run's names
    assert settings["start"]["vtune"] == 0.6
    assert settings["start"]["xtop.xlpf.c1_top"] == pytest.approx(0.516)
    assert set(settings["start"]) == set(hold.held_probes().values())
    assert settings["gates"] == {"pbias": 0.62, "nbias": 0.48}


def test_preset_clamps_the_pump_to_its_settled_share_of_vdd(monkeypatch, tmp_path):
    kv = loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, _ = run_preset(monkeypatch, tmp_path, kv, corner="slow")
    assert settings["clamp"]["xtop.xcp.pbias"] == pytest.approx(0.62 / 1.14)
    assert settings["clamp"]["xtop.xcp.nbias"] == pytest.approx(0.48 / 1.14)
    assert "xtop.ib_cp" in settings["clamp"] and "xtop.xbias.cp_p" in settings["clamp"]

    # the output side and the tuning node are clamped at their values, and nothing is clamped twice
    assert settings["fixed"] == {"xtop.xcp.tap": 0.6, "xtop.xcp.up_drain": pytest.approx(settled_up_drain()),
                                 "xtop.xcp.dn_drain": pytest.approx(settled_dn_drain()), "vtune": 0.6}
    assert not set(settings["fixed"]) & set(settings["clamp"])
    assert not set(settings["start"]) - {"vtune"} & (set(settings["clamp"]) | set(settings["fixed"]))
    assert len(settings["clamp"]) == len(hold.clamp_probes())


@pytest.mark.parametrize("corner, first", [("tt", 50), ("slow", 50), ("fast", -50)])
def test_preset_lead_gives_each_corner_its_first_error(monkeypatch, tmp_path, corner, first):
    kv = loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, _ = run_preset(monkeypatch, tmp_path, kv, corner=corner)
    assert settings["phase_step"] == pytest.approx(first * 1e-12)
    assert settings["lead_ps"] == round(131.6 + first)


@pytest.mark.parametrize("cores", [1, 4])
def test_preset_is_the_same_with_the_dtc_beside_or_in_line(monkeypatch, tmp_path, cores):
    monkeypatch.setattr(spice, "cores", lambda: cores)
    kv = loop.LOOP_GAIN_TARGET * 13.43 / preset.ICP_NOMINAL
    settings, _ = run_preset(monkeypatch, tmp_path, kv)
    assert (settings["gain"], settings["tap_weight"], settings["lead_ps"]) == (851, 95, 182)


def test_preset_with_a_falling_gain_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        run_preset(monkeypatch, tmp_path, -KV)


# decks

def deck_settings():
    start = {"vtune": 0.6, "xtop.xlpf.c1_top": 0.6}
    clamp = {"xtop.xcp.pbias": 0.59, "xtop.xcp.nbias": 0.43, "xtop.ib_cp": 0.57}
    fixed = {"xtop.xcp.tap": 0.6, "vtune": 0.6}
    return dict(word=13.34, gain=854, tap_weight=95, band=6, trim=8, tap="high", f0=1.6675e9, kv=7.4e7, k2=-3e6,
                vtune=0.695, cvar=1.2e-12, lead_ps=237, start=start, clamp=clamp, fixed=fixed)


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[::2]), np.array(values[1::2])


def test_transistor_deck_clamps_are_exactly_zero_from_2p5_ns(tmp_path):
    text = deck.transistor_deck(tmp_path, deck_settings(), 13.34, 60e-9)
    for name, at_zero in (("vclamp", 1.0), ("vclamp_fixed", 0.0)):
        times, gains = pwl_points(text, name)
        assert gains[0] == at_zero and np.max(gains) == 1.0
        assert times[-1] == pytest.approx(2.5e-9) and gains[-1] == 0.0
        assert np.all(np.diff(times) > 0)

        # ngspice holds a pwl's last value, so the gain is zero from the last point to the run's end
        late = np.linspace(2.5e-9, 60e-9, 50)
        assert np.all(np.interp(late, times, gains, right=gains[-1]) == 0.0)

    # every clamp is the gain times the node's distance from its target, and nothing else drives these nodes
    clamps = [line for line in text.splitlines() if line.startswith(("bclamp_", "bfixed_"))]
    assert "bclamp_xtop_xcp_pbias xtop.xcp.pbias 0 i=v(clamp_gain)*(v(xtop.xcp.pbias)-0.5900000*v(vdd))" in clamps
    assert "bfixed_vtune vtune 0 i=v(fixed_gain)*(v(vtune)-0.6000000)" in clamps
    assert len(clamps) == 5
    assert all(line.split("=", 1)[1].startswith(("v(clamp_gain)*(", "v(fixed_gain)*(")) for line in clamps)


def test_settling_deck_has_no_clamp(tmp_path):
    text = deck.settling_deck(tmp_path, deck_settings(), 13.34, 100e-9)
    assert "clamp" not in text and "bfixed" not in text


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


# the bench's own workers

def process_id(tag):
    import os
    return tag, os.getpid()


@pytest.mark.parametrize("workers", [1, 2])
def test_side_by_side_keeps_the_order_and_the_worker_count(workers):
    import os
    results = loop.side_by_side([(process_id, ("transistor",)), (process_id, ("settle",)), (process_id, ("charge",))],
                                workers)
    assert [tag for tag, _ in results] == ["transistor", "settle", "charge"]
    pids = {pid for _, pid in results}
    if workers == 1:
        assert pids == {os.getpid()}
    else:
        assert os.getpid() not in pids and len(pids) <= workers


def test_loop_bench_does_not_lower_its_priority():
    import inspect
    assert "nice" not in inspect.getsource(loop)


# the model against a recorded transistor run

def recorded_run(path=spice.ROOT / "tests/cases/loop_replay_tt.json"):
    import json
    record = json.loads(path.read_text())
    curve = record["curve"]
    return record, np.array(curve["offsets"]), np.array(curve["charges"])


def replay_recorded(record, offsets, charges):
    parts = loop.model_parts(record, model.PumpCurve(offsets, charges))
    codes = dict(word=record["word"], band=record["band"], trim=record["trim"], gain=record["gain"],
                 vtune=record["start_vtune"])
    errors = np.array(record["errors"])
    replayed = model.replay(parts, codes, errors, record["residue"], record["start_vtune"])
    return model.change_agreement_pct(replayed, errors)


def test_recorded_run_fails_a_model_without_its_loop(capsys):
    record, offsets, charges = recorded_run()
    assert record["run"].startswith("loop bench at tt")
    fitted = replay_recorded(record, offsets, charges)
    unlooped = replay_recorded(record, offsets, 1e-6 * charges)
    halved = replay_recorded(record, offsets, 0.5 * charges)
    with capsys.disabled():
        print(f"\nrecorded run: fitted model {fitted:.1f}%, no loop {unlooped:.1f}%, half the pump gain {halved:.1f}%")
    assert unlooped > 20


# The first pulse after the hold spends about 8 fC on the pump's output cascode nodes, which sit at their hold
# levels, so the run's pull-in over its twelve cycles looks like half the pump's gain.
@pytest.mark.xfail(strict=True, reason="the first cycle after the hold adds about -8 fC that the model does not have")
def test_recorded_run_fails_a_model_at_half_its_pump_gain():
    record, offsets, charges = recorded_run()
    assert replay_recorded(record, offsets, 0.5 * charges) > 20


def test_recorded_run_with_a_garbled_error_fails():
    record, offsets, charges = recorded_run()
    record["errors"][3] = float("nan")
    with pytest.raises(model.ModelError):
        replay_recorded(record, offsets, charges)
    record["errors"] = record["errors"][:1]
    with pytest.raises(model.ModelError):
        replay_recorded(record, offsets, charges)


def test_bank_nodeset_follows_the_band_bits(monkeypatch):
    monkeypatch.setenv("SUISEN_CORNER", "slow")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    text = deck.bank_nodeset(dict(band=0b1001))
    guesses = dict(item.split("=") for item in text.split()[1:])
    assert guesses["v(xtop.xvco.xbank.gate0)"] == "2.375" and guesses["v(xtop.xvco.xbank.shift0)"] == "0"
    assert guesses["v(xtop.xvco.xbank.gate1)"] == "0" and guesses["v(xtop.xvco.xbank.pull1)"] == "2.375"
    assert guesses["v(xtop.xvco.xbank.gate3)"] == "2.375" and guesses["v(xtop.xvco.xbank.shiftb2)"] == "0"
    assert len(guesses) == 20


@pytest.mark.parametrize("band", [16, -1, 2.0, None])
def test_bank_nodeset_refuses_a_band_that_is_not_a_code(band):
    with pytest.raises(spice.SimulationError):
        deck.bank_nodeset(dict(band=band))
