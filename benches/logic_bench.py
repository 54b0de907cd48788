"""Icarus bench of the V_b1 search logic"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import search_model

RTL = Path("rtl/vb1_search.sv")
TESTBENCH = Path("benches/logic/vb1_search_tb.sv")
BUILD = Path("build/logic")
TIMEOUT_S = 600

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = ("seeds", "within_two_codes", "search_errors", "search_rows", "lowest_margin_mv",
           "lowest_margin_mean_mv", "margin_codes", "failures")


class LogicBenchError(Exception):
    pass


def parse_figures(text):
    """Figures the testbench printed as "name = number"; each must appear exactly once."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if " = " not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicBenchError(f"unparsed figure line: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise LogicBenchError(f"{name} is not a number: {value!r}") from None
        if name in figures:
            raise LogicBenchError(f"{name} printed twice")
        figures[name] = number
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicBenchError(f"missing figures: {', '.join(missing)}")
    if figures["failures"] < 0 or figures["failures"] != int(figures["failures"]):
        raise LogicBenchError(f"failures must be a count, got {figures['failures']}")
    return figures


def check_includes():
    """The committed includes must equal what the generator writes now."""
    values = search_model.figures()
    fresh = {search_model.RTL_INCLUDE: search_model.rtl_text(values),
             search_model.BENCH_INCLUDE: search_model.bench_text(values)}
    for path, text in fresh.items():
        if not path.exists():
            raise LogicBenchError(f"missing {path}: run python3 -m benches.search_model")
        if path.read_text() != text:
            raise LogicBenchError(f"{path} is stale: run python3 -m benches.search_model")


def run(seeds=None, netlist=None):
    """Run the testbench on the RTL, or on a routed netlist with the kit's cell models."""
    check_includes()
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / ("vb1_search_gates.vvp" if netlist else "vb1_search_tb.vvp")

    # compile
    design = [str(RTL)]
    options = ["-Wall", "-Wno-timescale", "-I", str(RTL.parent)]
    if netlist:
        models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        design = [str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(netlist)]
        options = ["-DGATE_NETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
        for path in design:
            if not Path(path).exists():
                raise LogicBenchError(f"missing {path}")
    print(f"logic: compiling {design[-1]} and {TESTBENCH}", flush=True)
    command = ["iverilog", "-g2012", *options, "-I", str(TESTBENCH.parent), "-s", "vb1_search_tb", "-o", str(image),
               *design, str(TESTBENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.stderr.strip() and not netlist:
        print(compiled.stderr.rstrip(), flush=True)
    if compiled.returncode != 0:
        if netlist:
            print(compiled.stderr[-3000:], flush=True)
        raise LogicBenchError(f"iverilog exit {compiled.returncode}")

    # simulate
    print("logic: running the testbench", flush=True)
    command = ["vvp", "-n", str(image)] + ([f"+seeds={seeds}"] if seeds else [])
    try:
        simulated = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"vvp ran past {TIMEOUT_S} s") from None
    for line in simulated.stdout.splitlines():
        if not FIGURE.match(line.strip()):
            print(line)
    if simulated.stderr.strip():
        print(simulated.stderr.rstrip())
    if simulated.returncode != 0:
        raise LogicBenchError(f"vvp exit {simulated.returncode}")
    if "$finish called" not in simulated.stdout + simulated.stderr:
        raise LogicBenchError("the testbench did not reach $finish")
    return parse_figures(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, help="seeds of the statistical run (default: the testbench's)")
    args = parser.parse_args()
    try:
        figures = run(args.seeds)
    except (LogicBenchError, OSError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    main()
