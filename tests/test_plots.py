"""Run readers of the datasheet plots."""
import importlib.util
import json

import pytest

from deckrun import ROOT

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_run(folder):
    (folder / "spec" / "model" / "tt").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "dark_output,tt sample 1,0.61,V,schematic\n"
        "dark_output,tt sample 1,0.62,V,schematic\n"
        "conversion_gain,ss_hot,543.2,uV/e-,schematic\n")
    (folder / "spec" / "model" / "tt" / "model.json").write_text(json.dumps({"gm_s": 2e-6}))
    return folder


def test_row_values_group_by_place(tmp_path):
    run = write_run(tmp_path)
    assert plots.row_values(run, "dark_output") == {"tt sample 1": [0.61, 0.62]}
    assert plots.row_values(run, "conversion_gain") == {"ss_hot": [543.2]}
    assert plots.model_parameters(run, "tt") == {"gm_s": 2e-6}


def test_printed_figures_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cds_0               =  -1.257318e-03\nnoise\ncds_1 = 5.46e-03\nnote = text\n")
    assert plots.printed_figures(log) == {"cds_0": -1.257318e-03, "cds_1": 5.46e-03}


def test_range_charges_come_from_the_deck():
    charges = plots.range_charges()
    print(f"range bench charges {charges}")
    assert charges[0] == 0 and charges == sorted(charges) and len(charges) >= 4


@pytest.mark.parametrize("call", [
    lambda run: plots.row_values(run, "read_noise"),
    lambda run: plots.row_values(run / "none", "dark_output"),
    lambda run: plots.model_parameters(run, "ss_hot"),
    lambda run: plots.printed_figures(run / "run.log"),
])
def test_missing_records_fail(tmp_path, call):
    with pytest.raises(plots.RunError):
        call(write_run(tmp_path))


def test_deck_without_charges_fails(tmp_path):
    deck = tmp_path / "range.sp"
    deck.write_text("* range\n.end\n")
    with pytest.raises(plots.RunError):
        plots.range_charges(deck)


def range_figures(steps, dark=0.6):
    figures = {"dark_s_v": dark, "cds_0": -0.001}
    figures.update({f"cds_{row}": -0.001 + step for row, step in enumerate(steps, start=1)})
    return figures


def test_transistor_full_well_interpolates_on_a_log_scale():
    charges = [0, 10, 100, 1000, 3000]
    # the output passes 1.5 V halfway between 1000 and 3000 e-
    found = plots.transistor_full_well(charges, range_figures([0.007, 0.07, 0.7, 1.1]))
    print(f"full well {found:.1f} e-")
    assert found == pytest.approx(1000 * 3 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("steps", [[0.007, 0.07, 0.7, 0.8], [1.0, 1.1, 1.2, 1.3]])
def test_transistor_full_well_out_of_the_rows_fails(steps):
    with pytest.raises(plots.RunError):
        plots.transistor_full_well([0, 10, 100, 1000, 3000], range_figures(steps))
