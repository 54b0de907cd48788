"""Block-bench measurements."""
from pathlib import Path
from string import Template

import pytest

from benches import blockbench as blocks
from benches.blockbench import (BenchError, cds_step, clock_spans, error_pct, iir_timing, read_figures, run_ngspice,
                          spice_number)

CLOCKS = Path(__file__).resolve().parents[1] / "benches" / "clocks"

MEASURES = """
  Measurements for Transient Analysis

out_r1              =  6.409870e-01
out_s1              =  6.274755e-01
fd_bias             =  1.486356e+00

Total analysis time (seconds) = 16.7635
"""

ECHOES = """
No. of Data Rows : 1
gm = 1.4621E-06
c_fd = 3.86601E-15
"""


def flat(spans):
    return [time for span in spans for time in span]


def pwl(source, points):
    return f"{source} ck 0 PWL(" + " ".join(f"{time}u {value}" for time, value in points) + ")\n"


# numbers

@pytest.mark.parametrize("token, value", [
    ("27.5050u", 27.505e-6), ("2.5f", 2.5e-15), ("1meg", 1e6), ("1.2e-12", 1.2e-12), ("-3m", -3e-3), ("10k", 1e4),
])
def test_spice_number_known_answers(token, value):
    assert spice_number(token) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("token", ["", "u", "abc", "1..2", "{vdd}"])
def test_spice_number_garbled_fails(token):
    with pytest.raises(BenchError):
        spice_number(token)


# figures

def test_read_figures_known_answer():
    figures = read_figures(MEASURES, ["out_r1", "OUT_S1", "fd_bias"])
    assert figures == {"out_r1": 0.640987, "out_s1": 0.6274755, "fd_bias": 1.486356}


def test_read_figures_reads_echoes():
    assert read_figures(ECHOES, ["gm", "c_fd"]) == {"gm": 1.4621e-6, "c_fd": 3.86601e-15}


def test_read_figures_ignores_other_lines():
    assert read_figures(MEASURES, ["fd_bias"]) == {"fd_bias": 1.486356}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="out_r2"):
        read_figures(MEASURES, ["out_r1", "out_r2"])


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_figures("", ["gm"])


@pytest.mark.parametrize("line", ["gm = failed", "gm = $&gm", "gm = nan", "gm = 1.2e-6,3e-9"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError):
        read_figures(line + "\n", ["gm"])


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        read_figures(ECHOES + "gm = 2e-6\n", ["gm"])


# clocks

def test_clock_spans_known_answer():
    text = pwl("Vsel", [(0, 0), (1.0, 0), (1.01, "{vdd}"), (3.0, "{vdd}"), (3.01, 0)])
    [(start, stop)] = clock_spans(text, "Vsel")
    assert start == pytest.approx(1.005e-6, rel=1e-9)
    assert stop == pytest.approx(3.005e-6, rel=1e-9)


def test_clock_spans_clock_high_at_start():
    text = pwl("Vrst", [(0, "{vdd}"), (2.0, "{vdd}"), (2.01, 0), (4.0, 0), (4.01, "{vdd}"), (5.0, "{vdd}"), (5.01, 0)])
    assert flat(clock_spans(text, "Vrst")) == pytest.approx([0.0, 2.005e-6, 4.005e-6, 5.005e-6], rel=1e-9)


def test_clock_spans_numeric_levels():
    text = pwl("Vsel", [(0, 0), (1.0, 0), (1.02, 1.8), (2.0, 1.8), (2.02, 0)])
    assert flat(clock_spans(text, "Vsel")) == pytest.approx([1.01e-6, 2.01e-6], rel=1e-9)


def test_clock_never_high_has_no_spans():
    assert clock_spans(pwl("Vmode", [(0, 0)]), "Vmode") == []


def test_fir_row_windows():
    text = (CLOCKS / "fir2.sp").read_text()
    signal = clock_spans(text, "Vsel_s")
    reset = clock_spans(text, "Vsel_r")
    assert flat(signal) == pytest.approx([27.5025e-6, 41.5025e-6, 71.5025e-6, 85.5025e-6], rel=1e-9)
    assert reset[0] == pytest.approx((11.5025e-6, 25.5025e-6), rel=1e-9)


@pytest.mark.parametrize("text, source", [
    (pwl("Vsel", [(0, 0), (1.0, 0), (1.01, "{vdd}")]), "Vsel"),
    (pwl("Vsel", [(0, 0), (2.0, 0), (1.0, "{vdd}"), (3.0, 0)]), "Vsel"),
    ("Vsel ck 0 PWL(0u 0 1u)\n", "Vsel"),
    ("Vsel ck 0 PWL(0u 0 1u zero)\n", "Vsel"),
    (pwl("Vsel", [(0, 0)]), "Vpark"),
    (pwl("Vsel", [(0, 0)]) * 2, "Vsel"),
])
def test_clock_spans_garbled_fails(text, source):
    with pytest.raises(BenchError):
        clock_spans(text, source)


def test_iir_row_timing():
    text = (CLOCKS / "iir1.sp").read_text()
    [window] = clock_spans(text, "Vsel_s")
    timing = iir_timing(text, window)
    assert timing.periods == 10
    assert timing.t_iir == pytest.approx(0.4e-6, rel=1e-6)
    assert timing.tail == pytest.approx(30e-9, rel=1e-4)


def test_iir_timing_known_answer():
    shares = [(0.3 + 1.0 * k, 0.8 + 1.0 * k) for k in range(3)]
    text = pwl("Vsh", [(0, 0)] + [point for start, stop in shares
                                  for point in ((start, 0), (start, "{vdd}"), (stop, "{vdd}"), (stop, 0))])
    timing = iir_timing(text, (0.0, 3.0e-6), source="Vsh")
    assert (timing.periods, timing.t_iir, timing.tail) == (3, pytest.approx(1e-6), pytest.approx(0.2e-6))


def test_iir_timing_uneven_shares_fail():
    shares = [(0.3, 0.8), (1.3, 1.8), (2.1, 2.6)]
    text = pwl("Vsh", [(0, 0)] + [point for start, stop in shares
                                  for point in ((start, 0), (start, "{vdd}"), (stop, "{vdd}"), (stop, 0))])
    with pytest.raises(BenchError):
        iir_timing(text, (0.0, 3.0e-6), source="Vsh")


def test_iir_timing_without_shares_fails():
    text = (CLOCKS / "fir1.sp").read_text()
    with pytest.raises(BenchError):
        iir_timing(text, clock_spans(text, "Vsel_s")[0])


# CDS step and error

def test_cds_step_known_answer():
    # 28 mV more on the signal chain over 50 electrons
    assert cds_step((0.641, 0.627), (0.643, 0.657), 50) == pytest.approx(560e-6, rel=1e-9)


def test_cds_step_swapped_chains_or_rows_change_sign():
    assert cds_step((0.627, 0.641), (0.657, 0.643), 50) == pytest.approx(-560e-6, rel=1e-9)
    assert cds_step((0.643, 0.657), (0.641, 0.627), 50) == pytest.approx(-560e-6, rel=1e-9)


def test_cds_step_without_charge_fails():
    with pytest.raises(BenchError):
        cds_step((0.641, 0.627), (0.643, 0.657), 0)


def test_error_both_orders():
    assert error_pct(105.0, 100.0) == pytest.approx(5.0, rel=1e-9)
    assert error_pct(95.0, 100.0) == pytest.approx(5.0, rel=1e-9)
    assert error_pct(200.0, 100.0) == pytest.approx(100.0, rel=1e-9)
    assert error_pct(-100.0, 100.0) == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("transistor, model", [(1.0, 0.0), (1.0, float("nan")), (float("nan"), 1.0)])
def test_error_without_a_model_value_fails(transistor, model):
    with pytest.raises(BenchError):
        error_pct(transistor, model)


# decks

@pytest.mark.parametrize("template", ["row.sp", "bias.sp"])
def test_templates_fill_every_field(template):
    fields = {name: "1" for name in ("header", "netlist", "root", "clocks", "timing", "charge", "stop", "measures",
                                     "mode", "frequency", "fd", "g4", "col", "sweep")}
    text = Template((blocks.TEMPLATES / template).read_text()).substitute(fields)
    assert "${" not in text
    with pytest.raises(KeyError):
        Template((blocks.TEMPLATES / template).read_text()).substitute({})


def test_sweep_lines_reach_past_the_bias_and_meet():
    lines = blocks.sweep_lines(0.95, [0.4, 0.6], "run").splitlines()
    sweeps = [[float(word) for word in line.split()[2:5]] for line in lines if line.startswith("dc ")]
    print(sweeps)
    assert len(sweeps) == 4 and sweeps[0:2] == sweeps[2:4]
    assert sweeps[0][1] > 0.95 and sweeps[1][0] == pytest.approx(0.95 - blocks.SWEEP_SPAN)
    assert sweeps[1][1] < sweeps[0][0] < sweeps[1][1] + blocks.SWEEP_COARSE


def test_sweep_lines_step_col_with_the_chain_alone_on_it():
    lines = blocks.sweep_lines(0.95, [0.4, 0.6], "run").splitlines()
    cols = [float(line.split("=")[1]) for line in lines if line.startswith("alter vcol dc")]
    files = [line.split()[1] for line in lines if line.startswith("wrdata")]
    print(cols, files)
    assert cols == [0.4, 0.6]
    assert files == ["run_near_0.txt", "run_far_0.txt", "run_near_1.txt", "run_far_1.txt"]
    assert sum(line.startswith("ac ") for line in lines) == 2
    first_sweep = next(index for index, line in enumerate(lines) if line.startswith("dc "))
    for line in ("alter viirsh_s dc = 0", "alter @vfd[acmag] = 0", "alter @vcol[acmag] = 1", "option rshunt=1e12"):
        assert lines.index(line) < first_sweep


def test_col_levels_cover_the_output_window():
    levels = blocks.col_levels()
    print(levels)
    assert levels[0] == pytest.approx(blocks.COL_LOW) and levels[-1] == pytest.approx(blocks.COL_HIGH)
    assert levels[0] < 0.5 and levels[-1] > 1.5
    assert all(later - earlier == pytest.approx(blocks.COL_STEP) for earlier, later in zip(levels, levels[1:]))


def sweep_files(folder, count, far=(0.85, 0.855, 0.86), near=(0.9, 0.905, 0.91)):
    for index in range(count):
        (folder / f"run_far_{index}.txt").write_text("".join(f"{level} {1e-7 * (1 + index)}\n" for level in far))
        (folder / f"run_near_{index}.txt").write_text("".join(f"{level} {2e-7 * (1 + index)}\n" for level in near))


def test_sweep_files_known_answer(tmp_path):
    sweep_files(tmp_path, 2)
    levels, currents = blocks.read_sweep(tmp_path, "run", [0.4, 0.6])
    assert levels == pytest.approx([0.85, 0.855, 0.86, 0.9, 0.905, 0.91])
    assert currents[1] == pytest.approx([2e-7, 2e-7, 2e-7, 4e-7, 4e-7, 4e-7])


def test_sweep_files_that_differ_or_overlap_fail(tmp_path):
    sweep_files(tmp_path, 1)
    (tmp_path / "run_far_1.txt").write_text("0.85 1e-7\n0.856 1e-7\n0.86 1e-7\n")
    (tmp_path / "run_near_1.txt").write_text("0.9 1e-7\n0.905 1e-7\n0.91 1e-7\n")
    with pytest.raises(BenchError, match="other FD levels"):
        blocks.read_sweep(tmp_path, "run", [0.4, 0.6])
    (tmp_path / "run_far_1.txt").write_text("0.85 1e-7\n0.855 1e-7\n0.95 1e-7\n")
    with pytest.raises(BenchError, match="overlaps"):
        blocks.read_sweep(tmp_path, "run", [0.4, 0.6])
    with pytest.raises(BenchError):
        blocks.read_sweep(tmp_path, "run", [0.4, 0.6, 0.8])


def test_transfer_file_known_answer(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(" 8.50e-01  2.10e-07\n 8.55e-01  2.00e-07\n 8.60e-01  1.90e-07\n")
    levels, currents = blocks.read_transfer(path)
    assert levels == pytest.approx([0.85, 0.855, 0.86])
    assert currents == pytest.approx([210e-9, 200e-9, 190e-9])


@pytest.mark.parametrize("text", ["", "0.85 1e-7\n0.86 1e-7\n", "0.85 1e-7\n0.86\n0.87 1e-7\n",
                                  "0.85 1e-7\n0.86 x\n0.87 1e-7\n", "0.87 1e-7\n0.86 1e-7\n0.85 1e-7\n",
                                  "0.85 1e-7 3\n0.86 1e-7 3\n0.87 1e-7 3\n"])
def test_garbled_transfer_file_fails(tmp_path, text):
    path = tmp_path / "transfer.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        blocks.read_transfer(path)
    with pytest.raises(BenchError):
        blocks.read_transfer(tmp_path / "none.txt")


def test_copied_deck_takes_the_corner_and_drops_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt colcore A B\nR1 A B 1\n.ends\n.SUBCKT pixel A\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    corner = blocks.Corner("tt", header, netlist, tmp_path)
    deck = blocks.copy_deck(corner, blocks.ROOT / "benches" / "noise.sp", "copy")
    lines = deck.read_text().splitlines()
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    print("\n".join(includes))
    assert lines[0].startswith("*")
    assert includes[:2] == [str(header), str(netlist)]
    assert str(blocks.ROOT / "cells" / "comp.sp") in includes
    assert not any(path.endswith("colcore.sp") for path in includes)
    assert all(path.startswith("/") for path in includes)


def test_copied_deck_with_a_missing_include_fails(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* bench\n.include nowhere.sp\n.end\n")
    corner = blocks.Corner("tt", tmp_path / "h", tmp_path / "n", tmp_path)
    (tmp_path / "n").write_text("")
    with pytest.raises(BenchError):
        blocks.copy_deck(corner, source, "copy")


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        blocks.corner_from_env()


# simulator runs

def test_ngspice_figures_known_answer(tmp_path):
    deck = tmp_path / "ramp.sp"
    deck.write_text("* ramp\nV1 a 0 PWL(0 0 1u 1)\nR1 a 0 1k\n.tran 10n 1u\n"
                    ".meas tran half find v(a) at=0.5u\n.end\n")
    assert read_figures(run_ngspice(deck), ["half"])["half"] == pytest.approx(0.5, rel=1e-6)
    assert (tmp_path / "ramp.log").exists()


def test_ngspice_failed_measure_fails(tmp_path):
    deck = tmp_path / "late.sp"
    deck.write_text("* late\nV1 a 0 PWL(0 0 1u 1)\nR1 a 0 1k\n.tran 10n 1u\n"
                    ".meas tran late find v(a) at=2u\n.end\n")
    with pytest.raises(BenchError):
        read_figures(run_ngspice(deck), ["late"])


def test_ngspice_bad_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 PWL(0 0 1u 1)\nX1 a 0 nosuchcell\n.tran 10n 1u\n.end\n")
    with pytest.raises(BenchError):
        run_ngspice(deck)


def test_charge_source_places_each_pulse_before_its_window():
    line = blocks.charge_source([((10e-6, 20e-6), 0), ((54e-6, 64e-6), 100)])
    print(line)
    start = 54e-6 - blocks.CHARGE_LEAD - blocks.CHARGE_LENGTH
    assert line.startswith("ITX fd 0 PWL(0 0 ")
    assert f"{start:.6g} 0 {{{start:.6g}+t_charge_edge}} {{100*qe/t_charge_len}}" in line
    assert "{0*qe/t_charge_len}" in line


@pytest.mark.parametrize("charges", [[((10e-6, 20e-6), -5)], [((10e-6, 20e-6), 5), ((10.5e-6, 20e-6), 5)],
                                     [((1e-6, 5e-6), 5)]])
def test_charge_source_bad_pulses_fail(charges):
    with pytest.raises(BenchError):
        blocks.charge_source(charges)
