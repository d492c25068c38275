"""The logic bench: synth_ctrl in cocotb on Verilator against the loop model's blocks, and the reset test on Icarus."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from suisen import plant, spice
from suisen.spice import log

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
# the package first, then every module that synth_ctrl holds
SOURCES = ["regs_pkg", "regs", "reset_sync", "sync_level", "edge_counter", "cmd_link", "lock_detect", "band_search",
           "sequencer", "dsm1", "dtc_coder", "lms", "synth_ctrl"]
# longest first, by their times in a run of the whole bench, so that the last to start are short
CASES = ["word_changes", "lms_13p44", "recalibration", "lms_12p8", "landing_window", "gain_and_offset", "sign_timing",
         "near_integer", "gain_high", "band_centre", "loss_of_lock", "band_midway", "gain_low", "presets_slow",
         "calibration_fails", "presets_fast", "registers"]
RESET_CASE = "reset_outputs"
WRAPPER = "synth_ctrl_bench"
# each top's build folder
BUILDS = {"synth_ctrl": "sim", WRAPPER: "bench"}
# The reset test needs four-state values, so it stays on Icarus.
SIMULATORS = {"synth_ctrl": "icarus", WRAPPER: "verilator"}
# The runner makes every signal public, which keeps Verilator from optimising the controller, so only what the
# cases read is made public, in the wrapper's control file. The rest quiets the lint of the netlist that Yosys
# writes and the wrapper's delays that may be zero.
VERILATOR_ARGUMENTS = ["--timing", "--no-public-flat-rw", "-Wno-CASEOVERLAP", "-Wno-WIDTHTRUNC", "-Wno-UNSIGNED",
                       "-Wno-ZERODLY"]


class LogicError(RuntimeError):
    pass


def elaborate(folder, rtl=ROOT / "rtl"):
    """synth_ctrl as plain Verilog. Icarus can't take the register block's unpacked structs, so Yosys reads
    the SystemVerilog and writes it out after its process pass, each instance a module of its own with its
    names kept."""
    target = Path(folder) / "synth_ctrl.v"
    sources = [str(Path(rtl) / f"{name}.sv") for name in SOURCES]
    done = subprocess.run(["yosys", "-q", "-p", f"read_slang --keep-hierarchy {' '.join(sources)} --top synth_ctrl; proc; "
                           f"check -assert; write_verilog -noattr {target}"], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise LogicError(f"yosys could not read the controller: {done.stderr.strip()[-2000:]}")
    return target


def toplevel(name):
    """The reset test runs on synth_ctrl alone, every other case on the bench's wrapper."""
    return "synth_ctrl" if name == RESET_CASE else WRAPPER


def build(folder, rtl=ROOT / "rtl", simulators=SIMULATORS):
    import cocotb_tools.runner as runner
    # make's jobs count against the bench's share of the cores
    runner.MAX_PARALLEL_BUILD_JOBS = spice.cores()
    verilog = elaborate(folder, rtl)
    parameters = {"ReferenceHalfPs": plant.REFERENCE_PS // 2}
    for top, sources in (("synth_ctrl", [verilog]), (WRAPPER, [verilog, BENCH / f"{WRAPPER}.sv"])):
        shutil.rmtree(Path(folder) / BUILDS[top], ignore_errors=True)
        simulator = simulators[top]
        if simulator == "verilator":
            sources = sources + [BENCH / f"{WRAPPER}.vlt"]
        runner.get_runner(simulator).build(
            sources=sources, hdl_toplevel=top, build_dir=Path(folder) / BUILDS[top], timescale=("1ps", "1ps"),
            parameters=parameters if top == WRAPPER else {},
            build_args=VERILATOR_ARGUMENTS if simulator == "verilator" else [],
            log_file=Path(folder) / f"build_{top}.log")


def run_case(folder, name, simulator):
    """One case in its own simulator, so that the cases run side by side."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    # OpenBLAS's idle threads spin for a while after each call, so the case keeps to one
    environment = dict(os.environ, LOGIC_CASE=name, LOGIC_RESULTS=str(Path(folder) / "results"),
                       SUISEN_ROOT=str(ROOT), OPENBLAS_NUM_THREADS="1",
                       PYTHONPATH=os.pathsep.join([str(BENCH), str(ROOT), os.environ.get("PYTHONPATH", "")]))
    started = time.time()
    done = subprocess.run([sys.executable, "-m", "suisen.logic", "--case", name, "--simulator", simulator,
                           "--folder", str(folder)],
                          env=environment, capture_output=True, text=True, cwd=place)
    (place / "case.log").write_text(done.stdout + done.stderr)
    return name, done.returncode, time.time() - started


def one_case(folder, name, simulator):
    from cocotb_tools.runner import get_runner
    top = toplevel(name)
    runner = get_runner(simulator)
    runner.test(test_module="cases", hdl_toplevel=top, hdl_toplevel_lang="verilog", testcase=name,
                build_dir=Path(folder) / BUILDS[top],
                test_dir=Path(folder) / name, timescale=("1ps", "1ps"), log_file=Path(folder) / name / "sim.log",
                results_xml=str(Path(folder) / name / "results.xml"))


def read_results(folder, names):
    """Each case's checks; a case without a result file, or with no check, counts as failed."""
    cases, failures, misses = {}, 0, []
    for name in names:
        path = Path(folder) / "results" / f"{name}.json"
        try:
            data = json.loads(path.read_text())
            checks = data["checks"]
            if not checks:
                raise ValueError("no checks")
        except (OSError, ValueError, KeyError, TypeError) as error:
            failures += 1
            misses.append(f"{name}: no result ({error})")
            continue
        cases[name] = data
        for check in checks:
            if not check["passed"]:
                failures += 1
                misses.append(f"{name}: {check['name']} ({check['detail']})")
    return cases, failures, misses


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--case", help="run this case alone in --folder, which build() has made")
    arguments.add_argument("--simulator", choices=sorted(set(SIMULATORS.values())))
    arguments.add_argument("--folder")
    arguments.add_argument("--only", nargs="*", help="run these cases alone")
    arguments.add_argument("--strict", action="store_true", help="exit non-zero on any failed check")
    arguments.add_argument("--icarus", action="store_true", help="run every case on Icarus, to compare")
    options = arguments.parse_args(argv)
    if options.case:
        one_case(options.folder, options.case, options.simulator)
        return 0
    simulators = dict(SIMULATORS, **{WRAPPER: "icarus"}) if options.icarus else SIMULATORS

    folder = spice.workdir()
    (folder / "results").mkdir(exist_ok=True)
    for stale in (folder / "results").glob("*.json"):
        stale.unlink()
    started = time.time()
    try:
        build(folder, simulators=simulators)
    except (LogicError, OSError, RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    names = options.only or CASES
    with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
        runs = list(pool.map(lambda name: run_case(folder, name, simulators[toplevel(name)]), names + [RESET_CASE]))
    for name, code, seconds in runs:
        log(f"case {name}: exit {code}, {seconds:.0f} s")

    cases, failures, misses = read_results(folder, names)
    for name, data in cases.items():
        for check in data["checks"]:
            log(f"{name}: {'pass' if check['passed'] else 'FAIL'} {check['name']}: {check['detail']}")
        log(f"{name}: {json.dumps(data['figures'])}")
    for miss in misses:
        log(f"miss: {miss}")
    reset, reset_failures, reset_misses = read_results(folder, [RESET_CASE])
    if reset_failures and RESET_CASE not in reset:
        print(f"logic: the reset test gave no result: {reset_misses}", file=sys.stderr)
        return 1
    log(f"logic bench took {(time.time() - started) / 60:.1f} minutes")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {reset[RESET_CASE]['figures']['unknown_outputs']}")
    # the slowest relock to within 1 ppm after one write of SELECT; a change without one fails its own check
    relocks = cases.get("word_changes", {}).get("figures", {}).get("relock_us", {})
    if relocks and None not in relocks.values():
        print(f"word_change_relock_us = {max(relocks.values()):.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 1 if options.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())
