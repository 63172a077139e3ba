#!/usr/bin/env python3
"""Corbit logic bench: the tester port's self-checking bench and reset test in Icarus, on RTL and gates."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from corbit.logic import LogicError, read_bench, read_reset, total  # noqa: E402

RTL = ROOT / "rtl" / "corbit_ctrl.sv"
SYNTHESISED = "build/corbit_ctrl.v"
TESTS = {
    "bench": (ROOT / "benches" / "logic" / "ctrl_bench.sv", "ctrl_bench", read_bench),
    "reset": (ROOT / "benches" / "logic" / "ctrl_reset.sv", "ctrl_reset", read_reset),
}
CELL_PREFIX = "sky130_fd_sc_hd__"
# The cells' timing views carry only zero delays, so a flip-flop would switch in the same
# time step as its clock. Their functional views are used, with 1 ns in each flip-flop.
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
RUN_LIMIT_S = 300


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise LogicError(f"cell model {path} is missing")
    return models


def views(netlists, rtl=True):
    if rtl:
        yield "rtl", [RTL], []
    for netlist in netlists:
        path = Path(netlist)
        if not path.is_absolute():
            path = ROOT / path
        if not path.is_file():
            raise LogicError(f"netlist {netlist} is missing")
        if CELL_PREFIX not in path.read_text():
            raise LogicError(f"{netlist} holds no {CELL_PREFIX} cell, so it is not a gate netlist")
        yield f"gates {netlist}", [*cell_models(), path], CELL_DEFINES


def run(command, log, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} ran past {RUN_LIMIT_S} s") from None
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LogicError(f"{what} exited with {result.returncode}:\n{tail}")
    return result.stdout


def simulate(folder, view, sources, defines, test):
    bench, top, read = TESTS[test]
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(program), *defines,
         *map(str, sources), str(bench)],
        folder / f"{top}.compile.log", f"compiling the {test} on {view}")
    output = run(["vvp", "-n", str(program)], folder / f"{top}.log", f"the {test} on {view}")
    try:
        return read(output)
    except LogicError as error:
        raise LogicError(f"the {test} on {view}: {error}") from None


def check(netlists, work, rtl=True):
    """Both tests on each view, with each figure summed over the views."""
    results = {"bench": [], "reset": []}
    for index, (view, sources, defines) in enumerate(views(netlists, rtl)):
        folder = work / f"view{index}"
        bench = simulate(folder, view, sources, defines, "bench")
        reset = simulate(folder, view, sources, defines, "reset")
        print(f"{view}: {bench['frames']} frames, {bench['checks']} checks, "
              f"{bench['failures']} failures; reset test {reset['reset_checks']} checks, "
              f"{reset['reset_unknowns']} unknown output bits")
        results["bench"].append(bench)
        results["reset"].append(reset)
    return {**total(results["bench"]), **total(results["reset"])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", action="append",
                        help=f"gate netlist of corbit_ctrl, from the project root; may be repeated "
                             f"(default {SYNTHESISED})")
    parser.add_argument("--work", default="build/logic",
                        help="folder for the compiled benches and logs, when SIGNOFF_DIR is unset")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or args.work).resolve()

    try:
        figures = check(args.netlist or [SYNTHESISED], work)
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
