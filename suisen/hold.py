"""The pump's hold: the held state of the pump, filter and tank at a tap, and the taps' voltages."""

from pathlib import Path

import numpy as np

from suisen import measure, spice
from suisen.deck import BAND_HIGH, TAPS, bits, consumers, supplies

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
            nodes += [node for node in terminals if node not in ports and node not in nodes]
    if ports is None:
        raise spice.SimulationError(f"{path} holds no .subckt {block}")
    return nodes


# the pump's mirror and cascode gates and off levels, on 1.35 to 13.5 pF that the pump's 10 uA reference would
# need about 0.6 us to charge after the supply ramp; those decoupled to vdd ride up with it
PUMP_GATES = {"pbias": "vdd", "pcas": "vdd", "nbias": "0", "ncas": "0", "up_off": "0", "dn_off": "0",
              "ladder_bias": "vdd"}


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


# the pump's mirror gates, whose drift from their settled values after the loop closes is printed
DRIFT_GATES = ("pbias", "nbias")
