"""The pump's hold: the held state of the pump, filter and tank at a tap, and the taps' voltages."""

from pathlib import Path

import numpy as np

from suisen import measure, spice
from suisen.deck import BAND_HIGH, TAPS, bits, columns, consumers, supplies

RIPPLE_WINDOW = 1e-9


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
            nodes += [node for node in dict.fromkeys(terminals) if node not in ports and node not in nodes]
    if ports is None:
        raise spice.SimulationError(f"{path} holds no .subckt {block}")
    return nodes


def fixed_capacitor():
    """The oscillator's fixed tank capacitor as analog/vco.sp has it, put across tank_p and tank_n."""
    path = spice.ROOT / "analog" / "vco.sp"
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == "xcfix":
            if [word.lower() for word in words[1:3]] != ["outp", "outn"]:
                raise spice.SimulationError(f"{path}: xcfix is not across outp and outn")
            return " ".join(["xcfix", "tank_p", "tank_n", *words[3:]])
    raise spice.SimulationError(f"{path} holds no xcfix")


def held_probes():
    """The nodes that the transistor run holds at their settled values by .ic (the tuning node, the filter and
    the varactor), each in the hold deck's name and the transistor run's."""
    probes = {"vtune": "vtune"}
    probes |= {f"xlpf.{node}": f"xtop.xlpf.{node}" for node in inner_nodes("lpf")}
    probes |= {f"xvar.{node}": f"xtop.xvco.xvar.{node}" for node in inner_nodes("varactor")}
    return probes


# the pump's leg in the bias block, on the 1.2 V supply
BIAS_LEG = ("cp_n", "cp_p")

# the pump's nodes that the hold switch and the output cascodes join to the tuning node
OUTPUT_SIDE = ("tap", "up_drain", "dn_drain")


def clamp_probes():
    """The pump's inner nodes and the bias leg that feeds it, which the transistor run clamps through its supply
    ramp, each in the hold deck's name and the transistor run's. The output side is left to output_probes."""
    probes = {"ib_cp": "xtop.ib_cp"}
    probes |= {f"xbias.{node}": f"xtop.xbias.{node}" for node in BIAS_LEG}
    probes |= {f"xcp.{node}": f"xtop.xcp.{node}" for node in inner_nodes("cp") if node not in OUTPUT_SIDE}
    return probes


def output_probes():
    """The pump's output side, which the transistor run clamps at its fixed settled values through the ramp."""
    return {f"xcp.{node}": f"xtop.xcp.{node}" for node in OUTPUT_SIDE}


def hold_deck(folder, band, tap, trim=16):
    """Bias, pump with the hold on at a tap, filter and tank, at their operating point with the supplies up."""
    probes = [*held_probes(), *clamp_probes(), *output_probes()]
    band_wires = " ".join(BAND_HIGH if (band >> bit) & 1 else "0" for bit in range(4))
    trim_wires = " ".join("vdd" if bit else "0" for bit in bits(trim, 5))
    tap_wires = " ".join("vdd" if bit else "0" for bit in TAPS[tap])
    return f"""hold state
.include {spice.header(folder)}
.include {spice.netlist(folder)}
{spice.stdcells()}
{supplies()}
vbench vbench 0 {{vdd}}
xbias_driver bias_en vbench vbench 0 sg13g2_buf_2
xbias bias_en ib_cp ib_vco ib_div2 ib_bufi ib_bufq ib_bufd ib_bufx ib_mmd ib_var vdd25 vdd 0 bias
{consumers()}
xhold_driver hold vdd vdd 0 sg13g2_buf_2
xcp 0 vdd 0 vdd {trim_wires} hold {tap_wires} vtune ib_cp vdd 0 cp
xlpf vtune 0 lpf
xcoil tank_p tank_n vdd25 0 coil
xbank {band_wires} tank_p tank_n vdd25 vdd 0 capbank
xvar vtune tank_p tank_n ib_var vdd25 0 varactor
{fixed_capacitor()}
{spice.control(["op", "wrdata hold.txt " + " ".join(f"v({node})" for node in probes)])}
.end
"""


def hold_state(folder, tap, band=0, trim=16):
    """Settled voltages (V) of the held and clamped nodes and the output side, the tap among them, from the op with the
    hold on."""
    spice.run(hold_deck(folder, band, tap, trim=trim), folder, f"hold_op_{tap}_{trim}")
    return held_values(Path(folder) / "hold.txt", [*held_probes(), *clamp_probes(), *output_probes()], row=0)


def hold_taps(folder):
    """Voltage (V) of each hold tap, in the order of TAPS, each checked against its held tuning node."""
    vdd = spice.corner()["vdd"]
    settled = {tap: hold_state(folder, tap) for tap in TAPS}
    return {tap: measure.tap_voltage(settled[tap]["xcp.tap"], settled[tap]["vtune"], vdd) for tap in TAPS}


def held_values(path, probes, row):
    record = columns(path, probes)
    values = {node: record[node][row] for node in probes}
    if not all(np.isfinite(value) for value in values.values()):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return values


# the pump's mirror gates, whose drift from their settled values after the loop closes is printed
DRIFT_GATES = ("pbias", "nbias")
