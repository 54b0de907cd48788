"""Datasheet curves"""
import csv
import functools
import json
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import histogram, records  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "readout"
OUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# model sweeps
FIR_T_INT_US = np.arange(2.0, 28.01, 0.5)
IIR_PERIODS = np.arange(2, 71, 2)
FIGURE_SIZE = (5.2, 3.4)


class RunError(Exception):
    pass


# run records

def printed_figures(path):
    """Every 'name = number' line of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing (run make signoff first)")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def row_values(run, row):
    """{where: [values]} of one row in the run's values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing (run make signoff first)")
    found = {}
    with path.open() as table:
        for entry in csv.DictReader(table):
            if entry["row"] == row:
                found.setdefault(entry["where"], []).append(float(entry["value"]))
    if not found:
        raise RunError(f"{path} holds no value of {row}")
    return found


def model_parameters(run, corner):
    path = Path(run) / "spec" / "model" / corner / "model.json"
    if not path.is_file():
        raise RunError(f"{path} is missing (run make signoff first)")
    return json.loads(path.read_text())


def range_charges(deck=ROOT / "benches" / "range.sp"):
    """Charges of the range bench's rows, from its own 'compose charge values' line."""
    match = re.search(r"^compose charge values ([\d ]+)$", deck.read_text(), re.M)
    if not match:
        raise RunError(f"{deck} has no 'compose charge values' line")
    return [int(word) for word in match.group(1).split()]


def transistor_full_well(charges, figures, top=records.OUTPUT_TOP):
    """Charge at which the signal chain's held output reaches the top of the window, from the range rows.

    The output of each row is the dark signal-chain level plus its CDS step; the charge is
    interpolated on a log scale between the rows either side of the top.
    """
    levels = [figures["dark_s_v"] + figures[f"cds_{row}"] - figures["cds_0"] for row in range(len(charges))]
    for row in range(1, len(charges)):
        if levels[row] >= top:
            if row == 1:
                raise RunError(f"the output passes {top} V at the first charged row")
            fraction = (top - levels[row - 1]) / (levels[row] - levels[row - 1])
            return math.exp(math.log(charges[row - 1]) + fraction * math.log(charges[row] / charges[row - 1]))
    raise RunError(f"the output stays below {top} V up to {charges[-1]} e-")


# model records

def model_curves(parameters):
    """{T_int in us: (CG, full well, read noise)} of both modes, all from the model.

    The full well is None where it lies past the end of the FD sweep.
    """
    p = parameters
    kelvin = p["temp_c"] + 273.15
    fit = p["noise_fit"]
    transfer = records.column_transfer(p["fd_levels_v"], p["col_levels_v"], p["currents_a"], p["col_capacitances_f"],
                                       p["fd_bias_v"], p["c_fd_f"])
    iir_chain = (p["iir_c_fir_f"], p["iir_c_iir_f"], p["t_iir_s"], p["iir_tail_s"])

    # C_B adds to COL in FIR+IIR mode, and each share leaves alpha of the swing
    share = (p["iir_c_fir_f"] / (p["iir_c_fir_f"] + p["iir_c_iir_f"]), p["t_iir_s"], p["iir_tail_s"])
    extra = {"fir": (0.0, None), "iir": (p["iir_c_fir_f"] - p["c_fir_f"], share)}
    modes = {"fir": {}, "iir": {}}
    windows = [("fir", t_us * 1e-6) for t_us in FIR_T_INT_US] + [("iir", n * p["t_iir_s"]) for n in IIR_PERIODS]
    for mode, t in windows:
        if mode == "fir":
            cg = records.fir_cg(p["gm_s"], t, p["c_fd_f"], p["c_fir_f"])
            noise = records.fir_noise(fit, p["gm_s"], t, p["t_gap_s"], p["c_fd_f"], p["c_fir_f"], kelvin)
        else:
            cg = records.iir_cg(p["gm_s"], t, p["c_fd_f"], *iir_chain)
            noise = records.iir_noise(fit, p["gm_s"], t, p["t_gap_s"], p["c_fd_f"], *iir_chain, kelvin)
        try:
            well = records.full_well(transfer, p["vref_v"], t, *extra[mode])
        except ValueError as error:
            if "end of the FD sweep" not in str(error):
                raise
            well = None
        modes[mode][t * 1e6] = (cg, well, noise)
    return modes["fir"], modes["iir"]


@functools.lru_cache(maxsize=None)
def corner_curves(run, corner):
    """model_curves at one corner of a run, worked out once for every plot and table."""
    return model_curves(model_parameters(run, corner))


# plots

def finish(axes, xlabel, ylabel, title, legend_size=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    if legend_size:
        axes.legend(fontsize=legend_size)


def save(figure, name):
    figure.tight_layout()
    path = OUT / name
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def plot_cds(run):
    charges = range_charges()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        figures = printed_figures(Path(run) / "spec" / "range" / corner / "run.log")
        dark = figures["cds_0"]
        steps = [figures[f"cds_{row}"] - dark for row in range(1, len(charges))]
        axes.loglog(charges[1:], steps, "o-", label=corner)
    finish(axes, "charge on FD (e-)", "CDS output above dark (V)",
           "CDS output, FIR 14 us (schematic pixel, extracted core)", 8)
    save(figure, "cds_vs_charge.png")


def plot_gain(run):
    figure, (gain, well, dynamic) = plt.subplots(1, 3, figsize=(FIGURE_SIZE[0] * 2.1, FIGURE_SIZE[1]))
    for corner in CORNERS:
        fir, iir = corner_curves(run, corner)
        for column, axes, scale in ((0, gain, 1e6), (1, well, 1), (2, dynamic, None)):
            line = None
            for curve, style in ((fir, "-"), (iir, "--")):
                points = {t: value for t, value in curve.items() if value[1] is not None or column == 0}
                values = [value[column] * scale if scale else records.dynamic_range_db(value[1], value[2])
                          for value in points.values()]
                drawn, = axes.plot(list(points), values, style, color=line.get_color() if line else None,
                                   label=f"{'FIR' if curve is fir else 'FIR+IIR'} {corner}")
                line = line or drawn

    # add the transistors' figures at 14 us and at the FIR+IIR window
    for values in row_values(run, "conversion_gain").values():
        gain.plot(14, values[0], "k^", markersize=5)
    iir_bench = printed_figures(Path(run) / "spec" / "iir" / "tt" / "command.log")
    gain.plot(iir_bench["periods"] * iir_bench["t_iir_ns"] / 1e3, iir_bench["transistor_cg_uv_per_e"], "ks",
              markersize=5)
    for axes, label, title in ((gain, "CG (uV/e-)", "CG: model lines, transistor marks"),
                               (well, "full well (e-)", "full well, model"),
                               (dynamic, "dynamic range (dB)", "dynamic range, model")):
        finish(axes, "T_int (us)", label, title)
    well.set_yscale("log")
    gain.legend(fontsize=6, ncol=2)
    save(figure, "cg_vs_t_int.png")


def plot_noise(run):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        fir, iir = corner_curves(run, corner)
        line, = axes.plot(list(fir), [value[2] for value in fir.values()], label=f"FIR {corner}")
        axes.plot(list(iir), [value[2] for value in iir.values()], "--", color=line.get_color())
    for where, values in row_values(run, "read_noise").items():
        axes.plot(14, values[0], "k^", markersize=6, label=f"transistors, {where}")
    axes.set_ylim(bottom=0)
    finish(axes, "T_int (us)", "read noise (e- rms)", "read noise: model (FIR solid, FIR+IIR dashed)", 7)
    save(figure, "noise_vs_t_int.png")


def plot_histogram(run):
    parameters = model_parameters(run, "tt")
    noise = parameters["model_read_noise_e"]
    mean = histogram.MEAN_ELECTRONS
    threshold = histogram.noise_for_peaks(mean, histogram.PEAKS_WANTED)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for sigma, style in ((noise, "-"), (threshold, "--")):
        levels, density = histogram.histogram(mean, sigma)
        peaks = histogram.resolved_peaks(levels, density)
        axes.plot(levels, density, style, label=f"{sigma:.3f} e- rms: {len(peaks)} resolved peaks")
    axes.set_xlim(-2, 10)
    finish(axes, "output / CG (e-)", "probability density (1/e-)",
           f"photon-counting histogram at a {mean:g} e- mean, model", 8)
    save(figure, "histogram.png")


def plot_dark(run):
    samples = row_values(run, "dark_output")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, corner in enumerate(CORNERS):
        values = [value for where, found in samples.items() if where.split()[0] == corner for value in found]
        if not values:
            raise RunError(f"no dark_output samples at {corner}")
        offsets = np.linspace(-0.2, 0.2, len(values))
        axes.plot(index + offsets, values, "o", markersize=3, alpha=0.7)

        # mark the model's mean and 3 sigma of each chain
        parameters = model_parameters(run, corner)
        for chain, offset in (("r", 0.28), ("s", 0.34)):
            mean, sigma = parameters[f"model_dark_out_{chain}_v"], parameters[f"model_dark_sigma_{chain}_v"]
            axes.errorbar(index + offset, mean, yerr=3 * sigma, fmt="ks", markersize=3, capsize=2)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    finish(axes, "", "dark output (V)", "dark output, 16 samples x 2 chains; model mean, 3 sigma")
    save(figure, "dark_spread.png")


def write_records(run):
    """The datasheet's tables of range, full well and dynamic range, and of the dark spread, as a generated file."""
    charges = range_charges()
    lines = ["<!-- generated by doc/plots.py from a signoff run of signoff/readout.toml; do not edit -->", "",
             "| Corner | Linear range, range bench (e-) | Linear range, settled rows (e-) | Linear range, model (e-) "
             "| Full well, transistors (e-) | Full well, model (e-) | Read noise, model (e- rms) "
             "| Dynamic range, model (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = printed_figures(Path(run) / "spec" / "range" / corner / "run.log")
        parameters = model_parameters(run, corner)
        fir, _ = corner_curves(run, corner)
        cg, well, noise = fir[round(parameters["t_int_s"] * 1e6, 6)]
        lines.append(f"| {corner} | {figures['linear_range_e']:.0f} | {parameters['transistor_linear_range_e']:.0f} "
                     f"| {parameters['model_linear_range_e']:.0f} | {transistor_full_well(charges, figures):.0f} "
                     f"| {well:.0f} | {noise:.2f} | {records.dynamic_range_db(well, noise):.1f} |")

    # dark spread of each chain, model against the dark bench's samples
    samples = row_values(run, "dark_output")
    lines += ["", "| Corner | OUT_R spread, model (mV) | OUT_R spread, samples (mV) | OUT_S spread, model (mV) "
              "| OUT_S spread, samples (mV) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        parameters = model_parameters(run, corner)
        reset, signal = chain_samples(samples, corner)
        lines.append(f"| {corner} | {parameters['model_dark_sigma_r_v'] * 1e3:.2f} | {statistics.stdev(reset) * 1e3:.2f} "
                     f"| {parameters['model_dark_sigma_s_v'] * 1e3:.2f} | {statistics.stdev(signal) * 1e3:.2f} |")
    path = OUT / "records.md"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def chain_samples(samples, corner):
    """OUT_R and OUT_S of every sample at one corner; the dark bench prints OUT_R first."""
    found = {where: values for where, values in samples.items() if where.split()[0] == corner}
    if len(found) < 3:
        raise RunError(f"{len(found)} dark_output samples at {corner} are too few for a spread")
    if any(len(values) != 2 for values in found.values()):
        raise RunError(f"every dark_output sample at {corner} needs OUT_R and OUT_S")
    return [values[0] for values in found.values()], [values[1] for values in found.values()]


def main(argv):
    run = str(Path(argv[1]) if len(argv) > 1 else RUN)
    try:
        for plot in (plot_cds, plot_gain, plot_noise, plot_histogram, plot_dark, write_records):
            plot(run)
    except (RunError, KeyError, ValueError) as error:
        print(f"plots: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
