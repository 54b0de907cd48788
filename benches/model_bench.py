"""Model CDS gain against the transistors."""
import sys

from benches.blockbench import (CLOCKS, READ_DELAY, BenchError, cds_step, clock_spans, corner_from_env,
                          error_pct, run_blocks, run_rows)
from benches.mismatch_bench import mismatch_probes, print_dark_prediction
from model.readout import conversion_gain, fir_gain

ELECTRONS = 50


def main():
    corner = corner_from_env()
    clocks = CLOCKS / "fir2.sp"
    text = clocks.read_text()
    signal = clock_spans(text, "Vsel_s")
    if len(signal) != 2:
        raise BenchError(f"{clocks.name} must hold a dark row and a charged row, found {len(signal)} signal windows")

    # run a dark row, then a charged row, as the conversion-gain deck does
    middle = (signal[0][0] + signal[0][1]) / 2
    reads = [window[1] + READ_DELAY for window in signal]
    probes = {"fd_bias": ("fd", middle), "g4_bias": ("xcore.g4", middle), "col_bias": ("col", middle)}
    probes.update(mismatch_probes())
    for row, time in enumerate(reads, 1):
        probes[f"out_r{row}"] = ("out_r", time)
        probes[f"out_s{row}"] = ("out_s", time)
    rows = run_rows(corner, "model_rows", clocks, ELECTRONS, signal[1], probes)
    transistor = cds_step((rows["out_r1"], rows["out_s1"]), (rows["out_r2"], rows["out_s2"]), ELECTRONS)

    # measure the blocks at the dark row's mid-window bias
    bias = {"fd": rows["fd_bias"], "g4": rows["g4_bias"], "col": rows["col_bias"]}
    blocks = run_blocks(corner, "model_blocks", bias, mode_high=False)
    t_int = signal[1][1] - signal[1][0]
    model = conversion_gain(fir_gain(blocks.gm, t_int, blocks.c_fir), blocks.c_fd)

    print(f"cds_gain_error_pct = {error_pct(transistor, model):.3f}")
    print(f"model_cg_uv_per_e = {model * 1e6:.2f}")
    print(f"transistor_cg_uv_per_e = {transistor * 1e6:.2f}")
    print(f"gm_us = {blocks.gm * 1e6:.4f}")
    print(f"c_fd_eff_ff = {blocks.c_fd * 1e15:.4f}")
    print(f"c_fir_eff_pf = {blocks.c_fir * 1e12:.5f}")
    print(f"t_int_us = {t_int * 1e6:.4f}")
    print(f"fd_bias_v = {bias['fd']:.4f}")
    print(f"col_bias_v = {bias['col']:.4f}")

    # predict the dark level's spread from the mismatch block benches
    print_dark_prediction(corner, clocks, rows, blocks.c_fir, t_int)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
