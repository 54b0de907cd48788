"""Model figures against the transistors"""
import json
import sys

from benches.blockbench import (READ_DELAY, ROOT, BenchError, cds_step, copy_deck, corner_from_env, error_pct,
                                iir_timing, run_blocks, run_ngspice, run_rows, signal_windows)
from benches.mismatch_bench import mismatch_probes, print_dark_prediction
from benches.noise_post import NoiseDataError, read_noise
from benches.timing import T_SEP_US
from model.histogram import MEAN_ELECTRONS, PEAKS_WANTED, noise_for_peaks, peak_count
from model.readout import conversion_gain, fir_gain
from model.records import linear_range

ELECTRONS = 50

NOTE = ("model figures are the model's estimates, from block benches at this corner: model_read_noise_e from its fit "
        "of the noise deck's FD-referred density, pch_peaks from its histogram at that noise, "
        "model_linear_range_e from the FD sweep of the bias bench")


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
    linear = linear_range(blocks.fd_levels, blocks.currents, bias["fd"], blocks.c_fd)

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
        "currents_a": blocks.currents, "iir_c_fir_f": iir_blocks.c_fir, "iir_c_iir_f": iir_blocks.c_iir,
        "t_iir_s": timing.t_iir, "iir_tail_s": timing.tail, "t_int_s": t_int, "t_gap_s": T_SEP_US * 1e-6 - t_int,
        "noise_fit": list(fit[:3]), "temp_c": noise_bias["temp_c"], "model_read_noise_e": model_noise,
        "transistor_read_noise_e": electrons["read_noise"], "model_cg_v_per_e": model,
        "transistor_cg_v_per_e": transistor, "model_linear_range_e": linear, **dark,
    }
    (corner.workdir / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
