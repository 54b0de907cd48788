"""Figures of the logic bench and its dark-level model."""
import math
import re
from pathlib import Path

import pytest

from benches import logic_bench, search_model
from benches.logic_bench import LogicBenchError, parse_figures

CASES = Path(__file__).parent / "cases" / "logic"


def test_parse_known_answer():
    figures = parse_figures((CASES / "clean_run.txt").read_text())
    print(f"parsed {figures}")
    assert figures["failures"] == 0
    assert figures["within_two_codes"] == 1.0
    assert figures["lowest_margin_mv"] == pytest.approx(61.6)
    assert figures["margin_codes"] == 34


def test_parse_failed_run():
    figures = parse_figures((CASES / "failed_run.txt").read_text())
    assert figures["failures"] == 7
    assert figures["lowest_margin_mv"] == pytest.approx(-12.5)


@pytest.mark.parametrize("name", ["failures", "within_two_codes", "lowest_margin_mv"])
def test_parse_missing_fails(name):
    text = re.sub(rf"^{name} = .*$", "", (CASES / "clean_run.txt").read_text(), flags=re.M)
    with pytest.raises(LogicBenchError):
        parse_figures(text)


@pytest.mark.parametrize("line", ["failures = x", "failures = 0 0", "failures = 1.5", "failures = -1",
                                  "lowest margin = 3"])
def test_parse_garbled_fails(line):
    text = re.sub(r"^failures = 0$", line, (CASES / "clean_run.txt").read_text(), flags=re.M)
    with pytest.raises(LogicBenchError):
        parse_figures(text)


def test_parse_twice_fails():
    with pytest.raises(LogicBenchError):
        parse_figures((CASES / "clean_run.txt").read_text() + "failures = 0\n")


def test_parse_empty_fails():
    with pytest.raises(LogicBenchError):
        parse_figures("")


def test_model_figures():
    # gain 2.246 uS x 14 us / 1.676 pF = 18.76 on FD's 0.989 mV of reset noise
    assert search_model.output_noise() == pytest.approx(18.57e-3, rel=0.005)
    # (13.23 + 21.54) nA / 127 x 14 us / 1.676 pF
    assert search_model.step_per_code() == pytest.approx(2.287e-3, rel=0.005)
    assert search_model.margin_codes() == 33


def test_margin_rounds_up():
    assert search_model.margin_codes(noise=0.010, step=0.001) == 40
    assert search_model.margin_codes(noise=0.010, step=0.002) == 20
    assert search_model.margin_codes(noise=0.0101, step=0.002) == 21
    with pytest.raises(ValueError):
        search_model.margin_codes(noise=0.0, step=0.002)


def test_stale_include_fails(monkeypatch):
    logic_bench.check_includes()
    monkeypatch.setattr(search_model, "DARK_V", 0.7)
    with pytest.raises(LogicBenchError):
        logic_bench.check_includes()


def offset_free_ideal():
    """Last code at which the lowest of the columns stays above VTH_LO in half the rows, less the margin."""
    noise = search_model.output_noise()
    step = search_model.step_per_code()
    columns = 128
    last = -1
    for code in range(128):
        z = (search_model.DARK_V - step * code - search_model.VTH_LO_V) / noise
        below = 0.5 * math.erfc(z / math.sqrt(2))
        if 1 - (1 - below) ** columns < 0.5:
            last = code
    return max(last - search_model.margin_codes(), 0)


def test_bench_run():
    figures = logic_bench.run(seeds=2)
    assert figures["failures"] == 0
    assert figures["seeds"] == 2
    assert figures["search_errors"] == 0
    assert figures["search_rows"] == 21


def test_bench_ideal_code(capsys):
    logic_bench.run(seeds=1)
    output = capsys.readouterr().out
    found = re.search(r"offset-free array: ideal code (\d+)", output)
    assert found, "the bench printed no offset-free ideal code"
    expected = offset_free_ideal()
    print(f"ideal code {found.group(1)}, expected {expected}")
    assert expected == 16
    assert int(found.group(1)) == expected
