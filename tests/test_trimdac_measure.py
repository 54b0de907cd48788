"""Step, VB1 and net-current measures of the trimdac bench."""
import pytest

from deckrun import run_with_control

DECK = "benches/trimdac.sp"
CODES = 128
C_FIR = 1.6e-12
VB2 = 0.765
VB2_STEP = 0.25e-3
VB1 = 0.7837
UNIT = 2e-9
I_NET = 13.2e-9
I_NET_STEP = 0.27e-9
CLOCKS = ("selrow", "azsw", "rst_n", "park", "phi_cs", "cb2", "sel_r", "rst_r", "sel_s", "rst_s", "iirrst_r", "iirrst_s")

# the stand-in's code, read back from the bench's seven code sources
CODE = "+".join(f"v(d{bit})/1.8*{2 ** bit}" for bit in range(7))


def run_bench(folder, dip_at=None, vb2_step=VB2_STEP, vb1_leak=0.0, with_core=True):
    """Run the bench's control block on a stand-in whose VB2, VB1 and window slopes follow the code.

    dip_at makes the DAC copy lose 1.5 units from that code on, so the step into it is negative.
    """
    copy = f"{UNIT}*v(code_copy)"
    if dip_at is not None:
        copy += f"-{1.5 * UNIT}*(v(code_copy) > {dip_at - 0.5} ? 1 : 0)"
    lines = ["* trimdac measure check",
             f".param codes={CODES}", ".csparam codes={codes}",
             "VDD vdd 0 1.8",
             ".subckt core A", "RG g4 A 1k", ".ends core"]

    # code sources and the code they make
    lines += [f"VCODE{bit} ck_d{bit} 0 0\nRCODE{bit} ck_d{bit} d{bit} 1k" for bit in range(7)]
    lines += [f"BCODE code 0 V={CODE}"]

    # VB2 on the held gate from the second slot on, VBS 3 mV under it, VB1 on the line
    lines += [f"BG4 g4_src 0 V=time > 9u ? {VB2}+{vb2_step}*v(code) : {VB1}",
              "XCORE g4_src core" if with_core else "XOTHER g4_src core",
              f"BVBS vbs 0 V={VB2 - 3e-3}+{vb2_step}*v(code)",
              f"BVB vb 0 V={VB1}+{vb1_leak}*v(code)"]

    # OUT_R and OUT_S from 0.5 V at the net current over C_FIR in their windows
    for chain, start in (("r", 11.5e-6), ("s", 27.5e-6)):
        slope = f"({I_NET}-{I_NET_STEP}*v(code))/{C_FIR}"
        lines.append(f"BOUT{chain} out_{chain} 0 V=0.5+{slope}*min(max(time-{start}, 0), 14u)")

    # FD, COL and their holds as the deck has them; COL carries C_FIR
    lines += ["VFD fd_src 0 0.95", "RFD fd_src fd 1meg",
              "VCOL col_src 0 0.55", "RCOL col_src col 1meg", f"CCOL col 0 {C_FIR}",
              "VFDHOLD fd_hold 0 dc 0", "RFDHOLD fd_hold fd 1e30",
              "VG4HOLD g4_hold 0 dc 0", "RG4HOLD g4_hold xcore.g4 1e30",
              "VCOLHOLD col_hold 0 dc 0", "RCOLHOLD col_hold col 1e30"]
    lines += [f"V{clock} ck_{clock} 0 0\nR{clock} ck_{clock} 0 1k" for clock in CLOCKS]

    # DAC copy: its current into the held output follows the swept code
    lines += ["VOUTCOPY out_copy 0 0.8", "VCODECOPY code_copy 0 0", "RCODECOPY code_copy 0 1meg",
              f"BCOPY 0 out_copy I={copy}"]
    code, figures = run_with_control(folder, "trimdac_check", lines, DECK)
    print(f"ngspice exit {code}, figures {figures}")
    return code, figures


def test_known_answer(folder):
    code, figures = run_bench(folder)
    assert code == 0
    full = CODES - 1
    assert figures["vb2_move_mv"] == pytest.approx(full * VB2_STEP * 1e3, rel=1e-3)
    assert figures["dac_full_na"] == pytest.approx(full * UNIT * 1e9, rel=1e-3)
    assert figures["vb2_per_na_mv"] == pytest.approx(VB2_STEP / UNIT * 1e-6, rel=1e-3)
    assert figures["vb2_step_mv"] == pytest.approx(VB2_STEP * 1e3, rel=1e-3)
    assert figures["vb2_least_step_mv"] == pytest.approx(VB2_STEP * 1e3, rel=1e-3)
    assert figures["vb1_shift_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["c_fir_eff_pf"] == pytest.approx(C_FIR * 1e12, rel=1e-3)
    assert figures["i_net_code0_na"] == pytest.approx(I_NET * 1e9, rel=1e-3)
    assert figures["i_net_full_na"] == pytest.approx((I_NET - full * I_NET_STEP) * 1e9, rel=1e-3)


@pytest.mark.parametrize("dip_at", [3, 64])
def test_least_step_finds_a_dip_anywhere(folder, dip_at):
    code, figures = run_bench(folder, dip_at=dip_at)
    assert code == 0

    # the copy loses 1.5 units at the dip, so that step is half a unit down
    per_na = figures["vb2_per_na_mv"]
    assert figures["vb2_least_step_mv"] == pytest.approx(-0.5 * UNIT * 1e9 * per_na, rel=1e-3)
    assert figures["vb2_most_step_mv"] == pytest.approx(UNIT * 1e9 * per_na, rel=1e-3)


def test_vb1_shift_is_taken_at_full_scale(folder):
    code, figures = run_bench(folder, vb1_leak=1e-6)
    assert code == 0
    assert figures["vb1_shift_mv"] == pytest.approx(0.127, rel=1e-3)


def test_trim_that_does_not_move_vb2_fails(folder):
    code, figures = run_bench(folder, vb2_step=0.0)
    assert code != 0
    assert "vb2_least_step_mv" not in figures


def test_missing_held_gate_fails(folder):
    code, figures = run_bench(folder, with_core=False)
    assert code != 0
    assert "i_net_full_na" not in figures
