"""Row-select measures of the rowsel bench."""
import pytest

from deckrun import PFET_STAND_IN, pwl, run_with_control

LEVEL = 0.6
VDD = 1.8
ELECTRONS = 50


def select_line(first_settle, second_settle):
    """SEL_N taken to LEVEL at each row start and let go from 41.7 to 44 us, as the row clocks do; 1 mV is crossed at each settle time."""
    points = [(0.0, VDD)]
    for start, settle in ((0.0, first_settle), (44.0, second_settle)):
        points += [(start + 0.01, VDD) if start else (0.01, VDD), (start + 0.1, LEVEL + 0.05),
                   (start + settle - 0.002, LEVEL + 0.0011), (start + settle, LEVEL + 0.0009),
                   (start + settle + 0.5, LEVEL)]
        if not start:
            points += [(41.7, LEVEL), (41.71, VDD), (43.99, VDD)]
    points.append((87.9, LEVEL))
    return pwl("VSEL", "sel_n", points)


def output(name, node, dark, signal):
    return pwl(name, node, [(0.0, 0.5), (43.0, dark), (44.0, dark), (44.1, 0.5), (87.0, signal), (87.9, signal)])


def run_bench(folder, first_settle=1.25, second_settle=0.7, cds_step=0.03, with_driver=True, with_pixel=True):
    """Run the bench's measures on stand-in waveforms; return the exit code and printed figures."""
    lines = ["* rowsel measure check",
             f".param nelec={ELECTRONS}",
             ".csparam nelec={nelec}",
             *PFET_STAND_IN,
             ".subckt cell D G S",
             "XM1 D G S transistor",
             ".ends cell",
             "VDD vdd 0 1.8",
             # the pixel's gate sets 12.5 uA around both auto-zero instants and 8 uA mid-window
             pwl("VG1", "g1", [(0.0, 0.8), (7.0, 0.8), (7.1, 0.8), (18.0, 0.8), (18.1, 0.9), (19.0, 0.9),
                               (19.1, 0.8), (87.9, 0.8)]),
             select_line(first_settle, second_settle),
             output("VOUTR", "out_r", 0.60, 0.61),
             output("VOUTS", "out_s", 0.61, 0.61 + 0.01 + cds_step)]
    if with_pixel:
        lines.append("XPIX 0 g1 vdd cell")
    if with_driver:
        # the driver gives the free line 12.5 uA for exactly 1 us
        lines += [pwl("VGD", "gd", [(0.0, 1.8), (41.71, 1.8), (41.711, 0.8), (42.71, 0.8), (42.711, 1.8), (87.9, 1.8)]),
                  "XDRVP 0 gd vdd transistor"]
    code, figures = run_with_control(folder, "rowsel_check", lines, "benches/rowsel.sp")
    print(f"ngspice exit {code}, figures {figures}")
    return code, figures


def test_known_answer(folder):
    code, figures = run_bench(folder)
    assert code == 0
    assert figures["cg_uv_per_e"] == pytest.approx(0.03 / ELECTRONS * 1e6, rel=1e-4)
    assert figures["i_az_dark_na"] == pytest.approx(12500.0, rel=1e-3)
    assert figures["post_over_az"] == pytest.approx(8.0 / 12.5, rel=1e-3)
    assert figures["sel_level_v"] == pytest.approx(LEVEL, abs=1e-6)
    assert figures["sel_settle_us"] == pytest.approx(1.25, abs=0.03)
    assert figures["sel_drift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["row_line_pf"] == pytest.approx(12.5e-12 / (VDD - LEVEL) * 1e12, rel=0.01)


@pytest.mark.parametrize("first, second, slower", [(1.25, 0.7, 1.25), (0.7, 1.6, 1.6)])
def test_slower_row_start_wins_in_both_orders(folder, first, second, slower):
    code, figures = run_bench(folder, first_settle=first, second_settle=second)
    assert code == 0
    assert figures["sel_settle_us"] == pytest.approx(slower, abs=0.03)


def test_falling_signal_gives_negative_gain(folder):
    code, figures = run_bench(folder, cds_step=-0.03)
    assert code == 0
    assert figures["cg_uv_per_e"] == pytest.approx(-600.0, rel=1e-4)


def test_missing_driver_fails(folder):
    code, figures = run_bench(folder, with_driver=False)
    assert code != 0
    assert "row_line_pf" not in figures


def test_missing_pixel_fails(folder):
    code, figures = run_bench(folder, with_pixel=False)
    assert code != 0
    assert "cg_uv_per_e" not in figures
