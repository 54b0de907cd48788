"""FIR+IIR gain of the transistors against the closed form."""
import sys

from benches.blockbench import (READ_DELAY, BenchError, cds_step, corner_from_env, error_pct, iir_timing,
                                run_blocks, run_rows, signal_windows)
from model.readout import conversion_gain, iir_gain, share_ratio

ELECTRONS = 50


def main():
    corner = corner_from_env()
    clocks, text, (window,) = signal_windows("iir1.sp", 1)
    timing = iir_timing(text, window)

    # run a dark row and a charged row, each from power-up
    middle = (window[0] + window[1]) / 2
    read = window[1] + READ_DELAY
    outputs = {"out_r": ("out_r", read), "out_s": ("out_s", read)}
    bias_probes = {"fd_bias": ("fd", middle), "g4_bias": ("xcore.g4", middle), "col_bias": ("col", middle)}
    dark = run_rows(corner, "iir_dark", clocks, 0, window, {**bias_probes, **outputs})
    charged = run_rows(corner, "iir_charged", clocks, ELECTRONS, window, outputs)
    transistor = cds_step((dark["out_r"], dark["out_s"]), (charged["out_r"], charged["out_s"]), ELECTRONS)

    # measure the blocks at the dark row's mid-window bias, with C_B switched in
    bias = {"fd": dark["fd_bias"], "g4": dark["g4_bias"], "col": dark["col_bias"]}
    blocks = run_blocks(corner, "iir_blocks", bias, mode_high=True)
    gain = iir_gain(blocks.gm, timing.t_iir, blocks.c_fir, blocks.c_iir, timing.periods, timing.tail)
    model = conversion_gain(gain, blocks.c_fd)

    print(f"gain_error_pct = {error_pct(transistor, model):.3f}")
    print(f"model_cg_uv_per_e = {model * 1e6:.3f}")
    print(f"transistor_cg_uv_per_e = {transistor * 1e6:.3f}")
    print(f"gm_us = {blocks.gm * 1e6:.4f}")
    print(f"c_fd_eff_ff = {blocks.c_fd * 1e15:.4f}")
    print(f"c_fir_eff_pf = {blocks.c_fir * 1e12:.5f}")
    print(f"c_iir_eff_ff = {blocks.c_iir * 1e15:.3f}")
    print(f"alpha = {share_ratio(blocks.c_fir, blocks.c_iir):.5f}")
    print(f"periods = {timing.periods}")
    print(f"t_iir_ns = {timing.t_iir * 1e9:.2f}")
    print(f"tail_ns = {timing.tail * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"iir bench failed: {error}", file=sys.stderr)
        sys.exit(1)
