#!/usr/bin/env python3
"""corbit_ctrl through the stock OpenROAD flow on sky130hd, then timed one corner at a time."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from corbit.flow_reports import ReportError, route_violations, timing_figures  # noqa: E402
from corbit.logic import LogicError  # noqa: E402
import logic as logic_bench  # noqa: E402

CONFIG = ROOT / "flow" / "ctrl_config.mk"
SDC = ROOT / "flow" / "corbit_ctrl.sdc"
STA = ROOT / "flow" / "ctrl_sta.tcl"
NUM_CORES = 2


class FlowError(RuntimeError):
    pass


def flow_environment(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    environment = dict(os.environ, CORBIT_ROOT=str(ROOT), WORK_HOME=str(work),
                       TMPDIR="/tmp", TERM="xterm")
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    # Run from the project's Makefile, the flow would otherwise take its variables and jobs.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return Path(flow_home), environment


def make(flow_home, environment, targets, log):
    work = environment["WORK_HOME"]
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make {' '.join(targets) or 'the flow'} failed with status {status}, "
                        f"see {log}:\n" + "\n".join(tail))


def flow_variables(flow_home, environment, names):
    log = Path(environment["WORK_HOME"]) / "variables.log"
    make(flow_home, environment, [f"print-{name}" for name in names], log)
    values = {}
    for line in log.read_text().splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not define {', '.join(missing)}")
    return values


def one_file(value, name):
    files = value.split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} must name exactly one existing Liberty file, not '{value}'")
    return files[0]


def snapshot(folder):
    state = {}
    for parent, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(parent, name)
            status = os.lstat(path)
            state[path] = (status.st_mtime_ns, status.st_size)
    return state


def timing(corner, liberty, results, work, sdc=SDC):
    report = work / f"sta_{corner}.rpt"
    environment = dict(os.environ, CTRL_LIBERTY=liberty, CTRL_ODB=str(results / "6_final.odb"),
                       CTRL_SPEF=str(results / "6_final.spef"), CTRL_SDC=str(sdc))
    with open(report, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                                 str(STA)], env=environment, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"OpenSTA at the {corner} corner failed with status {status}, see {report}")
    return report


def fresh_folder(work):
    # Reports of an earlier run must never be read, so the folder is cleared. Anything that
    # does not look like this script's own folder is left alone.
    if work.exists():
        if any(work.iterdir()) and not (work / "variables.log").is_file():
            raise FlowError(f"{work} holds files of something other than the flow")
        shutil.rmtree(work)
    work.mkdir(parents=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="the flow's WORK_HOME (default build/flow)")
    work = parser.parse_args().work.absolute()

    flow_home, environment = flow_environment(work)
    fresh_folder(work)

    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    variables = flow_variables(flow_home, environment, names)
    slow = one_file(variables["SLOW_LIB_FILES"], "SLOW_LIB_FILES")
    fast = one_file(variables["FAST_LIB_FILES"], "FAST_LIB_FILES")
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])

    # Flow
    # The stock flow must write only under WORK_HOME, so its own tree is compared before and after.
    before = snapshot(flow_home)
    start = time.monotonic()
    make(flow_home, environment, [], work / "make.log")
    wall = time.monotonic() - start
    after = snapshot(flow_home)
    changed = sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))
    if changed:
        raise FlowError(f"the flow wrote into {flow_home}: {', '.join(changed[:5])}")
    print(f"flow: make took {wall:.0f} s, results in {results}")

    # Sign-off timing, setup and hold at each corner, one corner loaded at a time, with the
    # extracted SPEF
    timing_reports = {corner: timing(corner, liberty, results, work)
                      for corner, liberty in (("slow", slow), ("fast", fast))}
    slacks = timing_figures(timing_reports)
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")

    # The routed netlist must behave as the synthesised one in the logic bench.
    routed = logic_bench.check([results / "6_final.v"], work / "logic", rtl=False)

    # The routed netlist is copied last, so that make sees it only after a whole run.
    shutil.copyfile(results / "6_final.v", work / "corbit_ctrl_routed.v")

    for name, value in slacks:
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"routed_failures = {routed['failures']}")
    print(f"routed_reset_unknowns = {routed['reset_unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError, LogicError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
