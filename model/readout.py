"""Closed-form readout gain."""
import math

from model.constants import ELECTRON_CHARGE


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def fir_gain(gm, t_int, c_fir):
    """DC gain of FIR mode in output volts per FD volt.

    Equation (1) of the letter by Han and Theuwissen, section II, at s = 0:
    H(0) = gm*T_ch/C_FIR.
    """
    _positive("gm", gm)
    _positive("t_int", t_int)
    _positive("c_fir", c_fir)
    return gm * t_int / c_fir


def share_ratio(c_fir, c_iir):
    """alpha = C_FIR/(C_FIR + C_IIR), the fraction of charge left on C_FIR by one share."""
    _positive("c_fir", c_fir)
    if not (isinstance(c_iir, (int, float)) and math.isfinite(c_iir) and c_iir >= 0):
        raise ValueError(f"c_iir must be a finite number of at least zero, got {c_iir!r}")
    return c_fir / (c_fir + c_iir)


def iir_gain(gm, t_iir, c_fir, c_iir, periods, tail=None):
    """DC gain of FIR+IIR mode in output volts per FD volt.

    Equation (2) of the letter at s = 0, with M = T_ch/T_IIR periods:
    H(0) = (gm*T_IIR/C_FIR) * (1 - alpha**M)/(1 - alpha).

    The letter weights the latest period by 1, as if every share came at the start of
    its period. The row clocks here end every period with a share instead, while the
    integration runs on, so each period is scaled once more by alpha except the part
    of the window after the last share (tail). Summing the periods gives the factor
    alpha + (1 - alpha)*tail/T_IIR on the letter's gain. tail = T_IIR, the default,
    is the letter's own case.

    C_FIR is all that moves with OUT during the window, COL's load included, and
    C_IIR is what leaves OUT at each share.
    """
    _positive("gm", gm)
    _positive("t_iir", t_iir)
    alpha = share_ratio(c_fir, c_iir)
    if not (isinstance(periods, (int, float)) and math.isfinite(periods) and periods >= 1):
        raise ValueError(f"periods must be at least 1, got {periods!r}")
    if tail is None:
        tail = t_iir
    if not (isinstance(tail, (int, float)) and 0 <= tail <= t_iir):
        raise ValueError(f"tail must lie between 0 and t_iir, got {tail!r}")

    # sum alpha**k over the periods, each of which counts fully without C_IIR
    if alpha == 1:
        periods_sum = periods
    else:
        periods_sum = (1 - alpha ** periods) / (1 - alpha)
    letter = (gm * t_iir / c_fir) * periods_sum
    return letter * (alpha + (1 - alpha) * tail / t_iir)


def iir_limit(gm, t_iir, c_fir, c_iir):
    """Large-M limit of the letter's FIR+IIR gain, equation (3) at s = 0: (gm*T_IIR/C_FIR)/(1 - alpha)."""
    _positive("gm", gm)
    _positive("t_iir", t_iir)
    alpha = share_ratio(c_fir, c_iir)
    if alpha == 1:
        raise ValueError("the large-M limit needs C_IIR above zero")
    return (gm * t_iir / c_fir) / (1 - alpha)


def conversion_gain(gain, c_fd):
    """Conversion gain in output volts per electron: q/C_FD,eff times the gain per FD volt."""
    _positive("gain", gain)
    _positive("c_fd", c_fd)
    return ELECTRON_CHARGE / c_fd * gain
