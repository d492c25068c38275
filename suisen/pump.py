"""Charge pump current and loop filter values at the corner, from the transistor bias, pump and filter."""

import sys

import numpy as np

from suisen import spice

FREQUENCIES = (1e5, 1e6, 1e7)

# trim law of the pump: 41 + code numerator units over 72 - code denominator units, 1.0 at code 16
TRIM_NUMERATOR = 41
TRIM_DENOMINATOR = 72
TRIM_NOMINAL = 16


def trim_scale(code):
    """Pump current at a trim code, relative to code 16."""
    def units(c):
        return (TRIM_NUMERATOR + c) / (TRIM_DENOMINATOR - c)
    return units(np.asarray(code, dtype=float)) / units(TRIM_NOMINAL)


def trim_code(scale):
    """The trim code, as a real number, whose current is scale times that of code 16."""
    ratio = scale * (TRIM_NUMERATOR + TRIM_NOMINAL) / (TRIM_DENOMINATOR - TRIM_NOMINAL)
    return (ratio * TRIM_DENOMINATOR - TRIM_NUMERATOR) / (1 + ratio)


def filter_inner_nodes(text):
    """Nodes inside the lpf subcircuit other than its ports, in order of appearance."""
    lines = text.lower().splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "lpf"]), None)
    if start is None:
        raise spice.SimulationError("no lpf subcircuit in the text")
    ports = set(lines[start].split()[2:]) | {"0"}
    nodes = []
    for line in lines[start + 1:]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".ends":
            break
        if words[0][0] in "rc" and not words[0].startswith("x"):
            terminals = words[1:3]
        elif words[0].startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word][:-1]
        else:
            continue
        nodes += [node for node in terminals if node not in ports and node not in nodes]
    return nodes


def _cells(netlist):
    text = open(netlist).read().lower()
    return "" if ".subckt sg13g2_buf_1 " in text else spice.stdcells()


def _pump_half(tag, up, dn, vout, trim):
    """One bias block and one pump, with up and dn held at DC through kit buffers."""
    level = {True: "{vdd}", False: "0"}
    bits = [(trim >> bit) & 1 for bit in range(5)]
    lines = [
        f"xbias_{tag} vdd ib_{tag} ivco_{tag} idiv2_{tag} ibufi_{tag} ibufq_{tag} ibufd_{tag} ibufx_{tag} immd_{tag} "
        f"ivar_{tag} vdd25 vdd 0 bias",
        f"vup_{tag} up_src_{tag} 0 {level[up]}",
        f"vupb_{tag} upb_src_{tag} 0 {level[not up]}",
        f"vdn_{tag} dn_src_{tag} 0 {level[dn]}",
        f"vdnb_{tag} dnb_src_{tag} 0 {level[not dn]}",
    ]
    for name in ("up", "upb", "dn", "dnb"):
        lines.append(f"xdrive_{name}_{tag} {name}_{tag} {name}_src_{tag} vdd 0 sg13g2_buf_1")
    for bit, value in enumerate(bits):
        lines.append(f"vtrim{bit}_{tag} trim{bit}_src_{tag} 0 {level[bool(value)]}")
        lines.append(f"xdrive_trim{bit}_{tag} trim{bit}_{tag} trim{bit}_src_{tag} vdd 0 sg13g2_buf_1")
    lines.append(f"xdrive_hold_{tag} hold_{tag} 0 vdd 0 sg13g2_buf_1")
    trims = " ".join(f"trim{bit}_{tag}" for bit in range(5))
    lines.append(f"xpump_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} {trims} hold_{tag} hold_{tag} hold_{tag} "
                 f"out_{tag} ib_{tag} vdd 0 cp")

    # hbt diode loads on the 100 uA outputs
    for name in ("ivco", "idiv2", "ibufi", "ibufq", "ibufd", "ibufx", "immd"):
        lines.append(f"xload_{name}_{tag} {name}_{tag} {name}_{tag} {name}_e_{tag} 0 npn13G2 Nx=1")
        lines.append(f"xdegen_{name}_{tag} {name}_e_{tag} 0 0 rppd w=1u l=2u")

    # output held at vout through a kit resistor
    lines.append(f"xsense_{tag} out_{tag} held_{tag} 0 rppd w=10u l=1u")
    lines.append(f"vheld_{tag} held_{tag} 0 {vout}")
    return lines


def pump_current(header, netlist, folder, vout=0.6, trim=16):
    """Up and down currents in amperes at the output voltage vout and trim code, both positive."""
    if not 0 <= trim <= 31:
        raise ValueError(f"trim code {trim} is outside 0..31")
    deck = ["pump current at the corner", f".include {header}", f".include {netlist}", _cells(netlist),
            "vsupply vdd 0 {vdd}", "vsupply25 vdd25 0 {vdd25}"]
    deck += _pump_half("up", True, False, vout, trim)
    deck += _pump_half("dn", False, True, vout, trim)
    deck.append(spice.control(["op", "let i_up = i(vheld_up)", "let i_dn = -i(vheld_dn)", "print i_up", "print i_dn"]))
    deck.append(".end")
    found = spice.values(spice.run("\n".join(deck) + "\n", folder, f"pump_{int(round(vout * 1000))}mv_{trim}"))
    i_up, i_dn = spice.need(found, "i_up", "i_dn")
    return i_up, i_dn


def fit_filter(frequencies, admittances):
    """R1, C1 and C2 of a series R1-C1 branch beside C2, from the admittance at three or more frequencies."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittances, dtype=complex)
    if omega.size < 3 or admittance.shape != omega.shape or not np.all(np.isfinite(admittance)):
        raise spice.SimulationError("the filter fit needs finite admittances at three frequencies or more")

    # Y (1 + j w tau) = j w (C1 + C2) - w^2 tau C2 with tau = R1 C1, linear in tau, C1 + C2 and tau C2
    real_rows = np.column_stack([omega * admittance.imag, np.zeros_like(omega), -omega ** 2])
    imag_rows = np.column_stack([-omega * admittance.real, omega, np.zeros_like(omega)])
    matrix = np.vstack([real_rows, imag_rows])
    target = np.concatenate([admittance.real, admittance.imag])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise spice.SimulationError("the filter admittance does not fit a series R-C beside a capacitor")
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    tau, total, product = solution
    c2 = product / tau if tau != 0 else float("nan")
    c1 = total - c2
    r1 = tau / c1 if c1 != 0 else float("nan")
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise spice.SimulationError("the filter fit gave a value that is not positive")
    return dict(r1=float(r1), c1=float(c1), c2=float(c2))


def filter_values(header, netlist, folder):
    """The corner's R1 in ohms and C1, C2 in farads, fitted from the loop filter's admittance."""
    lines = []
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let y{index}_re = -real(i(vdrive))", f"let y{index}_im = -imag(i(vdrive))",
                  f"print y{index}_re", f"print y{index}_im"]
    deck = ["loop filter admittance at the corner", f".include {header}", f".include {netlist}",
            "vdrive vtune 0 dc 0.6 ac 1", "xfilter vtune 0 lpf", spice.control(lines), ".end"]
    found = spice.values(spice.run("\n".join(deck) + "\n", folder, "lpf_admittance"))
    names = [f"y{index}_{part}" for index in range(len(FREQUENCIES)) for part in ("re", "im")]
    parts = spice.need(found, *names)
    admittances = [complex(parts[2 * index], parts[2 * index + 1]) for index in range(len(FREQUENCIES))]
    return fit_filter(FREQUENCIES, admittances)


def main():
    folder = spice.workdir()
    header, netlist = spice.header(folder), spice.netlist(folder)
    try:
        i_up, i_dn = pump_current(header, netlist, folder)
        values = filter_values(header, netlist, folder)
    except spice.SimulationError as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    figures = dict(icp_up_ua=i_up * 1e6, icp_dn_ua=i_dn * 1e6, r1_kohm=values["r1"] * 1e-3,
                   c1_pf=values["c1"] * 1e12, c2_pf=values["c2"] * 1e12,
                   icp_r1_v=0.5 * (i_up + i_dn) * values["r1"])
    missing = [name for name, value in figures.items() if not np.isfinite(value) or value <= 0]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if missing:
        print(f"pump: no valid figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
