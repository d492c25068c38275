"""The loop bench: block figures at the corner, the preset, and the closed loop on transistors."""

import argparse
import concurrent.futures
import multiprocessing
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, cosim, dtc, measure, model, pfdcp, pump, spice, vco

REFERENCE_HZ = 125e6
PHASE_STEP = 50e-12
START_CYCLES = 13
KICK = 4e-9
# The loop closed at 32.3, 38.2 and 41.9 ns at fast, tt and slow, so the run ends 12 or more reference edges
# after that. 20 ns here gave three edges more than the figures need, about 6% of the transistor run.
OSCILLATOR_START = 10e-9
SUPPLY_UP = 2e-9
RIPPLE_WINDOW = 1e-9
BACKGROUND_NICE = 10
START_PASSES = 6
FULL_PASSES = 2
START_CHECK = 5e-9
START_TOLERANCE = 2e-3
WORD_RANGE = (12.8, 13.44)
FRACTION_RANGE = (0.3, 0.7)

# the pump's hold taps as (tap_lo, tap_hi), the middle one preferred
TAPS = {"middle": (0, 0), "high": (0, 1), "low": (1, 0)}

# the sixteen bands' curves at the taps run two at a time, since the landing holds up the transistor run
LANDING_WORKERS = 2

ALIGN_EDGE = 5
SETTLE_CYCLES = 100
TRANSISTOR_CYCLES = 10
BEHAVIOURAL = spice.ROOT / "benches/behavioural"
COSIM = spice.ROOT / "benches/cosim"

ICP_NOMINAL = model.ICP_NOMINAL
KVCO_NOMINAL = model.KVCO_NOMINAL
LOOP_GAIN_TARGET = model.LOOP_GAIN_TARGET

# the model's charge curve at the loop's trim, over the errors that the two runs reach
AGREEMENT_OFFSETS = np.array([-1000, -300, -150, -60, -30, -15, 0, 15, 30, 60, 150, 300, 1000]) * 1e-12
RESET_RELEASE = 3.1e-9

CONTROL = ["p0", "p1", "p2", *(f"code{bit}" for bit in range(12)), *(f"band{bit}" for bit in range(4)),
           *(f"cptrim{bit}" for bit in range(5)), *(f"pfdtrim{bit}" for bit in range(7)), "hold", "tap_lo", "tap_hi"]


def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# block figures

def inner_nodes(block):
    """The nodes inside analog/BLOCK.sp's subcircuit other than its ports, in order of appearance."""
    path = spice.ROOT / "analog" / f"{block}.sp"
    ports, nodes = None, []
    for line in path.read_text().lower().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0] == "+":
            continue
        if words[0] == ".subckt":
            ports = set(words[2:]) | {"0"}
        elif words[0].startswith(".ends"):
            break
        elif ports is not None and words[0][0] in "rcl":
            nodes += [node for node in words[1:3] if node not in ports and node not in nodes]
        elif ports is not None and words[0][0] == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nodes += [node for node in terminals if node not in ports and node not in nodes]
    if ports is None:
        raise spice.SimulationError(f"{path} holds no .subckt {block}")
    return nodes


# the pump's mirror and cascode gates and off levels, on 1.35 to 13.5 pF that the pump's 10 uA reference would
# need about 0.6 us to charge after the supply ramp; those decoupled to vdd ride up with it
PUMP_GATES = {"pbias": "vdd", "pcas": "vdd", "nbias": "0", "ncas": "0", "up_off": "0", "dn_off": "0",
              "ladder_bias": "vdd"}
PUMP_TOLERANCE = 20e-3

# The off levels end about 10 mV from their settled values after the ramp whatever they start from, and a
# correction of them moves the tuning node, so they start at their settled values and settle in the run.
UNCORRECTED = ("xcp.up_off", "xcp.dn_off")


def held_probes():
    """Nodes of the hold deck and the same nodes in the transistor run."""
    probes = {"vtune": "vtune"}
    probes |= {f"xcp.{node}": f"xtop.xcp.{node}" for node in PUMP_GATES}
    probes |= {f"xlpf.{node}": f"xtop.xlpf.{node}" for node in inner_nodes("lpf")}
    probes |= {f"xvar.{node}": f"xtop.xvco.xvar.{node}" for node in inner_nodes("varactor")}
    return probes


def hold_deck(folder, band, tap, ramp, start=None, stop=0.0, trim=16):
    """Bias, pump with the hold on at a tap, filter and tank: op with the supplies up, or the transistor run's
    supply ramp from the start values."""
    probes = list(held_probes()) + ["xcp.tap"]
    band_wires = " ".join(BAND_HIGH if (band >> bit) & 1 else "0" for bit in range(4))
    trim_wires = " ".join("vdd" if bit else "0" for bit in bits(trim, 5))
    tap_wires = " ".join("vdd" if bit else "0" for bit in TAPS[tap])
    analysis = f"tran 10p {stop:.4e} 0 0.5n" if ramp else "op"
    start_line = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()) if start else ""
    return f"""hold state
.include {spice.header(folder)}
.include {spice.netlist(folder)}
{spice.stdcells()}
{supplies(ramp=ramp)}
vbench vbench 0 {{vdd}}
xbias_driver bias_en vbench vbench 0 sg13g2_buf_2
xbias bias_en ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd vdd25 vdd 0 bias
{consumers()}
xhold_driver hold vdd vdd 0 sg13g2_buf_2
xcp 0 vdd 0 vdd {trim_wires} hold {tap_wires} vtune ib_cp vdd 0 cp
xlpf vtune 0 lpf
xcoil tank_p tank_n vdd25 0 coil
xbank {band_wires} tank_p tank_n vdd25 vdd 0 capbank
xvar vtune tank_p tank_n vdd25 0 varactor
xcfix tank_p tank_n cap_cmim w=24.7u l=24.7u
{start_line}
{spice.control([analysis, "wrdata hold.txt " + " ".join(f"v({node})" for node in probes)])}
.end
"""


def hold_state(folder, tap, band=0, trim=16):
    """Settled voltages (V) of the tap and of the held nodes, from the op with the hold on."""
    spice.run(hold_deck(folder, band, tap, ramp=False, trim=trim), folder, f"hold_op_{tap}_{trim}")
    return held_values(Path(folder) / "hold.txt", list(held_probes()) + ["xcp.tap"], row=0)


def hold_taps(folder):
    """Voltage (V) of each hold tap, in the order of TAPS, each checked against its held tuning node."""
    vdd = spice.corner()["vdd"]
    settled = {tap: hold_state(folder, tap) for tap in TAPS}
    return {tap: measure.tap_voltage(settled[tap]["xcp.tap"], settled[tap]["vtune"], vdd) for tap in TAPS}


def held_values(path, probes, row):
    data = spice.read_wrdata(path)
    if data.shape[1] != len(probes) + 1:
        raise spice.SimulationError(f"{path} has {data.shape[1] - 1} vectors, not {len(probes)}")
    values = dict(zip(probes, data[row, 1:]))
    if not all(np.isfinite(value) for value in values.values()):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return values


def held_means(path, probes, width):
    """Means of the probed nodes over the last width (s) of a record, which take out the ripple of an
    oscillator that starts before its kick."""
    data = spice.read_wrdata(path)
    if data.shape[1] != len(probes) + 1:
        raise spice.SimulationError(f"{path} has {data.shape[1] - 1} vectors, not {len(probes)}")
    end = data[-1, 0]
    return {node: float(measure.window_means(data[:, 0], data[:, index + 1], [end], width)[0])
            for index, node in enumerate(probes)}


def start_values(folder, band, tap, trim, settled, passes=START_PASSES):
    """Start values of the held nodes for the supply ramp, so that each sits at its settled value once the
    supplies are up. The ramp couples through the pump into the tuning node, so each pass runs the ramp and
    takes the miss off the start values. The operating point has vdd at zero, so a gate decoupled to vdd
    starts a supply below its settled value."""
    vdd = spice.corner()["vdd"]
    probes = list(held_probes())
    start = {node: settled[node] for node in probes}
    start |= {f"xcp.{node}": settled[f"xcp.{node}"] - vdd for node, rail in PUMP_GATES.items() if rail == "vdd"}
    for index in range(passes):
        spice.run(hold_deck(folder, band, tap, ramp=True, start=start, stop=START_CHECK, trim=trim), folder,
                  f"hold_ramp{index}")
        reached = held_values(Path(folder) / "hold.txt", probes + ["xcp.tap"], row=-1)
        miss = {node: reached[node] - settled[node] for node in probes}
        start = corrected(start, miss)
        if converged(miss, PUMP_TOLERANCE):
            break
    check_misses(miss)
    return start


def converged(miss, gates):
    """Whether the held nodes miss by at most a quarter of START_TOLERANCE and the pump's corrected gates by at
    most gates (V), so that a further pass would gain little."""
    held = max((abs(value) for node, value in miss.items() if "xcp." not in node), default=0.0)
    pump_gates = max((abs(value) for node, value in miss.items() if "xcp." in node and not node.endswith(UNCORRECTED)),
                     default=0.0)
    return held <= START_TOLERANCE / 4 and pump_gates <= gates


def corrected(start, miss):
    """Start values less their misses, the pump's off levels left as they are, in the hold deck's names or the
    transistor run's."""
    return {node: value - (0.0 if node.endswith(UNCORRECTED) else miss[node]) for node, value in start.items()}


def check_misses(miss):
    """The held nodes must end within START_TOLERANCE of their settled values, the pump's corrected gates within
    PUMP_TOLERANCE. The off levels are not corrected, so their misses are logged and left to settle in the run,
    where loop_start_hold judges their effect on the tuning node."""
    held = max(abs(value) for node, value in miss.items() if "xcp." not in node)
    gates = max(abs(value) for node, value in miss.items() if "xcp." in node and not node.endswith(UNCORRECTED))
    off = ", ".join(f"{node} {value * 1e3:+.2f} mV" for node, value in miss.items() if node.endswith(UNCORRECTED))
    log(f"start values miss their settled values by {held * 1e3:.2f} mV at most after the ramp, the pump's gates "
        f"by {gates * 1e3:.2f} mV, the off levels by {off}")
    if held > START_TOLERANCE:
        raise spice.SimulationError(f"the start values of the held nodes miss by {held * 1e3:.1f} mV after the ramp")
    if gates > PUMP_TOLERANCE:
        raise spice.SimulationError(f"the start values of the pump's gates miss by {gates * 1e3:.1f} mV after the ramp")


def full_start_values(folder, settings, held, passes=FULL_PASSES):
    """The start values corrected on the transistor run's own deck, run to just before the kick, because its
    pump drive and hold couple into the tuning node differently from the hold deck's. held maps the transistor
    run's nodes to their settled values."""
    folder = Path(folder)
    start = dict(settings["start"])
    for index in range(passes):
        deck = transistor_deck(folder, dict(settings, start=start), settings["word"], KICK - 0.5e-9,
                               probes=list(start))
        spice.run(deck, folder, f"start{index}")
        reached = held_means(folder / "start.txt", list(start), RIPPLE_WINDOW)
        miss = {node: reached[node] - held[node] for node in start}
        log(f"start pass {index}: the tuning node misses by {miss['vtune'] * 1e3:.2f} mV")
        start = corrected(start, miss)
        if converged(miss, PUMP_TOLERANCE / 4):
            break
    return start


def controller_trim(kv, word):
    """Pump trim code that the controller sets from the measured oscillator gain kv (Hz/V at the divider input)
    and the nominal pump current."""
    try:
        return model.trim_for(kv, word)
    except (model.ModelError, TypeError) as error:
        raise spice.SimulationError(str(error)) from None


def dtc_gain(fine_step, word):
    """Fine steps in one divider input period at word, the gain that the LMS settles to. The DTC bench's gain
    is for its own 625 ps period, 4% too high at 13.34."""
    if not (np.isfinite(fine_step) and fine_step > 0 and np.isfinite(word) and word > 0):
        raise spice.SimulationError(f"no DTC gain from a fine step of {fine_step!r} s at word {word!r}")
    return 1 / (word * REFERENCE_HZ * fine_step)


def landing(header, cells, folder, taps):
    """The tap, band and word whose settled frequency at the tap's voltage gives a usable fractional word, and
    the local curve of that band. taps maps each tap to its voltage, the preferred tap first."""
    names, volts = list(taps), [taps[name] for name in taps]
    with concurrent.futures.ThreadPoolExecutor(max_workers=LANDING_WORKERS) as pool:
        curves = pool.map(lambda band: vco.tuning_curve(header, cells, folder, band, volts), range(vco.BANDS))
        table = dict(enumerate(curves))
    at_taps = {name: {band: float(table[band][index]) for band in table} for index, name in enumerate(names)}
    for name in names:
        log(f"words at the {name} tap ({taps[name]:.4f} V): " + " ".join(
            f"{band}:{frequency / (2 * REFERENCE_HZ):.3f}" for band, frequency in at_taps[name].items()))
    tap, band, word = measure.pick_tap_band(at_taps, 2 * REFERENCE_HZ, WORD_RANGE, FRACTION_RANGE)
    vtap = taps[tap]
    word = int(word) + cosim.frac_word(word) / (1 << 24)
    sweep = vco.usable_range(spice.corner()["vdd"])
    freqs = vco.tuning_curve(header, cells, folder, band, sweep)
    if not np.all(np.isfinite(freqs)):
        raise spice.SimulationError(f"band {band} does not oscillate over the whole usable range")
    fit = np.polyfit(sweep - vtap, freqs / 2, 2)
    return dict(tap=tap, band=band, word=word, vtune=vtap, f0=at_taps[tap][band] / 2, kv=float(fit[1]),
                k2=float(fit[0]), sweep=sweep, freqs=freqs)


def preset(header, cells, folder, ramp=True):
    """Codes, word and held start values from the blocks measured at this corner. The DTC is measured in a
    process of its own beside the rest."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        dtc_run = pool.submit(dtc.characterise, header, cells, folder)
        path_run = pool.submit(reference_path, Path(folder) / "reference")
        taps = hold_taps(folder)
        log("taps " + ", ".join(f"{tap} {volts:.4f} V" for tap, volts in taps.items()))
        land = landing(header, cells, folder, taps)
        log(f"{land['tap']} tap, band {land['band']}, word {land['word']:.6f}, {land['kv'] / 1e6:.2f} MHz/V at the "
            "divider input")
        trim = controller_trim(land["kv"], land["word"])
        log(f"pump trim {trim} from the measured gain and the nominal {ICP_NOMINAL * 1e6:.0f} uA")
        held = hold_state(folder, land["tap"], trim=trim)
        if ramp:
            start = start_values(folder, land["band"], land["tap"], trim, held)
        else:
            start = {node: held[node] for node in held_probes()}
        start = {held_probes()[node]: value for node, value in start.items()}
        cvar = float(blocks.control_capacitance(header, cells, folder, land["band"], [land["vtune"]])[0])
        log(f"varactor control capacitance {cvar * 1e12:.3f} pF at band {land['band']} and {land['vtune']:.4f} V")
        gates = {gate: held[f"xcp.{gate}"] for gate in DRIFT_GATES}
        settings = dict(land, trim=trim, start=start, cvar=cvar, taps=taps, gates=gates)
        if ramp:
            # The DTC's codes do not move and the reference does not start before the kick, so these passes
            # run with the DTC's presets and the lead at zero.
            held = {held_probes()[node]: held[node] for node in held_probes()}
            settings["start"] = full_start_values(Path(folder) / "start",
                                                  dict(settings, gain=0, tap_weight=0, lead_ps=0), held)
        filter_values = pump.filter_values(header, cells, folder)
        figures = dtc_run.result()
        path = path_run.result()
    gain = dtc_gain(figures["fine_step_ps"] * 1e-12, land["word"])
    log(f"dtc gain {gain:.1f} fine steps a period at the word, tap weight {figures['tap_weight']:.2f}")
    lead = lead_ps(path)
    log(f"reference path {path * 1e12:.1f} ps, lead {lead} ps")
    settings |= dict(gain=int(round(gain)), tap_weight=int(round(figures["tap_weight"])), dtc=figures,
                     filter=filter_values, reference_path=path, lead_ps=lead)
    return settings


def lead_ps(path):
    """The wrapper's lead (whole ps) that puts the first reference edge at the PFD PHASE_STEP ahead of the
    feedback edge, from the measured reference path (s)."""
    path = float(path)
    if not np.isfinite(path) or not 0 <= path < 1 / (4 * REFERENCE_HZ):
        raise spice.SimulationError(f"a reference path of {path!r} s is not a delay within a quarter period")
    return int(round((PHASE_STEP + path) * 1e12))


# The reference leaves the logic a period less the lead after the aligning feedback edge that the logic senses,
# so it reaches the PFD later by the clock pin's buffer and bridge, the logic's output bridge, the reference's
# kit buffer and its wire. A short deck of those, with the DTC driving clk_fb and the PFD loading both inputs,
# times that path at the corner. The PFD's outputs are left open, which the input edges do not see.
PATH_EDGE = 4e-9
PATH_PULSE = 2.5e-9


def path_deck(folder, step):
    vvp = cosim.build(folder, top="loop_bench", extra=[COSIM / "reference.sv", COSIM / "loop_bench.sv"],
                      macros=dict(ALIGN_EDGE=1, LEAD_PS=0))
    nodes = {"ref_clk": "ref_in", "loop_close": "pfd_en", "clk_fb": "clk_fb", "rst_n": "rst_n", "vss": "0"}
    edge = f"{PATH_EDGE:.4e} 0 {PATH_EDGE + 30e-12:.4e} {{vdd}} {PATH_EDGE + PATH_PULSE:.4e} {{vdd}}"
    stop = PATH_EDGE + 1 / REFERENCE_HZ + 2e-9
    return f"""reference path
.include {spice.header(folder)}
{spice.includes(folder)}
{supplies()}
{stimulus()}
{cosim.deck_lines(Path(vvp.name), nodes, prefix="xlogic", outputs=cosim.OUTPUTS + TRANSISTOR_OUTPUTS, clock_pin=True)}
vdivider divider_source 0 pwl(0 0 {edge} {PATH_EDGE + PATH_PULSE + 30e-12:.4e} 0)
xdivider_driver mmd_out divider_source vdd 0 sg13g2_buf_2
xdtc mmd_out {' '.join(['0'] * 12)} clk_fb vdd 0 dtc
xpfd ref_in clk_fb pfd_en {wires(dict(band=0, trim=0), [f'pfdtrim{bit}' for bit in range(7)])} up upb dn dnb sign win vdd 0 pfd
{spice.control([f"tran 2p {stop:.4e} 0 {step:.3e}", "wrdata path.txt v(clk_fb) v(ref_in)"])}
.end
"""


def reference_path(folder):
    """Time (s) by which the reference reaches the PFD later than the wrapper's lead sets it, at about the
    transistor run's step limit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / (50 * 2 * np.mean(WORD_RANGE) * REFERENCE_HZ)
    cosim.check_log(spice.run(path_deck(folder, step), folder, "reference_path"))
    return path_delay(folder / "path.txt", spice.corner()["vdd"])


def path_delay(path, vdd):
    """The reference edge at the PFD less the aligning feedback edge and one reference period, from a record of
    clk_fb and ref_in that holds one rising edge of each."""
    wave = columns(path, ["clk_fb", "ref_in"])
    feedback = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    reference = measure.crossings(wave["time"], wave["ref_in"], vdd / 2, "rise")
    if feedback.size != 1 or reference.size != 1:
        raise measure.MeasurementError(f"{path}: {feedback.size} feedback and {reference.size} reference edges, "
                                       "where one of each is needed")
    return float(reference[0] - feedback[0] - 1 / REFERENCE_HZ)


# decks

def supplies(ramp=False):
    """Supplies. In the transistor run vdd rises over 1 ns from an operating point taken with vdd at zero and
    vdd25 up, because the whole deck's operating point fails with both supplies up."""
    if not ramp:
        return "\n".join(["vsupply vdd 0 {vdd}", "vsupply25 vdd25 0 {vdd25}"])
    return "\n".join(["vsupply vdd 0 pwl(0 0 0.1n 0 1.1n {vdd})", "vsupply25 vdd25 0 {vdd25}"])


def stimulus():
    """Reset and bias enable, each through a kit buffer with real edges. The enable's driver runs from a bench
    supply of its own, so that the bias is already settled in the transistor run's operating point."""
    return "\n".join([
        "vrst_source rst_source 0 pwl(0 0 3n 0 3.03n {vdd})",
        "xrst_driver rst_n rst_source vdd 0 sg13g2_buf_2",
        "vbench vbench 0 {vdd}",
        "xbias_driver bias_en vbench vbench 0 sg13g2_buf_2",
        "cw_ref ref_in 0 10f",
    ])


# The band bits switch the bank on vdd25, which is up in the transistor run's operating point, so a set bit sits
# on the bench supply. On vdd it would rise with the ramp and the bank would switch 25 to 40 ns into the run.
# The trims stay on vdd, since the pump and PFD that they feed are off until the ramp.
BAND_HIGH = "vbench"


def straps(settings):
    """Preset codes, strapped to the rails in these runs to save the constant drivers' simulation time."""
    codes = {"band": (settings["band"], 4), "cptrim": (settings["trim"], 5), "pfdtrim": (64, 7)}
    high = {"band": BAND_HIGH, "cptrim": "vdd", "pfdtrim": "vdd"}
    nodes = {f"{name}{bit}": high[name] if (value >> bit) & 1 else "0" for name, (value, width) in codes.items()
             for bit in range(width)}
    tap_lo, tap_hi = TAPS[settings.get("tap", "middle")]
    return nodes | {"hold": "0", "tap_lo": "vdd" if tap_lo else "0", "tap_hi": "vdd" if tap_hi else "0"}


def wires(settings, names):
    strapped = straps(settings)
    return " ".join(strapped.get(name, name) for name in names)


def presets(settings, word):
    integer = int(np.floor(word))
    return dict(int_word=integer, frac_word=cosim.frac_word(word), dtc_gain=settings["gain"],
                tap_weight=settings["tap_weight"], band=settings["band"], cp_trim=settings["trim"], pfd_trim=64)


DYNAMIC = ["p0", "p1", "p2", *(f"code{bit}" for bit in range(12))]
BENCH_OUTPUTS = ["ref_clk", "loop_close"]
TRANSISTOR_OUTPUTS = BENCH_OUTPUTS + ["start_hold"]


def driven_nodes():
    """The logic's outputs that move, each to the node of the same name, and the bench's reference drives."""
    return {name: name for name in DYNAMIC} | {"ref_clk": "ref_in", "loop_close": "pfd_en", "clk_fb": "clk_fb",
                                               "rst_n": "rst_n", "vss": "0"}


def settling_logic(folder, settings, word):
    """The loop's logic, the reference drive and the behavioural divider's threshold count, co-simulated as one."""
    vvp = cosim.build(folder, top="settle_logic", extra=[COSIM / "reference.sv", BEHAVIOURAL / "bdiv.sv",
                                                         BEHAVIOURAL / "settle_logic.sv"],
                      macros=dict(LEAD_PS=settings["lead_ps"]), **presets(settings, word))
    inputs = ["rst_n", "clk_fb", "p2_sensed", "p1_sensed", "p0_sensed", "fire"]
    outputs = cosim.OUTPUTS + BENCH_OUTPUTS + [f"t{bit}" for bit in reversed(range(13))]
    nodes = driven_nodes() | {"p2_sensed": "p2", "p1_sensed": "p1", "p0_sensed": "p0", "fire": "osc_out"}
    return cosim.deck_lines(Path(vvp.name), nodes, prefix="xlogic", inputs=inputs, outputs=outputs, clock_pin=True)


def consumers():
    """Each bias output ends in the diode of the block that it feeds."""
    return "\n".join(f"xload_{name} ib_{name} ib_{name} 0 0 npn13G2" for name in
                     ("vco", "div2", "bufi", "bufq", "bufd", "bufx", "mmd"))


# The DTC bench's own step limit. At 100 ps ngspice crossed the DTC's edges in 14 to 22 ps steps, and in 160 ns
# settling runs at typical the DTC's delay rose 2.3% faster than the residue called for, 0.40% at 15 ps, 0.09% at
# 12 ps and -0.11% at 10 ps, where the presets' rounding alone gives -0.18%. A tenth of chgtol, or a sensor RC on
# each link of the chain, read within 0.3% at 100 ps but took more CPU time than 10 ps.
SETTLE_STEP = 10e-12


def settling_deck(folder, settings, word, stop, step=SETTLE_STEP):
    """The settling run: behavioural oscillator and dividers fitted at this corner, every other block on transistors."""
    thresholds = " ".join(f"logic_d_t{bit}" for bit in range(13))
    return f"""settling run
.include {spice.header(folder)}
{spice.includes(folder)}
.include {BEHAVIOURAL / 'osc_div.sp'}
{supplies()}
{stimulus()}
{settling_logic(folder, settings, word)}
xbias bias_en ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd vdd25 vdd 0 bias
{consumers()}
xpfd ref_in clk_fb pfd_en {wires(settings, [f'pfdtrim{bit}' for bit in range(7)])} up upb dn dnb sign win vdd 0 pfd
xcp up upb dn dnb {wires(settings, [f'cptrim{bit}' for bit in range(5)] + ['hold', 'tap_lo', 'tap_hi'])} vtune ib_cp vdd 0 cp
xlpf vtune 0 lpf
xosc vtune {thresholds} osc_out vdd 0 osc_div f0={settings['f0']:.9e} kv={settings['kv']:.6e} k2={settings['k2']:.6e}
+ v0={settings['vtune']:.6f} tdiv={settings.get('tdiv', 0):.4e} cvar={settings['cvar']:.4e}
xosc_driver mmd_out osc_out vdd 0 sg13g2_buf_2
xdtc mmd_out {' '.join(f'code{bit}' for bit in range(12))} clk_fb vdd 0 dtc
.ic {initial(settings, 'xlpf')}
{spice.control([f"save {' '.join(saved_vectors(SETTLE_NODES))}", f"tran 2p {stop:.6e} 0 {step:.3e}",
                "wrdata settle.txt " + " ".join(f"v({node})" for node in SETTLE_NODES) + " i(vsupply) i(vsupply25)"])}
.end
"""


SETTLE_NODES = ["ref_in", "clk_fb", "vtune", "mmd_out", "p0", "p1", "p2", "pfd_en", "up", "dn", "xcp.pbias", "xcp.nbias"]
TRANSISTOR_NODES = ["ref_in", "clk_fb", "vtune", "xtop.mmd_out", "xtop.i_p, xtop.i_n", "p0", "p1", "p2", "pfd_en", "xtop.up",
                    "xtop.dn", "xtop.xcp.pbias", "xtop.xcp.nbias"]
NAMES = ["ref_in", "clk_fb", "vtune", "mmd_out", "osc", "p0", "p1", "p2", "pfd_en", "up", "dn", "pbias", "nbias", "idd",
         "idd25"]
# the pump's mirror gates, whose drift from their settled values after the loop closes is printed
DRIFT_GATES = ("pbias", "nbias")


def initial(settings, instance):
    nodes = ["vtune", *(f"{instance}.{node}" for node in filter_nodes())]
    return " ".join(f"v({node})={settings['vtune']:.6f}" for node in nodes)


def filter_nodes():
    """The filter's inner nodes, which start at the tuning voltage so that no charge moves at the start."""
    ports, nodes = [], set()
    for line in (spice.ROOT / "analog/lpf.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0][0].lower() in "xrc":
            nodes.update(word.lower() for word in words[1:3])
    if not ports:
        raise spice.SimulationError("analog/lpf.sp holds no .subckt lpf")
    return sorted(nodes - set(ports) - {"0"})


def transistor_deck(folder, settings, word, stop, ramp=True, kick=KICK, align=ALIGN_EDGE, probes=None):
    """Every analog block on transistors, the tuning node held at its tap until the loop closes. With probes,
    the run writes those nodes to start.txt in place of the loop's waveforms."""
    vvp = cosim.build(folder, top="loop_bench", extra=[COSIM / "reference.sv", COSIM / "loop_bench.sv"],
                      macros=dict(ALIGN_EDGE=align, LEAD_PS=settings["lead_ps"]), **presets(settings, word))
    step = 1 / (50 * 2 * word * REFERENCE_HZ)
    nodes = driven_nodes() | {"start_hold": "hold"}
    saved = " ".join(saved_vectors(TRANSISTOR_NODES))
    record = "wrdata transistor.txt " + " ".join(f"v({node})" for node in TRANSISTOR_NODES) + " i(vsupply) i(vsupply25)"
    if probes:
        saved = " ".join(probes)
        record = "wrdata start.txt " + " ".join(f"v({node})" for node in probes)
    return f"""transistor run
.include {spice.header(folder)}
{spice.includes(folder)}
{supplies(ramp=ramp)}
{stimulus()}
{cosim.deck_lines(Path(vvp.name), nodes, prefix="xlogic", outputs=cosim.OUTPUTS + TRANSISTOR_OUTPUTS, clock_pin=True)}
* the start-up kick stands in for the noise that starts a real oscillator, once the supplies are up
ikick 0 xtop.tank_p pwl(0 0 {kick:.4e} 0 {kick + 20e-12:.4e} 0.5m {kick + 50e-12:.4e} 0.5m {kick + 70e-12:.4e} 0)
xtop ref_in {' '.join(DYNAMIC)} {wires(settings, CONTROL[15:31])}
+ pfd_en hold {wires(settings, ['tap_lo', 'tap_hi'])} bias_en clk_fb sign win
+ out_i_p out_i_n out_q_p out_q_n vtune vdd25 vdd 0 synth_top
cload_ip out_i_p 0 150f
cload_in out_i_n 0 150f
cload_qp out_q_p 0 150f
cload_qn out_q_n 0 150f
.option rshunt=1e9
.option klu
.ic {held_nodes(settings)}
{spice.control([f"save {saved}", f"tran 2p {stop:.6e} 0 {step:.3e}", record])}
.end
"""


def saved_vectors(probes):
    """The nodes under the probes (v(a, b) saves a and b) and the supply currents, the only vectors kept."""
    nodes = []
    for probe in probes:
        nodes += [node.strip() for node in probe.split(",") if node.strip() not in nodes]
    return nodes + ["vsupply#branch", "vsupply25#branch"]


def held_nodes(settings):
    """.ic values of the filter, the tuning node and the varactor's inner nodes at their settled hold state."""
    return " ".join(f"v({node})={value:.6f}" for node, value in settings["start"].items())


def columns(path, names):
    data = spice.read_wrdata(path)
    if data.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"{path} has {data.shape[1] - 1} vectors, not {len(names)}")
    return {"time": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(names)}


def run_stop(build, cycles):
    """End of a run that goes on for cycles reference periods after the loop closes."""
    if build is transistor_deck:
        return KICK + OSCILLATOR_START + (ALIGN_EDGE + 1 + cycles) / REFERENCE_HZ + 2e-9
    return (START_CYCLES + cycles) / REFERENCE_HZ


def closed_run(build, folder, name, settings, word, cycles, vdd):
    """One run: the logic starts, the loop closes on an aligning feedback edge, and the run goes on for cycles
    reference periods after that. Run in a process of its own, its CPU time is that of its ngspice alone."""
    transistors = build is transistor_deck
    names = NAMES if transistors else [n for n in NAMES if n != "osc"]
    if not transistors:
        # the transistor runs are the longest path of a whole sign-off run, so the others yield to them
        os.nice(BACKGROUND_NICE)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / ("transistor.txt" if transistors else "settle.txt")
    stop = run_stop(build, cycles)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(build(folder, settings, word, stop), folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    log(f"{name}: {stop * 1e9:.0f} ns in {cpu / 60:.1f} CPU minutes")
    if transistors and "Using KLU" not in text:
        raise spice.SimulationError(f"{name}: ngspice did not use KLU")
    wave = columns(data, names)
    if "osc" in wave and len(measure.crossings(wave["time"], wave["osc"], 0.0, "rise", minimum=0)) < 100:
        raise spice.SimulationError(f"{name}: the oscillator and divide-by-2 did not start after the supplies came up")
    enable_at = measure.crossings(wave["time"], wave["pfd_en"], vdd / 2, "rise")[0]
    return wave, enable_at, cpu


def side_by_side(runs):
    """Closed runs at once, each (build, folder, name, settings, word, cycles, vdd) in a process of its own."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(runs), mp_context=context) as pool:
        futures = [pool.submit(closed_run, *run) for run in runs]
        return [future.result() for future in futures]


# figures

def phase_figures(wave, vdd, enable_at, minimum):
    """Phase error of each reference edge after the loop closes, feedback less reference (positive: late)."""
    ref = measure.crossings(wave["time"], wave["ref_in"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    return measure.phase_errors(ref[ref > enable_at], fb[fb > enable_at], minimum=minimum)


def count_figure(wave, vdd, enable_at):
    """Divider periods, from the first one that starts after the loop closes, whose count of divider input
    cycles differs from the ratio that the modulator set for them (sampled 1 ns before the period ends)."""
    osc = measure.crossings(wave["time"], wave["osc"], 0.0, "rise")
    divider = measure.crossings(wave["time"], wave["mmd_out"], vdd / 2, "rise")
    divider = divider[divider > enable_at - 1 / REFERENCE_HZ]
    ratios = measure.ratios_at(divider[1:] - 1e-9, wave["time"], [wave["p0"], wave["p1"], wave["p2"]], vdd / 2)
    return measure.count_errors(osc, divider, ratios, minimum=TRANSISTOR_CYCLES - 1), len(ratios)


def power(wave, vdd, vdd25, start, stop):
    return measure.average_power(wave["time"], {"vdd": (vdd, wave["idd"]), "vdd25": (vdd25, wave["idd25"])},
                                 start, stop, sign=-1)


def plot(runs, vtune_time, vtune, path, word):
    """Phase error of both runs with the model's replay of each, and the settling run's tuning voltage. runs
    maps a run's name to its reference edges, its errors and the model's errors (s)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.4), dpi=100)
    for axis, (name, (times, errors, replayed)) in zip(axes, runs.items()):
        axis.plot(times * 1e9, errors * 1e12, ".-", markersize=3, label=name)
        axis.plot(times * 1e9, replayed * 1e12, linewidth=0.9, label="model")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_ylabel("phase error (ps)")
        axis.legend(fontsize=8)
    axes[0].set_title(f"word {word:.4f}, schematic; model fitted to the loop bench's blocks", fontsize=10)
    axes[1].set_xlabel("time (ns)")
    axes[2].plot(vtune_time * 1e9, vtune * 1e3, linewidth=0.8)
    axes[2].set_ylabel("vtune (mV), settling run")
    axes[2].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)


def plot_folder(folder, path):
    """The lock-transient plot from a loop bench's run folder: both runs' phase errors with the model's replay,
    and the settling run's tuning voltage."""
    folder = Path(folder)
    runs = {}
    for name, stem in (("settling run", "phase_error.txt"), ("transistor run", "transistor_phase_error.txt")):
        lines = (folder / stem).read_text().splitlines()
        if not lines or not lines[0].startswith("# word "):
            raise measure.MeasurementError(f"{folder / stem} does not name its word")
        word = float(lines[0].split()[2])
        data = np.loadtxt(folder / stem, ndmin=2)
        if data.shape[1] != 3 or data.shape[0] < 2:
            raise measure.MeasurementError(f"{folder / stem} holds no three columns of phase errors")
        runs[name] = (data[:, 0], data[:, 1], data[:, 2])
    settle = columns(folder / "settle" / "settle.txt", [name for name in NAMES if name != "osc"])
    plot(runs, settle["time"], settle["vtune"], path, word)


def mean_distance(wave, node, level, start, stop, width, span):
    """Largest distance (V) of a node's means over width (s) from level (V), the means ending every quarter width
    from start + width to before stop (s); span names the stretch for the error when it holds too few."""
    ends = np.arange(start + width, stop, width / 4)
    if ends.size < 2:
        raise measure.MeasurementError(f"the record holds no {span}")
    return float(np.max(np.abs(measure.window_means(wave["time"], wave[node], ends, width) - level)))


def hold_error(wave, preset, settled_at, enable_at, width=RIPPLE_WINDOW):
    """Largest distance (V) of the tuning node from its preset between settled_at and the loop's closing, in
    means over width (s) that take out the ripple at the oscillator's harmonics."""
    return mean_distance(wave, "vtune", preset, settled_at, enable_at + width / 4, width,
                         "tuning voltage before the loop closes")


def gate_drift(wave, settled, enable_at, width=RIPPLE_WINDOW):
    """Largest distance (V) of the pump's mirror gates from their settled values (settled maps each of
    DRIFT_GATES to volts) from the loop's closing to the record's end, in means over width (s)."""
    return max(mean_distance(wave, gate, settled[gate], enable_at, wave["time"][-1], width,
                             "closed loop to read the pump's gates over") for gate in DRIFT_GATES)


# The tuning node is read over two divider input periods, which null its ripple at the divider's input and the
# oscillator, and 0.2 ns clear of the pulse's switching edges.
PULSE_WINDOW_PERIODS = 2
PULSE_GAP = 0.2e-9


def correction_figure(wave, vdd, enable_at, word, cycles=TRANSISTOR_CYCLES):
    """Wrong corrections over the first cycles reference cycles after the loop closes, from the tuning node's step
    across each cycle's pump pulse."""
    times, errors = phase_figures(wave, vdd, enable_at, cycles + 1)
    flags = {f"{name}_{edge}": measure.crossings(wave["time"], wave[name], vdd / 2, edge)
             for name in ("up", "dn") for edge in ("rise", "fall")}
    starts, ends = measure.pump_pulses(times[:cycles], flags["up_rise"], flags["up_fall"], flags["dn_rise"],
                                       flags["dn_fall"])
    width = PULSE_WINDOW_PERIODS / (word * REFERENCE_HZ)
    count, steps = measure.wrong_corrections(wave["time"], wave["vtune"], starts, ends, errors[:cycles], width,
                                             PULSE_GAP)
    return count, times, errors, steps


def dtc_figure(wave, vdd, word, start):
    """Percent by which the DTC's delay (clk_fb less mmd_out) rises faster than the modulator's residue times the
    divider input period, over the divider edges from start (s) that have their feedback edge in the record."""
    divider = measure.crossings(wave["time"], wave["mmd_out"], vdd / 2, "rise")
    feedback = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    limit = 1 / (2 * REFERENCE_HZ)
    divider = divider[(divider >= start) & (divider < wave["time"][-1] - limit)]
    if divider.size < 2:
        raise measure.MeasurementError(f"{divider.size} divider edges after {start:.6g} s")
    ratios = measure.ratios_at(divider[1:] - 1e-9, wave["time"], [wave["p0"], wave["p1"], wave["p2"]], vdd / 2)
    delays = measure.following_delays(divider, feedback, limit)
    period = (divider[-1] - divider[0]) / ratios.sum()
    return measure.dtc_slope(delays, measure.modulator_residues(ratios, word), period)


def model_parts(settings, curve):
    """The loop model fitted from the loop bench's own block figures at the corner."""
    values = settings["filter"]
    # the landing band's law as the behavioural oscillator has it, about the frequency read at the tap
    offsets = np.asarray(settings["sweep"]) - settings["vtune"]
    law = settings["f0"] + settings["kv"] * offsets + settings["k2"] * offsets ** 2
    tank = model.Tank(settings["sweep"], {settings["band"]: 2 * law})
    parts = model.Parts(model.Pump({settings["trim"]: curve}),
                        model.Filter(values["r1"], values["c1"], values["c2"] + settings["cvar"]), tank,
                        model.Dtc(np.asarray(settings["dtc"]["taps_ps"]) * 1e-12, settings["dtc"]["fine_step_ps"] * 1e-12),
                        settings["taps"], (settings["sweep"][0], settings["sweep"][-1]))
    parts.tap_weight = settings["tap_weight"]
    return parts


def run_start(wave, vdd, times, errors, word):
    """The modulator's residue and the tuning voltage at a run's first compared edge: the logic leaves reset
    with its accumulator at zero and adds the fractional word at every clk_fb edge before that one."""
    feedback = measure.crossings(wave["time"], wave["clk_fb"], vdd / 2, "rise")
    first = times[0] + errors[0]
    edges = int(np.count_nonzero((feedback > RESET_RELEASE) & (feedback < first - 0.5 / (word * REFERENCE_HZ))))
    if edges < 3:
        raise measure.MeasurementError(f"{edges} feedback edges before the first compared one")
    residue = (edges * model.frac_word(word)) & 0xFFFFFF
    vtune = float(measure.window_means(wave["time"], wave["vtune"], [times[0]], RIPPLE_WINDOW)[0])
    return residue, vtune


def agreement(parts, settings, wave, vdd, times, errors):
    """The model replayed from a run's measured start over the run's cycles, and its agreement (percent)."""
    residue, vtune = run_start(wave, vdd, times, errors, settings["word"])
    codes = dict(word=settings["word"], band=settings["band"], trim=settings["trim"], gain=settings["gain"],
                 vtune=vtune)
    replayed = model.replay(parts, codes, errors, residue, vtune)
    return model.agreement_pct(replayed, errors), replayed


def settling_figures(wave, vdd, enable_at, word):
    """Phase error and DTC slope of a settling run over its last 32 reference cycles, printed with its first
    error; returns the reference edges and the phase errors."""
    times, errors = phase_figures(wave, vdd, enable_at, 32)
    print(f"phase_error_ps = {measure.settled_phase_error(errors, 32) * 1e12:.3f}")
    print(f"dtc_slope_pct = {dtc_figure(wave, vdd, word, times[-32] - 1 / (2 * REFERENCE_HZ)):.3f}")
    print(f"settle_first_error_ps = {errors[0] * 1e12:.2f}")
    return times, errors


def loop_bench(folder, full=False, plot_path=None):
    """The preset and both closed runs, with their figures printed. Returns each run's reference edges and phase
    errors (s)."""
    corner = spice.corner()
    vdd, vdd25 = corner["vdd"], corner["vdd25"]
    folder = Path(folder)
    settings = preset(spice.header(folder), spice.netlist(folder), folder)
    word = settings["word"]
    print(f"word = {word:.6f}")
    print(f"landing_band = {settings['band']}")
    print(f"preset_vtune_v = {settings['vtune']:.4f}")
    print(f"pump_trim = {settings['trim']}")
    print(f"reference_path_ps = {settings['reference_path'] * 1e12:.2f}")
    print(f"varactor_pf = {settings['cvar'] * 1e12:.4f}")

    # the model's charge curve at the loop's trim, measured beside the runs
    charge_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    charge_run = charge_pool.submit(blocks.charge_curve, spice.header(folder), spice.netlist(folder),
                                    folder / "charge", settings["trim"], offsets=AGREEMENT_OFFSETS,
                                    options=pfdcp.COARSE)

    if full:
        wave, enable_at, cpu = closed_run(transistor_deck, folder / "transistor_full", "transistor_full", settings, word,
                                          SETTLE_CYCLES, vdd)
        print(f"full_cpu_min = {cpu / 60:.2f}")
        settle, settle_enable = wave, enable_at
    else:
        (wave, enable_at, cpu), (settle, settle_enable, settle_cpu) = side_by_side([
            (transistor_deck, folder / "transistor", "transistor", settings, word, TRANSISTOR_CYCLES, vdd),
            (settling_deck, folder / "settle", "settle", settings, word, SETTLE_CYCLES, vdd)])
        print(f"transistor_cpu_min = {cpu / 60:.2f}")
        print(f"settle_cpu_min = {settle_cpu / 60:.2f}")

    times, errors = settling_figures(settle, vdd, settle_enable, word)

    print(f"hold_error_mv = {hold_error(wave, settings['vtune'], SUPPLY_UP, enable_at) * 1e3:.3f}")
    print(f"gate_drift_mv = {gate_drift(wave, settings['gates'], enable_at) * 1e3:.3f}")
    errors_count, periods = count_figure(wave, vdd, enable_at)
    print(f"count_errors = {errors_count}")
    print(f"count_periods = {periods}")

    wrong, step_times, step_errors, steps = correction_figure(wave, vdd, enable_at, word)
    log("tuning steps across the pump pulses (mV): " + " ".join(f"{step * 1e3:.2f}" for step in steps))
    print(f"wrong_corrections = {wrong}")
    print(f"first_error_ps = {step_errors[0] * 1e12:.2f}")
    print(f"step_end_ps = {step_errors[TRANSISTOR_CYCLES - 1] * 1e12:.2f}")
    stop = wave["time"][-1]
    print(f"power_mw = {power(wave, vdd, vdd25, stop - 4 / REFERENCE_HZ, stop) * 1e3:.3f}")

    curve = charge_run.result()
    charge_pool.shutdown()
    parts = model_parts(settings, model.PumpCurve(curve["offsets"], curve["charges"]))
    settle_pct, settle_model = agreement(parts, settings, settle, vdd, times, errors)
    transistor_pct, transistor_model = agreement(parts, settings, wave, vdd, step_times, step_errors)
    print(f"agreement_settle_pct = {settle_pct:.3f}")
    print(f"agreement_transistor_pct = {transistor_pct:.3f}")
    print(f"agreement_pct = {max(settle_pct, transistor_pct):.3f}")
    header = f"word {word:.6f}\nreference edge (s), feedback less reference (s), model (s)"
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors, settle_model]), header=header)
    np.savetxt(folder / "transistor_phase_error.txt", np.column_stack([step_times, step_errors, transistor_model]),
               header=header)
    if plot_path:
        plot_folder(folder, plot_path)
    return dict(settle=(times, errors), transistor=(step_times, step_errors))


def settle_bench(folder):
    """The settling run alone, with its preset, for work on the loop while the transistor run does not start."""
    vdd = spice.corner()["vdd"]
    settings = preset(spice.header(folder), spice.netlist(folder), folder, ramp=False)
    print(f"word = {settings['word']:.6f}")
    settle, settle_enable, cpu = closed_run(settling_deck, folder, "settle", settings, settings["word"], SETTLE_CYCLES,
                                            vdd)
    print(f"settle_cpu_min = {cpu / 60:.2f}")
    settling_figures(settle, vdd, settle_enable, settings["word"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "full", "settle", "plot"])
    parser.add_argument("--plot", help="PNG of both runs' phase errors with the model, and the settling run's "
                                       "tuning voltage")
    parser.add_argument("--folder", help="with plot: a loop bench's run folder to draw from")
    arguments = parser.parse_args()
    if arguments.bench == "plot":
        if not (arguments.folder and arguments.plot):
            parser.error("plot needs --folder and --plot")
        plot_folder(arguments.folder, arguments.plot)
        return 0
    folder = spice.workdir()
    started = time.time()
    if arguments.bench == "settle":
        settle_bench(folder)
    else:
        loop_bench(folder, full=arguments.bench == "full", plot_path=arguments.plot)
    log(f"{arguments.bench} bench took {(time.time() - started) / 60:.1f} minutes")


if __name__ == "__main__":
    sys.exit(main())
