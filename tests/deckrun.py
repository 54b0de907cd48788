"""Run a bench's own .control block on a stand-in circuit."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# level-1 pMOS under a kit device's name, so that a bench's @m...[id] probe reads it:
# I = KP/2 (V_SG - 0.5)^2 with KP = 100u, so 1.0 V gives 12.5 uA, 0.95 V 10.125 uA and 0.9 V 8 uA
PFET_STAND_IN = [".model pm pmos level=1 vto=-0.5 kp=100u",
                 ".subckt transistor D G S", "Msky130_fd_pr__pfet_01v8 D G S S pm w=1u l=1u", ".ends transistor"]


def pwl(name, node, points):
    """A PWL voltage source from (time in us, volts) points."""
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:.4f}u {value:.6f}" for time, value in points) + ")"


def control_block(deck, index=0):
    """One .control section of a bench deck, verbatim, counted from 0."""
    blocks = re.findall(r"^\.control\n(.*?)^\.endc\n", (ROOT / deck).read_text(), re.S | re.M)
    assert len(blocks) > index, f"{deck} has no .control section number {index}"
    return blocks[index]


def run_with_control(tmp_path, name, circuit, deck, index=0):
    """Run ngspice on circuit lines plus one of the deck's .control blocks; return (exit code, figures)."""
    lines = circuit + [".control", "set num_threads=1", control_block(deck, index).rstrip("\n"), ".endc", ".end"]
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return result.returncode, figures
