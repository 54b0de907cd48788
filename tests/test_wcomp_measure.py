"""Kickback, decision and flip-level measures of the wcomp bench."""
import pytest

from deckrun import deck_parameters, pwl, run_with_control

DECK = "benches/wcomp.sp"
VTH_LO = 0.45
VTH_HI = 1.0
HELD = 0.43
WCLK_ON = 41.7
WCLK_OFF = 43.9
RAMP_START = 50.0
RAMP_LENGTH = 60.0
RAMP_SPAN = 0.015
LINE_FALL = 42.1


def ramp_time(level):
    """Time in us at which the deck's falling ramp passes level."""
    top = VTH_LO + RAMP_SPAN
    return RAMP_START + (top - level) / (2 * RAMP_SPAN) * RAMP_LENGTH


def run_bench(folder, kick_r=0.3e-3, kick_s=0.6e-3, line_lo=0.2e-3, line_hi=0.7e-3, line_fall=LINE_FALL,
              decision=42.3, flip=0.452, hi_high=False):
    """Run the bench's control block on stand-in waveforms.

    Every held level and line holds its kick from 0.3 us after WCLK to the line's fall, then moves 10 times
    further by LO's rise, so a sample at the wrong instant reads 10 times the kick. line_fall None leaves LO_N
    high and decision None leaves LO low in the slot.
    """
    drift = (line_fall if line_fall is not None else 42.0) + 0.01

    def held(level, kick, sign=1):
        return [(0.0, level), (WCLK_ON, level), (WCLK_ON + 0.05, level + sign * 5e-3), (WCLK_ON + 0.3, level + kick),
                (drift, level + kick), (drift + 0.05, level + 10 * kick), (WCLK_OFF, level + 10 * kick),
                (WCLK_OFF + 0.1, level), (120.0, level)]

    lines = ["* wcomp measure check", *deck_parameters(DECK), "VDD vdd 0 1.8",
             pwl("VOUTR", "out_r", held(HELD, kick_r)),
             pwl("VOUTS", "out_s", held(HELD, kick_s)),

             # each line spikes by 5 mV at WCLK's edge, then settles line_lo or line_hi off its pin
             pwl("VLINELO", "vth_lo", held(VTH_LO, line_lo)),
             pwl("VLINEHI", "vth_hi", held(VTH_HI, -line_hi, sign=-1)),
             pwl("VRAMP", "ck_ramp", [(0.0, 0.6), (RAMP_START - 4, 0.6), (RAMP_START - 3, VTH_LO + RAMP_SPAN),
                                      (RAMP_START, VTH_LO + RAMP_SPAN),
                                      (RAMP_START + RAMP_LENGTH, VTH_LO - RAMP_SPAN)]),
             "RRAMP ck_ramp out_ramp 1"]

    # LO_N: pulled low from line_fall to WCLK's fall
    points = [(0.0, 1.8)]
    if line_fall is not None:
        points += [(line_fall, 1.8), (line_fall + 0.01, 0.0), (WCLK_OFF, 0.0), (WCLK_OFF + 0.01, 1.8)]
    lines.append(pwl("VLON", "lo_n", points + [(120.0, 1.8)]))

    # LO: high from the decision to WCLK's fall, then from the ramp's flip on
    points = [(0.0, 0.0)]
    if decision is not None:
        points += [(decision, 0.0), (decision + 0.005, 1.8), (WCLK_OFF, 1.8), (WCLK_OFF + 0.005, 0.0)]
    if flip is not None:
        flip_time = ramp_time(flip)
        points += [(flip_time, 0.0), (flip_time + 0.005, 1.8)]
    lines.append(pwl("VLO", "lo", points + [(120.0, points[-1][1])]))
    high = 1.8 if hi_high else 0.0
    lines.append(pwl("VHI", "hi", [(0.0, 0.0), (WCLK_ON + 0.5, 0.0), (WCLK_ON + 0.505, high), (120.0, high)]))
    code, figures = run_with_control(folder, "wcomp_check", lines, DECK)
    print(f"ngspice exit {code}, figures {figures}")
    return code, figures


def test_known_answer(folder):
    code, figures = run_bench(folder)
    assert code == 0
    assert figures["kick_out_r_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["kick_out_s_mv"] == pytest.approx(0.6, abs=1e-3)
    assert figures["kick_vth_lo_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["kick_vth_hi_mv"] == pytest.approx(0.7, abs=1e-3)
    assert figures["decision_line_us"] == pytest.approx(42.105, abs=1e-3)
    assert figures["decision_us"] == pytest.approx(42.3025, abs=1e-3)
    assert figures["lo_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["lo_flip_error_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["ramp_mv_per_us"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("line_lo, line_hi", [(0.2e-3, 0.7e-3), (0.7e-3, 0.2e-3)])
def test_threshold_kick_takes_the_worse_line(folder, line_lo, line_hi):
    code, figures = run_bench(folder, line_lo=line_lo, line_hi=line_hi)
    assert code == 0
    assert figures["kick_vth_mv"] == pytest.approx(0.7, abs=1e-3)


def test_swing_takes_the_larger_excursion(folder):
    code, figures = run_bench(folder, line_lo=0.8e-3, line_hi=0.3e-3)
    assert code == 0
    assert figures["swing_vth_lo_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["swing_vth_hi_mv"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("line_fall", [42.05, 42.25])
def test_samples_follow_the_line_fall(folder, line_fall):
    code, figures = run_bench(folder, line_fall=line_fall)
    assert code == 0
    assert figures["decision_line_us"] == pytest.approx(line_fall + 0.005, abs=1e-3)
    assert figures["kick_out_r_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["kick_vth_mv"] == pytest.approx(0.7, abs=1e-3)


def test_kick_of_either_sign_counts(folder):
    code, figures = run_bench(folder, kick_r=-0.4e-3)
    assert code == 0
    assert figures["kick_out_r_mv"] == pytest.approx(0.4, abs=1e-3)


def test_flip_below_the_threshold(folder):
    code, figures = run_bench(folder, flip=0.447)
    assert code == 0
    assert figures["lo_offset_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["lo_flip_error_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("case", ["no line fall", "no decision", "no flip", "HI asserted"])
def test_broken_comparator_fails(folder, case):
    settings = {"no line fall": {"line_fall": None}, "no decision": {"decision": None}, "no flip": {"flip": None},
                "HI asserted": {"hi_high": True}}[case]
    code, figures = run_bench(folder, **settings)
    assert code != 0
    assert "lo_offset_mv" not in figures
