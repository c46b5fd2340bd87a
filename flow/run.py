#!/usr/bin/env python3
"""The trim register through the stock OpenROAD flow for ihp-sg13g2, then OpenSTA on the routed block.

The work folder is $SIGNOFF_DIR/flow under signoff and build/flow by hand. It is emptied first.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_register"


class FlowError(Exception):
    pass


def work_folder():
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) / "flow" if given else ROOT / "build" / "flow"


def environment():
    variables = dict(os.environ)
    # yosys-abc can hang where TERM is unset or dumb and TMPDIR is long
    variables["TMPDIR"] = "/tmp"
    variables.pop("MAKEFLAGS", None)
    return variables


def make_command(flow_home, work, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}", f"WORK_HOME={work}",
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"PROJECT_ROOT={ROOT}", *targets]


def run_flow(flow_home, work):
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(make_command(flow_home, work), cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env=environment())
    if done.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow failed (exit {done.returncode}), see {work / 'flow.log'}:\n" + "\n".join(tail))


def flow_variable(flow_home, work, name):
    done = subprocess.run(make_command(flow_home, work, f"print-{name}"), cwd=work, capture_output=True, text=True,
                          env=environment())
    match = re.search(rf"(?m)^{name}: (.*\S)", done.stdout)
    if done.returncode != 0 or not match:
        raise FlowError(f"the flow does not give {name}: {done.stderr.strip()[-300:]}")
    return match[1]


def route_violations(work):
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not metrics.exists():
        raise FlowError(f"the flow left no {metrics}")
    counts = re.findall(r'"detailedroute__route__drc_errors": *(\d+)', metrics.read_text())
    if len(counts) != 1:
        raise FlowError(f"{metrics} gives no count of detailed-route violations")
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not report.exists():
        raise FlowError(f"the flow left no {report}")
    listed = len(re.findall(r"(?m)^\s*violation type:", report.read_text(errors="replace")))
    return max(int(counts[0]), listed)


def unconnected(netlist, pin):
    instance, _, name = pin.rpartition("/")
    match = re.search(rf"(?ms)^\s*\S+\s+\\?{re.escape(instance)}\s+\((.*?)\);", netlist)
    return bool(match) and f".{name}(" not in match[1]


def timing(flow_home, work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.sdc", "6_final.odb"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {results / name}")
    variables = environment() | {"RESULTS": str(results), "SLOW_LIBS": flow_variable(flow_home, work, "SLOW_LIB_FILES"),
                                 "FAST_LIBS": flow_variable(flow_home, work, "FAST_LIB_FILES")}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                          cwd=work, capture_output=True, text=True, env=variables)
    text = done.stdout + done.stderr
    (work / "timing.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^Error", text):
        raise FlowError(f"OpenSTA failed (exit {done.returncode}), see {work / 'timing.log'}")
    # a driver with nothing on its output (the tree's dummy loads) has no net to annotate
    found = re.search(r"(?m)^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text)
    netlist = (results / "6_final.v").read_text()
    if not found or len(found[2].split()) != int(found[1]):
        raise FlowError(f"OpenSTA gave no annotation report, see {work / 'timing.log'}")
    if missing := [pin for pin in found[2].split() if not unconnected(netlist, pin)]:
        raise FlowError(f"nets without parasitics at {', '.join(missing)}, see {work / 'timing.log'}")
    if not re.search(r"(?m)^Found 0 partially unannotated drivers\.$", text):
        raise FlowError(f"some nets are partly without parasitics, see {work / 'timing.log'}")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        match = re.search(rf"(?m)^{name} = (-?\d+\.\d+)$", text)
        if not match:
            raise FlowError(f"OpenSTA printed no {name}, see {work / 'timing.log'}")
        figures[name] = float(match[1])
    return figures


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"no OpenROAD-flow-scripts at {flow_home}")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    run_flow(flow_home, work)
    minutes = (time.monotonic() - start) / 60
    figures = timing(flow_home, work)
    violations = route_violations(work)

    print(f"flow_minutes = {minutes:.1f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
