"""Model records against T_int."""
import math

import numpy as np
import pytest

from model import records
from model.constants import BOLTZMANN, ELECTRON_CHARGE
from model.readout import iir_gain

GM = 2.0e-6
C_FD = 4.0e-15
C_FIR = 1.6e-12
KELVIN = 300.15

# exponential transfer: I = I0 exp((V_bias - V_FD)/SLOPE)
SLOPE = 0.04
FD_BIAS = 0.95


VREF = 0.5
T_INT = 14e-6


def exponential_sweep(current=150e-9, span=0.1):
    levels = np.linspace(FD_BIAS - span, FD_BIAS, 2001)
    return levels, current * np.exp((FD_BIAS - levels) / SLOPE)


def transfer(currents=None, conductance=0.0, col_levels=(0.3, 1.8), capacitances=(C_FIR, C_FIR), levels=None):
    """A transfer whose current falls by conductance for each volt of COL above VREF."""
    if currents is None:
        default_levels, currents = exponential_sweep()
        levels = default_levels if levels is None else levels
    rows = [np.asarray(currents) - conductance * (col - VREF) for col in col_levels]
    return records.column_transfer(levels, col_levels, rows, capacitances, FD_BIAS, C_FD)


def exponential_range():
    """Charge at which the exponential's step per electron is 2% above its 10 e- value."""
    a = ELECTRON_CHARGE / (C_FD * SLOPE)
    per_electron = lambda n: math.expm1(n * a) / n
    reference = per_electron(10)
    low, high = 10.0, 5000.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if per_electron(middle) / reference - 1 < records.LINEARITY_LIMIT else (low, middle)
    return low


# the window with COL following

def test_window_output_of_a_held_current():
    # 12 nA for 14 us on 1.6 pF: 0.105 V above VREF
    levels = np.linspace(FD_BIAS - 0.1, FD_BIAS, 11)
    found = records.window_outputs(transfer(np.full(11, 12e-9), levels=levels), [0.0], VREF, T_INT)[0]
    print(f"held 12 nA: {found:.6f} V")
    assert found == pytest.approx(VREF + 12e-9 * T_INT / C_FIR, rel=1e-9)


def test_window_output_follows_col():
    # a current that falls by g for each volt on COL settles as I/g (1 - exp(-g t/C)) above VREF
    levels = np.linspace(FD_BIAS - 0.1, FD_BIAS, 11)
    conductance = 2e-7
    found = records.window_outputs(transfer(np.full(11, 40e-9), conductance, levels=levels), [0.0], VREF, T_INT)[0]
    expected = VREF + 40e-9 / conductance * -math.expm1(-conductance * T_INT / C_FIR)
    print(f"40 nA less 0.2 uS on COL: {found:.6f} V against {expected:.6f} V")
    assert found == pytest.approx(expected, rel=1e-7)
    assert found < VREF + 40e-9 * T_INT / C_FIR - 0.01


def test_window_output_on_a_capacitance_that_grows_with_col():
    # C = C0 (1 + k (V - VREF)) integrates to C0 (x + k x^2 / 2) = I t, with x = V - VREF
    levels = np.linspace(FD_BIAS - 0.1, FD_BIAS, 11)
    k = 0.5
    capacitances = [C_FIR * (1 + k * (col - VREF)) for col in (0.3, 1.8)]
    found = records.window_outputs(transfer(np.full(11, 40e-9), levels=levels, capacitances=capacitances),
                                   [0.0], VREF, T_INT)[0]
    charge = 40e-9 * T_INT / C_FIR
    expected = VREF + (math.sqrt(1 + 2 * k * charge) - 1) / k
    print(f"growing capacitance: {found:.6f} V against {expected:.6f} V")
    assert found == pytest.approx(expected, rel=1e-7)


def test_window_output_with_shares_meets_the_closed_form():
    levels = np.linspace(FD_BIAS - 0.1, FD_BIAS, 11)
    c_fir, c_iir, t_iir, tail = 3e-12, 100e-15, 0.4e-6, 0.03e-6
    found = records.window_outputs(transfer(np.full(11, 12e-9), levels=levels, capacitances=(c_fir, c_fir)),
                                   [0.0], VREF, 4e-6, share=(c_fir / (c_fir + c_iir), t_iir, tail))[0]
    expected = VREF + 12e-9 * iir_gain(1.0, t_iir, c_fir, c_iir, 10, tail)
    print(f"FIR+IIR window: {found:.6f} V against {expected:.6f} V")
    assert found == pytest.approx(expected, rel=1e-9)


def test_linear_range_of_an_exponential():
    found = records.linear_range(transfer(), VREF, T_INT)
    expected = exponential_range()
    print(f"linear range {found:.0f} e-, exponential {expected:.1f} e-")
    assert found == pytest.approx(expected, abs=1.5)


def test_linear_range_is_kept_by_a_col_that_scales_every_step():
    # a conductance on COL scales every step alike, so the range stays the exponential's
    found = records.linear_range(transfer(conductance=3e-7), VREF, T_INT)
    assert found == pytest.approx(exponential_range(), abs=1.5)


def test_window_step_sign_follows_the_charge():
    outputs = records.window_outputs(transfer(), [0.0, 100.0], VREF, T_INT)
    swing = 100 * ELECTRON_CHARGE / C_FD
    print(f"100 e- move FD by {swing * 1e3:.2f} mV and the output by {(outputs[1] - outputs[0]) * 1e3:.3f} mV")
    assert outputs[1] - outputs[0] == pytest.approx(150e-9 * math.expm1(swing / SLOPE) * T_INT / C_FIR, rel=1e-3)


def test_linear_sweep_never_leaves_its_range():
    levels = np.linspace(FD_BIAS - 0.1, FD_BIAS, 201)
    with pytest.raises(ValueError, match="linear"):
        records.linear_range(transfer(1e-6 * (FD_BIAS - levels), levels=levels), VREF, T_INT)


@pytest.mark.parametrize("change", [
    {"col_levels": (1.8, 0.3)}, {"capacitances": (C_FIR, 0.0)}, {"capacitances": (C_FIR,)},
    {"col_levels": (0.3, 0.9, 1.8)}, {"levels": np.linspace(FD_BIAS, FD_BIAS - 0.1, 2001)},
    {"levels": np.linspace(FD_BIAS - 0.2, FD_BIAS - 0.1, 2001)},
])
def test_garbled_transfer_fails(change):
    with pytest.raises(ValueError):
        transfer(**change)


def test_short_sweep_fails():
    with pytest.raises(ValueError, match="end of the FD sweep"):
        records.window_outputs(transfer(), [5000.0], VREF, T_INT)
    with pytest.raises(ValueError):
        records.window_outputs(transfer(), [-1.0], VREF, T_INT)


def test_full_well_where_the_output_meets_the_top():
    levels, currents = exponential_sweep(10e-9, 0.3)
    gain = T_INT / C_FIR
    found = records.full_well(transfer(currents, levels=levels), VREF, T_INT)
    expected = SLOPE * math.log((1.5 - VREF) / (gain * 10e-9)) * C_FD / ELECTRON_CHARGE
    print(f"full well {found:.1f} e-, exponential {expected:.1f} e-")
    assert found == pytest.approx(expected, rel=1e-3)
    assert records.full_well(transfer(currents, levels=levels), VREF, T_INT / 2) > found


def test_full_well_falls_short_where_col_holds_the_current_back():
    levels, currents = exponential_sweep(10e-9, 0.3)
    held = records.full_well(transfer(currents, levels=levels), VREF, T_INT)
    following = records.full_well(transfer(currents, 2e-8, levels=levels), VREF, T_INT)
    print(f"full well {held:.1f} e- held, {following:.1f} e- with COL following")
    assert following > held


def test_full_well_beyond_the_sweep_or_without_room_fails():
    levels, currents = exponential_sweep(10e-9, 0.3)
    with pytest.raises(ValueError, match="end of the FD sweep"):
        records.full_well(transfer(currents, levels=levels), VREF, 1e-9)
    with pytest.raises(ValueError, match="no room"):
        records.full_well(transfer(currents, levels=levels), VREF, T_INT, top=0.55)


# linear range from a few rows

def test_row_linear_range_known_answer():
    # 1% over at 100 e- and 5% at 300 e- cross 2% a quarter of the way: 150 e-
    steps = [10 * 7e-4, 100 * 7.07e-4, 300 * 7.35e-4, 1000 * 8.4e-4]
    assert records.row_linear_range([10, 100, 300, 1000], steps) == pytest.approx(150.0, rel=1e-9)


def test_row_linear_range_takes_a_falling_step_too():
    steps = [10 * 7e-4, 100 * 6.93e-4, 300 * 6.65e-4, 1000 * 5e-4]
    assert records.row_linear_range([10, 100, 300, 1000], steps) == pytest.approx(150.0, rel=1e-9)


def test_row_linear_range_between_the_first_rows():
    # 4% over at 100 e- crosses 2% half way from 10 e-
    steps = [10 * 7e-4, 100 * 7.28e-4, 300 * 8e-4]
    assert records.row_linear_range([10, 100, 300], steps) == pytest.approx(55.0, rel=1e-9)


@pytest.mark.parametrize("charges, steps", [
    ([10, 100, 300], [7e-3, 70e-3, 210e-3]),
    ([10, 100, 300], [7e-3, 70e-3]),
    ([100, 10, 300], [7e-3, 70e-3, 240e-3]),
    ([20, 100, 300], [14e-3, 70e-3, 240e-3]),
    ([10, 100, 300], [0.0, 70e-3, 240e-3]),
    ([10, 100, 300], [7e-3, float("nan"), 240e-3]),
])
def test_row_linear_range_bad_rows_fail(charges, steps):
    with pytest.raises(ValueError):
        records.row_linear_range(charges, steps)


def test_dynamic_range():
    assert records.dynamic_range_db(1000, 1.0) == pytest.approx(60.0)
    assert records.dynamic_range_db(100, 0.5) == pytest.approx(46.0206, rel=1e-5)
    with pytest.raises(ValueError):
        records.dynamic_range_db(100, 0)


def test_gain_grows_with_t_int_in_both_modes():
    fir = [records.fir_cg(GM, t * 1e-6, C_FD, C_FIR) for t in (4, 8, 14)]
    assert fir[1] == pytest.approx(2 * fir[0])
    assert fir[2] == pytest.approx(ELECTRON_CHARGE * GM * 14e-6 / (C_FD * C_FIR))
    iir = [records.iir_cg(GM, t * 1e-6, C_FD, 3e-12, 100e-15, 0.4e-6, 0.03e-6) for t in (0.8, 4, 8)]
    print(f"FIR {np.round(np.array(fir) * 1e6, 1)} uV/e-, FIR+IIR {np.round(np.array(iir) * 1e6, 1)} uV/e-")
    assert iir[0] < iir[1] < iir[2] < 8e-6 * GM * ELECTRON_CHARGE / (C_FD * 3e-12) * 1.0001


def test_iir_window_must_hold_whole_periods():
    with pytest.raises(ValueError):
        records.iir_cg(GM, 4.1e-6, C_FD, 3e-12, 100e-15, 0.4e-6, 0.03e-6)


def test_fir_noise_of_a_white_density():
    s_white = 4 * BOLTZMANN * KELVIN * (2 / 3) / GM
    found = records.fir_noise((s_white, 0.0, 1.0), GM, 14e-6, 2e-6, C_FD, C_FIR, KELVIN)
    cg = records.fir_cg(GM, 14e-6, C_FD, C_FIR)
    expected = math.hypot(math.sqrt(s_white / 14e-6) * C_FD / ELECTRON_CHARGE,
                          math.sqrt(2 * BOLTZMANN * KELVIN / C_FIR) / cg)
    print(f"white FIR noise {found:.4f} e- against {expected:.4f}")
    assert found == pytest.approx(expected, rel=0.01)
    longer = records.fir_noise((s_white, 0.0, 1.0), GM, 28e-6, 2e-6, C_FD, C_FIR, KELVIN)
    assert longer < found


def test_iir_noise_is_finite_and_falls_with_t_int():
    fit = (3e-15, 4e-10, 1.0)
    values = [records.iir_noise(fit, GM, t * 1e-6, 2e-6, C_FD, 3e-12, 100e-15, 0.4e-6, 0.03e-6, KELVIN)
              for t in (2, 4)]
    print(f"FIR+IIR noise at 2 and 4 us: {values}")
    assert all(math.isfinite(value) and value > 0 for value in values)
    assert values[1] < values[0]


def test_held_col_takes_the_current_at_the_mid_window_level():
    from benches.model_bench import held_col
    following = transfer(conductance=1e-7, col_levels=(0.3, 0.5, 1.8), capacitances=(1.5e-12, 1.6e-12, 1.9e-12))
    held = held_col(following, 0.6, 1.7e-12)
    print(f"held rows at {held.col_levels} V, {held.capacitances} F")
    _, currents = exponential_sweep()
    assert held.currents[0] == pytest.approx(currents - 1e-7 * 0.1, rel=1e-9)
    assert np.array_equal(held.currents[0], held.currents[-1])
    assert list(held.capacitances) == [1.7e-12, 1.7e-12]
    outputs = records.window_outputs(held, [0.0], VREF, T_INT)
    assert outputs[0] == pytest.approx(VREF + (150e-9 - 1e-8) * T_INT / 1.7e-12, rel=1e-6)
