"""Read-noise model"""
import math

import numpy as np

from model.constants import BOLTZMANN, ELECTRON_CHARGE

# integration grid
POINTS_PER_PERIOD = 64

# fit of the density
ALPHA_RANGE = (0.5, 1.5)
ALPHA_STEPS = 1001


def _check_times(**times):
    for name, value in times.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive time, got {value!r}")


def window_weight(f, weights, period):
    """|H(f)|^2 of one window, normalised to 1 at DC.

    The window is len(weights) equal periods, and the current in period k reaches
    the output scaled by weights[k]: all ones is a FIR window of len*period, and
    alpha**(shares after it) is the FIR+IIR window.
    """
    _check_times(period=period)
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or not len(weights) or np.any(weights < 0) or not np.sum(weights) > 0:
        raise ValueError("weights must be a list of non-negative numbers with a positive sum")
    f = np.asarray(f, dtype=float)

    # sum each period's sinc at its own delay
    centres = (np.arange(len(weights)) + 0.5) * period
    phases = np.exp(-2j * np.pi * np.outer(f, centres))
    response = np.sinc(f * period) * (phases @ weights) / np.sum(weights)
    return np.abs(response) ** 2


def cds_weight(f, t_int, t_sep, weights=(1.0,)):
    """|W(f)|^2 of CDS: two equal windows t_sep apart, 4 sin^2(pi f t_sep) on one window's weight.

    With the default single period, one window is sinc^2(pi f t_int).
    """
    _check_times(t_int=t_int, t_sep=t_sep)
    period = t_int / len(weights)
    f = np.asarray(f, dtype=float)
    return window_weight(f, weights, period) * 4 * np.sin(np.pi * f * t_sep) ** 2


def cds_variance(freq, density, t_int, t_sep, weights=(1.0,)):
    """Integral of S(f) |W(f)|^2 df over 0 to infinity, for a one-sided density S on a rising grid.

    S is resampled on a uniform grid fine enough for the weight's ripple. Past the last
    frequency S is taken as white and |W|^2 as its mean over the ripple.
    """
    _check_times(t_int=t_int, t_sep=t_sep)
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ValueError("frequency and density must be equal rows of at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("frequency and density must be finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(density < 0):
        raise ValueError("frequencies must be positive and rising, densities not negative")
    f_last = freq[-1]

    # resample S on a uniform grid from 0
    period = t_int / len(weights)
    step = 1 / (POINTS_PER_PERIOD * max(t_int, t_sep))
    f = np.linspace(0, f_last, math.ceil(f_last / step) + 1)
    s = np.interp(f, freq, density)

    # integrate up to the last frequency
    variance = np.trapezoid(s * cds_weight(f, t_int, t_sep, weights), f)

    # add the white tail: |W|^2 falls as sum(w^2) / (sum(w) pi f period)^2 on average
    weights = np.asarray(weights, dtype=float)
    tail_weight = np.sum(weights ** 2) / (np.sum(weights) * math.pi * period) ** 2
    variance += density[-1] * tail_weight / f_last
    return float(variance)


def white_variance(s_white, t_int):
    """CDS variance of a white FD-referred density on a FIR window: S_w / T_int.

    For M1's channel noise S_w = 4kT gamma / gm, which gives 4kT gamma / (gm T_int).
    """
    _check_times(t_int=t_int)
    return s_white / t_int


def density(f, s_white, k_flicker, alpha):
    """FD-referred density S(f) = S_w + K_f / f^alpha in V^2/Hz."""
    return s_white + k_flicker / np.asarray(f, dtype=float) ** alpha


def fit_density(freq, measured, band=(1.0, 1e8)):
    """S_w, K_f and alpha of S_w + K_f/f^alpha fitted to a density over a band.

    Relative least squares: at each alpha of a fine grid, S_w and K_f are the linear fit
    of model/measured to 1, and the alpha with the least residual wins.
    """
    freq = np.asarray(freq, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if freq.shape != measured.shape or freq.ndim != 1:
        raise ValueError("frequency and density must be equal rows")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than 8 frequencies between {band[0]:g} and {band[1]:g} Hz")
    f, s = freq[inside], measured[inside]
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(f > 0)):
        raise ValueError("the density to fit must be positive and finite")

    # scan alpha, with either term dropped where the pair would need a negative one
    best = None
    for alpha in np.linspace(*ALPHA_RANGE, ALPHA_STEPS):
        basis = np.column_stack([1 / s, f ** -alpha / s])
        for columns in ([0, 1], [0], [1]):
            solution = np.zeros(2)
            solution[columns], *_ = np.linalg.lstsq(basis[:, columns], np.ones_like(s), rcond=None)
            if np.any(solution < 0):
                continue
            residual = float(np.sum((basis @ solution - 1) ** 2))
            if best is None or residual < best[0]:
                best = (residual, float(solution[0]), float(solution[1]), float(alpha))
    if best is None:
        raise ValueError("no fit with a non-negative white and flicker term")
    residual, s_white, k_flicker, alpha = best
    return s_white, k_flicker, alpha, math.sqrt(residual / len(s))


def fir_weights(periods=1):
    """Weights of a FIR window split into equal periods."""
    return [1.0] * periods


def iir_weights(alpha, periods, tail_fraction=0.0):
    """Weights of a FIR+IIR window of equal periods, with a share in each.

    Current that flows before a share is scaled by alpha at that share and at every later
    one. Each share ends tail_fraction of a period before its period does, so that part of
    the period counts with one share less; each period's weight is the mix of the two.
    """
    if not 0 < alpha <= 1:
        raise ValueError(f"alpha must lie in (0, 1], got {alpha!r}")
    if not (isinstance(periods, int) and periods >= 1):
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")
    if not 0 <= tail_fraction < 1:
        raise ValueError(f"tail_fraction must lie in [0, 1), got {tail_fraction!r}")
    return [(1 - tail_fraction) * alpha ** (periods - k) + tail_fraction * alpha ** (periods - k - 1)
            for k in range(periods)]


def _check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")


def reset_variance(c_fir, kelvin, shares=0, alpha=1.0):
    """Output variance in V^2 of both chains' reset kT/C, scaled by alpha at each of their shares."""
    _check_positive(c_fir=c_fir, kelvin=kelvin)
    return 2 * BOLTZMANN * kelvin / c_fir * alpha ** (2 * shares)


def share_variance(c_fir, c_iir, kelvin, shares):
    """Output variance in V^2 of both chains' C_IIR resets, each carried to OUT by its share.

    A share moves C_IIR/(C_FIR + C_IIR) of C_IIR's sampled kT/C_IIR onto OUT, and every later
    share scales it by alpha.
    """
    _check_positive(c_fir=c_fir, c_iir=c_iir, kelvin=kelvin)
    alpha = c_fir / (c_fir + c_iir)
    carried = (1 - alpha) ** 2 * BOLTZMANN * kelvin / c_iir
    return 2 * carried * sum(alpha ** (2 * later) for later in range(shares))


def volts_to_electrons(volts, c_fd):
    """FD volts to electrons through C_FD,eff."""
    _check_positive(c_fd=c_fd)
    return volts * c_fd / ELECTRON_CHARGE


def density_electrons(freq, density, c_fd, t_int, t_sep, weights=(1.0,)):
    """An FD-referred density in V^2/Hz through the CDS weight, in e- rms."""
    return volts_to_electrons(math.sqrt(cds_variance(freq, density, t_int, t_sep, weights)), c_fd)


def transistor_electrons(fit, c_fd, t_int, t_sep, weights=(1.0,)):
    """The fitted FD-referred density through the CDS weight, in e- rms.

    fit is (S_w, K_f, alpha); the density is integrated from 1 mHz to 100 MHz and taken
    as white beyond.
    """
    s_white, k_flicker, alpha = fit[:3]
    freq = np.logspace(-3, 8, 1101)
    return density_electrons(freq, density(freq, s_white, k_flicker, alpha), c_fd, t_int, t_sep, weights)


def read_noise_electrons(transistors, chain_variance, conversion_gain):
    """Read noise in e- rms: the transistors' part and the chains' sampled output variance through CG in V/e-."""
    _check_positive(conversion_gain=conversion_gain)
    if not (math.isfinite(transistors) and transistors >= 0 and math.isfinite(chain_variance) and chain_variance >= 0):
        raise ValueError("noise terms must be finite and not negative")
    return math.hypot(transistors, math.sqrt(chain_variance) / conversion_gain)
