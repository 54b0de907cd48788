"""Conversion gain, full well and dynamic range against T_int"""
import math
from dataclasses import dataclass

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
# coarse charge grid of the full-well search
FULL_WELL_GRID = 256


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


@dataclass
class Transfer:
    """Net COL current against FD and COL level, and COL's capacitance at each COL level.

    currents holds one row of FD levels for each COL level. The window integrates this current on the
    capacitance, so COL and the output rise together.
    """
    fd_levels: np.ndarray
    col_levels: np.ndarray
    currents: np.ndarray
    capacitances: np.ndarray
    fd_bias: float
    c_fd: float


def column_transfer(fd_levels, col_levels, currents, capacitances, fd_bias, c_fd):
    """A checked Transfer; rows that do not match their levels, falling levels or no capacitance fail."""
    fd_levels = np.asarray(fd_levels, dtype=float)
    col_levels = np.asarray(col_levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if fd_levels.ndim != 1 or len(fd_levels) < 3 or np.any(np.diff(fd_levels) <= 0):
        raise ValueError("FD levels must be a rising row of at least three points")
    if col_levels.ndim != 1 or len(col_levels) < 2 or np.any(np.diff(col_levels) <= 0):
        raise ValueError("COL levels must be a rising row of at least two points")
    if currents.shape != (len(col_levels), len(fd_levels)):
        raise ValueError(f"currents must hold {len(col_levels)} rows of {len(fd_levels)}, got {currents.shape}")
    if capacitances.shape != col_levels.shape or np.any(capacitances <= 0):
        raise ValueError("every COL level needs a positive capacitance")
    for name, values in (("currents", currents), ("capacitances", capacitances), ("levels", fd_levels),
                         ("levels", col_levels)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"the {name} are not all finite")
    if not (c_fd > 0 and math.isfinite(c_fd)):
        raise ValueError(f"C_FD must be positive, got {c_fd!r}")
    if not fd_levels[0] <= fd_bias <= fd_levels[-1]:
        raise ValueError(f"the FD bias {fd_bias:.4f} V lies outside the sweep")
    return Transfer(fd_levels, col_levels, currents, capacitances, float(fd_bias), float(c_fd))


def most_electrons(transfer):
    """Largest charge that the FD sweep reaches."""
    return (transfer.fd_bias - transfer.fd_levels[0]) * transfer.c_fd / ELECTRON_CHARGE


def window_outputs(transfer, electrons, vref, t_int, extra_c=0.0, share=None, step=0.1e-6):
    """Output in V at the end of a window for each charge, integrated from VREF with COL following.

    share is None for FIR mode, or (alpha, T_IIR, tail) for FIR+IIR mode, where each period ends with a
    share to a C_IIR emptied to VREF, the last tail before the window ends. extra_c is what the mode adds
    to the COL capacitance (C_B). Beyond the COL levels the end rows hold.
    """
    electrons = np.atleast_1d(np.asarray(electrons, dtype=float))
    if not t_int > 0:
        raise ValueError(f"the window must be positive, got {t_int!r}")
    if np.any(electrons < 0) or np.any(electrons > most_electrons(transfer) + 1e-6):
        raise ValueError(f"charges must lie between 0 and {most_electrons(transfer):.0f} e-, the end of the FD sweep")
    fd = transfer.fd_bias - electrons * ELECTRON_CHARGE / transfer.c_fd
    rows = np.array([np.interp(fd, transfer.fd_levels, row) for row in transfer.currents])
    levels = transfer.col_levels
    capacitances = transfer.capacitances + extra_c
    if np.any(capacitances <= 0):
        raise ValueError("the mode leaves no capacitance on COL")
    columns = np.arange(len(electrons))

    # slope of the output at each level
    def slope(v):
        index = np.clip(np.searchsorted(levels, v) - 1, 0, len(levels) - 2)
        weight = np.clip((v - levels[index]) / (levels[index + 1] - levels[index]), 0.0, 1.0)
        current = rows[index, columns] * (1 - weight) + rows[index + 1, columns] * weight
        return current / (capacitances[index] * (1 - weight) + capacitances[index + 1] * weight)

    # integrate one stretch with fourth-order Runge-Kutta steps
    def integrate(v, length):
        count = max(1, math.ceil(length / step))
        h = length / count
        for _ in range(count):
            k1 = slope(v)
            k2 = slope(v + h / 2 * k1)
            k3 = slope(v + h / 2 * k2)
            k4 = slope(v + h * k3)
            v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        return v

    v = np.full(len(electrons), float(vref))
    if share is None:
        return integrate(v, t_int)
    alpha, t_iir, tail = share
    if not (0 < alpha <= 1 and t_iir > 0 and 0 <= tail < t_iir):
        raise ValueError(f"a share of alpha {alpha!r} every {t_iir!r} s with {tail!r} s after the last is not one")
    periods = iir_periods(t_int, t_iir)
    v = integrate(v, t_iir - tail)
    for _ in range(periods - 1):
        v = vref + alpha * (v - vref)
        v = integrate(v, t_iir)
    v = vref + alpha * (v - vref)
    return integrate(v, tail) if tail > 0 else v


def linear_range(transfer, vref, t_int, top=5000):
    """Charge in e- at which the step per electron leaves LINEARITY_LIMIT of its 10 e- value.

    The sweep must reach that charge; a range that does not end below top fails.
    """
    electrons = np.arange(REFERENCE_ELECTRONS, top + 1, 1.0)
    electrons = electrons[electrons <= most_electrons(transfer) + 1e-9]
    if len(electrons) < 2:
        raise ValueError("the FD sweep is too short for the reference charge")
    outputs = window_outputs(transfer, np.concatenate(([0.0], electrons)), vref, t_int)
    steps = (outputs[1:] - outputs[0]) / electrons
    if steps[0] == 0:
        raise ValueError("no output step at the reference charge")
    error = np.abs(steps / steps[0] - 1)
    outside = np.nonzero(error > LINEARITY_LIMIT)[0]
    if not len(outside):
        raise ValueError(f"the step stays linear to {electrons[-1]:.0f} e-, the end of the sweep")
    return float(electrons[outside[0] - 1])


def row_linear_range(charges, steps):
    """Linear range in e- from CDS steps of a few charged rows, as the range bench finds it.

    charges rise from REFERENCE_ELECTRONS; steps are each row's CDS step against the dark row. The deviation of
    each row's step per electron from the first row's is interpolated linearly to LINEARITY_LIMIT between the two
    rows either side. A range that does not end by the last row fails.
    """
    if len(charges) != len(steps) or len(charges) < 2:
        raise ValueError("the rows need two or more charges, each with its step")
    if charges[0] != REFERENCE_ELECTRONS or any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise ValueError(f"the charges must rise from {REFERENCE_ELECTRONS} e-, got {list(charges)}")
    if not all(math.isfinite(step) for step in steps) or not steps[0] > 0:
        raise ValueError(f"the reference row's step must be positive, got {steps[0]!r}")
    reference = steps[0] / charges[0]
    limit = LINEARITY_LIMIT * 100
    last = 0.0
    for row in range(1, len(charges)):
        here = abs(steps[row] / charges[row] / reference - 1) * 100
        if here > limit:
            return charges[row - 1] + (limit - last) * (charges[row] - charges[row - 1]) / (here - last)
        last = here
    raise ValueError(f"the step stays linear to {charges[-1]} e-, the last row")


def full_well(transfer, vref, t_int, extra_c=0.0, share=None, top=OUTPUT_TOP):
    """Charge in e- at which the signal chain's output first reaches the top of the output window.

    The charge is bracketed on a coarse grid, then found on a grid of 1 e- inside the bracket. The FD
    sweep must reach it.
    """
    def first_above(electrons):
        outputs = window_outputs(transfer, electrons, vref, t_int, extra_c, share)
        if outputs[0] >= top:
            raise ValueError(f"the output is {outputs[0]:.3f} V at {electrons[0]:.0f} e-, no room below {top:.3f} V")
        above = np.nonzero(outputs >= top)[0]
        return (above[0], outputs) if len(above) else (None, outputs)

    most = math.floor(most_electrons(transfer))
    coarse = np.linspace(0.0, most, min(most, FULL_WELL_GRID) + 1)
    index, _ = first_above(coarse)
    if index is None:
        raise ValueError(f"the output is still below {top:.3f} V at {most} e-, the end of the FD sweep")
    fine = np.arange(math.floor(coarse[index - 1]), math.ceil(coarse[index]) + 1.0)
    index, outputs = first_above(fine)
    if not index:
        raise ValueError(f"the output does not cross {top:.3f} V between {fine[0]:.0f} and {fine[-1]:.0f} e-")
    fraction = (top - outputs[index - 1]) / (outputs[index] - outputs[index - 1])
    return float(fine[index - 1] + fraction)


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
