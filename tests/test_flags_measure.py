"""Arrival, hold and mask measures of the flags bench."""
import pytest

from deckrun import deck_parameters, pwl, run_with_control

DECK = "benches/flags.sp"
ROW = 44.0
WCLK_ON = 41.7
WCLK_OFF = 43.9


def flag(name, node, rise, fall=WCLK_OFF, masked_level=0.0):
    """A receiver output that rises at rise (None: never) and falls at fall, then sits at masked_level in row 2."""
    points = [(0.0, 0.0)]
    if rise is not None:
        points += [(rise, 0.0), (rise + 0.005, 1.8), (fall, 1.8), (fall + 0.005, 0.0)]
    points += [(ROW + WCLK_ON, 0.0), (ROW + WCLK_ON + 0.3, masked_level), (ROW + WCLK_OFF, masked_level),
               (ROW + WCLK_OFF + 0.005, 0.0), (ROW + WCLK_OFF + 1.0, 0.0)]
    return pwl(name, node, points)


def run_bench(folder, lo_rise=42.2, hi_rise=42.5, lo_fall=WCLK_OFF, lo_masked=0.0):
    """Run the bench's control block on stand-in receiver outputs."""
    lines = ["* flags measure check", *deck_parameters(DECK), "VDD vdd 0 1.8",
             flag("VLO", "lo", lo_rise, lo_fall, lo_masked), flag("VHI", "hi", hi_rise),
             "VLON lo_n 0 1.8", "VHIN hi_n 0 1.8"]
    code, figures = run_with_control(folder, "flags_check", lines, DECK)
    print(f"ngspice exit {code}, figures {figures}")
    return code, figures


def test_known_answer(folder):
    code, figures = run_bench(folder)
    assert code == 0
    assert figures["lo_flag_us"] == pytest.approx(42.2025, abs=1e-3)
    assert figures["hi_flag_us"] == pytest.approx(42.5025, abs=1e-3)
    assert figures["flag_us"] == pytest.approx(42.5025, abs=1e-3)
    assert figures["flags_held"] == 1
    assert figures["masked_flags"] == 0


@pytest.mark.parametrize("lo_rise, hi_rise", [(42.2, 42.9), (42.9, 42.2)])
def test_later_flag_counts(folder, lo_rise, hi_rise):
    code, figures = run_bench(folder, lo_rise=lo_rise, hi_rise=hi_rise)
    assert code == 0
    assert figures["flag_us"] == pytest.approx(42.9025, abs=1e-3)


def test_flag_dropped_before_the_strobe(folder):
    code, figures = run_bench(folder, lo_fall=43.3)
    assert code == 0
    assert figures["flags_held"] == 0


def test_masked_column_reaching_the_logic(folder):
    code, figures = run_bench(folder, lo_masked=1.8)
    assert code == 0
    assert figures["masked_flags"] == 1
    assert figures["masked_flag_max_v"] == pytest.approx(1.8, abs=1e-3)


def test_missing_flag_fails(folder):
    code, figures = run_bench(folder, hi_rise=None)
    assert code != 0
    assert "flag_us" not in figures
