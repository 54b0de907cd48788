"""Closed-form readout gain."""
import math

import pytest

from model.readout import ELECTRON_CHARGE, conversion_gain, fir_gain, iir_gain, iir_limit, share_ratio

GM = 1e-6
T_IIR = 0.4e-6
C_FIR = 3e-12
C_IIR = 0.1e-12


def switched_charge(current, c_fir, c_iir, periods, t_iir, tail):
    """Charge left on C_FIR after a window whose periods each end with a share, stepped one event at a time."""
    share_end = t_iir - tail
    charge = 0.0
    for _ in range(periods):
        # integrate up to the end of the share, then C_IIR leaves with its part
        charge += current * share_end
        charge *= c_fir / (c_fir + c_iir)
        charge += current * (t_iir - share_end)
    return charge


def test_fir_known_answer():
    assert fir_gain(2e-6, 14e-6, 1.4e-12) == pytest.approx(20.0, rel=1e-12)


def test_share_ratio_keeps_c_fir_on_top():
    assert share_ratio(C_FIR, C_IIR) == pytest.approx(30 / 31, rel=1e-12)


def test_iir_known_answer():
    # (1e-6*0.4e-6/3e-12) * (1 - (30/31)**10)/(1/31)
    assert iir_gain(GM, T_IIR, C_FIR, C_IIR, 10) == pytest.approx(1.155530, rel=1e-5)


def test_iir_matches_its_series():
    alpha = C_FIR / (C_FIR + C_IIR)
    series = sum(alpha ** k for k in range(10))
    assert iir_gain(GM, T_IIR, C_FIR, C_IIR, 10) == pytest.approx(GM * T_IIR / C_FIR * series, rel=1e-12)


def test_one_period_is_fir():
    assert iir_gain(GM, T_IIR, C_FIR, C_IIR, 1) == pytest.approx(fir_gain(GM, T_IIR, C_FIR), rel=1e-12)


def test_no_c_iir_is_fir_over_the_window():
    assert iir_gain(GM, T_IIR, C_FIR, 0.0, 10, tail=30e-9) == pytest.approx(fir_gain(GM, 10 * T_IIR, C_FIR), rel=1e-12)


def test_large_m_reaches_the_limit():
    limit = iir_limit(GM, T_IIR, C_FIR, C_IIR)
    assert limit == pytest.approx(GM * T_IIR / C_FIR * 31, rel=1e-12)
    assert iir_gain(GM, T_IIR, C_FIR, C_IIR, 2000) == pytest.approx(limit, rel=1e-9)


@pytest.mark.parametrize("tail", [0.0, 30e-9, 0.2e-6, T_IIR])
def test_share_at_period_end_matches_stepped_charge(tail):
    current = 2e-9
    expected = switched_charge(current, C_FIR, C_IIR, 10, T_IIR, tail) / C_FIR / current * GM
    assert iir_gain(GM, T_IIR, C_FIR, C_IIR, 10, tail=tail) == pytest.approx(expected, rel=1e-12)


def test_share_at_period_end_costs_one_alpha():
    letter = iir_gain(GM, T_IIR, C_FIR, C_IIR, 10)
    assert iir_gain(GM, T_IIR, C_FIR, C_IIR, 10, tail=0.0) == pytest.approx(letter * 30 / 31, rel=1e-12)


def test_known_answer_tells_factor_of_two_and_swapped_alpha():
    alpha = C_IIR / (C_FIR + C_IIR)
    swapped = GM * T_IIR / C_FIR * (1 - alpha ** 10) / (1 - alpha)
    for wrong in (2 * 1.155530, 1.155530 / 2, swapped):
        assert iir_gain(GM, T_IIR, C_FIR, C_IIR, 10) != pytest.approx(wrong, rel=0.01)


def test_conversion_gain_known_answer():
    assert conversion_gain(20.0, 4e-15) == pytest.approx(801.088e-6, rel=1e-5)
    assert conversion_gain(20.0, 4e-15) == pytest.approx(ELECTRON_CHARGE * 5e15, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (GM, T_IIR, -C_FIR, C_IIR, 10),
    (GM, T_IIR, C_FIR, -C_IIR, 10),
    (GM, T_IIR, C_FIR, C_IIR, 0.5),
    (GM, T_IIR, C_FIR, C_IIR, 0),
    (-GM, T_IIR, C_FIR, C_IIR, 10),
    (GM, 0.0, C_FIR, C_IIR, 10),
    (GM, T_IIR, float("nan"), C_IIR, 10),
])
def test_iir_bad_input_fails(arguments):
    with pytest.raises(ValueError):
        iir_gain(*arguments)


@pytest.mark.parametrize("tail", [-1e-9, 0.5e-6])
def test_iir_tail_outside_period_fails(tail):
    with pytest.raises(ValueError):
        iir_gain(GM, T_IIR, C_FIR, C_IIR, 10, tail=tail)


@pytest.mark.parametrize("arguments", [(GM, 14e-6, -1.4e-12), (GM, 14e-6, 0.0), (0.0, 14e-6, 1.4e-12), (GM, -1e-6, 1e-12)])
def test_fir_bad_input_fails(arguments):
    with pytest.raises(ValueError):
        fir_gain(*arguments)


def test_conversion_gain_bad_input_fails():
    with pytest.raises(ValueError):
        conversion_gain(20.0, -4e-15)
    with pytest.raises(ValueError):
        conversion_gain(-20.0, 4e-15)


def test_limit_without_c_iir_fails():
    with pytest.raises(ValueError):
        iir_limit(GM, T_IIR, C_FIR, 0.0)
