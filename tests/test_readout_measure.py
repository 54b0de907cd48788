"""Step and linearity measures of the readout bench."""
import pytest

from deckrun import pwl, refused, run_with_measures

ELECTRON = 1.602176634e-19
C_FD = 2.5e-15
GAIN = 10.0

# CDS step per electron of the stand-in, in mV
STEP_MV = GAIN * ELECTRON / C_FD * 1e3

# ngspice's 20 ns step lands the 10 e- pulse on FD 0.1% high and the 40 e- pulse exact, so a linear stand-in
# reads about 0.1% from linear
LINEAR_PCT = 0.2


def run_bench(folder, offset_40_mv=0.0, with_out_s=True, extra=()):
    """Run the bench's measures and charge source on the stand-in; return exit code, figures and failed measures.

    OUT_S follows FD's fall from its rest level with GAIN, on a base that differs per row and moves by
    offset_40_mv in the 40 e- row only; OUT_R holds its own level per row.
    """
    base = [(0.0, 0.62), (44.0, 0.62), (44.1, 0.64), (88.0, 0.64), (88.1, 0.65 + offset_40_mv / 1e3),
            (131.6, 0.65 + offset_40_mv / 1e3)]
    lines = [f"CFD fd 0 {C_FD}", "RFD fd fd_rest 1e14", "VFDREST fd_rest 0 1.0",

             # reset FD to its rest level at each row start
             ".model reset sw vt=0.9 vh=0.01 ron=1 roff=1e14", "SRST fd fd_rest rst 0 reset",
             pwl("VRST", "rst", [(0.0, 1.8), (7.5, 1.8), (7.6, 0.0), (44.0, 0.0), (44.1, 1.8), (51.5, 1.8),
                                 (51.6, 0.0), (88.0, 0.0), (88.1, 1.8), (95.5, 1.8), (95.6, 0.0), (131.6, 0.0)]),
             pwl("VOUTR", "out_r", [(0.0, 0.60), (44.0, 0.60), (44.1, 0.62), (88.0, 0.62), (88.1, 0.63),
                                    (131.6, 0.63)]),
             pwl("VOUTS", "outs_base", base)]
    if with_out_s:
        lines.append(f"EOUTS out_s outs_base fd_rest fd {GAIN}")
    code, figures, failed = run_with_measures(folder, "readout_check", lines, "benches/readout.sp", elements=["ITX"],
                                              extra=extra)
    print(f"ngspice exit {code}, figures {figures}, failed {failed}")
    return code, figures, failed


def test_known_answer(folder):
    code, figures, failed = run_bench(folder)
    assert code == 0 and not failed
    assert figures["cds_dark"] == pytest.approx(0.02, rel=1e-6)
    assert figures["step_10_mv"] == pytest.approx(10 * STEP_MV, rel=3e-3)
    assert figures["step_40_mv"] == pytest.approx(40 * STEP_MV, rel=3e-3)
    assert figures["cg_10_uv_per_e"] == pytest.approx(STEP_MV * 1e3, rel=3e-3)
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=LINEAR_PCT)


@pytest.mark.parametrize("sign", [1, -1])
def test_off_step_reads_its_deviation_either_way(folder, sign):
    # move the 40 e- step by 20% of itself, up or down
    # a ratio taken the wrong way up would read 16.7 or 25%
    code, figures, failed = run_bench(folder, offset_40_mv=sign * 0.2 * 40 * STEP_MV)
    assert code == 0 and not failed
    assert figures["step_40_mv"] == pytest.approx((1 + sign * 0.2) * 40 * STEP_MV, rel=3e-3)
    assert figures["linearity_pct"] == pytest.approx(20.0, abs=LINEAR_PCT)
    assert figures["cg_10_uv_per_e"] == pytest.approx(STEP_MV * 1e3, rel=3e-3)


def test_linearity_follows_the_electron_counts(folder):
    # put 20 e- in the last row, which is still linear when steps are compared per electron
    code, figures, failed = run_bench(folder, extra=[".param n3=20"])
    assert code == 0 and not failed
    assert figures["step_40_mv"] == pytest.approx(20 * STEP_MV, rel=3e-3)
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=LINEAR_PCT)


def test_missing_output_fails(folder):
    code, figures, failed = run_bench(folder, with_out_s=False)
    for name in ("step_10_mv", "step_40_mv", "linearity_pct", "cg_10_uv_per_e"):
        assert refused(code, figures, failed, name), name
