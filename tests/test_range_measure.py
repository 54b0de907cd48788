"""Signal-range measure of the range bench."""
import pytest

from deckrun import run_with_control

ROW_US = 44.0
READ_US = 43.5
CHARGES = [0, 10, 100, 300, 1000, 3000]
DARK_R = 0.6


def output_sources(cds, with_out_s=True):
    """PWL outputs that hold OUT_R at DARK_R and OUT_S at DARK_R + cds for 1 us around each read after the start-up row."""
    lines = []
    for node, values in (("out_r", [DARK_R] * len(cds)), ("out_s", [DARK_R + value for value in cds])):
        if node == "out_s" and not with_out_s:
            continue
        points = [(0.0, values[0])]
        for row, value in enumerate(values):
            instant = READ_US + ROW_US * (row + 1)
            points += [(instant - 0.5, value), (instant + 0.5, value)]
        text = " ".join(f"{time:.3f}u {value:.6f}" for time, value in points)
        lines.append(f"V{node} {node} 0 PWL({text})")
    return lines


def run_bench(folder, cds, with_out_s=True):
    """Run the bench's measure on stand-in outputs; return the exit code and printed figures."""
    lines = ["* range measure check"] + output_sources(cds, with_out_s)
    code, figures = run_with_control(folder, "range_check", lines, "benches/range.sp")
    print(f"ngspice exit {code}, min_rise_mv {figures.get('min_rise_mv')}, linear_range_e {figures.get('linear_range_e')}")
    return code, figures


def expansive(gain, bend):
    """CDS outputs of a gain that grows by bend per electron: the deviation is bend*(q - 10) exactly."""
    return [gain * charge * (1 + bend * (charge - 10)) if charge else 0.0 for charge in CHARGES]


def test_known_answer(folder):
    # 1e-4 per electron crosses 2% at 210 e-, between the 100 and 300 e- rows
    code, figures = run_bench(folder, expansive(700e-6, 1e-4))
    assert code == 0
    assert figures["gain_10_uv_per_e"] == pytest.approx(700.0, rel=1e-4)
    assert figures["gain_dev_pct_3"] == pytest.approx(2.9, rel=1e-3)
    assert figures["linear_range_e"] == pytest.approx(210.0, rel=1e-3)
    assert figures["step_mv_2"] == pytest.approx(700e-6 * 100 * 1.009 * 1e3, rel=1e-4)
    assert figures["dark_r_v"] == pytest.approx(DARK_R, rel=1e-6)
    assert figures["top_s_v"] == pytest.approx(DARK_R + expansive(700e-6, 1e-4)[-1], rel=1e-6)

    # the smallest rise is the first one, 100 e- step less 10 e- step
    steps = expansive(700e-6, 1e-4)
    assert figures["min_rise_mv"] == pytest.approx((steps[2] - steps[1]) * 1e3, rel=1e-4)


def test_compressive_gain_crosses_too(folder):
    code, figures = run_bench(folder, expansive(700e-6, -1e-4))
    assert code == 0
    assert figures["linear_range_e"] == pytest.approx(210.0, rel=1e-3)


def test_linear_gain_keeps_the_whole_range(folder):
    code, figures = run_bench(folder, expansive(700e-6, 0.0))
    assert code == 0
    assert figures["linear_range_e"] == pytest.approx(3000.0)


@pytest.mark.parametrize("falling_row", [4, 5])
def test_fold_back_is_negative_in_either_row(folder, falling_row):
    cds = [0.0, 0.007, 0.07, 0.21, 0.70, 0.90]
    cds[falling_row] = cds[falling_row - 1] - 0.05
    code, figures = run_bench(folder, cds)
    assert code == 0
    assert figures["min_rise_mv"] == pytest.approx(-50.0, rel=1e-3)


def test_flat_saturation_is_zero_rise(folder):
    cds = [0.0, 0.007, 0.07, 0.21, 0.90, 0.90]
    code, figures = run_bench(folder, cds)
    assert code == 0
    assert figures["min_rise_mv"] == pytest.approx(0.0, abs=1e-6)


def test_negative_signal_fails(folder):
    cds = [0.0, -0.007, -0.07, -0.21, -0.70, -0.90]
    code, figures = run_bench(folder, cds)
    assert code != 0
    assert "min_rise_mv" not in figures


def test_missing_output_fails(folder):
    code, figures = run_bench(folder, expansive(700e-6, 1e-4), with_out_s=False)
    assert code != 0
    assert "min_rise_mv" not in figures
