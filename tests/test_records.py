"""Model records against T_int."""
import math

import numpy as np
import pytest

from model import records
from model.constants import BOLTZMANN, ELECTRON_CHARGE

GM = 2.0e-6
C_FD = 4.0e-15
C_FIR = 1.6e-12
KELVIN = 300.15

# exponential transfer: I = I0 exp((V_bias - V_FD)/SLOPE)
SLOPE = 0.04
FD_BIAS = 0.95


def exponential_sweep():
    levels = np.linspace(FD_BIAS - 0.1, FD_BIAS, 2001)
    return levels, 150e-9 * np.exp((FD_BIAS - levels) / SLOPE)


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


def test_linear_range_of_an_exponential():
    levels, currents = exponential_sweep()
    found = records.linear_range(levels, currents, FD_BIAS, C_FD)
    expected = exponential_range()
    print(f"linear range {found:.0f} e-, exponential {expected:.1f} e-")
    assert found == pytest.approx(expected, abs=1.5)


def test_signal_current_sign_follows_the_charge():
    levels, currents = exponential_sweep()
    step = records.signal_current(levels, currents, FD_BIAS, [100.0], C_FD)[0]
    swing = 100 * ELECTRON_CHARGE / C_FD
    print(f"100 e- move FD by {swing * 1e3:.2f} mV and the current by {step * 1e9:.3f} nA")
    assert step == pytest.approx(150e-9 * math.expm1(swing / SLOPE), rel=1e-3)


def test_linear_sweep_never_leaves_its_range():
    levels = np.linspace(FD_BIAS - 0.1, FD_BIAS, 201)
    with pytest.raises(ValueError, match="linear"):
        records.linear_range(levels, 1e-6 * (FD_BIAS - levels), FD_BIAS, C_FD)


def test_short_sweep_fails():
    levels, currents = exponential_sweep()
    with pytest.raises(ValueError):
        records.signal_current(levels, currents, FD_BIAS, [5000.0], C_FD)
    with pytest.raises(ValueError):
        records.signal_current(levels[::-1], currents, FD_BIAS, [10.0], C_FD)


def test_full_well_where_the_output_meets_the_top():
    levels, currents = exponential_sweep()
    gain = 14e-6 / 1.6e-12
    found = records.full_well(levels, currents, FD_BIAS, C_FD, gain, 0.6, 1.5)
    swing = SLOPE * math.log1p(0.9 / (gain * 150e-9))
    expected = swing * C_FD / ELECTRON_CHARGE
    print(f"full well {found:.1f} e-, exponential {expected:.1f} e-")
    assert found == pytest.approx(expected, rel=1e-3)
    assert records.full_well(levels, currents, FD_BIAS, C_FD, gain / 2, 0.6, 1.5) > found


def test_full_well_beyond_the_sweep_or_without_room_fails():
    levels, currents = exponential_sweep()
    with pytest.raises(ValueError, match="end of the FD sweep"):
        records.full_well(levels, currents, FD_BIAS, C_FD, 1e3, 0.6, 1.5)
    with pytest.raises(ValueError):
        records.full_well(levels, currents, FD_BIAS, C_FD, 14e-6 / 1.6e-12, 1.6, 1.5)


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


def test_dark_level_per_mode():
    fir = records.dark_level(0.5, 12e-9, records.fir_gain_per_amp(14e-6, 1.6e-12))
    assert fir == pytest.approx(0.5 + 12e-9 * 14e-6 / 1.6e-12)
    iir = records.dark_level(0.5, 12e-9, records.iir_gain_per_amp(4e-6, 3e-12, 100e-15, 0.4e-6, 0.03e-6))
    print(f"dark level FIR {fir:.4f} V, FIR+IIR {iir:.4f} V")
    assert 0.5 < iir < 0.5 + 12e-9 * 4e-6 / 3e-12
