"""Stock OpenROAD flow of the V_b1 search logic, and its derated timing"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from benches import logic_bench

RUN = Path("flow/run.sh")
STA = Path("flow/sta.tcl")
SDC = Path("flow/vb1_search.sdc")
WORK = Path("build/flow")
RESULTS = WORK / "results/sky130hd/vb1_search/base"
ROUTE_LOG = WORK / "logs/sky130hd/vb1_search/base/5_2_route.log"
DRC_REPORT = WORK / "reports/sky130hd/vb1_search/base/5_route_drc.rpt"
TIMEOUT_S = 1800

# the directed checks and a few seeds; the statistics come from the RTL run
GATE_SEEDS = 20

CORNERS = ("slow", "fast")
STA_FIGURES = tuple(f"{kind}_slack_ns_{corner}" for corner in CORNERS for kind in ("setup", "hold")) + (
    "cells", "area_um2")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")


class FlowReportError(Exception):
    pass


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowReportError(f"{what}: expected one line, found {len(found)}")
    return int(found[0])


def parse_sta(text):
    """Slack at each corner, antennas, cells and area from the output of flow/sta.tcl."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in STA_FIGURES:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise FlowReportError(f"{name} is not a number: {value!r}")
        if name in figures:
            raise FlowReportError(f"{name} printed twice")
        figures[name] = float(value)
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise FlowReportError(f"missing from the timing run: {', '.join(missing)}")
    figures["antenna_nets"] = _one(ANTENNA_NETS, text, "antenna net count")
    figures["antenna_pins"] = _one(ANTENNA_PINS, text, "antenna pin count")
    return figures


def parse_route(log_text, report_text):
    """Violations left by the detailed router: its last count, which its marker report must not contradict."""
    counts = ROUTE_VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowReportError("the route log holds no violation count")
    last = int(counts[-1])
    if (last == 0) != (report_text.strip() == ""):
        raise FlowReportError(f"route log ends with {last} violations, but its marker report is "
                              f"{'empty' if report_text.strip() == '' else 'not empty'}")
    return last


def summary(sta, route):
    """The bench's figures: worst slack over both corners and every violation of the final design."""
    return {
        "setup_slack_ns": min(sta[f"setup_slack_ns_{corner}"] for corner in CORNERS),
        "hold_slack_ns": min(sta[f"hold_slack_ns_{corner}"] for corner in CORNERS),
        **{f"{kind}_slack_ns_{corner}": sta[f"{kind}_slack_ns_{corner}"]
           for corner in CORNERS for kind in ("setup", "hold")},
        "route_violations": route,
        "antenna_violations": sta["antenna_nets"],
        "violations": route + sta["antenna_nets"],
        "cells": sta["cells"],
        "area_um2": sta["area_um2"],
    }


def run(build=True):
    seconds = None
    if build:
        start = time.monotonic()
        subprocess.run(["bash", str(RUN)], check=True, timeout=TIMEOUT_S)
        seconds = time.monotonic() - start

    # timing and antennas of the final design
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", ROUTE_LOG, DRC_REPORT):
        if not path.exists():
            raise FlowReportError(f"missing {path}")
    print("flow: derated timing at the slow and fast corners", flush=True)
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), SEARCH_SDC=str(SDC))
    timing = subprocess.run(["openroad", "-no_init", "-exit", str(STA)], capture_output=True, text=True,
                            env=environment, timeout=TIMEOUT_S)
    (WORK / "sta.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0:
        print(timing.stdout[-3000:] + timing.stderr[-3000:])
        raise FlowReportError(f"openroad exit {timing.returncode}")
    figures = summary(parse_sta(timing.stdout), parse_route(ROUTE_LOG.read_text(), DRC_REPORT.read_text()))

    # the logic bench's checks and reset test on the routed netlist
    print("flow: logic bench on the routed netlist", flush=True)
    try:
        gates = logic_bench.run(seeds=GATE_SEEDS, netlist=RESULTS / "6_final.v")
    except logic_bench.LogicBenchError as problem:
        raise FlowReportError(f"gate-level run: {problem}") from None
    figures["gate_failures"] = gates["failures"]
    if seconds is not None:
        figures["flow_s"] = round(seconds)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-build", action="store_true", help="read the last flow's results again")
    args = parser.parse_args()
    try:
        figures = run(build=not args.no_build)
    except (FlowReportError, OSError, subprocess.SubprocessError) as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
