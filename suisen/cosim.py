"""The controller's loop logic in an ngspice deck, through d_cosim on Icarus Verilog."""

import shutil
import subprocess
from pathlib import Path

from suisen import spice

ROOT = Path(__file__).resolve().parent.parent
# the controller's own modules that act during a loop run
SOURCES = [ROOT / "benches/cosim/loop_logic.sv", ROOT / "rtl/reset_sync.sv", ROOT / "rtl/dsm1.sv", ROOT / "rtl/dtc_coder.sv"]

# preset name, macro, width in bits, default
PRESETS = {
    "frac_word": ("FRAC_WORD", 24, 13421773),
    "int_word": ("INT_WORD", 4, 12),
    "dtc_gain": ("DTC_GAIN", 14, 1562),
    "tap_weight": ("TAP_WEIGHT", 8, 50),
    "band": ("BAND", 4, 8),
    "cp_trim": ("CP_TRIM", 5, 16),
    "pfd_trim": ("PFD_TRIM", 7, 64),
    "pfd_en": ("PFD_EN", 1, 1),
    "hold": ("HOLD", 1, 0),
    "tap_lo": ("TAP_LO", 1, 0),
    "tap_hi": ("TAP_HI", 1, 0),
}


def _bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


# d_cosim takes each vector most significant bit first, inputs and outputs in declaration order
INPUTS = ["rst_n", "clk_fb"]
OUTPUTS = (["p0", "p1", "p2"] + _bus("code", 12) + _bus("band", 4) + _bus("cp_trim", 5) + _bus("pfd_trim", 7)
           + ["pfd_en", "hold", "tap_lo", "tap_hi"])

ADC_DELAY = "2p"
COSIM_DELAY = "2p"
DAC_EDGE = "30p"
WIRE_LOAD = "5f"
CLOCK_PIN_LOAD = "5f"


# ngspice goes on after these, with the logic's outputs frozen
FAULTS = ("Icarus shim failed", "mismatched XSPICE/co-simulator", "can not be reused", "Unable to open input file")


class BuildError(RuntimeError):
    pass


def frac_word(ratio):
    """The 24-bit fractional word of a divider ratio such as 12.8."""
    return round((ratio - int(ratio)) * (1 << 24)) & 0xFFFFFF


def build(folder, top="loop_logic", extra=(), macros=None, **presets):
    """Compile loop_logic, or a bench's module around it from the files in extra, with its preset codes into
    folder/TOP.vvp for d_cosim's ivlng back-end. macros holds the bench module's own defines (name: integer)."""
    unknown = set(presets) - set(PRESETS)
    if unknown:
        raise BuildError(f"unknown preset {', '.join(sorted(unknown))}; the presets are {', '.join(PRESETS)}")
    if shutil.which("iverilog") is None:
        raise BuildError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    defines = []
    for name, (macro, width, default) in PRESETS.items():
        value = presets.get(name, default)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < (1 << width):
            raise BuildError(f"preset {name} = {value!r} does not fit {width} bits")
        defines.append(f"-D{macro}={value}")
    for macro, value in (macros or {}).items():
        if macro in {entry[0] for entry in PRESETS.values()} or not macro.isidentifier():
            raise BuildError(f"macro {macro!r} is not a bench define")
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BuildError(f"macro {macro} = {value!r} is not a whole number")
        defines.append(f"-D{macro}={value}")

    target = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(target), *defines,
               *map(str, [*SOURCES, *extra])]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise BuildError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return target


def check_log(text):
    """Raise if the co-simulation did not run, which ngspice reports only as a message."""
    faults = [line.strip() for line in text.splitlines() if any(fault in line for fault in FAULTS)]
    if faults:
        raise spice.SimulationError(f"the co-simulated logic did not run: {faults[0]}")
    return text


def _wrap(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines)


def deck_lines(vvp_path, nodes, prefix="xlogic", inputs=INPUTS, outputs=OUTPUTS, clock_pin=False):
    """SPICE lines that place the co-simulated logic in a deck.

    nodes maps the logic's signals (clk_fb, rst_n, p0, code0, band0, ...) to the deck's nodes. clk_fb and rst_n
    are sensed at vdd/2. With clock_pin, clk_fb reaches the sensed clock pin through a kit sg13g2_buf_2 and its
    wire, as in the core, in place of the ideal CLOCK_PIN_LOAD. Every output named in nodes is driven through a
    kit sg13g2_buf_2 whose output is the given node; outputs left out get no bridge or buffer. nodes may also rename the supplies vdd and vss.
    The deck must define the parameter vdd and include the kit's standard cells.
    Instances and internal nodes are named after prefix less its leading x (xlogic_p0, alogic_cosim).
    A run can hold one co-simulated instance and one analysis, because libvvp can't be loaded twice or
    restarted (a second instance crashes ngspice, and a tran after an op runs with the logic frozen).
    """
    for name in inputs:
        if name not in nodes:
            raise ValueError(f"nodes must name the logic's input {name}")
    unknown = set(nodes) - set(inputs) - set(outputs) - {"vdd", "vss"}
    if unknown:
        raise ValueError(f"the logic has no signal {', '.join(sorted(unknown))}")

    # ngspice folds the whole line to lower case, quoted strings included
    path = str(vvp_path)
    if path != path.lower():
        raise ValueError(f"{path}: ngspice reads d_cosim's sim_args in lower case; build in a lower-case folder "
                         "or give the path relative to the deck's folder")

    stem = prefix[1:] if prefix.lower().startswith("x") else prefix
    vdd = nodes.get("vdd", "vdd")
    vss = nodes.get("vss", "vss")
    sensed = [f"{stem}_d_{name}" for name in inputs]
    clock = f"{stem}_clock_pin" if clock_pin else nodes["clk_fb"]
    pins = [clock if name == "clk_fb" else nodes[name] for name in inputs]
    if clock_pin:
        load = [f"x{stem}_clock_pin {clock} {nodes['clk_fb']} {vdd} {vss} sg13g2_buf_2",
                f"cw_{stem}_clock_pin {clock} {vss} {WIRE_LOAD}"]
    else:
        load = [f"c{stem}_clk_fb {nodes['clk_fb']} {vss} {CLOCK_PIN_LOAD}"]
    digital = [f"{stem}_d_{name}" for name in outputs]
    driven = [name for name in outputs if name in nodes]

    lines = [
        _wrap([f"a{stem}_adc", "[", *pins, "]", "[", *sensed, "]", f"{stem}_adc"]),
        f".model {stem}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={ADC_DELAY} "
        f"fall_delay={ADC_DELAY}",
        *load,
        _wrap([f"a{stem}_cosim", "[", *sensed, "]", "[", *digital, "]", f"{stem}_cosim"]),
        f'.model {stem}_cosim d_cosim simulation="ivlng" sim_args=["{path}"] delay={COSIM_DELAY}',
    ]
    if driven:
        lines += [
            _wrap([f"a{stem}_dac", "[", *(f"{stem}_d_{name}" for name in driven), "]",
                   "[", *(f"{stem}_a_{name}" for name in driven), "]", f"{stem}_dac"]),
            f".model {stem}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
            f"t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
        ]
    for name in driven:
        lines.append(f"x{stem}_{name} {nodes[name]} {stem}_a_{name} {vdd} {vss} sg13g2_buf_2")
        lines.append(f"cw_{stem}_{name} {nodes[name]} {vss} {WIRE_LOAD}")
    return "\n".join(lines) + "\n"
