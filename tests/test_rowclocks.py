"""Row clock timing rules."""
import re
import sys
from pathlib import Path

import pytest

from benches import rowclocks


def waveforms(lines, vdd=1.8):
    """{clock name: (times in us, volts)} from the generated PWL lines."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"V(\w+) \w+ 0 PWL\((.*)\)", line)
        if not match:
            raise ValueError(f"not a PWL clock: {line!r}")
        words = match[2].split()
        if len(words) % 2:
            raise ValueError(f"odd PWL list in {match[1]}")
        times = [float(word.rstrip("u")) for word in words[0::2]]
        volts = [vdd if word == "{vdd}" else float(word) for word in words[1::2]]
        found[match[1]] = (times, volts)
    return found


def level(wave, time):
    times, volts = wave
    if time <= times[0]:
        return volts[0]
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return volts[-1]


def spans_high(wave, threshold=0.05):
    """(start, stop) of each stretch where the clock is above threshold, sampled every 5 ns."""
    times = wave[0]
    spans, start, step = [], None, 0.005
    for index in range(int(times[-1] / step) + 2):
        time = index * step
        high = level(wave, time) > threshold
        if high and start is None:
            start = time
        if not high and start is not None:
            spans.append((start, time))
            start = None
    if start is not None:
        spans.append((start, times[-1]))
    return spans


@pytest.fixture(params=[(1, "fir", False), (3, "fir", False), (1, "iir", False), (2, "fir", True), (2, "iir", True)])
def clocks(request):
    rows, mode, toggle = request.param
    return waveforms(rowclocks.row_clocks(rows, mode, toggle)), rows, mode


def test_times_increase(clocks):
    waves, _, _ = clocks
    for name, (times, _) in waves.items():
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_window_lengths(clocks):
    waves, rows, mode = clocks
    expected = 14.0 if mode == "fir" else 4.0
    for chain in ("sel_r", "sel_s"):
        spans = spans_high(waves[chain], threshold=0.9)
        assert len(spans) == rows
        for start, stop in spans:
            assert stop - start == pytest.approx(expected, abs=0.02)


def test_park_waits_after_select(clocks):
    waves, _, _ = clocks
    for chain in ("sel_r", "sel_s"):
        for _, stop in spans_high(waves[chain]):
            park_starts = [start for start, _ in spans_high(waves["park"]) if start >= stop - 1e-9]
            assert park_starts and park_starts[0] - stop >= rowclocks.SKEW_GAP_US - 0.006


def reset_spans(waves, vdd=1.8):
    """(start, stop) of each stretch where the pixel reset conducts at all, RST_N below VDD."""
    times, volts = waves["rst_n"]
    return spans_high((times, [vdd - volt for volt in volts]), threshold=1e-9)


def test_park_and_cb2_off_while_reset_conducts(clocks):
    waves, _, _ = clocks
    for start, stop in reset_spans(waves):
        for name in ("park", "cb2"):
            for time in (start + 0.001, (start + stop) / 2, stop - 0.001):
                assert level(waves[name], time) == 0, (name, time)
        # both park and cb2 wait 0.5 us after the reset has ramped off
        assert level(waves["park"], stop + 0.49) == 0
        assert level(waves["cb2"], stop + 0.49) == 0


def test_auto_zero_line_joined_through_each_reset(clocks):
    waves, rows, _ = clocks
    joined = spans_high(waves["azsw"], threshold=0.9)
    resets = reset_spans(waves)
    print(f"line joined {joined}, reset {resets}")
    assert len(joined) == len(resets) == rows
    for (start, stop), (low, high) in zip(joined, resets):
        # joined before the reset starts to close and until it has fully opened
        assert start <= low - 0.05 and stop >= high + 0.1
        # and only while COL is not integrating
        for chain in ("sel_r", "sel_s"):
            assert all(stop <= a or b <= start for a, b in spans_high(waves[chain]))


def test_chain_reset_open_through_its_window(clocks):
    waves, _, _ = clocks
    for chain in ("r", "s"):
        for start, stop in spans_high(waves[f"sel_{chain}"]):
            # the reset has opened before the window and stays open to its end
            for time in (start - 0.1, start, (start + stop) / 2, stop):
                assert level(waves[f"rst_{chain}"], time) == 0, (chain, time)


def test_unknown_mode_fails():
    with pytest.raises(ValueError, match="mode"):
        rowclocks.row_clocks(1, "cds")


def test_second_sample_inside_cb2(clocks):
    waves, _, _ = clocks
    cb2 = spans_high(waves["cb2"])
    samples = spans_high(waves["phi_cs"])
    inside = [span for span in samples if any(low <= span[0] and span[1] <= high for low, high in cb2)]
    assert len(inside) == len(cb2) > 0


def test_iir_clocks_never_overlap(clocks):
    waves, rows, mode = clocks
    for chain in ("r", "s"):
        empty = spans_high(waves[f"iirrst_{chain}"])
        share = spans_high(waves[f"iirsh_{chain}"])
        assert len(empty) == len(share) == (10 * rows if mode == "iir" else 0)
        for a, b in empty:
            for c, d in share:
                assert b <= c or d <= a


@pytest.mark.parametrize("rows", [1, 2])
def test_iir_clocks_inside_own_window(rows):
    waves = waveforms(rowclocks.row_clocks(rows, "iir"))
    for chain in ("r", "s"):
        windows = spans_high(waves[f"sel_{chain}"])
        for start, stop in spans_high(waves[f"iirsh_{chain}"]):
            assert any(low <= start and stop <= high + 0.01 for low, high in windows)


@pytest.mark.parametrize("rows", [1, 3])
def test_held_row_never_lets_go(rows):
    waves = waveforms(rowclocks.row_clocks(rows, "fir"))
    spans = spans_high(waves["selrow"], threshold=0.9)
    assert len(spans) == 1
    assert spans[0][0] == 0.0
    assert spans[0][1] == pytest.approx(rows * rowclocks.ROW_US, abs=0.01)


@pytest.mark.parametrize("rows, mode", [(1, "fir"), (2, "fir"), (3, "fir"), (2, "iir")])
def test_toggled_row_taken_at_each_row_start(rows, mode):
    waves = waveforms(rowclocks.row_clocks(rows, mode, toggle=True))
    selrow = waves["selrow"]
    print(f"{rows} {mode} row(s): selected spans {spans_high(selrow, threshold=0.9)}")
    assert level(selrow, 0.0) == 0
    spans = spans_high(selrow, threshold=0.9)
    assert len(spans) == rows
    for row, (start, _) in enumerate(spans):
        assert start == pytest.approx(row * rowclocks.ROW_US, abs=rowclocks.EDGE_US + 0.006)


@pytest.mark.parametrize("rows, mode", [(2, "fir"), (3, "fir"), (2, "iir")])
def test_toggled_row_held_while_the_row_needs_it(rows, mode):
    waves = waveforms(rowclocks.row_clocks(rows, mode, toggle=True))
    selected = spans_high(waves["selrow"], threshold=0.9)
    for low, high in reset_spans(waves):
        assert any(start <= low and high <= stop for start, stop in selected), ("reset", low, high)
    for name in ("sel_r", "sel_s", "iirsh_r", "iirsh_s"):
        for low, high in spans_high(waves[name]):
            assert any(start <= low and high <= stop for start, stop in selected), (name, low, high)


@pytest.mark.parametrize("rows, mode", [(2, "fir"), (3, "fir"), (2, "iir")])
def test_toggled_row_let_go_only_while_parked(rows, mode):
    waves = waveforms(rowclocks.row_clocks(rows, mode, toggle=True))
    selected = spans_high(waves["selrow"], threshold=0.05)
    for row, (_, stop) in enumerate(selected):
        # park has held COL for at least the skew gap when the row goes
        for time in (stop - rowclocks.SKEW_GAP_US + 0.01, stop, stop + 0.01):
            assert level(waves["park"], time) > 0.9 * 1.8, (row, time)
        # and the row stays let go until the next row start
        following = (row + 1) * rowclocks.ROW_US
        for time in (stop + 0.01, (stop + following) / 2, following - 0.001):
            assert level(waves["selrow"], time) == 0 or time >= rows * rowclocks.ROW_US


def test_garbled_clock_line_fails():
    with pytest.raises(ValueError):
        waveforms(["Vpark ck_park 0 PWL(0u 0 1u)"])
    with pytest.raises(ValueError):
        waveforms(["Rpark ck_park park 1k"])


# row times for the decks

def timing_values():
    """{name: seconds} of the generated .param lines, and the names made control-section vectors."""
    lines = rowclocks.timing_params()
    values = {}
    for line in lines:
        match = re.fullmatch(r"\.param (\w+)=([-+.\deE]+)(u?)", line)
        if match:
            values[match[1]] = float(match[2]) * (1e-6 if match[3] else 1)
    vectors = {match[1] for match in (re.fullmatch(r"\.csparam (\w+)=\{(\w+)\}", line) for line in lines) if match}
    return values, vectors


def test_every_row_time_reaches_the_control_section():
    values, vectors = timing_values()
    print(f"{len(values)} parameters, {len(vectors)} vectors")
    assert len(values) == len([line for line in rowclocks.timing_params() if line.startswith(".param")])
    assert vectors == set(values)


def test_row_times_sit_where_the_clocks_put_them():
    values, _ = timing_values()
    waves = waveforms(rowclocks.row_clocks(1, "fir"))
    us = {name: value * 1e6 for name, value in values.items()}

    # auto-zero sample while the reset is fully on
    assert level(waves["rst_n"], us["t_az"]) == 0
    assert level(waves["rst_n"], us["t_az"] + us["t_lead"] + 0.01) > 0

    # PHI_CS opens at each held sample
    for name in ("t_cs1", "t_cs2"):
        assert level(waves["phi_cs"], us[name]) == pytest.approx(1.8)
        assert level(waves["phi_cs"], us[name] + 0.01) == 0

    # and closes for the second sample at t_cs2_start
    assert level(waves["phi_cs"], us["t_cs2_start"] - 0.01) == 0
    assert level(waves["phi_cs"], us["t_cs2_start"] + 0.01) == pytest.approx(1.8)

    # outputs read after the signal window, before the next row resets the chains
    assert level(waves["sel_s"], us["t_read"]) == 0
    assert level(waves["park"], us["t_read"]) == pytest.approx(1.8)
    assert us["t_win_s"] + us["t_int"] < us["t_read"] < us["t_row"]

    # charge lands between the windows
    assert us["t_win_r"] + us["t_int"] < us["t_charge"]
    assert us["t_charge"] + us["t_charge_len"] + us["t_charge_edge"] < us["t_win_s"]


def test_release_is_where_the_toggled_row_lets_go():
    values, _ = timing_values()
    selected = spans_high(waveforms(rowclocks.row_clocks(2, "fir", toggle=True))["selrow"], threshold=0.9)
    print(f"row let go at {[stop for _, stop in selected]} us")
    assert selected[0][1] == pytest.approx(values["t_release"] * 1e6, abs=0.01)


def test_held_row_keeps_vb2_to_the_end():
    held = waveforms(rowclocks.row_clocks(3, "fir", toggle=True, hold=True))
    plain = waveforms(rowclocks.row_clocks(3, "fir", toggle=True))
    end = 3 * rowclocks.ROW_US
    print(f"held cb2 {spans_high(held['cb2'])}, phi_cs {spans_high(held['phi_cs'])}")

    # only the last row's CB2 and second PHI_CS slot change, and they stay high to the end
    for name in ("cb2", "phi_cs"):
        held_spans, plain_spans = spans_high(held[name]), spans_high(plain[name])
        assert len(held_spans) == len(plain_spans)
        assert held_spans[:-1] == plain_spans[:-1]
        assert held_spans[-1][0] == plain_spans[-1][0]
        assert plain_spans[-1][1] < end - 30
        assert held_spans[-1][1] == pytest.approx(end, abs=0.01)
    for name in set(plain) - {"cb2", "phi_cs"}:
        assert held[name] == plain[name], name
