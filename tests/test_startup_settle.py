"""Start-up settling measure of the startup bench."""
import pytest

from deckrun import run_with_control

ROW_US = 44.0
FIRST_US = 2.0
SECOND_US = 11.0
FINAL = 0.8


def sample_source(first, second):
    """PWL for VB that holds each sample value for 1 us around its PHI_CS instant."""
    instants = [(FIRST_US + ROW_US * row, value) for row, value in enumerate(first)]
    instants += [(SECOND_US + ROW_US * row, value) for row, value in enumerate(second)]
    points = [(0.0, instants[0][1])]
    for time, value in sorted(instants):
        points += [(time - 0.5, value), (time + 0.5, value)]
    return "VVB vb 0 PWL(" + " ".join(f"{time:.3f}u {value:.6f}" for time, value in points) + ")"


def run_bench(folder, first, second, with_vb=True):
    """Run the bench's measure on stand-in waveforms; return the exit code and printed figures."""
    lines = ["* startup measure check",
             "VDD vdd 0 1.8",
             "VBP vbp 0 0.6",
             "VCOL col 0 0.5",
             ".subckt stub VDD",
             "VX VDD x 0.15",
             "RX x 0 1meg",
             ".ends stub",
             "XPIX vdd stub",
             ".subckt sink VB G4",
             "VG VB G4 2m",
             "RG G4 0 1meg",
             ".ends sink",
             ".subckt core VB",
             "XCS VB g4 sink",
             ".ends core",
             "XCORE vb core" if with_vb else "XCORE vbx core"]
    lines.append(sample_source(first, second) if with_vb else "VVB vbx 0 0.8")
    code, figures = run_with_control(folder, "startup_check", lines, "benches/startup.sp")
    print(f"ngspice exit {code}, settle_us {figures.get('settle_us')}")
    return code, figures


def settled(first_late=0, second_late=0, offset=0.0125):
    """Six rows of samples, off by offset until the given row."""
    first = [0.0] + [FINAL * (1 - offset) if row < first_late else FINAL for row in range(1, 6)]
    second = [0.5] + [FINAL * (1 + offset) if row < second_late else FINAL for row in range(1, 6)]
    return first, second


def test_known_answer(folder):
    first, second = settled(first_late=2, second_late=1)
    code, figures = run_bench(folder, first, second)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(90.0)
    assert figures["vbp_v"] == pytest.approx(0.6, rel=1e-6)
    assert figures["m1_vsd_v"] == pytest.approx(0.15, rel=1e-6)
    assert figures["cs1_track_mv"] == pytest.approx(-2.0, rel=1e-4)
    assert figures["cs2_track_mv"] == pytest.approx(-2.0, rel=1e-4)
    assert figures["vb1_return_pct"] == pytest.approx(0.0, abs=1e-6)


def test_one_percent_bound(folder):
    first, second = settled(first_late=2, second_late=1, offset=0.0094)
    code, figures = run_bench(folder, first, second)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(55.0)


@pytest.mark.parametrize("first_late, second_late, expected", [(1, 3, 143.0), (3, 1, 134.0)])
def test_later_kind_wins_in_both_orders(folder, first_late, second_late, expected):
    first, second = settled(first_late, second_late)
    code, figures = run_bench(folder, first, second)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(expected)


def test_late_excursion_counts(folder):
    first, second = settled(first_late=1, second_late=1)
    first[3] = FINAL * 0.985
    code, figures = run_bench(folder, first, second)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(178.0)


@pytest.mark.parametrize("kind", ["first", "second"])
def test_drifting_last_rows_fail(folder, kind):
    first, second = settled(first_late=1, second_late=1)
    samples = first if kind == "first" else second
    samples[4] = FINAL * 1.002
    code, figures = run_bench(folder, first, second)
    assert code != 0
    assert "settle_us" not in figures


def test_small_drift_passes(folder):
    first, second = settled(first_late=1, second_late=1)
    first[4] = FINAL * 1.0005
    code, figures = run_bench(folder, first, second)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(55.0)


def test_missing_vb_fails(folder):
    first, second = settled()
    code, figures = run_bench(folder, first, second, with_vb=False)
    assert code != 0
    assert "settle_us" not in figures
