"""Model figures against the transistors"""
import json
import sys

import numpy as np

from benches.blockbench import (READ_DELAY, ROOT, BenchError, cds_step, copy_deck, corner_from_env, error_pct,
                                iir_timing, run_blocks, run_charged_rows, run_ngspice, run_rows, signal_windows)
from benches.mismatch_bench import mismatch_probes, print_dark_prediction
from benches.noise_post import NoiseDataError, read_noise
from benches.timing import T_SEP_US
from model.histogram import MEAN_ELECTRONS, PEAKS_WANTED, noise_for_peaks, peak_count
from model.readout import conversion_gain, fir_gain
from model.records import column_transfer, linear_range, row_linear_range

ELECTRONS = 50
# range rows: a start-up row, a dark row and these charges
# the first row after start-up reads its dark CDS 0.04 mV off the settled one at tt, 0.5% of the 10 e- step,
# so the steps are taken against the second row
RANGE_CHARGES = (10, 100, 300, 1000)

NOTE = ("model figures are the model's estimates, from block benches at this corner: model_read_noise_e from its fit "
        "of the noise deck's FD-referred density, pch_peaks from its histogram at that noise, "
        "model_linear_range_e from the FD and COL sweep of the bias bench, with COL following the output through the "
        "window, and model_linear_range_held_col_e from the same sweep with COL held at its mid-window level")


def held_col(transfer, col, c_fir):
    """The same transfer with COL held at col: every COL level carries the current found there, on C_FIR,eff."""
    row = [np.interp(col, transfer.col_levels, column) for column in transfer.currents.T]
    levels = transfer.col_levels[[0, -1]]
    return column_transfer(transfer.fd_levels, levels, [row, row], [c_fir, c_fir], transfer.fd_bias, transfer.c_fd)


def transistor_linear_range(corner):
    """Linear range of the transistors from CDS steps of RANGE_CHARGES rows against a settled dark row."""
    clocks, _, windows = signal_windows("fir6.sp", len(RANGE_CHARGES) + 2)
    charges = [0, 0, *RANGE_CHARGES]
    probes = {}
    for row, window in enumerate(windows):
        probes[f"out_r{row}"] = ("out_r", window[1] + READ_DELAY)
        probes[f"out_s{row}"] = ("out_s", window[1] + READ_DELAY)
    rows = run_charged_rows(corner, "model_range", clocks, list(zip(windows, charges)), probes)
    dark = rows["out_s1"] - rows["out_r1"]
    print(f"range_startup_cds_shift_mv = {(dark - rows['out_s0'] + rows['out_r0']) * 1e3:.4f}")
    steps = [rows[f"out_s{row}"] - rows[f"out_r{row}"] - dark for row in range(2, len(windows))]
    for electrons, step in zip(RANGE_CHARGES, steps):
        print(f"range_step_mv_{electrons} = {step * 1e3:.4f}")
    return row_linear_range(RANGE_CHARGES, steps)


def main():
    corner = corner_from_env()
    clocks, _, signal = signal_windows("fir2.sp", 2)

    # run a dark row, then a charged row, as the conversion-gain deck does
    middle = (signal[0][0] + signal[0][1]) / 2
    reads = [window[1] + READ_DELAY for window in signal]
    probes = {"fd_bias": ("fd", middle), "g4_bias": ("xcore.g4", middle), "col_bias": ("col", middle),
              "vref": ("vref", middle)}
    probes.update(mismatch_probes())
    for row, time in enumerate(reads, 1):
        probes[f"out_r{row}"] = ("out_r", time)
        probes[f"out_s{row}"] = ("out_s", time)
    rows = run_rows(corner, "model_rows", clocks, ELECTRONS, signal[1], probes)
    transistor = cds_step((rows["out_r1"], rows["out_s1"]), (rows["out_r2"], rows["out_s2"]), ELECTRONS)

    # measure the blocks at the dark row's mid-window bias
    bias = {"fd": rows["fd_bias"], "g4": rows["g4_bias"], "col": rows["col_bias"]}
    blocks = run_blocks(corner, "model_blocks", bias, mode_high=False, sweep=True)
    t_int = signal[1][1] - signal[1][0]
    model = conversion_gain(fir_gain(blocks.gm, t_int, blocks.c_fir), blocks.c_fd)
    transfer = column_transfer(blocks.fd_levels, blocks.col_levels, blocks.currents, blocks.capacitances,
                               bias["fd"], blocks.c_fd)
    linear = linear_range(transfer, rows["vref"], t_int)
    held = held_col(transfer, bias["col"], blocks.c_fir)
    linear_held = linear_range(held, rows["vref"], t_int)

    # run the transistors' range rows
    transistor_linear = transistor_linear_range(corner)

    # measure C_FIR and C_IIR of FIR+IIR mode
    _, iir_text, (iir_window,) = signal_windows("iir1.sp", 1)
    timing = iir_timing(iir_text, iir_window)
    iir_blocks = run_blocks(corner, "model_iir_blocks", bias, mode_high=True)

    # fit the noise deck's density at this corner and read its histogram
    run_ngspice(copy_deck(corner, ROOT / "benches" / "noise.sp", "model_noise"))
    try:
        electrons, noise_bias, _, fit = read_noise(corner.workdir, t_int)
    except NoiseDataError as error:
        raise BenchError(f"noise deck: {error}") from None
    model_noise = electrons["model_read_noise"]
    peaks = peak_count(MEAN_ELECTRONS, model_noise)
    noise_for_three = noise_for_peaks(MEAN_ELECTRONS, PEAKS_WANTED)

    print(f"cds_gain_error_pct = {error_pct(transistor, model):.3f}")
    print(f"model_cg_uv_per_e = {model * 1e6:.2f}")
    print(f"transistor_cg_uv_per_e = {transistor * 1e6:.2f}")
    print(f"gm_us = {blocks.gm * 1e6:.4f}")
    print(f"c_fd_eff_ff = {blocks.c_fd * 1e15:.4f}")
    print(f"c_fir_eff_pf = {blocks.c_fir * 1e12:.5f}")
    print(f"t_int_us = {t_int * 1e6:.4f}")
    print(f"fd_bias_v = {bias['fd']:.4f}")
    print(f"col_bias_v = {bias['col']:.4f}")
    print(f"model_linear_range_e = {linear:.0f}")
    print(f"model_linear_range_held_col_e = {linear_held:.0f}")
    print(f"transistor_linear_range_e = {transistor_linear:.1f}")
    print(f"linear_range_error_pct = {abs(linear / transistor_linear - 1) * 100:.2f}")
    print(f"model_read_noise_e = {model_noise:.4f}")
    print(f"transistor_read_noise_e = {electrons['read_noise']:.4f}")
    print(f"pch_mean_e = {MEAN_ELECTRONS:.1f}")
    print(f"pch_peaks = {peaks}")
    print(f"pch_noise_for_three_peaks_e = {noise_for_three:.3f}")
    print(NOTE)

    # predict the dark level's spread from the mismatch block benches
    dark = print_dark_prediction(corner, clocks, rows, blocks.c_fir, t_int)

    # keep the model's parameters for the datasheet's curves
    parameters = {
        "corner": corner.name, "vref_v": rows["vref"], "gm_s": blocks.gm, "c_fd_f": blocks.c_fd,
        "c_fir_f": blocks.c_fir, "i_net_a": blocks.i_col, "fd_bias_v": bias["fd"], "fd_levels_v": blocks.fd_levels,
        "col_levels_v": blocks.col_levels, "currents_a": blocks.currents, "col_capacitances_f": blocks.capacitances,
        "iir_c_fir_f": iir_blocks.c_fir, "iir_c_iir_f": iir_blocks.c_iir,
        "t_iir_s": timing.t_iir, "iir_tail_s": timing.tail, "t_int_s": t_int, "t_gap_s": T_SEP_US * 1e-6 - t_int,
        "noise_fit": list(fit[:3]), "temp_c": noise_bias["temp_c"], "model_read_noise_e": model_noise,
        "transistor_read_noise_e": electrons["read_noise"], "model_cg_v_per_e": model,
        "transistor_cg_v_per_e": transistor, "model_linear_range_e": linear,
        "model_linear_range_held_col_e": linear_held, "transistor_linear_range_e": transistor_linear, **dark,
    }
    (corner.workdir / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
