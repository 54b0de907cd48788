"""Block bench templates on a stand-in column with known values."""
from pathlib import Path

import pytest

from benches import blockbench as blocks
from benches.blockbench import BenchError, Corner, cds_step, clock_spans, run_blocks, run_rows

STAND_IN_ROOT = Path(__file__).resolve().parent / "cases" / "blocks"
ELECTRON = 1.602176634e-19

VALUES = {"gm": 2e-6, "c_fd": 4e-15, "fd_rest": 0.90, "c_wire": 0.2e-12, "i_net": 200e-9, "col_rest": 0.55,
          "g_sink": 1e-6, "g4_rest": 0.78, "c_r": 1.7e-12, "c_iir_r": 150e-15, "c_a": 1.2e-12, "c_b": 1.8e-12,
          "c_iir": 100e-15, "out_gain": 10.0}
BIAS = {"fd": 0.95, "g4": 0.80, "col": 0.55}


@pytest.fixture
def corner(folder, monkeypatch):
    """A corner whose header and netlist set the stand-in's values, with the templates' root on the stand-in."""
    monkeypatch.setattr(blocks, "ROOT", STAND_IN_ROOT)
    return lambda **changes: make_corner(folder, {**VALUES, **changes})


def make_corner(folder, values):
    header = folder / "header.spice"
    header.write_text("* stand-in header\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* stand-in values\n" + "".join(f".param {name}={value:.6g}\n" for name, value in values.items()))
    return Corner("tt", header, netlist, folder)


def expected_current(values=VALUES, bias=BIAS):
    """COL's net current at the held bias: the sink and pixel take theirs about their rest levels."""
    return (values["i_net"] - values["gm"] * (bias["fd"] - values["fd_rest"])
            - values["g_sink"] * (bias["g4"] - values["g4_rest"]) + (values["col_rest"] - bias["col"]) / 1e6)


# bias.sp through run_blocks

@pytest.mark.parametrize("mode_high, c_fir", [(False, 1.2e-12 + 0.2e-12), (True, 3.0e-12 + 0.2e-12)])
def test_blocks_known_answer(corner, mode_high, c_fir):
    found = run_blocks(corner(), "blocks_check", BIAS, mode_high=mode_high)
    print(f"MODE {'high' if mode_high else 'low'}: {found}")
    assert found.gm * 1e6 == pytest.approx(VALUES["gm"] * 1e6, rel=1e-4)
    assert found.c_fd * 1e15 == pytest.approx(VALUES["c_fd"] * 1e15, rel=1e-4)
    assert found.c_fir * 1e12 == pytest.approx(c_fir * 1e12, rel=1e-4)
    assert found.c_iir * 1e15 == pytest.approx(VALUES["c_iir"] * 1e15, rel=1e-3)
    assert found.i_col * 1e9 == pytest.approx(expected_current() * 1e9, rel=1e-4)


def test_blocks_follow_the_held_bias(corner):
    bias = {"fd": 0.92, "g4": 0.76, "col": 0.55}
    found = run_blocks(corner(), "blocks_bias", bias, mode_high=False)
    print(f"i_col {found.i_col:.4g} A at {bias}")
    assert found.i_col * 1e9 == pytest.approx(expected_current(bias=bias) * 1e9, rel=1e-4)


def test_blocks_sweep_follows_the_pixel(corner):
    found = run_blocks(corner(), "blocks_sweep", BIAS, mode_high=False, sweep=True)
    levels, currents = found.fd_levels, found.currents
    print(f"{len(levels)} FD levels from {levels[0]:.4f} to {levels[-1]:.4f} V at {len(found.col_levels)} COL levels")
    assert levels == sorted(levels) and len(set(levels)) == len(levels)
    assert levels[0] == pytest.approx(BIAS["fd"] - blocks.SWEEP_SPAN, abs=1e-6)
    assert levels[-1] > BIAS["fd"]
    assert found.col_levels == blocks.col_levels() and len(currents) == len(found.col_levels)
    for row in currents:
        slope = (row[-1] - row[0]) / (levels[-1] - levels[0])
        assert slope * 1e6 == pytest.approx(-VALUES["gm"] * 1e6, rel=1e-3)
    assert found.i_col * 1e9 == pytest.approx(expected_current() * 1e9, rel=1e-4)


def test_blocks_sweep_follows_col(corner):
    # the stand-in's COL rest resistor takes 1 uA for each volt of COL, and C_A with the wire is 1.4 pF at every level
    found = run_blocks(corner(), "blocks_col", BIAS, mode_high=False, sweep=True)
    at_bias = [row[-1] for row in found.currents]
    slope = (at_bias[-1] - at_bias[0]) / (found.col_levels[-1] - found.col_levels[0])
    print(f"COL slope {slope * 1e6:.4f} uA/V, capacitances {found.capacitances}")
    assert slope * 1e6 == pytest.approx(-1.0, rel=1e-4)
    assert found.capacitances == [pytest.approx(1.4e-12, rel=1e-4)] * len(found.col_levels)
    assert found.i_col * 1e9 == pytest.approx(expected_current() * 1e9, rel=1e-4)


def test_missing_pixel_fails(corner):
    with pytest.raises(BenchError, match="gm"):
        run_blocks(corner(gm=0), "blocks_no_pixel", BIAS, mode_high=False)


def test_missing_iir_capacitor_fails(corner):
    with pytest.raises(BenchError, match="C_IIR"):
        run_blocks(corner(c_iir=0), "blocks_no_iir", BIAS, mode_high=False)


# row.sp through run_rows

def signal_windows(name):
    text = (blocks.CLOCKS / name).read_text()
    return clock_spans(text, "Vsel_s")


def test_rows_known_answer(corner):
    # read a dark row, then 50 e- in the second, as the model bench does
    windows = signal_windows("fir2.sp")
    probes = {}
    for row, window in enumerate(windows, 1):
        probes[f"out_r{row}"] = ("out_r", window[1] + blocks.READ_DELAY)
        probes[f"out_s{row}"] = ("out_s", window[1] + blocks.READ_DELAY)
    rows = run_rows(corner(), "rows_check", blocks.CLOCKS / "fir2.sp", 50, windows[1], probes)
    step = cds_step((rows["out_r1"], rows["out_s1"]), (rows["out_r2"], rows["out_s2"]), 50)
    print(f"CDS step {step * 1e6:.2f} uV/e-")

    # ngspice's 20 ns step lands the pulse 0.1% high
    assert step * 1e6 == pytest.approx(VALUES["out_gain"] * ELECTRON / VALUES["c_fd"] * 1e6, rel=3e-3)


def test_rows_charge_lands_before_the_window(corner):
    windows = signal_windows("fir2.sp")
    start = windows[1][0] - blocks.CHARGE_LEAD - blocks.CHARGE_LENGTH
    probes = {"before": ("fd", start - 0.01e-6), "after": ("fd", windows[1][0]),
              "first_window": ("fd", windows[0][1])}
    rows = run_rows(corner(), "rows_timing", blocks.CLOCKS / "fir2.sp", 50, windows[1], probes)
    print(rows)
    assert rows["before"] == pytest.approx(VALUES["fd_rest"], abs=1e-7)
    assert rows["first_window"] == pytest.approx(VALUES["fd_rest"], abs=1e-7)
    assert VALUES["fd_rest"] - rows["after"] == pytest.approx(50 * ELECTRON / VALUES["c_fd"], rel=3e-3)


def test_rows_take_a_charge_before_each_window(corner):
    # FD holds in the stand-in, so each row's charge adds to the ones before it
    windows = signal_windows("fir6.sp")
    charges = [0, 0, 10, 100, 300, 1000]
    probes = {f"fd{row}": ("fd", window[0]) for row, window in enumerate(windows)}
    rows = blocks.run_charged_rows(corner(), "rows_charges", blocks.CLOCKS / "fir6.sp", list(zip(windows, charges)),
                                   probes)
    print(rows)
    for row in range(1, len(windows)):
        drop = rows[f"fd{row - 1}"] - rows[f"fd{row}"]
        assert drop == pytest.approx(charges[row] * ELECTRON / VALUES["c_fd"], rel=3e-3, abs=1e-7)


def test_rows_missing_probe_fails(corner):
    windows = signal_windows("fir2.sp")
    with pytest.raises(BenchError):
        run_rows(corner(), "rows_no_node", blocks.CLOCKS / "fir2.sp", 50, windows[1],
                 {"out_s1": ("out_x", windows[0][1] + blocks.READ_DELAY)})
