#!/usr/bin/env python3
"""Row timing of the readout, written out as ngspice PWL clock sources.

Run `python3 benches/rowclocks.py` to rewrite benches/clocks/*.sp, or give another folder.
"""
import sys
from pathlib import Path

ROW_US = 44.0
EDGE_US = 0.005
RESET_EDGE_US = 0.5
SKEW_GAP_US = 0.1
T_IIR_US = 0.4

# FIR row, in us from the row start
FIR = {
    "t_cs1": (0.0, 2.0),
    "t_reset": (2.5, 7.5),
    "t_azsw": (2.4, 8.2),
    "t_cb2": (8.5, 11.2),
    "t_cs2": (9.0, 11.0),
    "window_r": (11.5, 25.5),
    "transfer": (25.5, 27.5),
    "window_s": (27.5, 41.5),
}


def windows(mode):
    """Reset-chain and signal-chain windows; FIR+IIR mode runs M = 10 periods of T_IIR."""
    if mode not in ("fir", "iir"):
        raise ValueError(f"unknown mode {mode!r}: fir or iir")
    if mode == "fir":
        return FIR["window_r"], FIR["window_s"]
    length = 10 * T_IIR_US
    start_r = FIR["window_r"][0]
    start_s = FIR["window_s"][0]
    return (start_r, start_r + length), (start_s, start_s + length)


def pulses(highs, edge=EDGE_US, level="vdd"):
    """PWL points for a clock that is high over each (start, stop) in us; touching spans merge."""
    merged = []
    for start, stop in sorted(highs):
        if merged and start <= merged[-1][1] + edge:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    high = "{%s}" % level
    points = [(0.0, high if merged and merged[0][0] <= 0 else "0")]
    for start, stop in merged:
        if start > 0:
            points += [(start, "0"), (start + edge, high)]
        points += [(stop, high), (stop + edge, "0")]
    return points


def pwl(name, node, points):
    text = " ".join(f"{time:.4f}u {value}" for time, value in points)
    return f"V{name} {node} 0 PWL({text})"


def row_select(rows, mode, toggle):
    """PWL points of the row select: held on, or taken at each row start and let go after the last park."""
    last = rows * ROW_US
    if not toggle:
        return pulses([(0.0, last)])

    # select at each t0 and deselect once park holds COL after the signal window
    release = windows(mode)[1][1] + 2 * SKEW_GAP_US
    points = []
    for row in range(rows):
        base = row * ROW_US
        points += [(base, "0"), (base + EDGE_US, "{vdd}"), (base + release, "{vdd}"), (base + release + EDGE_US, "0")]
    return points


def row_clocks(rows, mode="fir", toggle=False):
    """Every bench-side clock for a number of rows in one mode; toggle lets the row go between rows."""
    window_r, window_s = windows(mode)
    every = lambda span: [(span[0] + row * ROW_US, span[1] + row * ROW_US) for row in range(rows)]
    last = rows * ROW_US

    # park whenever COL is neither sampled by the reset loop nor integrated
    park = []
    for row in range(rows):
        base = row * ROW_US
        park += [(base, base + FIR["t_reset"][0]),
                 (base + FIR["t_cb2"][0], base + window_r[0]),
                 (base + window_r[1] + SKEW_GAP_US, base + window_s[0]),
                 (base + window_s[1] + SKEW_GAP_US, base + ROW_US)]

    # chain resets end 0.2 us before their window
    reset_r = [(row * ROW_US, row * ROW_US + window_r[0] - 0.2) for row in range(rows)]
    reset_s = [(row * ROW_US, row * ROW_US + window_s[0] - 0.2) for row in range(rows)]

    # phi_cs samples VB1, then VB2
    phi_cs = every(FIR["t_cs1"]) + every(FIR["t_cs2"])
    phi_cs.sort()

    # reset ramps over 0.5 us at both edges
    reset = every((FIR["t_reset"][0], FIR["t_reset"][1] + RESET_EDGE_US))
    lines = [
        pwl("selrow", "ck_selrow", row_select(rows, mode, toggle)),
        pwl("rst_n", "ck_rst_n", [(0.0, "{vdd}")] + [point for start, stop in reset for point in
            ((start, "{vdd}"), (start + RESET_EDGE_US, "0"), (stop - RESET_EDGE_US, "0"), (stop, "{vdd}"))]),
        pwl("azsw", "ck_azsw", pulses(every(FIR["t_azsw"]))),
        pwl("park", "ck_park", pulses(park)),
        pwl("phi_cs", "ck_phi_cs", pulses(phi_cs)),
        pwl("cb2", "ck_cb2", pulses(every(FIR["t_cb2"]))),
        pwl("sel_r", "ck_sel_r", pulses(every(window_r))),
        pwl("sel_s", "ck_sel_s", pulses(every(window_s))),
        pwl("rst_r", "ck_rst_r", pulses(reset_r)),
        pwl("rst_s", "ck_rst_s", pulses(reset_s)),
        pwl("mode", "ck_mode", pulses([(0.0, last)] if mode == "iir" else [])),
    ]

    # IIR clocks run in their own chain's window only: empty C_IIR, then share it
    for chain, window in (("r", window_r), ("s", window_s)):
        empty, share = [], []
        if mode == "iir":
            for row in range(rows):
                start = window[0] + row * ROW_US
                for period in range(10):
                    begin = start + period * T_IIR_US
                    empty.append((begin + 0.02, begin + 0.17))
                    share.append((begin + 0.22, begin + 0.37))
        lines.append(pwl(f"iirrst_{chain}", f"ck_iirrst_{chain}", pulses(empty)))
        lines.append(pwl(f"iirsh_{chain}", f"ck_iirsh_{chain}", pulses(share)))
    return lines


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent / "clocks"
    folder.mkdir(parents=True, exist_ok=True)
    for name, rows, mode, toggle in (("fir1", 1, "fir", False), ("fir2", 2, "fir", False), ("fir3", 3, "fir", False),
                                     ("fir6", 6, "fir", False), ("iir1", 1, "iir", False), ("fir2row", 2, "fir", True)):
        select = ", row let go between rows" if toggle else ""
        header = [f"* Row clocks, {rows} row(s), {mode} mode{select}",
                  "* generated by benches/rowclocks.py; edit that file, not this one"]
        (folder / f"{name}.sp").write_text("\n".join(header + row_clocks(rows, mode, toggle)) + "\n")
        print(f"wrote {folder / name}.sp")


if __name__ == "__main__":
    main()
