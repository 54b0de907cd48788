"""Settling and stability measures of the vbline bench."""
import math
import re

import pytest

from deckrun import control_block, run_deck, timing_lines, unity_crossing

DECK = "benches/vbline.sp"

# row times in us, as in benches/timing.py
ROW_US = 44.0
LEAD_US = 0.1
CS1_US = 2.0
CS2_US = 11.0
HOLD_US = 6.0

VB1 = 0.780
OFFSET = -0.003


# settling block

def gate_source(end1, end2, again2, final2, start1=0.760, start2=0.779):
    """PWL of the held gate through the sampling instants of the deck's first block."""
    points = [(0.0, start1), (ROW_US - LEAD_US, start1), (ROW_US + CS1_US - LEAD_US, end1),
              (ROW_US + CS2_US - 2 - LEAD_US, start2), (ROW_US + CS2_US - LEAD_US, end2),
              (2 * ROW_US + CS2_US - LEAD_US, again2), (2 * ROW_US + CS2_US + HOLD_US - LEAD_US, final2)]
    return "VG4 g4src 0 PWL(" + " ".join(f"{time:.3f}u {value:.6f}" for time, value in points) + ")"


def run_settling(folder, end1, end2, again2, final2, with_gate=True):
    """Run the first block on stand-in waveforms of the line, the buffer input and one column's gate."""
    lines = ["* vbline settling check",
             f"VVB vb 0 {VB1}",
             f"VVBS vbs 0 {VB1 - OFFSET}",
             ".subckt core G4SRC",
             "RG G4SRC g4 1",
             "CG g4 0 1p",
             ".ends core",
             gate_source(end1, end2, again2, final2),
             "XCORE g4src core" if with_gate else "XOTHER g4src core"]
    lines += timing_lines(DECK) + [".control", "set num_threads=1", control_block(DECK, 0).rstrip("\n"), ".endc",
                                   ".end"]
    code, output = run_deck(folder, "vbline_settling_check", lines)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M)}
    print(f"ngspice exit {code}, settling {figures.get('g4_settle_mv')}")
    return code, figures


def test_settling_known_answer(folder):
    code, figures = run_settling(folder, end1=0.7795, end2=0.7622, again2=0.7622, final2=0.7600)
    assert code == 0
    assert figures["g4_error1_mv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["g4_error2_mv"] == pytest.approx(2.2, abs=0.01)
    assert figures["g4_settle_mv"] == pytest.approx(2.2, abs=0.01)
    assert figures["share1_mv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["share2_mv"] == pytest.approx(19.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.0022, 0.0005), (0.0005, 0.0022)])
def test_settling_takes_the_worse_slot(folder, first, second):
    final2 = 0.7600
    code, figures = run_settling(folder, end1=VB1 - first, end2=final2 + second, again2=final2 + second,
                                 final2=final2)
    assert code == 0
    assert figures["g4_settle_mv"] == pytest.approx(2.2, abs=0.01)


def test_rows_that_differ_fail(folder):
    code, figures = run_settling(folder, end1=0.7795, end2=0.7622, again2=0.7627, final2=0.7600)
    assert code != 0
    assert "g4_settle_mv" not in figures


def test_missing_gate_fails(folder):
    code, figures = run_settling(folder, end1=0.7795, end2=0.7622, again2=0.7622, final2=0.7600, with_gate=False)
    assert code != 0
    assert "g4_settle_mv" not in figures


# stability block: a two-pole stand-in buffer whose load grows while PHI_CS is high
# the switch is a behavioural conductance, because ngspice's own switch is open in an AC analysis

GM1 = 1e-4
R1 = 1e5
C1 = 0.1e-12
GM2 = 2.5e-5
R_OUT = 1e6
C_OUT = 4e-12
C_IN = 0.2e-12
R_WIRE = 10.0
R_SWITCH = 2e3
C_LINE = 100e-12
CLOCKS = ("vselrow", "vrst_n", "vazsw", "vpark", "vcb2", "vsel_r", "vsel_s", "vrst_r", "vrst_s")


def exact_loop(frequency, gm1, switch_on):
    s = 2j * math.pi * frequency
    first = gm1 / (1 / R1 + s * C1)
    admittance = 1 / R_OUT + s * (C_OUT + C_IN)
    if switch_on:
        admittance += 1 / (R_WIRE + R_SWITCH + 1 / (s * C_LINE))
    return first * GM2 / admittance


def exact_margin(gm1, switch_on):
    return unity_crossing(lambda frequency: exact_loop(frequency, gm1, switch_on))


def run_stability(folder, gm1, probe=True):
    """Run the second block on the stand-in; return the exit code and every printed margin and crossover."""
    lines = ["* vbline stability check",
             "VDD vdd 0 1.8",
             f"VVBS vbs 0 {VB1}",
             f"G1 0 x vbs vbn {gm1}",
             f"R1 x 0 {R1}",
             f"C1 x 0 {C1}",
             f"G2 0 vbo x 0 {GM2}",
             f"ROUT vbo 0 {R_OUT}",
             f"COUT vbo 0 {C_OUT}",
             f"CIN vbn 0 {C_IN}",
             "RVBN vbn vbo 1",
             f"RWVB vbo vb {R_WIRE}",
             f"BLINE vb cline I=v(vb,cline)*(v(phi_cs) > 0.9 ? {1 / R_SWITCH} : 1e-15)",
             f"CLINE cline 0 {C_LINE}",
             "VPHI_CS phi_cs 0 1.8",
             "VG4HOLD g4_hold 0 dc 0", "RG4HOLD g4_hold cline 1e30",
             "VG4ROWHOLD g4row_hold 0 dc 0", "RG4ROWHOLD g4row_hold g4row 1e30", "RG4ROW g4row 0 1meg"]
    lines += [f"{name.upper()} {name[1:]} 0 0" for name in CLOCKS] + [f"R{name[1:].upper()} {name[1:]} 0 1k"
                                                                      for name in CLOCKS]
    if probe:
        lines += ["VPROBE vbn vbo DC 0 AC 0", "IPROBE 0 vbo DC 0 AC 0"]
    lines += timing_lines(DECK) + [".control", "set num_threads=1", control_block(DECK, 1).rstrip("\n"), ".endc",
                                   ".end"]
    code, output = run_deck(folder, "vbline_stability_check", lines)
    margins = [float(value) for value in re.findall(r"^phase_margin_deg = (\S+)\s*$", output, re.M)]
    crossovers = [float(value) for value in re.findall(r"^ugf_mhz = (\S+)\s*$", output, re.M)]
    print(f"ngspice exit {code}, margins {margins}, crossovers {crossovers} MHz")
    return code, margins, crossovers


def test_stability_known_answer_at_both_loads(folder):
    code, margins, crossovers = run_stability(folder, GM1)
    assert code == 0
    expected = [exact_margin(GM1, switch_on) for switch_on in (True, False)]
    assert len(margins) == 2
    for (crossover, margin), printed_margin, printed_crossover in zip(expected, margins, crossovers):
        assert printed_crossover == pytest.approx(crossover / 1e6, rel=0.01)
        assert printed_margin == pytest.approx(margin, abs=0.5)

    # the two loads give different margins, so a swapped load would show
    assert abs(expected[0][1] - expected[1][1]) > 10


@pytest.mark.parametrize("case", ["positive", "weak", "no probe"])
def test_broken_loop_fails(folder, case):
    gm1 = {"positive": -GM1, "weak": GM1 / 1e4, "no probe": GM1}[case]
    code, margins, _ = run_stability(folder, gm1, probe=case != "no probe")
    assert code != 0
    assert not margins
