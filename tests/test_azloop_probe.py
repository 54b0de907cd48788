"""Loop-gain probe of the azloop bench."""
import math

import pytest

from deckrun import run_with_control, unity_crossing

GM = 2.3e-6
R_COL = 100e6
C_COL = 0.35e-12
C_FD = 4e-15


def exact_loop(frequency, r_switch, gm):
    """Loop gain of the stand-in loop broken at the switch, with both sides loaded."""
    s = 2j * math.pi * frequency
    z_col = 1 / (1 / R_COL + s * C_COL)
    z_switch = r_switch + 1 / (s * C_FD)
    return gm * z_col * z_switch / (z_col + z_switch) / (1 + s * r_switch * C_FD)


def exact_margin(r_switch, gm):
    """Unity-gain frequency and phase margin of the stand-in loop."""
    return unity_crossing(lambda frequency: exact_loop(frequency, r_switch, gm))


def run_probe(folder, r_switch, gm, probe=True):
    """Run the bench's probe on a transconductor, a column load and a switch into FD."""
    lines = ["* azloop probe check",
             f"G1 col 0 fd 0 {gm}",
             f"RA col 0 {R_COL}",
             f"CA col 0 {C_COL}",
             f"CB fd 0 {C_FD}",
             "RSW col azl 1"]
    if probe:
        lines += ["VPROBE az azl DC 0 AC 1", "IPROBE 0 azl DC 0 AC 0", f"RB az fd {r_switch}"]
    else:
        lines += [f"RB azl fd {r_switch}"]
    code, figures = run_with_control(folder, "azloop_check", lines, "benches/azloop.sp")
    print(f"ngspice exit {code}, phase margin {figures.get('phase_margin_deg')}")
    return code, figures


# replica loop, the deck's second block

def run_replica_probe(folder, r_switch, gm, probe=True):
    """Run the replica block on a stand-in comp whose loop is the pixel stand-in's, opened at AZR."""
    lines = ["* azloop replica probe check",
             ".subckt stand_in COLR AZR",
             f"GR COLR 0 FDR1 0 {gm}",
             f"RA COLR 0 {R_COL}",
             f"CA COLR 0 {C_COL}",
             f"CB FDR1 0 {C_FD}",
             f"RB AZR FDR1 {r_switch}",
             ".ends stand_in",
             "XCOMP colr azr stand_in",
             "RAZR azr colr 1",
             "VPROBE pa pb DC 0 AC 0", "IPROBE 0 pb DC 0 AC 0", "RP pa 0 1k", "RQ pb 0 1k"]
    if probe:
        lines += ["VPROBER azr colr DC 0 AC 0", "IPROBER 0 colr DC 0 AC 0"]
    code, figures = run_with_control(folder, "azloop_replica_check", lines, "benches/azloop.sp", index=1)
    print(f"ngspice exit {code}, replica phase margin {figures.get('replica_phase_margin_deg')}")
    return code, figures


# both loops, each with the figures of its own block
LOOPS = {"pixel": (run_probe, ""), "replica": (run_replica_probe, "replica_")}


@pytest.mark.parametrize("loop", LOOPS)
@pytest.mark.parametrize("r_switch", [300e3, 40e6])
def test_known_answer(folder, loop, r_switch):
    run, prefix = LOOPS[loop]
    crossover, margin = exact_margin(r_switch, GM)
    code, figures = run(folder, r_switch, GM)
    assert code == 0
    assert figures[prefix + "ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures[prefix + "phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_low_margin_is_not_mistaken(folder):
    code, figures = run_probe(folder, 40e6, GM)
    assert code == 0
    assert 45 < figures["phase_margin_deg"] < 60


@pytest.mark.parametrize("loop", LOOPS)
@pytest.mark.parametrize("case", ["positive", "weak", "no probe"])
def test_broken_loop_fails(folder, loop, case):
    run, prefix = LOOPS[loop]
    gm = {"positive": -GM, "weak": GM / 1e3, "no probe": GM}[case]
    code, figures = run(folder, 300e3, gm, probe=case != "no probe")
    assert code != 0
    assert prefix + "phase_margin_deg" not in figures
