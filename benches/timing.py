"""Row timing of the readout"""

ROW_US = 44.0
EDGE_US = 0.005
RESET_EDGE_US = 0.5
SKEW_GAP_US = 0.1
T_IIR_US = 0.4
IIR_PERIODS = 10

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
    "wclk": (41.7, 43.9),
}

# search rows: LO and HI must be valid at the logic's input by this time, and the logic takes them at its row strobe
FLAGS_VALID_US = 43.0
ROW_STROBE_US = 43.6

# FIR windows
T_INT_US = FIR["window_r"][1] - FIR["window_r"][0]
T_SEP_US = FIR["window_s"][0] - FIR["window_r"][0]

# bench charge pulse: it ends this long before the signal window opens
CHARGE_LEAD_US = 0.5
CHARGE_LENGTH_US = 1.0
CHARGE_EDGE_US = 0.05

# outputs are read this long after the signal window closes, before the next row resets the chains
READ_DELAY_US = 2.0

# a probe that must see a level before an edge samples this long ahead of it
PROBE_LEAD_US = 0.1


def windows(mode):
    """Reset-chain and signal-chain windows; FIR+IIR mode runs IIR_PERIODS periods of T_IIR."""
    if mode not in ("fir", "iir"):
        raise ValueError(f"unknown mode {mode!r}: fir or iir")
    if mode == "fir":
        return FIR["window_r"], FIR["window_s"]
    length = IIR_PERIODS * T_IIR_US
    start_r = FIR["window_r"][0]
    start_s = FIR["window_s"][0]
    return (start_r, start_r + length), (start_s, start_s + length)


def release(mode):
    """Time from the row start at which a toggled row is let go, once park has held COL for a skew gap."""
    return windows(mode)[1][1] + 2 * SKEW_GAP_US
