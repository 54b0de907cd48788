"""Run a bench's own .control block on a stand-in circuit."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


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
