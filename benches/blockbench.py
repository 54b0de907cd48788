"""Block benches of the readout model."""
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

from benches.timing import CHARGE_LEAD_US, CHARGE_LENGTH_US, PROBE_LEAD_US, READ_DELAY_US

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "blocks"
CLOCKS = ROOT / "benches" / "clocks"
TIMING = CLOCKS / "timing.sp"

CHARGE_LEAD = CHARGE_LEAD_US * 1e-6
CHARGE_LENGTH = CHARGE_LENGTH_US * 1e-6
READ_DELAY = READ_DELAY_US * 1e-6
PROBE_LEAD = PROBE_LEAD_US * 1e-6
AC_FREQUENCY = 10e3
# FD sweep below the mid-window bias, about 10000 e- at 4 fF: finely over the linear range, coarsely beyond
SWEEP_SPAN = 0.4
SWEEP_NEAR = 0.012
SWEEP_FINE = 0.2e-3
SWEEP_COARSE = 4e-3
# COL levels of the sweep, from below VREF to above the output's 1.5 V top
# the current is near linear in COL, so 0.2 V steps give the linear range and full well of 0.05 V steps within 1 e-
COL_LOW = 0.4
COL_HIGH = 1.6
COL_STEP = 0.2

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A simulation or measurement of a block bench failed."""


# numbers

def spice_number(token):
    """Value of a SPICE number such as 27.5050u or 1.2e-12."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", token.strip(), re.I)
    if not match:
        raise BenchError(f"not a SPICE number: {token!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_figures(text, names):
    """Figures printed as 'name = number', one each; a missing, repeated or garbled one fails."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BenchError(f"figure {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {value}")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise BenchError("figures missing from the simulator output: " + ", ".join(missing))
    return found


# clocks

def clock_spans(text, source):
    """(start, stop) in seconds of every high span of one PWL clock source, at its half-level crossings."""
    pattern = re.compile(r"^\s*%s\s+\S+\s+\S+\s+PWL\s*\((.*)\)\s*$" % re.escape(source), re.I | re.M)
    lines = pattern.findall(text)
    if len(lines) != 1:
        raise BenchError(f"expected one PWL line for {source}, found {len(lines)}")
    tokens = lines[0].split()
    if len(tokens) < 2 or len(tokens) % 2:
        raise BenchError(f"{source}: PWL needs time and value pairs")
    times = [spice_number(token) for token in tokens[0::2]]
    values = [1.0 if token.lower() == "{vdd}" else spice_number(token) for token in tokens[1::2]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{source}: PWL times go backwards")

    # find the half-level crossings
    half = max(values) / 2
    if half <= 0:
        return []
    spans = []
    start = times[0] if values[0] > half else None
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 > half) == (v1 > half):
            continue
        crossing = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
        if v1 > half:
            start = crossing
        else:
            spans.append((start, crossing))
            start = None
    if start is not None:
        raise BenchError(f"{source} is still high at the end of its PWL")
    return spans


def signal_windows(name, count):
    """A clocks file's text and its signal windows, which must number count."""
    clocks = CLOCKS / name
    text = clocks.read_text()
    windows = clock_spans(text, "Vsel_s")
    if len(windows) != count:
        raise BenchError(f"{clocks.name} must hold {count} signal windows, found {len(windows)}")
    return clocks, text, windows


@dataclass
class IirTiming:
    t_iir: float
    periods: int
    tail: float


def iir_timing(text, window, source="Viirsh_s"):
    """T_IIR, the number of shares and the time after the last share, within one window."""
    start, stop = window
    shares = [span for span in clock_spans(text, source) if span[0] >= start and span[1] <= stop]
    if not shares:
        raise BenchError(f"no {source} share inside the window {start:.4g} to {stop:.4g} s")
    length = stop - start
    periods = len(shares)
    t_iir = length / periods

    # check that the shares repeat once every T_IIR
    ends = [span[1] for span in shares]
    if any(abs((later - earlier) - t_iir) > 1e-3 * t_iir for earlier, later in zip(ends, ends[1:])):
        raise BenchError(f"{source} shares are not one every {t_iir:.4g} s")
    tail = stop - ends[-1]
    if not 0 <= tail < t_iir:
        raise BenchError(f"{source}: last share ends {tail:.4g} s before the window closes")
    return IirTiming(t_iir, periods, tail)


# measurements

def cds_step(dark, charged, electrons):
    """CDS step per electron, from the (reset chain, signal chain) outputs of a dark and a charged row."""
    if not electrons > 0:
        raise BenchError(f"the charged row needs electrons, got {electrons!r}")
    (dark_r, dark_s), (charged_r, charged_s) = dark, charged
    return ((charged_s - charged_r) - (dark_s - dark_r)) / electrons


def error_pct(transistor, model):
    """|transistor/model - 1| in percent."""
    if not (math.isfinite(model) and model != 0 and math.isfinite(transistor)):
        raise BenchError(f"cannot compare {transistor!r} with a model value of {model!r}")
    return abs(transistor / model - 1) * 100


# simulation

@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    workdir: Path


def corner_from_env():
    """The corner that signoff runs this command at."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = Corner(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                    Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist, corner.workdir):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return corner


def write_deck(template, path, **values):
    text = Template((TEMPLATES / template).read_text()).substitute(values)
    path.write_text(text)
    return path


def run_ngspice(deck):
    """Run one deck in batch mode in its own folder and return its output; any error fails."""
    print(f"simulating {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise BenchError(f"ngspice reported errors on {deck}: " + "; ".join(errors[:3]))
    return output


def netlist_cells(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}


def copy_deck(corner, deck, name):
    """A bench deck made runnable here: the corner's header and netlist, its own includes made absolute.

    A cell file that the netlist already defines is left out, as signoff does for the deck.
    """
    deck = Path(deck)
    defined = netlist_cells(corner.netlist)
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck} has no title line")
    text = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if match:
            path = (deck.parent / match.group(1)).resolve()
            if not path.is_file():
                raise BenchError(f"{deck}: no file {path}")
            if path.parent.name == "cells" and path.stem.lower() in defined:
                continue
            line = f".include {path}"
        text.append(line)
    path = corner.workdir / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def charge_source(charges):
    """PWL line of the charge transfer: electrons into FD ahead of each given signal window."""
    points = ["0 0"]
    last = 0.0
    for window, electrons in charges:
        if electrons < 0:
            raise BenchError(f"a row cannot take {electrons!r} electrons")
        start = window[0] - CHARGE_LEAD - CHARGE_LENGTH
        if start <= last:
            raise BenchError(f"the charge before the window at {window[0]:.4g} s overlaps the one before it")
        current = f"{{{electrons:.6g}*qe/t_charge_len}}"
        points += [f"{start:.6g} 0", f"{{{start:.6g}+t_charge_edge}} {current}",
                   f"{{{start:.6g}+t_charge_len}} {current}", f"{{{start:.6g}+t_charge_len+t_charge_edge}} 0"]
        last = start + CHARGE_LENGTH
    return "ITX fd 0 PWL(" + " ".join(points) + ")"


def run_charged_rows(corner, name, clocks, charges, probes):
    """One transient over every row of a clocks file, with charges given as (signal window, electrons) pairs.

    probes maps a figure name to (node, time in s); the run stops just after the last one.
    """
    measures = "\n".join(f".meas tran {figure} find v({node}) at={time:.6g}"
                         for figure, (node, time) in probes.items())
    deck = write_deck(
        "row.sp", corner.workdir / f"{name}.sp",
        header=corner.header, netlist=corner.netlist, root=ROOT, clocks=clocks, timing=TIMING,
        charge=charge_source(charges),
        stop=f"{max(time for _, time in probes.values()) + PROBE_LEAD:.6g}", measures=measures)
    return read_figures(run_ngspice(deck), probes)


def run_rows(corner, name, clocks, electrons, charge_window, probes):
    """One transient over every row of a clocks file, with charge before the given signal window."""
    return run_charged_rows(corner, name, clocks, [(charge_window, electrons)], probes)


@dataclass
class Blocks:
    gm: float
    c_fd: float
    c_fir: float
    c_iir: float
    i_col: float
    fd_levels: list
    col_levels: list
    currents: list
    capacitances: list


def read_transfer(path):
    """FD levels and COL currents of the FD sweep, as wrdata writes them; rising FD levels."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    levels, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            level, current = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: cannot read {line!r}") from None
        if len(words) != 2 or not (math.isfinite(level) and math.isfinite(current)):
            raise BenchError(f"{path}:{number}: cannot read {line!r}")
        levels.append(level)
        currents.append(current)
    if len(levels) < 3 or any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError(f"{path}: needs three or more rising FD levels")
    return levels, currents


def col_levels(low=COL_LOW, high=COL_HIGH, step=COL_STEP):
    """COL levels of the sweep, low to high in equal steps."""
    count = round((high - low) / step)
    return [round(low + step * k, 6) for k in range(count + 1)]


def sweep_lines(fd, levels, name, frequency=AC_FREQUENCY):
    """Control lines that sweep FD from below its bias to just above it, as charge moves it, at each COL level.

    At each level the COL capacitance is measured too, with the signal chain selected and C_IIR apart. The lines
    come last in the deck, because their shunts stay in the circuit.
    """
    near = fd - SWEEP_NEAR
    lines = ["* sweep FD finely near its bias and coarsely below, as charge moves it, at each COL level",
             "* the windows integrate on COL, so the output carries COL with it",
             "* 1 Tohm from every node gives the held nodes (replica FDs, C_IIR, the C_B plates) a DC path. Without",
             "* it most points at ss needed gmin stepping, ten times slower. COL's current moves by 25 pA at most.",
             "option rshunt=1e12",
             "alter viirsh_s dc = 0",
             "alter @vfd[acmag] = 0",
             "alter @vcol[acmag] = 1"]
    for index, level in enumerate(levels):
        lines += [
            f"alter vcol dc = {level:.6f}",
            f"dc vfd {near:.6f} {fd + 4 * SWEEP_FINE:.6f} {SWEEP_FINE:.6g}",
            f"wrdata {name}_near_{index}.txt i(vcol)",
            f"dc vfd {fd - SWEEP_SPAN:.6f} {near - SWEEP_COARSE / 2:.6f} {SWEEP_COARSE:.6g}",
            f"wrdata {name}_far_{index}.txt i(vcol)",
            f"ac lin 1 {frequency:.6g} {frequency:.6g}",
            f"let c_col_{index} = -imag(i(vcol))/(2*pi*{frequency:.6g})",
            f'echo "c_col_{index} = $&c_col_{index}"']
    return "\n".join(lines) + "\n"


def read_sweep(workdir, name, levels):
    """FD levels and the COL current at each COL level (one row a level) of the sweep's files."""
    fd_levels, currents = None, []
    for index in range(len(levels)):
        far = read_transfer(workdir / f"{name}_far_{index}.txt")
        near = read_transfer(workdir / f"{name}_near_{index}.txt")
        if far[0][-1] >= near[0][0]:
            raise BenchError(f"{name}: the coarse FD sweep overlaps the fine one")
        found = far[0] + near[0]
        if fd_levels is None:
            fd_levels = found
        elif len(found) != len(fd_levels) or any(abs(a - b) > 1e-9 for a, b in zip(found, fd_levels)):
            raise BenchError(f"{name}: the FD sweep at COL = {levels[index]} V has other FD levels")
        currents.append(far[1] + near[1])
    return fd_levels, currents


def run_blocks(corner, name, bias, mode_high, sweep=False):
    """gm, C_FD,eff, C_FIR,eff and C_IIR,eff at a mid-window bias point (fd, g4, col in V).

    With sweep, also the COL current against FD from SWEEP_SPAN below the bias, and the COL capacitance,
    at each of the COL levels.
    """
    levels = col_levels() if sweep else []
    deck = write_deck(
        "bias.sp", corner.workdir / f"{name}.sp",
        header=corner.header, netlist=corner.netlist, root=ROOT,
        mode="{vdd}" if mode_high else "0", frequency=f"{AC_FREQUENCY:.6g}",
        fd=f"{bias['fd']:.6f}", g4=f"{bias['g4']:.6f}", col=f"{bias['col']:.6f}",
        sweep=sweep_lines(bias["fd"], levels, name) if sweep else "")
    capacitances = [f"c_col_{index}" for index in range(len(levels))]
    figures = read_figures(run_ngspice(deck), ("i_col", "gm", "c_fd", "c_fir", "c_shared", *capacitances))
    for figure in ("gm", "c_fd", "c_fir", "c_shared", *capacitances):
        if figures[figure] <= 0:
            raise BenchError(f"{figure} is {figures[figure]:.4g}, not positive")

    # reject a share that reaches no capacitor
    # C_IIR is 3 to 8 percent of C_FIR, so less than a thousandth of it means the share joined nothing
    if figures["c_shared"] - figures["c_fir"] <= 1e-3 * figures["c_fir"]:
        raise BenchError(f"C_IIR,eff is {figures['c_shared'] - figures['c_fir']:.4g} F against a C_FIR,eff of "
                         f"{figures['c_fir']:.4g} F: the share reaches no capacitor")
    fd_levels, currents = read_sweep(corner.workdir, name, levels) if sweep else ([], [])
    return Blocks(figures["gm"], figures["c_fd"], figures["c_fir"], figures["c_shared"] - figures["c_fir"],
                  figures["i_col"], fd_levels, levels, currents, [figures[figure] for figure in capacitances])
