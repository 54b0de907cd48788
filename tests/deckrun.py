"""Run a bench's own measures on a stand-in circuit."""
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMING_INCLUDE = ".include clocks/timing.sp"

# signoff supplies the supply level to every deck
SUPPLY = [".param vdd=1.8"]

# statements of a .meas deck that its measures depend on
MEASURE_KEYWORDS = (".param", ".csparam", ".save", ".tran", ".meas", ".measure")


# level-1 pMOS under a kit device's name, so that a bench's @m...[id] probe reads it:
# I = KP/2 (V_SG - 0.5)^2 with KP = 100u, so 1.0 V gives 12.5 uA, 0.95 V 10.125 uA and 0.9 V 8 uA
PFET_STAND_IN = [".model pm pmos level=1 vto=-0.5 kp=100u",
                 ".subckt transistor D G S", "Msky130_fd_pr__pfet_01v8 D G S S pm w=1u l=1u", ".ends transistor"]


def pwl(name, node, points):
    """A PWL voltage source from (time in us, volts) points."""
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:.4f}u {value:.6f}" for time, value in points) + ")"


def case_folder(name):
    """An emptied folder under tests/cases/run for one case's deck and whatever ngspice writes beside it."""
    folder = CASES / "run" / re.sub(r"\W+", "_", name).strip("_")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def statements(text):
    """Netlist statements of a deck, each as its list of physical lines with '+' continuations joined on."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1].append(line)
        else:
            found.append([line])
    return found


def deck_parameters(deck):
    """The deck's own .param and .csparam lines, verbatim."""
    lines = []
    for statement in statements((ROOT / deck).read_text()):
        words = statement[0].split()
        if words and words[0].lower() in (".param", ".csparam"):
            lines += statement
    assert lines, f"{deck} has no parameters"
    return lines


def timing_lines(deck):
    """The deck's include of the row times, pointed at the committed file; nothing if the deck has none."""
    text = (ROOT / deck).read_text()
    if not re.search(r"^%s\s*$" % re.escape(TIMING_INCLUDE), text, re.M):
        return []
    return [f".include {ROOT / 'benches' / 'clocks' / 'timing.sp'}"]


def measure_lines(deck, elements=()):
    """The deck's parameters, row-time include, .save, .tran and .meas statements and the named elements, verbatim.

    Statements inside a .control section are left out.
    """
    text = (ROOT / deck).read_text()
    text = re.sub(r"^\.control\n.*?^\.endc\n", "", text, flags=re.S | re.M)
    wanted = {name.lower() for name in elements}
    lines, found = timing_lines(deck), set()
    for statement in statements(text):
        first = statement[0].split()[0].lower() if statement[0].split() else ""
        if first in MEASURE_KEYWORDS or first in wanted:
            lines += statement
            found.add(first)
    missing = sorted(wanted - found)
    assert not missing, f"{deck} has no element {', '.join(missing)}"
    assert found & {".meas", ".measure"}, f"{deck} has no .meas line"
    return lines


def netlist_lines(deck):
    """The deck's own netlist statements outside .control, verbatim, without its title, includes and .end."""
    text = (ROOT / deck).read_text()
    text = re.sub(r"^\.control\n.*?^\.endc\n", "", text, flags=re.S | re.M)
    lines = []
    for statement in statements(text)[1:]:
        words = statement[0].split()
        if not words or words[0].startswith("*") or words[0].lower() in (".include", ".end"):
            continue
        lines += statement
    return lines


def control_block(deck, index=0):
    """One .control section of a bench deck, verbatim, counted from 0."""
    blocks = re.findall(r"^\.control\n(.*?)^\.endc\n", (ROOT / deck).read_text(), re.S | re.M)
    assert len(blocks) > index, f"{deck} has no .control section number {index}"
    return blocks[index]


def read_figures(text):
    """Every 'name = number' line of ngspice's output, with a measure's from= or at= after it; a later value wins."""
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^(\w+)\s*=\s*(\S+)(\s+\w+=\s*\S+)*\s*$", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures


def run_deck(folder, name, lines):
    """Write lines as a deck in folder, run ngspice in batch mode there, and return (exit code, output)."""
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    return result.returncode, output


def run_with_control(folder, name, circuit, deck, index=0):
    """Run ngspice on circuit lines plus one of the deck's .control blocks; return (exit code, figures)."""
    lines = circuit + timing_lines(deck) + [".control", "set num_threads=1", control_block(deck, index).rstrip("\n"),
                                            ".endc", ".end"]
    code, output = run_deck(folder, name, lines)
    return code, read_figures(output)


def run_with_measures(folder, name, circuit, deck, elements=(), extra=()):
    """Run the deck's own measure statements on circuit lines; return (exit code, figures, failed measures).

    elements names deck lines, such as a charge source, that are taken along verbatim; extra lines follow the
    deck's, so a .param there overrides the deck's value.
    """
    lines = ["* " + Path(deck).stem + " measures on a stand-in", *SUPPLY, *measure_lines(deck, elements), *extra,
             *circuit, ".end"]

    # run in plain batch mode as signoff does, since a .control run loses the par() probes that .save leaves out
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    code, output = run_deck(folder, name, lines)
    failed = sorted(set(re.findall(r"^(\w+)\s*=\s*failed\s*$", output, re.M)) |
                    set(re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed!?\s*$", output, re.M | re.I)))
    return code, read_figures(output), failed


def refused(code, figures, failed, name):
    """True when a measure gave no figure: ngspice failed, or reported the measure failed and printed no number."""
    return name not in figures and (code != 0 or name in failed)


def unity_crossing(loop, low=1.0, high=1e10):
    """Unity-gain frequency and phase margin of a loop gain function of frequency, by bisection on |T| = 1."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(loop(low)))
