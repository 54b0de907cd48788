"""Conversion gain, full well and dynamic range against T_int"""
import math

import numpy as np

from model.constants import ELECTRON_CHARGE
from model.noise import fir_weights, iir_weights, read_noise_electrons, reset_variance, share_variance, \
    transistor_electrons
from model.readout import conversion_gain, fir_gain, iir_gain

# linear range: the CDS step per electron within this fraction of its value at REFERENCE_ELECTRONS
LINEARITY_LIMIT = 0.02
REFERENCE_ELECTRONS = 10

# top of the output window, V
OUTPUT_TOP = 1.5


def fir_cg(gm, t_int, c_fd, c_fir):
    """FIR-mode conversion gain in V/e-."""
    return conversion_gain(fir_gain(gm, t_int, c_fir), c_fd)


def iir_periods(t_int, t_iir):
    """Whole number of T_IIR periods in a FIR+IIR window."""
    periods = round(t_int / t_iir)
    if periods < 1 or abs(periods * t_iir - t_int) > 1e-3 * t_iir:
        raise ValueError(f"a FIR+IIR window of {t_int:.4g} s is no whole number of {t_iir:.4g} s periods")
    return periods


def iir_cg(gm, t_int, c_fd, c_fir, c_iir, t_iir, tail):
    """FIR+IIR-mode conversion gain in V/e-, with each share ending tail before its period does."""
    return conversion_gain(iir_gain(gm, t_iir, c_fir, c_iir, iir_periods(t_int, t_iir), tail), c_fd)


def signal_current(fd_levels, currents, fd_bias, electrons, c_fd):
    """Window current change for a charge on FD, from the current against FD level."""
    fd_levels = np.asarray(fd_levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if fd_levels.ndim != 1 or fd_levels.shape != currents.shape or len(fd_levels) < 3:
        raise ValueError("FD levels and currents must be equal rows of at least three points")
    if np.any(np.diff(fd_levels) <= 0):
        raise ValueError("FD levels must rise")
    swing = np.asarray(electrons, dtype=float) * ELECTRON_CHARGE / c_fd
    low = fd_bias - np.max(swing)
    if fd_bias > fd_levels[-1] or fd_bias < fd_levels[0]:
        raise ValueError(f"the FD bias {fd_bias:.4f} V lies outside the sweep")
    if low < fd_levels[0] - 1e-9:
        raise ValueError(f"the charge moves FD to {low:.4f} V, below the sweep from {fd_levels[0]:.4f} V")
    return np.interp(fd_bias - swing, fd_levels, currents) - np.interp(fd_bias, fd_levels, currents)


def linear_range(fd_levels, currents, fd_bias, c_fd, top=5000):
    """Charge in e- at which the step per electron leaves LINEARITY_LIMIT of its 10 e- value.

    The sweep must reach that charge; a range that does not end below top fails.
    """
    electrons = np.arange(REFERENCE_ELECTRONS, top + 1, 1.0)
    swing_top = fd_bias - fd_levels[0]
    electrons = electrons[electrons * ELECTRON_CHARGE / c_fd <= swing_top + 1e-12]
    if len(electrons) < 2:
        raise ValueError("the FD sweep is too short for the reference charge")
    steps = signal_current(fd_levels, currents, fd_bias, electrons, c_fd) / electrons
    if steps[0] == 0:
        raise ValueError("no current step at the reference charge")
    error = np.abs(steps / steps[0] - 1)
    outside = np.nonzero(error > LINEARITY_LIMIT)[0]
    if not len(outside):
        raise ValueError(f"the step stays linear to {electrons[-1]:.0f} e-, the end of the sweep")
    return float(electrons[outside[0] - 1])


def dark_level(vref, i_net, gain_per_amp):
    """Dark output in V: VREF plus the net window current through the chain's gain in V/A."""
    return vref + i_net * gain_per_amp


def fir_gain_per_amp(t_int, c_fir):
    """FIR chain output per window current in V/A."""
    return fir_gain(1.0, t_int, c_fir)


def iir_gain_per_amp(t_int, c_fir, c_iir, t_iir, tail):
    """FIR+IIR chain output per window current in V/A."""
    return iir_gain(1.0, t_iir, c_fir, c_iir, iir_periods(t_int, t_iir), tail)


def full_well(fd_levels, currents, fd_bias, c_fd, gain_per_amp, dark, top=OUTPUT_TOP):
    """Charge in e- at which the signal chain's output reaches the top of the output window.

    The output is the dark level plus the window current change through the chain's gain
    in V/A. The FD sweep must reach that charge.
    """
    if not gain_per_amp > 0:
        raise ValueError(f"the chain gain must be positive, got {gain_per_amp!r}")
    if dark >= top:
        raise ValueError(f"the dark level {dark:.3f} V leaves no room below {top:.3f} V")
    most = (fd_bias - fd_levels[0]) * c_fd / ELECTRON_CHARGE
    output = lambda electrons: dark + gain_per_amp * signal_current(fd_levels, currents, fd_bias, [electrons],
                                                                     c_fd)[0]
    if output(most) < top:
        raise ValueError(f"the output is still below {top:.3f} V at {most:.0f} e-, the end of the FD sweep")
    low, high = 0.0, most
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if output(middle) < top else (low, middle)
    return low


def dynamic_range_db(full_well_electrons, read_noise):
    """20 log10 of full well over read noise."""
    if not (full_well_electrons > 0 and read_noise > 0):
        raise ValueError("full well and read noise must be positive")
    return 20 * math.log10(full_well_electrons / read_noise)


def fir_noise(fit, gm, t_int, gap, c_fd, c_fir, kelvin):
    """FIR-mode read noise in e- rms, with the windows gap apart."""
    cg = fir_cg(gm, t_int, c_fd, c_fir)
    transistors = transistor_electrons(fit, c_fd, t_int, t_int + gap, fir_weights())
    return read_noise_electrons(transistors, reset_variance(c_fir, kelvin), cg)


def iir_noise(fit, gm, t_int, gap, c_fd, c_fir, c_iir, t_iir, tail, kelvin):
    """FIR+IIR-mode read noise in e- rms, with the windows gap apart."""
    periods = iir_periods(t_int, t_iir)
    alpha = c_fir / (c_fir + c_iir)
    cg = iir_cg(gm, t_int, c_fd, c_fir, c_iir, t_iir, tail)
    transistors = transistor_electrons(fit, c_fd, t_int, t_int + gap, iir_weights(alpha, periods, tail / t_iir))
    chains = reset_variance(c_fir, kelvin, periods, alpha) + share_variance(c_fir, c_iir, kelvin, periods)
    return read_noise_electrons(transistors, chains, cg)
