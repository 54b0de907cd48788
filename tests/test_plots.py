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


# model curves

ELECTRON = 1.602176634e-19
STAND_IN = {"temp_c": 27.0, "noise_fit": [3e-15, 4e-10, 1.0], "gm_s": 2e-6, "c_fd_f": 4e-15, "c_fir_f": 1.6e-12,
            "fd_bias_v": 0.95, "vref_v": 0.5, "t_gap_s": 2e-6, "iir_c_fir_f": 3.2e-12, "iir_c_iir_f": 100e-15,
            "t_iir_s": 0.4e-6, "iir_tail_s": 0.03e-6, "col_levels_v": [0.3, 1.8], "col_capacitances_f": [1.6e-12] * 2}


def stand_in_parameters():
    """A transfer of 10 nA at the bias and 2 uS below it, the same at every COL level."""
    levels = [0.95 - 0.4 + 0.001 * k for k in range(402)]
    row = [10e-9 + 2e-6 * (0.95 - level) for level in levels]
    return {**STAND_IN, "fd_levels_v": levels, "currents_a": [row, row]}


def test_model_curves_full_well_known_answer(monkeypatch):
    monkeypatch.setattr(plots, "FIR_T_INT_US", [14.0])
    monkeypatch.setattr(plots, "IIR_PERIODS", [40])
    fir, iir = plots.model_curves(stand_in_parameters())
    print(f"FIR {fir}, FIR+IIR {iir}")

    # FIR: the output meets 1.5 V where 10 nA + 2 uS x swing carries 1 V onto 1.6 pF in 14 us
    swing = (1.0 * 1.6e-12 / 14e-6 - 10e-9) / 2e-6
    assert fir[14.0][1] == pytest.approx(swing * 4e-15 / ELECTRON, rel=1e-3)

    # FIR+IIR: C_B adds 1.6 pF, and the shares give the closed form's gain per ampere
    gain = plots.records.iir_gain(1.0, 0.4e-6, 3.2e-12, 100e-15, 40, 0.03e-6)
    swing = (1.0 / gain - 10e-9) / 2e-6
    (window, (_, well, _)), = iir.items()
    assert window == pytest.approx(16.0)
    assert well == pytest.approx(swing * 4e-15 / ELECTRON, rel=1e-3)


def test_model_curves_past_the_sweep_give_no_full_well(monkeypatch):
    monkeypatch.setattr(plots, "FIR_T_INT_US", [0.5])
    monkeypatch.setattr(plots, "IIR_PERIODS", [2])
    fir, iir = plots.model_curves(stand_in_parameters())
    assert fir[0.5][1] is None and [well for _, well, _ in iir.values()] == [None]


def test_chain_samples_split_each_sample():
    samples = {"tt sample 1": [0.61, 0.62], "tt sample 2": [0.60, 0.61], "tt sample 3": [0.62, 0.60],
               "ss_hot sample 1": [0.7, 0.7]}
    reset, signal = plots.chain_samples(samples, "tt")
    assert reset == [0.61, 0.60, 0.62] and signal == [0.62, 0.61, 0.60]


@pytest.mark.parametrize("samples", [{"tt sample 1": [0.61, 0.62], "tt sample 2": [0.6, 0.61]},
                                     {"tt sample 1": [0.61, 0.62], "tt sample 2": [0.6], "tt sample 3": [0.6, 0.6]}])
def test_chain_samples_too_few_or_unpaired_fail(samples):
    with pytest.raises(plots.RunError):
        plots.chain_samples(samples, "tt")
