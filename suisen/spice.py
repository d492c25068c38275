"""ngspice runs for the project's command benches, inside signoff or by hand."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, vdd25=2.5, temp=25, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, vdd25=2.375, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, vdd25=2.625, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

ERRORS = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|^Undefined parameter|"
                    r"Icarus shim failed|mismatched XSPICE/co-simulator|can not be reused")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


# d_cosim can't roll the Icarus run back when ngspice rejects a time step that followed a digital event, so the
# logic then takes that step's input a little late. A step back of up to REVERSAL_LIMIT is allowed and counted.
REVERSAL = re.compile(r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI")
REVERSAL_LIMIT = 50e-12


class SimulationError(RuntimeError):
    pass


def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def cores():
    """Workers that one bench may run at once: the machine's cores shared evenly among the benches that signoff
    starts together (SUISEN_JOBS, which the Makefile sets to its -j), so that their processes never exceed the
    cores. A bench run alone has them all."""
    text = os.environ.get("SUISEN_JOBS", "1")
    try:
        jobs = int(text)
    except ValueError:
        raise SimulationError(f"SUISEN_JOBS={text!r} is not a whole number of benches") from None
    if jobs < 1:
        raise SimulationError(f"SUISEN_JOBS={text!r} is not a whole number of benches")
    return max(1, len(os.sched_getaffinity(0)) // jobs)


def cpu_minutes():
    """CPU time (minutes) of this process and of every child process that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def reversals(text):
    """The co-simulation's steps back in time, in seconds, or an error naming one beyond the limit."""
    steps = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    forward = [step for step in steps if step < 0]
    if forward:
        raise SimulationError(f"the co-simulated logic was stepped forward by {-min(forward) * 1e12:.1f} ps "
                              "where it should have stepped back")
    if any(step > REVERSAL_LIMIT for step in steps):
        raise SimulationError(f"the co-simulated logic was stepped back by {max(steps) * 1e12:.1f} ps, "
                              f"over {REVERSAL_LIMIT * 1e12:.0f} ps")
    return steps


def corner():
    """The corner that signoff set, or the one named by SUISEN_CORNER (default tt) for a run by hand."""
    if "SIGNOFF_CORNER" in os.environ:
        return dict(name=os.environ["SIGNOFF_CORNER"], process=os.environ["SIGNOFF_PROCESS"],
                    vdd=float(os.environ["SIGNOFF_VDD"]), vdd25=float(os.environ["SIGNOFF_VDD25"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]))
    name = os.environ.get("SUISEN_CORNER", "tt")
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    return dict(name=name, **CORNERS[name])


def workdir():
    """The run folder, made absolute, because ngspice runs inside it and the decks include files by path."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("SUISEN_DIR") or ROOT / "build/run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(folder):
    """Models, temperature and supplies of the corner, as a file to .include."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    c = corner()
    models = KIT / "libs.tech/ngspice/models"
    text = [f".lib {models}/cornerMOSlv.lib mos_{c['process']}", f".lib {models}/cornerMOShv.lib mos_{c['process']}",
            f".lib {models}/cornerRES.lib res_{c['res']}", f".lib {models}/cornerCAP.lib cap_{c['cap']}",
            f".lib {models}/cornerHBT.lib hbt_{c['hbt']}", f".lib {models}/cornerDIO.lib dio_tt",
            ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param vdd25={c['vdd25']}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(text) + "\n")
    return path


LEAVES = ["bias", "pfd", "cp", "lpf", "coil", "capbank", "varactor", "div2", "outbuf", "div23_cml", "div23_tspc", "dtc"]
PARENTS = ["vco", "mmd", "synth_top"]


def netlist(folder):
    """The leaf blocks: signoff's netlist of the bench's cells, or the leaves' files under analog/ by hand."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    parts = [(ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in LEAVES if (ROOT / "analog" / f"{leaf}.sp").exists()]
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def includes(folder):
    """Every subcircuit a deck needs: the leaves first, since ngspice keeps a subcircuit's first definition,
    then the levels above them, then the kit's standard cells for the benches' own drivers."""
    lines = [f".include {netlist(folder)}"]
    lines += [f".include {ROOT / 'analog' / (parent + '.sp')}" for parent in PARENTS if (ROOT / "analog" / f"{parent}.sp").exists()]
    return "\n".join([*lines, stdcells()])


def missing_cells(netlist, cells, kit_cell="sg13g2_buf_2"):
    """.include lines for the named cells under analog/ that the netlist does not define, and for the kit's
    standard cells when it does not define kit_cell."""
    text = Path(netlist).read_text().lower()
    lines = [f".include {ROOT / 'analog' / (cell + '.sp')}" for cell in cells if f".subckt {cell} " not in text]
    if f".subckt {kit_cell} " not in text:
        lines.append(stdcells())
    return lines


def diode_loads(names):
    """Bias outputs that a bench does not use, each ending in the reference diode of its block."""
    return "\n".join(f"xload_{name} ib_{name} ib_{name} 0 0 npn13G2" for name in names)


def stdcells():
    """The kit's standard cells, which a deck includes itself when signoff's netlist does not carry them."""
    return f".include {STDCELLS}"


def run(deck, folder, name):
    """Run one deck in batch mode; return its output, or raise if ngspice reported any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if ERRORS.search(line) and not REVERSAL.search(line)]
    steps = reversals(text)
    if steps:
        print(f"# {name}: {len(steps)} co-simulation steps back, the largest {max(steps) * 1e12:.2f} ps",
              file=sys.stderr)
    if done.returncode or errors:
        raise SimulationError(f"{path}: ngspice failed: {errors[:2] or done.returncode}")
    return text


def values(text):
    """The figures that a deck printed as name = number (.meas and print), lower-cased names."""
    found = {name.lower(): float(number) for name, number in VALUE.findall(text)}
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\S+\s+(\S+).*failed!)", text)
    for names in failed:
        for name in names:
            found.pop(name.lower(), None)
    return found


def need(found, *names):
    """The named figures, or an error naming the first that the run did not find."""
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the run did not find {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def read_wrdata(path):
    """A wrdata file as columns: time, then one column per vector (wrdata repeats the time column)."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} holds no data")
    return np.column_stack([data[:, 0], data[:, 1::2]])


def control(lines):
    """A .control block that runs single-threaded, as every deck here must."""
    return "\n".join([".control", "set num_threads=1", *lines, ".endc"])
