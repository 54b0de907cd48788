"""Dark level under mismatch."""
import math


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")


def _positive(name, value):
    _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above zero, got {value!r}")


def _spread(name, value):
    _number(name, value)
    if value < 0:
        raise ValueError(f"{name} is a spread and cannot be negative, got {value!r}")


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")


def mean_sigma(sigma, count):
    """Spread of the mean of count separate draws of one spread."""
    _spread("sigma", sigma)
    _count("count", count)
    return sigma / math.sqrt(count)


def combined_sigma(*sigmas):
    """Spread of a sum of independent offsets."""
    if not sigmas:
        raise ValueError("no spreads to combine")
    for sigma in sigmas:
        _spread("sigma", sigma)
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


def net_current(ratio, i_cs1, i_cs2):
    """Window current into the chain, ratio*I_CS1 - I_CS2: the pixel's post-reset current less M4's."""
    _positive("ratio", ratio)
    _positive("i_cs1", i_cs1)
    _positive("i_cs2", i_cs2)
    return ratio * i_cs1 - i_cs2


def ratio_current_sigma(sigma_ratio, ratio, i_cs1, i_cs2, replicas):
    """Spread of the window current from the pixel's ratio against the mean ratio of its replicas.

    The pixel's own ratio scales I_CS1. The replicas' mean ratio sets I_CS2, which moves by
    I_CS2/ratio for each unit of it, and the mean of the replicas has 1/sqrt(replicas) of one
    pixel's spread.
    """
    _spread("sigma_ratio", sigma_ratio)
    _positive("ratio", ratio)
    _positive("i_cs1", i_cs1)
    _positive("i_cs2", i_cs2)
    pixel = i_cs1 * sigma_ratio
    replicas_mean = i_cs2 / ratio * mean_sigma(sigma_ratio, replicas)
    return math.hypot(pixel, replicas_mean)


def sink_current_sigma(i_pixel, i_cs2, sigma_az, sigma_window, correlation, replicas, copies):
    """Spread of the window current from M4 against the mean of its copies in the compensation block.

    M4 carries I_CS1 at VB1 and I_CS2 at VB2. Its relative offset at VB1 (sigma_az) reaches the
    window through the pixel, which auto-zeroes to I_CS1 and then carries i_pixel = ratio*I_CS1,
    and its offset at VB2 (sigma_window) moves I_CS2, so the two largely cancel where the offsets
    correlate. VB2 carries the opposite offset of the copies: the replicas auto-zero against the
    first `replicas` copies at VB1, and all `copies` of them sink that total at VB2.
    """
    _positive("i_pixel", i_pixel)
    _positive("i_cs2", i_cs2)
    _spread("sigma_az", sigma_az)
    _spread("sigma_window", sigma_window)
    _number("correlation", correlation)
    if abs(correlation) > 1:
        raise ValueError(f"correlation must lie between -1 and 1, got {correlation!r}")
    _count("replicas", replicas)
    _count("copies", copies)
    if replicas > copies:
        raise ValueError(f"the replicas' {replicas} sink copies are part of the {copies} at VB2, not more")
    shared = correlation * sigma_az * sigma_window
    column = (i_pixel * sigma_az) ** 2 + (i_cs2 * sigma_window) ** 2 - 2 * i_pixel * i_cs2 * shared
    block = i_cs2 ** 2 * (sigma_az ** 2 / replicas + sigma_window ** 2 / copies - 2 * shared / copies)
    return math.sqrt(max(column, 0.0) + max(block, 0.0))


def level_sigma(gm_over_i, sigma_vb1):
    """Relative spread of every sink current from the spread of VB1 between compensation blocks."""
    _positive("gm_over_i", gm_over_i)
    _spread("sigma_vb1", sigma_vb1)
    return gm_over_i * sigma_vb1


def level_current_sigma(net_per_level, sigma_level):
    """Spread of the window current from the current level: VB1 scales I_CS1, and the replicas pass it on to I_CS2.

    net_per_level is the window current's change for each unit of relative level. Where the pixel settles at its
    auto-zero current it is I_net itself, because both currents scale together.
    """
    _number("net_per_level", net_per_level)
    _spread("sigma_level", sigma_level)
    return abs(net_per_level) * sigma_level


def dark_output(vref, i_net, t_int, c_fir):
    """Dark output of one chain, VREF + I_net*T_int/C_FIR,eff."""
    _number("vref", vref)
    _number("i_net", i_net)
    _positive("t_int", t_int)
    _positive("c_fir", c_fir)
    return vref + i_net * t_int / c_fir


def capacitor_sigma(sigma_c, v_dark, vref):
    """Spread of one chain's dark output from its C_FIR spread (relative): (dC/C)*(V_dark - VREF)."""
    _spread("sigma_c", sigma_c)
    _number("v_dark", v_dark)
    _number("vref", vref)
    return sigma_c * abs(v_dark - vref)


def dark_output_sigma(sigma_i_net, t_int, c_fir, sigma_c, v_dark, vref):
    """Spread of one chain's dark output, from its window current and its C_FIR."""
    _spread("sigma_i_net", sigma_i_net)
    _positive("t_int", t_int)
    _positive("c_fir", c_fir)
    current = sigma_i_net * t_int / c_fir
    return math.hypot(current, capacitor_sigma(sigma_c, v_dark, vref))


def coupling_offset(kappa, v_dark, vref):
    """Part of the signal chain's held swing, kappa*(V_dark - VREF), that the held reset chain picks up."""
    _spread("kappa", kappa)
    _number("v_dark", v_dark)
    _number("vref", vref)
    if kappa >= 1:
        raise ValueError(f"kappa is a fraction of the swing, got {kappa!r}")
    return kappa * (v_dark - vref)


def chains_capacitor_sigma(sigma_c, v_dark, vref):
    """Spread of the dark CDS offset from C_FIR: each chain's own (dC/C)*(V_dark - VREF), once for each chain."""
    return math.sqrt(2) * capacitor_sigma(sigma_c, v_dark, vref)


def step_sigma(sigma_step, t_int, c_fir):
    """Spread of the dark CDS offset from the spread of the window current's step from one window to the next."""
    _spread("sigma_step", sigma_step)
    _positive("t_int", t_int)
    _positive("c_fir", c_fir)
    return sigma_step * t_int / c_fir


def cds_level_sigma(step_level, t_int, c_fir, coupling, sigma_level):
    """Spread of the dark CDS offset from the current level.

    The window step grows by step_level for each unit of relative level, and the coupled swing in
    proportion to the level, so the two move together: |step_level*T_int/C_FIR - coupling|*sigma_level.
    """
    _number("step_level", step_level)
    _positive("t_int", t_int)
    _positive("c_fir", c_fir)
    _number("coupling", coupling)
    _spread("sigma_level", sigma_level)
    return abs(step_level * t_int / c_fir - coupling) * sigma_level


def coupling_sigma(kappa, sigma_dark):
    """Spread of the dark CDS offset from the part of the signal chain's spread that reaches the reset chain."""
    _spread("kappa", kappa)
    _spread("sigma_dark", sigma_dark)
    return kappa * sigma_dark
