"""The loop bench's decks: the settling run, the transistor run and the reference path, with the strapped codes
and the bench's supplies and stimulus."""

import numbers
from pathlib import Path

import numpy as np

from suisen import cosim, spice

REFERENCE_HZ = 125e6
START_CYCLES = 13
KICK = 4e-9

# the pump's hold taps as (tap_lo, tap_hi), the middle one preferred
TAPS = {"middle": (0, 0), "high": (0, 1), "low": (1, 0)}
ALIGN_EDGE = 5
BEHAVIOURAL = spice.ROOT / "benches/behavioural"
COSIM = spice.ROOT / "benches/cosim"
CONTROL = ["p0", "p1", "p2", *(f"code{bit}" for bit in range(12)), *(f"band{bit}" for bit in range(4)),
           *(f"cptrim{bit}" for bit in range(5)), *(f"pfdtrim{bit}" for bit in range(7)), "hold", "tap_lo", "tap_hi"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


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
xbias bias_en ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd 0 bias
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


SETTLE_NODES = ["ref_in", "clk_fb", "vtune", "mmd_out", "p0", "p1", "p2", "pfd_en", "up", "dn", "xcp.pbias", "xcp.nbias",
                "xlpf.c1_top"]
TRANSISTOR_NODES = ["ref_in", "clk_fb", "vtune", "xtop.mmd_out", "xtop.i_p, xtop.i_n", "p0", "p1", "p2", "pfd_en", "xtop.up",
                    "xtop.dn", "xtop.xcp.pbias", "xtop.xcp.nbias", "xtop.xlpf.c1_top"]
NAMES = ["ref_in", "clk_fb", "vtune", "mmd_out", "osc", "p0", "p1", "p2", "pfd_en", "up", "dn", "pbias", "nbias", "c1_top",
         "idd", "idd25"]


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


def transistor_deck(folder, settings, word, stop, kick=KICK, align=ALIGN_EDGE):
    """Every analog block on transistors, the tuning node held at its tap until the loop closes, and the pump
    clamped at its settled state through the supply ramp."""
    vvp = cosim.build(folder, top="loop_bench", extra=[COSIM / "reference.sv", COSIM / "loop_bench.sv"],
                      macros=dict(ALIGN_EDGE=align, LEAD_PS=settings["lead_ps"]), **presets(settings, word))
    step = 1 / (50 * 2 * word * REFERENCE_HZ)
    nodes = driven_nodes() | {"start_hold": "hold"}
    saved = " ".join(saved_vectors(TRANSISTOR_NODES))
    record = "wrdata transistor.txt " + " ".join(f"v({node})" for node in TRANSISTOR_NODES) + " i(vsupply) i(vsupply25)"
    return f"""transistor run
.include {spice.header(folder)}
{spice.includes(folder)}
{supplies(ramp=True)}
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
.ic {held_nodes(settings)}
{bank_nodeset(settings)}
{clamps(settings)}
{spice.control([f"save {saved}", f"tran 2p {stop:.6e} 0 {step:.3e}", record])}
.end
"""


def saved_vectors(probes):
    """The nodes under the probes (v(a, b) saves a and b) and the supply currents, the only vectors kept."""
    nodes = []
    for probe in probes:
        nodes += [node.strip() for node in probe.split(",") if node.strip() not in nodes]
    return nodes + ["vsupply#branch", "vsupply25#branch"]


# With vdd at zero in the operating point the bank's input inverters are unpowered, so the level shifter of a
# clear bit has no pull on one side of its latch and the operating point failed. Each latch is given its state as
# a starting guess.
BANK_LATCH = "xtop.xvco.xbank"


def bank_nodeset(settings):
    """.nodeset of each bank bit's shifter, buffer and switch gate at the state its strapped band bit sets."""
    band = settings["band"]
    if not isinstance(band, numbers.Integral) or not 0 <= band < 16:
        raise spice.SimulationError(f"band {band!r} is not a 4-bit code")
    high = spice.corner()["vdd25"]
    guesses = []
    for bit in range(4):
        on = (band >> bit) & 1
        levels = dict(shift=0.0, shiftb=high, on=high, pull=0.0, gate=high) if on else \
            dict(shift=high, shiftb=0.0, on=0.0, pull=high, gate=0.0)
        guesses += [f"v({BANK_LATCH}.{node}{bit})={volts:g}" for node, volts in levels.items()]
    return ".nodeset " + " ".join(guesses)


def held_nodes(settings):
    """.ic values of the filter, the tuning node and the varactor's inner nodes at their settled hold state."""
    return " ".join(f"v({node})={value:.6f}" for node, value in settings["start"].items())


# The supply ramp pulls the pump's 13.5 pF mirror gates and its reference chain (33 ns) tens of mV off, and
# they then take 100 to 250 ns to settle, so every inner node of the pump and of its bias leg is clamped to its
# settled share of vdd through the operating point and the ramp. 1 S can supply 13.5 pF during the ramp, where
# 10 mS can't. The clamps fade from 2 ns and are exactly zero from CLAMP_RELEASE.
CLAMP_SIEMENS = 1.0
CLAMP_FADE = 2e-9
CLAMP_RELEASE = 2.5e-9

# The ramp also couples about 100 fC into the tuning node through the output devices' wells and gates, and the
# output cascodes and hold switch conduct while their gates are low. So the tuning node and the pump's output
# side are clamped to their fixed settled values as well. The operating point holds the tuning node by .ic and
# failed to converge with the output side clamped, so these clamps start 10 ps into the run.
FIXED_START = 10e-12


def clamps(settings):
    """Behavioural currents that hold each node of settings["clamp"] (node: settled share of vdd) at its share
    of the ramping vdd, and each of settings["fixed"] (node: volts) at its value, until CLAMP_RELEASE."""
    fade = f"{CLAMP_FADE:.4e} {CLAMP_SIEMENS:g} {CLAMP_RELEASE:.4e} 0"
    lines = [f"vclamp clamp_gain 0 pwl(0 {CLAMP_SIEMENS:g} {fade})",
             f"vclamp_fixed fixed_gain 0 pwl(0 0 {FIXED_START:.4e} {CLAMP_SIEMENS:g} {fade})"]
    for node, share in settings["clamp"].items():
        lines.append(f"bclamp_{node.replace('.', '_')} {node} 0 i=v(clamp_gain)*(v({node})-{share:.7f}*v(vdd))")
    for node, value in settings["fixed"].items():
        lines.append(f"bfixed_{node.replace('.', '_')} {node} 0 i=v(fixed_gain)*(v({node})-{value:.7f})")
    return "\n".join(lines)


def columns(path, names):
    data = spice.read_wrdata(path)
    if data.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"{path} has {data.shape[1] - 1} vectors, not {len(names)}")
    return {"time": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(names)}
