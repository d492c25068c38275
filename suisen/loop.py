"""The model and loop benches: block figures at the corner, the preset, and the closed loop on transistors."""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import cosim, dtc, measure, pump, spice, vco

REFERENCE_HZ = 125e6
WORD = 12.8
PHASE_STEP = 50e-12
START_CYCLES = 13
SETTLE_CYCLES = 100
TRANSISTOR_CYCLES = 10
BEHAVIOURAL = spice.ROOT / "benches/behavioural"
COSIM = spice.ROOT / "benches/cosim"

# nominal loop gain Icp*Kvco/N at the divider input, with the trim aimed 3% high
ICP_NOMINAL = 150e-6
KVCO_NOMINAL = 105e6 / 2
LOOP_GAIN_TARGET = 1.03 * ICP_NOMINAL * KVCO_NOMINAL / 12.8

CONTROL = ["p0", "p1", "p2", *(f"code{bit}" for bit in range(12)), *(f"band{bit}" for bit in range(4)),
           *(f"cptrim{bit}" for bit in range(5)), *(f"pfdtrim{bit}" for bit in range(7)), "hold", "tap_lo", "tap_hi"]


def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# block figures

def landing(header, cells, folder, word):
    """The band whose landing voltage is nearest the middle tap, its landing voltage and the local curve."""
    target = 2 * word * REFERENCE_HZ
    middle = 0.6
    centres = {band: vco.tuning_curve(header, cells, folder, band, [middle])[0] for band in range(16)}
    ranked = sorted(centres, key=lambda band: abs(centres[band] - target))
    best = None
    for band in ranked[:3]:
        volts = np.linspace(0.3, spice.corner()["vdd"] - 0.3, 7)
        freqs = vco.tuning_curve(header, cells, folder, band, volts)
        if not (freqs.min() <= target <= freqs.max()):
            continue
        order = np.argsort(freqs)
        vland = float(np.interp(target, freqs[order], volts[order]))
        if best is None or abs(vland - middle) < abs(best[1] - middle):
            best = (band, vland, volts, freqs)
    if best is None:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.4f} GHz within the usable range")
    band, vland, volts, freqs = best
    fit = np.polyfit(volts - vland, freqs / 2, 2)
    return dict(band=band, vtune=vland, f0=float(np.polyval(fit, 0)), kv=float(fit[1]), k2=float(fit[0]))


def preset(header, cells, folder, word):
    """Codes and tuning voltage from the blocks measured at this corner."""
    land = landing(header, cells, folder, word)
    log(f"landing band {land['band']} at {land['vtune']:.4f} V, {land['kv'] / 1e6:.2f} MHz/V at the divider input")
    up, down = pump.pump_current(header, cells, folder, vout=land["vtune"], trim=16)
    icp16 = 0.5 * (abs(up) + abs(down))
    wanted = LOOP_GAIN_TARGET * word / (land["kv"] * icp16)
    trim = int(np.clip(round(pump.trim_code(wanted)), 0, 31))
    log(f"pump {icp16 * 1e6:.1f} uA at code 16, scale {wanted:.3f} gives code {trim}")
    figures = dtc.characterise(header, cells, folder)
    log(f"dtc gain {figures['gain']:.1f} fine steps a period, tap weight {figures['tap_weight']:.2f}")
    return dict(land, trim=trim, icp16=icp16, gain=int(round(figures["gain"])), tap_weight=int(round(figures["tap_weight"])),
                dtc=figures, filter=pump.filter_values(header, cells, folder))


# decks

def supplies(ramp=False):
    """Supplies, switched on by a 1 ns ramp in the transistor run, whose operating point is taken unpowered."""
    if not ramp:
        return "\n".join(["vsupply vdd 0 {vdd}", "vsupply25 vdd25 0 {vdd25}"])
    return "\n".join(["vsupply vdd 0 pwl(0 0 0.1n 0 1.1n {vdd})", "vsupply25 vdd25 0 pwl(0 0 0.1n 0 1.1n {vdd25})"])


def stimulus():
    """Reset and bias enable, each through a kit buffer with real edges."""
    return "\n".join([
        "vrst_source rst_source 0 pwl(0 0 3n 0 3.03n {vdd})",
        "xrst_driver rst_n rst_source vdd 0 sg13g2_buf_2",
        "xbias_driver bias_en vdd vdd 0 sg13g2_buf_2",
        "cw_ref ref_in 0 10f",
    ])


def straps(settings):
    """Preset codes, strapped to the rails in these runs to save the constant drivers' simulation time."""
    codes = {"band": (settings["band"], 4), "cptrim": (settings["trim"], 5), "pfdtrim": (64, 7)}
    nodes = {f"{name}{bit}": "vdd" if (value >> bit) & 1 else "0" for name, (value, width) in codes.items()
             for bit in range(width)}
    return nodes | {"hold": "0", "tap_lo": "0", "tap_hi": "0"}


def wires(settings, names):
    strapped = straps(settings)
    return " ".join(strapped.get(name, name) for name in names)


def presets(settings, word):
    integer = int(np.floor(word))
    return dict(int_word=integer, frac_word=cosim.frac_word(word), dtc_gain=settings["gain"],
                tap_weight=settings["tap_weight"], band=settings["band"], cp_trim=settings["trim"], pfd_trim=64)


DYNAMIC = ["p0", "p1", "p2", *(f"code{bit}" for bit in range(12))]
BENCH_OUTPUTS = ["ref_clk", "loop_close"]


def driven_nodes():
    """The logic's outputs that move, each to the node of the same name, and the bench's reference drives."""
    return {name: name for name in DYNAMIC} | {"ref_clk": "ref_in", "loop_close": "pfd_en", "clk_fb": "clk_fb",
                                               "rst_n": "rst_n", "vss": "0"}


def settling_logic(folder, settings, word):
    """The loop's logic, the reference drive and the behavioural divider's threshold count, co-simulated as one."""
    vvp = cosim.build(folder, top="settle_logic", extra=[COSIM / "reference.sv", BEHAVIOURAL / "bdiv.sv",
                                                         BEHAVIOURAL / "settle_logic.sv"], **presets(settings, word))
    inputs = ["rst_n", "clk_fb", "p2_sensed", "p1_sensed", "p0_sensed", "fire"]
    outputs = cosim.OUTPUTS + BENCH_OUTPUTS + [f"t{bit}" for bit in reversed(range(13))]
    nodes = driven_nodes() | {"p2_sensed": "p2", "p1_sensed": "p1", "p0_sensed": "p0", "fire": "osc_out"}
    return cosim.deck_lines(Path(vvp.name), nodes, prefix="xlogic", inputs=inputs, outputs=outputs)


def consumers():
    """Each bias output ends in the diode of the block that it feeds."""
    return "\n".join(f"xload_{name} ib_{name} ib_{name} 0 0 npn13G2" for name in
                     ("vco", "div2", "bufi", "bufq", "bufd", "bufx", "mmd"))


def settling_deck(folder, settings, word, stop):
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
+ v0={settings['vtune']:.6f} tdiv={settings.get('tdiv', 0):.4e}
xosc_driver mmd_out osc_out vdd 0 sg13g2_buf_2
xdtc mmd_out {' '.join(f'code{bit}' for bit in range(12))} clk_fb vdd 0 dtc
.ic {initial(settings, 'xlpf')}
{spice.control([f"tran 2p {stop:.6e} 0 100p", "wrdata settle.txt " + " ".join(f"v({node})" for node in SETTLE_NODES)
                + " i(vsupply) i(vsupply25)"])}
.end
"""


SETTLE_NODES = ["ref_in", "clk_fb", "vtune", "mmd_out", "p0", "p1", "p2", "pfd_en", "up", "dn"]
TRANSISTOR_NODES = ["ref_in", "clk_fb", "vtune", "xtop.mmd_out", "xtop.i_p, xtop.i_n", "p0", "p1", "p2", "pfd_en", "xtop.up", "xtop.dn"]
NAMES = ["ref_in", "clk_fb", "vtune", "mmd_out", "osc", "p0", "p1", "p2", "pfd_en", "up", "dn", "idd", "idd25"]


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


def transistor_deck(folder, settings, word, stop):
    """Every analog block on transistors, started in lock."""
    vvp = cosim.build(folder, top="loop_bench", extra=[COSIM / "reference.sv", COSIM / "loop_bench.sv"],
                      **presets(settings, word))
    step = 1 / (50 * 2 * word * REFERENCE_HZ)
    return f"""transistor run
.include {spice.header(folder)}
{spice.includes(folder)}
{supplies(ramp=True)}
{stimulus()}
{cosim.deck_lines(Path(vvp.name), driven_nodes(), prefix="xlogic", outputs=cosim.OUTPUTS + BENCH_OUTPUTS)}
* the start-up kick stands in for the noise that starts a real oscillator, once the supplies are up
ikick 0 xtop.tank_p pwl(0 0 30n 0 30.02n 0.5m 30.05n 0.5m 30.07n 0)
xtop ref_in {' '.join(DYNAMIC)} {wires(settings, CONTROL[15:31])}
+ pfd_en {wires(settings, ['hold', 'tap_lo', 'tap_hi'])} bias_en clk_fb sign win
+ out_i_p out_i_n out_q_p out_q_n vtune vdd25 vdd 0 synth_top
cload_ip out_i_p 0 150f
cload_in out_i_n 0 150f
cload_qp out_q_p 0 150f
cload_qn out_q_n 0 150f
.option rshunt=1e10
.ic {initial(settings, 'xtop.xlpf')}
{spice.control([f"tran 2p {stop:.6e} 0 {step:.3e}", "wrdata transistor.txt " + " ".join(
    f"v({node})" for node in TRANSISTOR_NODES) + " i(vsupply) i(vsupply25)"])}
.end
"""


def columns(path, names):
    data = spice.read_wrdata(path)
    if data.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"{path} has {data.shape[1] - 1} vectors, not {len(names)}")
    return {"time": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(names)}


def closed_run(build, folder, name, settings, word, cycles, vdd):
    """One run: the logic starts, the loop closes on an aligning feedback edge, and the run goes on for cycles
    reference periods after that."""
    names = NAMES if build is transistor_deck else [n for n in NAMES if n != "osc"]
    data = Path(folder) / ("transistor.txt" if build is transistor_deck else "settle.txt")
    stop = (START_CYCLES + cycles) / REFERENCE_HZ
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(build(folder, settings, word, stop), folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    log(f"{name}: {stop * 1e9:.0f} ns in {cpu / 60:.1f} CPU minutes")
    wave = columns(data, names)
    if "osc" in wave and len(measure.crossings(wave["time"], wave["osc"], 0.0, "rise", minimum=0)) < 100:
        raise spice.SimulationError(f"{name}: the oscillator and divide-by-2 did not start after the supplies came up")
    enable_at = measure.crossings(wave["time"], wave["pfd_en"], vdd / 2, "rise")[0]
    return wave, enable_at, cpu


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


def model_bench(folder):
    header, cells = spice.header(folder), spice.netlist(folder)
    figures = dtc.characterise(header, cells, folder)
    extra = sum(dtc.extra_edges(header, cells, folder, word, gain=figures["gain"], tap_weight=figures["tap_weight"])
                for word in (12.8, 12.99, 13.44))
    print(f"dtc_range_ps = {figures['range_ps']:.3f}")
    print(f"dtc_fine_span = {figures['fine_span']:.4f}")
    print(f"dtc_extra_edges = {extra}")


def plot(times, errors, vtune_time, vtune, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(times * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    lower.plot(vtune_time * 1e9, vtune * 1e3, linewidth=0.8)
    lower.set_ylabel("vtune (mV)")
    lower.set_xlabel("time (ns)")
    upper.set_title(f"settling run, word {WORD}, first error {errors[0] * 1e12:.0f} ps", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def loop_bench(folder, full=False, plot_path=None):
    corner = spice.corner()
    vdd, vdd25 = corner["vdd"], corner["vdd25"]
    settings = preset(spice.header(folder), spice.netlist(folder), folder, WORD)
    print(f"landing_band = {settings['band']}")
    print(f"preset_vtune_v = {settings['vtune']:.4f}")
    print(f"pump_trim = {settings['trim']}")

    if full:
        wave, enable_at, cpu = closed_run(transistor_deck, folder, "transistor_full", settings, WORD, SETTLE_CYCLES, vdd)
        print(f"full_cpu_min = {cpu / 60:.2f}")
        settle, settle_enable = wave, enable_at
    else:
        # the short transistor run goes first, since it is the one more likely to fail
        wave, enable_at, cpu = closed_run(transistor_deck, folder, "transistor", settings, WORD, TRANSISTOR_CYCLES, vdd)
        print(f"transistor_cpu_min = {cpu / 60:.2f}")
        settle, settle_enable, cpu = closed_run(settling_deck, folder, "settle", settings, WORD, SETTLE_CYCLES, vdd)
        print(f"settle_cpu_min = {cpu / 60:.2f}")

    times, errors = phase_figures(settle, vdd, settle_enable, 32)
    print(f"phase_error_ps = {measure.settled_phase_error(errors, 32) * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    np.savetxt(Path(folder) / "phase_error.txt", np.column_stack([times, errors]))
    if plot_path:
        plot(times, errors, settle["time"], settle["vtune"], plot_path)

    errors_count, periods = count_figure(wave, vdd, enable_at)
    print(f"count_errors = {errors_count}")
    print(f"count_periods = {periods}")

    _, step_errors = phase_figures(wave, vdd, enable_at, TRANSISTOR_CYCLES - 2)
    print(f"step_start_ps = {step_errors[0] * 1e12:.2f}")
    print(f"step_end_ps = {step_errors[-1] * 1e12:.2f}")
    stop = wave["time"][-1]
    print(f"power_mw = {power(wave, vdd, vdd25, stop - 4 / REFERENCE_HZ, stop) * 1e3:.3f}")


def settle_bench(folder, plot_path=None):
    """The settling run alone, with its preset, for work on the loop while the transistor run does not start."""
    vdd = spice.corner()["vdd"]
    settings = preset(spice.header(folder), spice.netlist(folder), folder, WORD)
    settle, settle_enable, cpu = closed_run(settling_deck, folder, "settle", settings, WORD, SETTLE_CYCLES, vdd)
    print(f"settle_cpu_min = {cpu / 60:.2f}")
    times, errors = phase_figures(settle, vdd, settle_enable, 32)
    print(f"phase_error_ps = {measure.settled_phase_error(errors, 32) * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    if plot_path:
        plot(times, errors, settle["time"], settle["vtune"], plot_path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "loop", "full", "settle"])
    parser.add_argument("--plot", help="PNG of the settling run's phase error and tuning voltage")
    arguments = parser.parse_args()
    folder = spice.workdir()
    started = time.time()
    if arguments.bench == "model":
        model_bench(folder)
    elif arguments.bench == "settle":
        settle_bench(folder, plot_path=arguments.plot)
    else:
        loop_bench(folder, full=arguments.bench == "full", plot_path=arguments.plot)
    log(f"{arguments.bench} bench took {(time.time() - started) / 60:.1f} minutes")


if __name__ == "__main__":
    sys.exit(main())
