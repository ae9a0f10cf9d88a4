#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, then timed one corner at a time."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sequencer" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sequencer" / "base"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = "2"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}", f"ALKIS_ROOT={ROOT}", f"NUM_CORES={THREADS}",
        "finish",
    ]
    with open(WORK / "make.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (WORK / "make.log").read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow stopped with status {status}, see {WORK / 'make.log'}")
    return flow_home


class FlowError(Exception):
    pass


def count_violations(log_text, report_text):
    """Detailed router's last count, checked against its report, plus antenna violations."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.MULTILINE)
    antennas = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log_text, re.MULTILINE)
    if not counts or not antennas:
        raise FlowError("no violation count or antenna count in the routing log")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != int(counts[-1]):
        raise FlowError(f"the routing log counts {counts[-1]} violations, its report lists {listed}")
    return int(counts[-1]) + int(antennas[-1])


def read_slack(text):
    """Worst setup and hold slack of one corner, after a clean check_setup."""
    # Every warning of check_setup (unconstrained endpoints, missing clocks, loops) fails.
    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise FlowError("no check_setup section")
    if setup.group(1).strip():
        raise FlowError(f"check_setup is not clean:\n{setup.group(1)}")
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (-?\d+\.\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {side} slack, found {len(found)}")
        slacks[side] = float(found[0])
    return slacks


def route_violations():
    log = LOGS / "5_2_route.log"
    report = WORK / "reports" / "ihp-sg13g2" / "sequencer" / "base" / "5_route_drc.rpt"
    for needed in (log, report):
        if not needed.is_file():
            fail(f"{needed} is missing")
    try:
        return count_violations(log.read_text(), report.read_text())
    except FlowError as error:
        fail(f"{log}: {error}")


def corner_slack(flow_home, corner):
    environment = dict(os.environ,
                       FLOW_RESULTS=str(RESULTS),
                       FLOW_LIB=str(Path(flow_home, "platforms", "ihp-sg13g2", "lib", CORNER_LIBS[corner])),
                       FLOW_SDC=str(ROOT / "flow" / "sequencer.sdc"))
    for needed in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / needed).is_file():
            fail(f"{RESULTS / needed} is missing")
    report = WORK / f"timing_{corner}.log"
    with open(report, "w") as log:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "timing.tcl")],
                                stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        fail(f"timing at {corner} stopped with status {status}, see {report}")
    try:
        return read_slack(report.read_text())
    except FlowError as error:
        fail(f"{report}: {error}")


def main():
    start = time.time()
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    flow_home = run_flow()
    violations = route_violations()
    slacks = {corner: corner_slack(flow_home, corner) for corner in CORNER_LIBS}
    print(f"route_violations = {violations}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['max']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['min']:.4f}")
    print(f"flow: wall time {time.time() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
