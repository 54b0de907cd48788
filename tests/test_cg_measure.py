"""Conversion-gain measures of the cg bench."""
import pytest

from deckrun import PFET_STAND_IN, pwl, refused, run_with_measures

ELECTRON = 1.602176634e-19
C_FD = 2.5e-15
DARK_CDS = 0.02


def outputs(gain):
    """OUT_R at its own level each row, OUT_S above it by DARK_CDS plus gain times FD's fall from its rest level."""
    return [pwl("VOUTR", "out_r", [(0.0, 0.60), (44.0, 0.60), (44.1, 0.61), (87.9, 0.61)]),
            pwl("VOUTS", "outs_base", [(0.0, 0.62), (44.0, 0.62), (44.1, 0.63), (87.9, 0.63)]),
            f"EOUTS out_s outs_base fd_rest fd {gain}"]


def pixel_gate():
    """V_SG 1.0 V through auto-zero, 0.9 V in the reset window, 0.95 V in the signal window, 1.2 V in row 2."""
    return pwl("VG1", "g1", [(0.0, 0.8), (8.5, 0.8), (8.6, 0.9), (26.5, 0.9), (26.6, 0.85), (44.0, 0.85),
                             (44.1, 0.6), (87.9, 0.6)])


def run_bench(folder, gain=10.0, with_pixel=True, with_out_s=True, extra=()):
    """Run the bench's measures and charge source on the stand-in; return exit code, figures and failed measures."""
    lines = [*PFET_STAND_IN, ".subckt one D G S", "XM1 D G S transistor", ".ends one",
             "VDD vdd 0 1.8",

             # rest FD at 1 V on 2.5 fF, from which the bench's charge source pulls its electrons
             f"CFD fd 0 {C_FD}", "RFD fd fd_rest 1e14", "VFDREST fd_rest 0 1.0"]
    lines += outputs(gain) if with_out_s else outputs(gain)[:1]
    if with_pixel:
        lines += [pixel_gate(), "XPIX 0 g1 vdd one"]
    code, figures, failed = run_with_measures(folder, "cg_check", lines, "benches/cg.sp", elements=["ITX"],
                                              extra=extra)
    print(f"ngspice exit {code}, figures {figures}, failed {failed}")
    return code, figures, failed


def test_known_answer(folder):
    code, figures, failed = run_bench(folder)
    assert code == 0 and not failed
    assert figures["cds_dark"] == pytest.approx(DARK_CDS, rel=1e-6)
    assert figures["cds_sig"] == pytest.approx(DARK_CDS + 10 * 50 * ELECTRON / C_FD, rel=3e-3)
    assert figures["cg_uv_per_e"] == pytest.approx(10 * ELECTRON / C_FD * 1e6, rel=3e-3)
    assert abs(figures["i_az"]) == pytest.approx(12.5e-6, rel=1e-3)
    assert abs(figures["i_post"]) == pytest.approx(8e-6, rel=1e-3)
    assert figures["post_over_az"] == pytest.approx(0.64, rel=1e-3)


def test_gain_is_per_electron(folder):
    code, figures, failed = run_bench(folder, extra=[".param nelec=20"])
    assert code == 0 and not failed
    assert figures["cds_sig"] == pytest.approx(DARK_CDS + 10 * 20 * ELECTRON / C_FD, rel=3e-3)
    assert figures["cg_uv_per_e"] == pytest.approx(10 * ELECTRON / C_FD * 1e6, rel=3e-3)


def test_falling_signal_gives_negative_gain(folder):
    code, figures, failed = run_bench(folder, gain=-10.0)
    assert code == 0 and not failed
    assert figures["cg_uv_per_e"] == pytest.approx(-10 * ELECTRON / C_FD * 1e6, rel=3e-3)


def test_missing_pixel_fails(folder):
    code, figures, failed = run_bench(folder, with_pixel=False)
    for name in ("i_az", "i_post", "post_over_az"):
        assert refused(code, figures, failed, name), name


def test_missing_output_fails(folder):
    code, figures, failed = run_bench(folder, with_out_s=False)
    for name in ("cds_dark", "cds_sig", "cg_uv_per_e"):
        assert refused(code, figures, failed, name), name
