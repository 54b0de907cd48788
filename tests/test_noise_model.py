"""Read-noise model equations."""
import math

import numpy as np
import pytest

from model import noise
from model.constants import BOLTZMANN, ELECTRON_CHARGE
from model.readout import iir_gain

KELVIN = 300.15
GAMMA = 2 / 3
GM = 2.0e-6
T_INT = 14e-6
T_SEP = 16e-6
FREQ = np.logspace(0, 9, 181)


def thermal():
    return 4 * BOLTZMANN * KELVIN * GAMMA / GM


# weight

def test_weight_is_both_windows_and_the_cds_difference():
    f = 1 / (2 * T_SEP)
    x = math.pi * f * T_INT
    value = noise.cds_weight(np.array([f]), T_INT, T_SEP)[0]
    print(f"|W|^2 at {f:.0f} Hz: {value:.4f}")
    assert value == pytest.approx(4 * (math.sin(x) / x) ** 2, rel=1e-9)
    assert noise.cds_weight(np.array([0.0]), T_INT, T_SEP)[0] == 0


def test_fir_window_split_into_periods_is_the_same_window():
    f = np.linspace(1e3, 3e6, 400)
    whole = noise.window_weight(f, [1.0], T_INT)
    split = noise.window_weight(f, noise.fir_weights(7), T_INT / 7)
    print(f"largest difference {np.max(np.abs(whole - split)):.2e}")
    assert np.allclose(whole, split, atol=1e-12)


def test_iir_weights_sum_to_the_closed_form_gain():
    alpha, periods, t_iir, tail = 0.968, 10, 0.4e-6, 0.03e-6
    weights = noise.iir_weights(alpha, periods, tail / t_iir)
    closed = iir_gain(1.0, t_iir, 1.0, 1 / alpha - 1, periods, tail)
    print(f"weights {np.round(weights, 4)}, sum x T_IIR {sum(weights) * t_iir:.4e}, closed form {closed:.4e}")
    assert sum(weights) * t_iir == pytest.approx(closed, rel=1e-9)
    assert weights[0] < weights[-1]


# integral

@pytest.mark.parametrize("t_sep", [14e-6, 16e-6, 28e-6])
def test_white_density_gives_4kt_gamma_over_gm_t_int(t_sep):
    expected = 4 * BOLTZMANN * KELVIN * GAMMA / (GM * T_INT)
    variance = noise.cds_variance(FREQ, np.full_like(FREQ, thermal()), T_INT, t_sep)
    print(f"T_sep {t_sep * 1e6:.0f} us: {variance:.4e} V^2 against {expected:.4e} V^2")
    assert variance == pytest.approx(expected, rel=0.01)
    assert noise.white_variance(thermal(), T_INT) == pytest.approx(expected, rel=1e-12)


def test_white_density_through_an_iir_window():
    weights = noise.iir_weights(0.9, 10, 0.0)
    period = 0.4e-6
    expected = thermal() * sum(w * w for w in weights) / (sum(weights) ** 2 * period)
    variance = noise.cds_variance(FREQ, np.full_like(FREQ, thermal()), 10 * period, 12 * period, weights)
    print(f"{variance:.4e} V^2 against {expected:.4e} V^2")
    assert variance == pytest.approx(expected, rel=0.01)


def test_flicker_density_of_adjacent_windows_gives_4_ln2():
    corner = 1e-10
    variance = noise.cds_variance(FREQ, corner / FREQ, T_INT, T_INT)
    print(f"1/f, adjacent windows: {variance / corner:.4f} K against 4 ln 2 = {4 * math.log(2):.4f} K")
    assert variance == pytest.approx(4 * math.log(2) * corner, rel=0.01)


def test_flicker_grows_with_window_separation():
    corner = 1e-10
    near = noise.cds_variance(FREQ, corner / FREQ, T_INT, 16e-6)
    far = noise.cds_variance(FREQ, corner / FREQ, T_INT, 64e-6)
    print(f"1/f: {near / corner:.3f} K at 16 us, {far / corner:.3f} K at 64 us")
    assert near < far < 2 * near


# fit

@pytest.mark.parametrize("s_white, k_flicker, alpha", [(3e-15, 4e-10, 1.0), (1e-14, 1e-11, 0.8), (2e-15, 0.0, 1.0)])
def test_fit_recovers_the_density_it_was_made_from(s_white, k_flicker, alpha):
    fit = noise.fit_density(FREQ, noise.density(FREQ, s_white, k_flicker, alpha))
    print(f"made S_w {s_white:.3e}, K_f {k_flicker:.3e}, alpha {alpha}; fitted {fit}")
    assert fit[0] == pytest.approx(s_white, rel=1e-3)
    assert fit[1] == pytest.approx(k_flicker, rel=1e-3, abs=1e-20)
    if k_flicker:
        assert fit[2] == pytest.approx(alpha, abs=2e-3)


def test_fit_fails_on_garbage():
    with pytest.raises(ValueError):
        noise.fit_density(FREQ, -np.ones_like(FREQ))
    with pytest.raises(ValueError):
        noise.fit_density(FREQ[:5], np.ones(5))
    with pytest.raises(ValueError):
        noise.fit_density(FREQ, np.full_like(FREQ, np.nan))


# electrons

def test_model_read_noise_of_a_white_density():
    c_fd, c_fir = 4e-15, 1.6e-12
    cg = ELECTRON_CHARGE * GM * T_INT / (c_fd * c_fir)
    transistors = noise.transistor_electrons((thermal(), 0.0, 1.0), c_fd, T_INT, T_SEP)
    expected = math.sqrt(thermal() / T_INT) * c_fd / ELECTRON_CHARGE
    total = noise.read_noise_electrons(transistors, noise.reset_variance(c_fir, KELVIN), cg)
    ktc = math.sqrt(2 * BOLTZMANN * KELVIN / c_fir) / cg
    print(f"transistors {transistors:.4f} e- against {expected:.4f}, with kT/C {total:.4f} e-")
    assert transistors == pytest.approx(expected, rel=0.01)
    assert total == pytest.approx(math.hypot(expected, ktc), rel=0.01)


def test_chain_sampling_variances():
    c_fir, c_iir = 3e-12, 100e-15
    alpha = c_fir / (c_fir + c_iir)
    assert noise.reset_variance(c_fir, KELVIN) == pytest.approx(2 * BOLTZMANN * KELVIN / c_fir)
    assert noise.reset_variance(c_fir, KELVIN, 10, alpha) == pytest.approx(
        2 * BOLTZMANN * KELVIN / c_fir * alpha ** 20)
    one = noise.share_variance(c_fir, c_iir, KELVIN, 1)
    print(f"one share {one:.3e} V^2")
    assert one == pytest.approx(2 * BOLTZMANN * KELVIN * c_iir / (c_fir + c_iir) ** 2, rel=1e-9)
    assert noise.share_variance(c_fir, c_iir, KELVIN, 2) == pytest.approx(one * (1 + alpha ** 2), rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: noise.cds_weight(FREQ, 0, T_SEP),
    lambda: noise.cds_variance(FREQ, np.ones(3), T_INT, T_SEP),
    lambda: noise.cds_variance(FREQ[::-1], np.ones_like(FREQ), T_INT, T_SEP),
    lambda: noise.window_weight(FREQ, [], T_INT),
    lambda: noise.iir_weights(1.2, 10),
    lambda: noise.iir_weights(0.9, 0),
    lambda: noise.reset_variance(-1e-12, KELVIN),
    lambda: noise.read_noise_electrons(float("nan"), 0.0, 1e-4),
])
def test_bad_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
