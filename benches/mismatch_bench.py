"""Mismatch block benches of the dark level."""
import math
import re
import statistics
from dataclasses import dataclass

from benches.blockbench import AC_FREQUENCY, ROOT, BenchError, clock_spans, read_figures, run_ngspice, spice_number, write_deck
from benches.timing import EDGE_US, FIR
from model.mismatch import (cds_level_sigma, chains_capacitor_sigma, combined_sigma, coupling_offset, coupling_sigma,
                            dark_output, dark_output_sigma, level_current_sigma, level_sigma, net_current,
                            ratio_current_sigma, sink_current_sigma, step_sigma)

CELLS = ROOT / "cells"
ARRAY = ROOT / "benches" / "array.sp"

COLUMNS = 64
DRIVERS = 32
BUFFERS = 32
# a buffer output this far from its input is not following it
BUFFER_LIMIT = 0.05
AZ_LEAD = 0.1e-6
EDGE = EDGE_US * 1e-6
GATE_STEP = 1e-3
# VB1 and VB2 step of the level run, about one sigma of the VB1 driver
LEVEL_STEP = 4e-3
FAILED = -1e3

SWITCH_OFF = ".param MC_MM_SWITCH=0"
SWITCH_ON = ".param MC_MM_SWITCH=1"

COLUMN_FIGURES = ("pixel_az", "pixel_r", "pixel_s", "sink_az", "sink_window", "fd_window", "cap")
DRIVER_NETS = {"IBIAS", "VBD", "YB", "YD", "VR", "VDD", "VSS"}
CURRENTS = ("pixel_az", "pixel_r", "pixel_s", "sink_az", "sink_window")


# cells

def cell_line(path, name):
    """The one element line of a cell file that starts with name."""
    lines = [line for line in path.read_text().splitlines() if re.match(rf"{re.escape(name)}\s", line, re.I)]
    if len(lines) != 1:
        raise BenchError(f"expected one {name} line in {path.name}, found {len(lines)}")
    return lines[0]


def instance_count(path, pattern):
    """Number of element lines of a cell file whose name matches pattern."""
    return sum(1 for line in path.read_text().splitlines() if re.match(rf"{pattern}\s", line, re.I))


def sink_device():
    """Model and parameters of M4 as csrc draws it."""
    fields = cell_line(CELLS / "csrc.sp", "XM4").split()
    if len(fields) < 6:
        raise BenchError("M4's line in csrc.sp has no model")
    return " ".join(fields[5:])


def capacitor_units():
    """Model, width, length and unit count of C_A as chain draws it."""
    fields = cell_line(CELLS / "chain.sp", "XCA").split()
    values = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
    if len(fields) < 4 or not {"w", "l"} <= set(values):
        raise BenchError("C_A's line in chain.sp has no width and length")
    return fields[3], values["w"], values["l"], int(spice_number(values.get("m", "1")))


def array_values():
    """FD capacitance, bias current, VREF and the column's auto-zero wiring as the array bench sets them."""
    text = ARRAY.read_text()
    params = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M | re.I):
        params.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    wires = dict(re.findall(r"^C(WIRE|WAZL)\s+\S+\s+0\s+(\S+)\s*$", text, re.M | re.I))
    missing = [name for name in ("cfd", "ibias_a", "vref_v") if name not in params]
    if missing or len(wires) != 2:
        raise BenchError("array.sp lacks " + ", ".join(missing or ["its COL and AZL wires"]))
    return {"c_fd": spice_number(params["cfd"]), "ibias": spice_number(params["ibias_a"]),
            "vref": spice_number(params["vref_v"]), "c_col": spice_number(wires["WIRE"]),
            "c_azl": spice_number(wires["WAZL"])}


def mismatch_header(header, path):
    """Copy of the corner header with mismatch switched on.

    signoff's header leaves mismatch off for the model bench. The copy switches it on, so that every
    separate instance draws its own offset, and keeps the header's fixed seed.
    """
    text = header.read_text()
    if text.count(SWITCH_OFF) != 1:
        raise BenchError(f"{header} must hold '{SWITCH_OFF}' once")
    if not re.search(r"^\.option.*\bseed=\d+", text, re.M | re.I):
        raise BenchError(f"{header} sets no fixed seed")
    path.write_text(text.replace(SWITCH_OFF, SWITCH_ON))
    return path


# row probes

def az_time():
    """Instant of the auto-zero current: just before the reset starts to open."""
    return FIR["t_reset"][1] * 1e-6 - AZ_LEAD


def mismatch_probes():
    """Row probes of M4's held VB1 and of COL while the pixel auto-zeroes."""
    return {"vb1_bias": ("xcore.g4", az_time()), "col_az_bias": ("col", az_time())}


# decks

def column_lines(count, c_fd, c_col, c_azl):
    """Each pixel with its own sink and column, auto-zeroing through its own auto-zero line as in the array."""
    sink = sink_device()
    lines = []
    for k in range(1, count + 1):
        lines += [f"XP{k} fd{k} col{k} azl{k} sel_n rst_n vdd pixel",
                  f"CFD{k} fd{k} 0 {c_fd:.6g}",
                  f"CCOL{k} col{k} 0 {c_col:.6g}",
                  f"XAZ{k} azl{k} col{k} azsw vref vdd 0 azsw",
                  f"CAZL{k} azl{k} 0 {c_azl:.6g}",
                  f"XM4C{k} col{k} g4 0 0 {sink}",
                  f"SHOLD{k} col{k} hold hold_on 0 holdsw"]
    return "\n".join(lines)


def chain_lines(count):
    model, width, length, units = capacitor_units()
    lines = []
    for k in range(1, count + 1):
        lines.append(f"VC{k} out{k} 0 dc 0 ac 1")
        lines += [f"XCA{k}_{unit} out{k} 0 {model} w={width} l={length}" for unit in range(1, units + 1)]
    return "\n".join(lines)


def driver_lines():
    """comp's transistors whose terminals all lie on the VB1 driver's nets."""
    lines = [line for line in (CELLS / "comp.sp").read_text().splitlines()
             if re.match(r"X\w+\s", line, re.I) and {net.upper() for net in line.split()[1:5]} <= DRIVER_NETS]
    if not any(line.split()[1].upper() == "VR" for line in lines):
        raise BenchError("comp.sp has no VB1 driver on VR")
    return "\n".join(lines)


def buffer_lines(count, ibias):
    """Separate VB line buffers in unity gain, each on its own bias current."""
    lines = []
    for k in range(1, count + 1):
        lines += [f"IIBIAS{k} vdd ibias{k} {ibias:.6g}", f"XBUF{k} out{k} inp out{k} ibias{k} vdd 0 vbbuf"]
    return "\n".join(lines)


def block_lines(count, ibias):
    lines = []
    for k in range(1, count + 1):
        lines += [f"IIBIAS{k} vdd ibias{k} {ibias:.6g}", f"XDRV{k} ibias{k} vr{k} vdd 0 vb1driver"]
    return "\n".join(lines)


# samples

@dataclass
class Columns:
    pixel_az: list
    pixel_r: list
    pixel_s: list
    sink_az: list
    sink_window: list
    fd_window: list
    cap: list


def read_columns(text, count):
    """Per-column figures of the mismatch deck. A failed measure, an absent device or a wrong count fails."""
    names = [f"{figure}_{k}" for figure in COLUMN_FIGURES for k in range(1, count + 1)]
    figures = read_figures(text, names)
    samples = {figure: [figures[f"{figure}_{k}"] for k in range(1, count + 1)] for figure in COLUMN_FIGURES}
    for figure in COLUMN_FIGURES:
        if any(value == FAILED for value in samples[figure]):
            raise BenchError(f"a {figure} measure failed")
    for figure in CURRENTS:
        if any(abs(value) < 1e-12 for value in samples[figure]):
            raise BenchError(f"a {figure} probe found no current")
        samples[figure] = [abs(value) for value in samples[figure]]
    if any(value <= 0 for value in samples["cap"]):
        raise BenchError("a chain capacitor reads zero or negative")
    return Columns(**samples)


@dataclass
class Drivers:
    vb1: list
    gm_over_i: float


def read_drivers(text, count, step):
    """VB1 of each compensation block and M4's gm/I from the sink copies' step."""
    names = [f"vb1_{k}" for k in range(1, count + 1)] + ["sink_low", "sink_high"]
    figures = read_figures(text, names)
    low, high = abs(figures["sink_low"]), abs(figures["sink_high"])
    if low < 1e-12 or high <= low:
        raise BenchError(f"sink copies carry {low:.4g} A, then {high:.4g} A 1 mV higher")
    return Drivers([figures[f"vb1_{k}"] for k in range(1, count + 1)], math.log(high / low) / step)


def read_buffers(text, count):
    """Offset of each VB line buffer in V; one that does not follow its input fails."""
    figures = read_figures(text, [f"offset_{k}" for k in range(1, count + 1)])
    offsets = [figures[f"offset_{k}"] for k in range(1, count + 1)]
    if any(abs(offset) >= BUFFER_LIMIT for offset in offsets):
        raise BenchError(f"a buffer output lies {max(map(abs, offsets)) * 1e3:.1f} mV from its input")
    return offsets


def level_slope(base, raised, log_step):
    """Window current change for each unit of relative current level, from a run with both sink gates raised.

    base and raised are (pixel currents, sink currents) of the same columns in one window; log_step is the
    sinks' relative current step. With the pixel settled at its auto-zero this is the window current itself.
    """
    if not log_step > 0:
        raise BenchError(f"the level step must be positive, got {log_step!r}")
    (pixel, sink), (pixel_raised, sink_raised) = base, raised
    if not len(pixel) == len(sink) == len(pixel_raised) == len(sink_raised) > 0:
        raise BenchError("the level runs hold different columns")
    net = statistics.fmean(p - s for p, s in zip(pixel, sink))
    net_raised = statistics.fmean(p - s for p, s in zip(pixel_raised, sink_raised))
    return (net_raised - net) / log_step


def proportional_level_slope(base, raised):
    """Window current change for each unit of relative current level, with both sink currents raised in proportion.

    base and raised are (pixel currents, sink auto-zero currents, sink window currents) of the same columns in one
    window, from a run with both sink gates raised by one step. A compensation block's VB1 offset reaches VB2
    through its replica loop, which sets VB2 for the same relative rise of the window current as of the auto-zero
    current, so each column's window sink current is scaled by its own auto-zero rise. The pixel's current does not
    depend on VB2, because the run holds COL through the windows.
    """
    (pixel, sink_az, sink_window), (pixel_raised, sink_az_raised, sink_window_raised) = base, raised
    if not len(pixel) == len(sink_az) == len(sink_window) == len(pixel_raised) == len(sink_az_raised) > 0:
        raise BenchError("the level runs hold different columns")
    rises = [high / low for low, high in zip(sink_az, sink_az_raised)]
    if any(rise <= 1 for rise in rises):
        raise BenchError("a sink's auto-zero current did not rise in the raised run")
    net = statistics.fmean(p - s for p, s in zip(pixel, sink_window))
    net_raised = statistics.fmean(p - s * rise for p, s, rise in zip(pixel_raised, sink_window, rises))
    return (net_raised - net) / statistics.fmean(math.log(rise) for rise in rises)


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 3:
        raise BenchError(f"{len(values)} samples are too few for a spread")
    return statistics.fmean(values), statistics.stdev(values)


# simulation

def run_columns(corner, name, clocks, bias, count=COLUMNS):
    """Separate pixels, sinks and chain capacitors with mismatch at the row's biases."""
    text = clocks.read_text()
    reset, signal = clock_spans(text, "Vsel_r"), clock_spans(text, "Vsel_s")
    if not reset or not signal:
        raise BenchError(f"{clocks.name} has no reset and signal windows")
    mid_r, mid_s = sum(reset[0]) / 2, sum(signal[0]) / 2
    values = array_values()
    gate_edge = FIR["t_cs2"][0] * 1e-6
    hold_edge = FIR["t_cb2"][0] * 1e-6
    deck = write_deck(
        "mismatch.sp", corner.workdir / f"{name}.sp",
        header=mismatch_header(corner.header, corner.workdir / f"{name}_header.spice"),
        netlist=corner.netlist, root=ROOT, clocks=clocks, ibias=f"{values['ibias']:.6g}",
        vb1=f"{bias['vb1']:.6f}", vb2=f"{bias['vb2']:.6f}", col=f"{bias['col']:.6f}",
        gate_edge=f"{gate_edge:.6g}", gate_edge_end=f"{gate_edge + EDGE:.6g}",
        hold_edge=f"{hold_edge:.6g}", hold_edge_end=f"{hold_edge + EDGE:.6g}",
        columns=column_lines(count, values["c_fd"], values["c_col"], values["c_azl"]), chains=chain_lines(count),
        count=count, vref=f"{values['vref']:.6g}",
        t_az=f"{az_time():.6g}", t_mid_r=f"{mid_r:.6g}", t_mid_s=f"{mid_s:.6g}",
        stop=f"{mid_s + 0.1e-6:.6g}", frequency=f"{AC_FREQUENCY:.6g}")
    return read_columns(run_ngspice(deck), count)


def run_drivers(corner, name, bias, count=DRIVERS):
    """VB1 of separate compensation block drivers with mismatch, and M4's gm/I at the held VB1."""
    sink = sink_device()
    deck = write_deck(
        "vb1.sp", corner.workdir / f"{name}.sp",
        header=mismatch_header(corner.header, corner.workdir / f"{name}_header.spice"),
        count=count, driver=driver_lines(), blocks=block_lines(count, array_values()["ibias"]),
        sinks="\n".join(f"XM4G{k} drain gate 0 0 {sink}" for k in range(1, count + 1)),
        vb1=f"{bias['vb1']:.6f}", vb1_step=f"{bias['vb1'] + GATE_STEP:.6f}", col=f"{bias['col_az']:.6f}")
    return read_drivers(run_ngspice(deck), count, GATE_STEP)


def run_buffers(corner, name, bias, count=BUFFERS):
    """Offsets of separate VB line buffers with mismatch, at the held VB1."""
    deck = write_deck(
        "vbbuf.sp", corner.workdir / f"{name}.sp",
        header=mismatch_header(corner.header, corner.workdir / f"{name}_header.spice"), root=ROOT,
        vb=f"{bias['vb1']:.6f}", count=count, buffers=buffer_lines(count, array_values()["ibias"]))
    return read_buffers(run_ngspice(deck), count)


def run_coupling(corner, name, bias, v_dark):
    """Fraction of the signal chain's held swing that reaches the held reset chain in the column core."""
    deck = write_deck(
        "coupling.sp", corner.workdir / f"{name}.sp", header=corner.header, netlist=corner.netlist,
        vref=f"{array_values()['vref']:.6g}", vb2=f"{bias['vb2']:.6f}", v_dark=f"{v_dark:.6f}",
        frequency=f"{AC_FREQUENCY:.6g}")
    return read_coupling(run_ngspice(deck))


def read_coupling(text):
    """The coupling figure. One of half the swing or more is no stray coupling, and fails."""
    coupling = read_figures(text, ["coupling"])["coupling"]
    if not 0 <= coupling < 0.5:
        raise BenchError(f"a coupling of {coupling:.4g} between the chains is not a stray one")
    return coupling


# prediction

@dataclass
class Offsets:
    ratio_r: float
    ratio_s: float
    sigma_ratio: float
    i_az: float
    i_cs1: float
    i_cs2: float
    sigma_az: float
    sigma_window: float
    correlation: float
    sigma_step: float
    step_level: float
    sigma_c: float
    sigma_vb1: float
    sigma_level: float
    sigma_buffer: float
    sigma_level_buffer: float


def column_offsets(columns, drivers, buffers, c_fir):
    """Means and spreads of the block benches' samples, with C_FIR's spread relative to C_FIR,eff.

    sigma_level is the relative spread of the current level from the compensation block's VB1, and
    sigma_level_buffer that of the sinks alone from the VB line buffer's offset (buffers, in V).

    step_level is the step's growth for each unit of relative level, from its regression on the log of each
    pixel's auto-zero current, which varies from column to column with its sink copy.
    """
    ratio_r, sigma_ratio = spread([post / az for post, az in zip(columns.pixel_r, columns.pixel_az)])
    i_az, _ = spread(columns.pixel_az)
    ratio_s, _ = spread([post / az for post, az in zip(columns.pixel_s, columns.pixel_az)])
    i_cs1, sigma_cs1 = spread(columns.sink_az)
    i_cs2, sigma_cs2 = spread(columns.sink_window)
    steps = [signal - reset for signal, reset in zip(columns.pixel_s, columns.pixel_r)]
    _, sigma_step = spread(steps)
    step_level = statistics.linear_regression([math.log(az) for az in columns.pixel_az], steps).slope
    _, sigma_cap = spread(columns.cap)
    _, sigma_vb1 = spread(drivers.vb1)
    _, sigma_buffer = spread(buffers)
    return Offsets(ratio_r, ratio_s, sigma_ratio, i_az, i_cs1, i_cs2, sigma_cs1 / i_cs1, sigma_cs2 / i_cs2,
                   statistics.correlation(columns.sink_az, columns.sink_window), sigma_step, step_level,
                   sigma_cap / c_fir, sigma_vb1, level_sigma(drivers.gm_over_i, sigma_vb1), sigma_buffer,
                   level_sigma(drivers.gm_over_i, sigma_buffer))


def comp_counts():
    """Replica pixels and sink copies of the compensation block."""
    comp = CELLS / "comp.sp"
    replicas = instance_count(comp, r"XR\d+")
    sinks = instance_count(comp, r"XM4R\d+")
    if replicas < 1 or sinks != replicas:
        raise BenchError(f"comp.sp holds {replicas} replicas and {sinks} sink copies, not one each")
    return replicas, sinks + instance_count(comp, r"XM4X\d+")


@dataclass
class Chain:
    i_net: float
    v_dark: float
    sigma_other: float
    sigma: float


def predict_chain(offsets, ratio, levels, replicas, copies, vref, t_int, c_fir):
    """Dark output of one chain, its spread apart from the current level, and its whole spread.

    The pixel leaves its reset at its own auto-zero current, which the lead network on the auto-zero
    line keeps slightly above I_CS1, and the window current follows from that. levels holds a
    (window current change for each unit of relative level, relative spread of the level) pair for each
    independent source of the level.
    """
    i_net = net_current(ratio, offsets.i_az, offsets.i_cs2)
    v_dark = dark_output(vref, i_net, t_int, c_fir)
    current = combined_sigma(
        ratio_current_sigma(offsets.sigma_ratio, ratio, offsets.i_cs1, offsets.i_cs2, replicas),
        sink_current_sigma(ratio * offsets.i_az, offsets.i_cs2, offsets.sigma_az, offsets.sigma_window,
                           offsets.correlation, replicas, copies))
    level = combined_sigma(*(level_current_sigma(slope, sigma) for slope, sigma in levels))
    return Chain(i_net, v_dark, dark_output_sigma(current, t_int, c_fir, offsets.sigma_c, v_dark, vref),
                 dark_output_sigma(combined_sigma(current, level), t_int, c_fir, offsets.sigma_c, v_dark, vref))


def print_dark_prediction(corner, clocks, rows, c_fir, t_int):
    """Run the mismatch block benches at the row's biases; print and return the model's dark level and spread."""
    bias = {"vb1": rows["vb1_bias"], "col_az": rows["col_az_bias"], "vb2": rows["g4_bias"], "col": rows["col_bias"]}
    columns = run_columns(corner, "mismatch_columns", clocks, bias)
    drivers = run_drivers(corner, "mismatch_vb1", bias)
    buffers = run_buffers(corner, "mismatch_vbbuf", bias)
    offsets = column_offsets(columns, drivers, buffers, c_fir)
    replicas, copies = comp_counts()
    vref = array_values()["vref"]

    # raise both sink gates of the same columns
    raised = run_columns(corner, "mismatch_level", clocks,
                         {**bias, "vb1": bias["vb1"] + LEVEL_STEP, "vb2": bias["vb2"] + LEVEL_STEP})

    # scale both sink currents in proportion, as comp's VB1 does through its replica loop
    sinks = (columns.sink_az, columns.sink_window)
    raised_sinks = (raised.sink_az, raised.sink_window)
    level_r = proportional_level_slope((columns.pixel_r, *sinks), (raised.pixel_r, *raised_sinks))
    level_s = proportional_level_slope((columns.pixel_s, *sinks), (raised.pixel_s, *raised_sinks))

    # raise both sink gates by one voltage, as the VB line buffer's offset does
    log_step = drivers.gm_over_i * LEVEL_STEP
    buffer_r = level_slope((columns.pixel_r, columns.sink_window), (raised.pixel_r, raised.sink_window), log_step)
    buffer_s = level_slope((columns.pixel_s, columns.sink_window), (raised.pixel_s, raised.sink_window), log_step)

    # predict each chain from its own window's ratio
    reset = predict_chain(offsets, offsets.ratio_r, [(level_r, offsets.sigma_level),
                                                     (buffer_r, offsets.sigma_level_buffer)],
                          replicas, copies, vref, t_int, c_fir)
    signal = predict_chain(offsets, offsets.ratio_s, [(level_s, offsets.sigma_level),
                                                      (buffer_s, offsets.sigma_level_buffer)],
                           replicas, copies, vref, t_int, c_fir)

    # add what the held reset chain picks up from the signal chain
    kappa = run_coupling(corner, "mismatch_coupling", bias, signal.v_dark)
    coupling = coupling_offset(kappa, signal.v_dark, vref)
    sigma_cds = combined_sigma(
        chains_capacitor_sigma(offsets.sigma_c, (reset.v_dark + signal.v_dark) / 2, vref),
        step_sigma(offsets.sigma_step, t_int, c_fir),
        cds_level_sigma(offsets.step_level, t_int, c_fir, coupling, offsets.sigma_level),
        coupling_sigma(kappa, signal.sigma_other))

    # print the model's estimates
    # they come from the mismatch model on block-bench samples at this corner, not from the dark bench's samples
    print("model_* dark figures below are estimates of the mismatch model, from block benches at this corner")
    print(f"model_dark_out_r_v = {reset.v_dark + coupling:.4f}")
    print(f"model_dark_out_s_v = {signal.v_dark:.4f}")
    print(f"model_dark_sigma_r_mv = {reset.sigma * 1e3:.3f}")
    print(f"model_dark_sigma_s_mv = {signal.sigma * 1e3:.3f}")
    print(f"model_dark_cds_sigma_mv = {sigma_cds * 1e3:.4f}")
    print(f"model_pixel_ratio_sigma = {offsets.sigma_ratio:.6f}")
    print(f"model_m4_sigma_pct = {offsets.sigma_window * 100:.3f}")
    print(f"model_c_fir_sigma_pct = {offsets.sigma_c * 100:.4f}")
    print(f"model_vb1_sigma_mv = {offsets.sigma_vb1 * 1e3:.3f}")
    print(f"model_chain_coupling_pct = {kappa * 100:.3f}")
    print(f"model_vb_buffer_sigma_mv = {offsets.sigma_buffer * 1e3:.3f}")
    print(f"model_level_slope_r_na = {level_r * 1e9:.3f}")
    print(f"model_level_slope_s_na = {level_s * 1e9:.3f}")
    print(f"model_buffer_slope_r_na = {buffer_r * 1e9:.3f}")
    print(f"model_buffer_slope_s_na = {buffer_s * 1e9:.3f}")
    return {"model_dark_out_r_v": reset.v_dark + coupling, "model_dark_out_s_v": signal.v_dark,
            "model_dark_sigma_r_v": reset.sigma, "model_dark_sigma_s_v": signal.sigma,
            "model_dark_cds_sigma_v": sigma_cds}
