"""Mismatch model and its block benches."""
import math
from string import Template

import pytest

from benches import blockbench
from benches import mismatch_bench as bench
from benches.blockbench import BenchError, run_ngspice
from deckrun import PFET_STAND_IN, control_block, pwl
from model.mismatch import (capacitor_sigma, cds_level_sigma, chains_capacitor_sigma, combined_sigma, coupling_offset,
                            coupling_sigma, dark_output, dark_output_sigma, level_current_sigma, level_sigma, mean_sigma,
                            net_current, ratio_current_sigma, sink_current_sigma, step_sigma)

# level-1 nMOS under the kit's name: I = KP/2 (V_GS - 0.5)^2, so 1.0 V gives 12.5 uA and 0.9 V gives 8 uA
NFET_STAND_IN = [".model nm nmos level=1 vto=0.5 kp=100u",
                 ".subckt ntransistor D G S B", "Msky130_fd_pr__nfet_01v8 D G S S nm w=1u l=1u", ".ends ntransistor"]

TIMES = {"t_az": "7.4u", "t_mid_r": "18.5u", "t_mid_s": "34.5u", "stop": "34.6u", "frequency": "10k"}


# spreads and averaging

def test_mean_of_draws_known_answer():
    assert mean_sigma(0.01, 4) == pytest.approx(0.005, rel=1e-12)
    assert mean_sigma(0.01, 32) == pytest.approx(0.001767766953, rel=1e-9)


def test_combined_sigma_adds_in_quadrature():
    assert combined_sigma(3.0, 4.0) == pytest.approx(5.0, rel=1e-12)
    assert combined_sigma(2.0) == pytest.approx(2.0, rel=1e-12)


# window current

def test_net_current_known_answer_and_order():
    assert net_current(0.93, 150e-9, 130e-9) == pytest.approx(9.5e-9, rel=1e-9)
    assert net_current(0.93, 130e-9, 150e-9) == pytest.approx(-29.1e-9, rel=1e-9)


def test_ratio_spread_known_answer():
    # pixel 100 nA x 0.002 = 0.2 nA; replicas 72/0.8 nA x 0.002/sqrt(16) = 0.045 nA; together 0.205 nA
    assert ratio_current_sigma(0.002, 0.8, 100e-9, 72e-9, 16) == pytest.approx(0.205e-9, rel=1e-9)


def test_ratio_spread_averages_the_replicas():
    # one replica would add 0.18 nA in full rather than 0.045 nA
    one = ratio_current_sigma(0.002, 0.8, 100e-9, 72e-9, 1)
    sixteen = ratio_current_sigma(0.002, 0.8, 100e-9, 72e-9, 16)
    assert one == pytest.approx(math.hypot(0.2e-9, 0.18e-9), rel=1e-9)
    assert sixteen < 0.77 * one


def test_ratio_spread_with_32_replicas():
    # pixel 150 nA x 0.001 = 0.15 nA; replicas 123.43/0.9 nA x 0.001/sqrt(32) = 0.024244 nA
    expected = math.hypot(0.15e-9, 123.4286e-9 / 0.9 * 0.001 / math.sqrt(32))
    assert expected == pytest.approx(0.151947e-9, rel=1e-5)
    assert ratio_current_sigma(0.001, 0.9, 150e-9, 123.4286e-9, 32) == pytest.approx(expected, rel=1e-9)


def test_sink_offsets_cancel_where_they_correlate():
    # same 1% at both gates: the column keeps (100 - 90) nA x 1% = 0.1 nA, and with replicas = copies the block none
    assert sink_current_sigma(100e-9, 90e-9, 0.01, 0.01, 1.0, 35, 35) == pytest.approx(0.1e-9, rel=1e-9)


def test_sink_offsets_of_the_extra_copies_known_answer():
    # the three extra copies add (90 nA x 1%)^2 x (1/32 - 1/35) to (0.1 nA)^2
    expected = math.sqrt(1e-20 + (0.9e-9) ** 2 * (1 / 32 - 1 / 35))
    assert expected == pytest.approx(0.110316e-9, rel=1e-5)
    assert sink_current_sigma(100e-9, 90e-9, 0.01, 0.01, 1.0, 32, 35) == pytest.approx(expected, rel=1e-9)


def test_sink_offsets_unrelated_or_opposed_add_up():
    uncorrelated = math.sqrt((1e-9) ** 2 + (0.9e-9) ** 2 + (0.9e-9) ** 2 * (1 / 32 + 1 / 35))
    assert sink_current_sigma(100e-9, 90e-9, 0.01, 0.01, 0.0, 32, 35) == pytest.approx(uncorrelated, rel=1e-9)
    opposed = math.sqrt((1.9e-9) ** 2 + (0.9e-9) ** 2 * (1 / 32 + 3 / 35))
    assert sink_current_sigma(100e-9, 90e-9, 0.01, 0.01, -1.0, 32, 35) == pytest.approx(opposed, rel=1e-9)


def test_sink_offsets_unequal_spreads_both_orders():
    # 1% at VB1 and 2% at VB2 leave |100 x 1% - 90 x 2%| = 0.8 nA in the column; swapped, |100 x 2% - 90 x 1%| = 1.1 nA
    first = sink_current_sigma(100e-9, 90e-9, 0.01, 0.02, 1.0, 35, 35)
    second = sink_current_sigma(100e-9, 90e-9, 0.02, 0.01, 1.0, 35, 35)
    assert first == pytest.approx(math.sqrt(0.64e-18 + (90e-9) ** 2 * (1e-4 + 4e-4 - 4e-4) / 35), rel=1e-9)
    assert second == pytest.approx(math.sqrt(1.21e-18 + (90e-9) ** 2 * (4e-4 + 1e-4 - 4e-4) / 35), rel=1e-9)


def test_level_known_answer():
    assert level_sigma(7.5, 0.004) == pytest.approx(0.03, rel=1e-12)
    assert level_current_sigma(12e-9, 0.03) == pytest.approx(0.36e-9, rel=1e-12)
    assert level_current_sigma(-12e-9, 0.03) == pytest.approx(0.36e-9, rel=1e-12)


# dark output

def test_dark_output_known_answer_and_sign():
    # 12 nA for 14 us on 1.68 pF is 0.1 V
    assert dark_output(0.5, 12e-9, 14e-6, 1.68e-12) == pytest.approx(0.6, rel=1e-12)
    assert dark_output(0.5, -12e-9, 14e-6, 1.68e-12) == pytest.approx(0.4, rel=1e-12)


def test_capacitor_spread_known_answer():
    assert capacitor_sigma(0.001, 0.6, 0.5) == pytest.approx(1e-4, rel=1e-9)
    assert capacitor_sigma(0.001, 0.4, 0.5) == pytest.approx(1e-4, rel=1e-9)


def test_dark_spread_known_answers():
    # 0.36 nA for 14 us on 1.68 pF is 3 mV; C_FIR's 0.1% of 0.1 V is 0.1 mV
    assert dark_output_sigma(0.36e-9, 14e-6, 1.68e-12, 0.0, 0.6, 0.5) == pytest.approx(3e-3, rel=1e-9)
    assert dark_output_sigma(0.0, 14e-6, 1.68e-12, 0.001, 0.6, 0.5) == pytest.approx(1e-4, rel=1e-9)
    assert dark_output_sigma(0.36e-9, 14e-6, 1.68e-12, 0.001, 0.6, 0.5) == pytest.approx(math.hypot(3e-3, 1e-4),
                                                                                          rel=1e-9)


def test_chains_capacitor_spread_counts_both_chains():
    # each chain's 0.1 mV, once for each chain, is sqrt(2) x 0.1 mV
    assert chains_capacitor_sigma(0.001, 0.6, 0.5) == pytest.approx(math.sqrt(2) * 1e-4, rel=1e-9)


def test_step_spread_known_answer():
    # a 0.12 nA step for 14 us on 1.68 pF is 1 mV
    assert step_sigma(0.12e-9, 14e-6, 1.68e-12) == pytest.approx(1e-3, rel=1e-9)


def test_coupling_offset_known_answer_and_sign():
    assert coupling_offset(0.02, 0.6, 0.5) == pytest.approx(2e-3, rel=1e-9)
    assert coupling_offset(0.02, 0.4, 0.5) == pytest.approx(-2e-3, rel=1e-9)
    assert coupling_sigma(0.02, 3e-3) == pytest.approx(6e-5, rel=1e-9)


def test_cds_level_spread_adds_the_step_and_the_coupling_together():
    # a step falling by 0.24 nA per unit of level is -2 mV; the reset chain picking up 2 mV lowers the CDS by as much
    assert cds_level_sigma(-0.24e-9, 14e-6, 1.68e-12, 2e-3, 0.03) == pytest.approx(4e-3 * 0.03, rel=1e-9)
    assert cds_level_sigma(0.24e-9, 14e-6, 1.68e-12, 2e-3, 0.03) == pytest.approx(0.0, abs=1e-15)
    assert cds_level_sigma(-0.24e-9, 14e-6, 1.68e-12, 0.0, 0.03) == pytest.approx(2e-3 * 0.03, rel=1e-9)


# garbled inputs

@pytest.mark.parametrize("call", [
    lambda: mean_sigma(0.01, 0),
    lambda: mean_sigma(0.01, 2.5),
    lambda: mean_sigma(-0.01, 4),
    lambda: combined_sigma(),
    lambda: combined_sigma(1.0, -1.0),
    lambda: net_current(0.0, 150e-9, 130e-9),
    lambda: net_current(0.93, None, 130e-9),
    lambda: net_current(0.93, 150e-9, "130n"),
    lambda: net_current(float("nan"), 150e-9, 130e-9),
    lambda: ratio_current_sigma(-0.001, 0.9, 150e-9, 123e-9, 32),
    lambda: ratio_current_sigma(0.001, 0.9, 150e-9, 123e-9, 0),
    lambda: sink_current_sigma(100e-9, 90e-9, 0.01, 0.01, 1.5, 32, 35),
    lambda: sink_current_sigma(100e-9, 90e-9, 0.01, 0.01, 1.0, 36, 35),
    lambda: sink_current_sigma(100e-9, 90e-9, float("inf"), 0.01, 1.0, 32, 35),
    lambda: sink_current_sigma(100e-9, 0.0, 0.01, 0.01, 1.0, 32, 35),
    lambda: sink_current_sigma(100e-9, 90e-9, 0.01, 0.01, True, 32, 35),
    lambda: level_sigma(0.0, 0.004),
    lambda: level_current_sigma(12e-9, -0.03),
    lambda: dark_output(0.5, 12e-9, 0.0, 1.68e-12),
    lambda: dark_output(0.5, 12e-9, 14e-6, -1.68e-12),
    lambda: dark_output(None, 12e-9, 14e-6, 1.68e-12),
    lambda: dark_output_sigma(float("nan"), 14e-6, 1.68e-12, 0.001, 0.6, 0.5),
    lambda: capacitor_sigma(-0.001, 0.6, 0.5),
    lambda: chains_capacitor_sigma(0.001, "0.6", 0.5),
    lambda: step_sigma(-1e-12, 14e-6, 1.68e-12),
    lambda: step_sigma(1e-12, 14e-6, 0.0),
    lambda: coupling_offset(1.0, 0.6, 0.5),
    lambda: coupling_offset(-0.02, 0.6, 0.5),
    lambda: coupling_sigma(0.02, float("nan")),
    lambda: cds_level_sigma(None, 14e-6, 1.68e-12, 2e-3, 0.03),
    lambda: cds_level_sigma(-0.24e-9, 14e-6, 1.68e-12, 2e-3, -0.03),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# offsets from samples

LEVELS = [100e-9 * math.exp(-0.01), 100e-9, 100e-9 * math.exp(0.01)]


def columns(**changes):
    """Three columns: ratios 0.90 to 0.92 and a step of -0.4 nA that falls by 0.5 nA for each unit of log level."""
    resets = [level * ratio for level, ratio in zip(LEVELS, (0.90, 0.91, 0.92))]
    samples = {"pixel_az": LEVELS, "pixel_r": resets,
               "pixel_s": [reset + step for reset, step in zip(resets, (-0.395e-9, -0.4e-9, -0.405e-9))],
               "sink_az": [99e-9, 100e-9, 101e-9], "sink_window": [89e-9, 90e-9, 91e-9],
               "fd_window": [0.95, 0.96, 0.97], "cap": [1.199e-12, 1.2e-12, 1.201e-12]}
    samples.update(changes)
    return bench.Columns(**samples)


def test_column_offsets_known_answer():
    offsets = bench.column_offsets(columns(), bench.Drivers([0.779, 0.780, 0.781], 7.5), [-2e-3, 0.0, 2e-3],
                                   1.6e-12)
    assert offsets.ratio_r == pytest.approx(0.91, rel=1e-9)
    assert offsets.ratio_s == pytest.approx(0.91 - 0.4e-9 / 100e-9, rel=1e-4)
    assert offsets.sigma_ratio == pytest.approx(0.01, rel=1e-9)
    assert (offsets.i_cs1, offsets.i_cs2) == (pytest.approx(100e-9, rel=1e-9), pytest.approx(90e-9, rel=1e-9))
    assert offsets.i_az == pytest.approx(sum(LEVELS) / 3, rel=1e-9)
    assert offsets.sigma_az == pytest.approx(0.01, rel=1e-9)
    assert offsets.sigma_window == pytest.approx(1 / 90, rel=1e-9)
    assert offsets.correlation == pytest.approx(1.0, rel=1e-9)
    assert offsets.sigma_step == pytest.approx(0.005e-9, rel=1e-6)
    assert offsets.step_level == pytest.approx(-0.5e-9, rel=1e-6)
    assert offsets.sigma_c == pytest.approx(1e-15 / 1.6e-12, rel=1e-6)
    assert offsets.sigma_vb1 == pytest.approx(1e-3, rel=1e-6)
    assert offsets.sigma_level == pytest.approx(7.5e-3, rel=1e-6)
    assert offsets.sigma_buffer == pytest.approx(2e-3, rel=1e-6)
    assert offsets.sigma_level_buffer == pytest.approx(15e-3, rel=1e-6)


def test_column_offsets_take_the_pixel_ratio_not_the_sink():
    # the pixel's own auto-zero current divides its post-reset current
    own = [90e-9, 91e-9, 92e-9]
    offsets = bench.column_offsets(columns(pixel_az=own, pixel_r=own, pixel_s=own),
                                   bench.Drivers([0.78, 0.78, 0.78], 7.5), [0.0, 1e-3, 2e-3], 1.6e-12)
    assert offsets.ratio_r == pytest.approx(1.0, rel=1e-9)
    assert offsets.sigma_ratio == pytest.approx(0.0, abs=1e-12)


def test_two_samples_are_too_few():
    with pytest.raises(BenchError):
        bench.spread([1.0, 2.0])


# cells and header

def test_cells_as_drawn():
    assert bench.sink_device().startswith("sky130_fd_pr__nfet_01v8 w=0.42 l=18 ")
    assert bench.capacitor_units() == ("sky130_fd_pr__cap_mim_m3_1", "16", "9.08", 4)
    assert bench.comp_counts() == (32, 35)
    driver = [line.split()[0] for line in bench.driver_lines().splitlines()]
    assert "XMREF" in driver and "XMBS" in driver and sum(name.startswith("XMRD") for name in driver) == 8
    assert not any(name.startswith(("XM4R", "XM4X", "XR", "XMBSR", "XRN", "XRP")) for name in driver)


def test_array_values():
    assert bench.array_values() == {"c_fd": pytest.approx(2.5e-15), "ibias": pytest.approx(150e-9),
                                    "vref": pytest.approx(0.5), "c_col": pytest.approx(160e-15),
                                    "c_azl": pytest.approx(160e-15)}


def test_header_switches_mismatch_on_and_keeps_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 gmin=1e-15\n")
    text = bench.mismatch_header(header, tmp_path / "copy.spice").read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text and ".option seed=1 gmin=1e-15" in text


@pytest.mark.parametrize("text", [
    "* tt\n.param MC_PR_SWITCH=0\n.option seed=1\n",
    "* tt\n.param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n.option seed=1\n",
    "* tt\n.param MC_MM_SWITCH=0\n.option gmin=1e-15\n",
])
def test_header_without_switch_or_seed_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(BenchError):
        bench.mismatch_header(header, tmp_path / "copy.spice")


def test_probes_sample_the_auto_zero():
    probes = bench.mismatch_probes()
    assert probes == {"vb1_bias": ("xcore.g4", pytest.approx(7.4e-6)), "col_az_bias": ("col", pytest.approx(7.4e-6))}


@pytest.mark.parametrize("template", ["mismatch.sp", "vb1.sp", "coupling.sp"])
def test_templates_fill_every_field(template):
    fields = {name: "1" for name in ("header", "netlist", "root", "clocks", "ibias", "vb1", "vb2", "col", "gate_edge",
                                     "gate_edge_end", "hold_edge", "hold_edge_end", "columns", "chains", "count",
                                     "t_az", "t_mid_r", "t_mid_s", "stop", "frequency", "driver", "blocks", "sinks",
                                     "vb1_step", "vref", "v_dark")}
    text = Template((blockbench.TEMPLATES / template).read_text()).substitute(fields)
    assert "${" not in text
    with pytest.raises(KeyError):
        Template((blockbench.TEMPLATES / template).read_text()).substitute({})


# figure reading on stand-in circuits

def filled_control(tmp_path, template, **fields):
    """The .control block of a block-bench template with its fields filled."""
    text = Template((blockbench.TEMPLATES / template).read_text()).safe_substitute(fields)
    path = tmp_path / f"filled_{template}"
    path.write_text(text)
    return control_block(str(path))


def column_circuit(count, with_second_sink=True, with_second_pixel=True):
    """Stand-in columns: pixel k at V_SG 1.0 V through the auto-zero, then lower by k x 50 mV in the windows."""
    lines = ["* mismatch columns check", *PFET_STAND_IN, *NFET_STAND_IN,
             ".subckt one D G S", "XM1 D G S transistor", ".ends one", "VDD vdd 0 1.8"]
    lines.append(pwl("VG4", "g4", [(0.0, 1.0), (9.0, 1.0), (9.01, 0.9), (34.6, 0.9)]))
    for k in range(1, count + 1):
        post = 1.0 - 0.05 * k
        signal = post - 0.01
        lines.append(pwl(f"VGP{k}", f"gp{k}", [(0.0, 0.8), (8.0, 0.8), (8.1, 1.8 - post), (20.0, 1.8 - post),
                                                 (30.0, 1.8 - signal), (34.6, 1.8 - signal)]))
        if k < 2 or with_second_pixel:
            lines.append(f"XP{k} 0 gp{k} vdd one")
        if k < 2 or with_second_sink:
            lines.append(f"XM4C{k} vdd g4 0 0 ntransistor")
        lines += [pwl(f"VFD{k}", f"fd{k}", [(0.0, 0.9), (34.6, 0.9 + 0.01 * k)]),
                  f"VC{k} out{k} 0 dc 0 ac 1", f"CA{k} out{k} 0 {1.1 + 0.1 * k}p"]
    return lines


def run_columns_check(tmp_path, count=2, read_count=None, **changes):
    control = filled_control(tmp_path, "mismatch.sp", count=count, **TIMES)
    deck = tmp_path / "columns_check.sp"
    deck.write_text("\n".join(column_circuit(count, **changes) + [".control", "set num_threads=1", control.rstrip("\n"),
                                                                   ".endc", ".end"]) + "\n")
    return bench.read_columns(run_ngspice(deck), read_count or count)


def pmos(v_sg):
    return 100e-6 / 2 * (v_sg - 0.5) ** 2


def test_columns_known_answer(tmp_path):
    samples = run_columns_check(tmp_path)
    print(f"stand-in columns: {samples}")
    assert samples.pixel_az == [pytest.approx(12.5e-6, rel=1e-5)] * 2
    assert samples.pixel_r == [pytest.approx(pmos(0.95), rel=1e-5), pytest.approx(pmos(0.90), rel=1e-5)]
    assert samples.pixel_s == [pytest.approx(pmos(0.94), rel=1e-5), pytest.approx(pmos(0.89), rel=1e-5)]
    assert samples.sink_az == [pytest.approx(12.5e-6, rel=1e-5)] * 2
    assert samples.sink_window == [pytest.approx(8e-6, rel=1e-5)] * 2
    assert samples.fd_window == [pytest.approx(0.91, rel=1e-4), pytest.approx(0.92, rel=1e-4)]
    assert samples.cap == [pytest.approx(1.2e-12, rel=1e-6), pytest.approx(1.3e-12, rel=1e-6)]


def test_columns_missing_device_fails(tmp_path):
    with pytest.raises(BenchError):
        run_columns_check(tmp_path, with_second_pixel=False)


def test_columns_missing_sink_fails(tmp_path):
    with pytest.raises(BenchError):
        run_columns_check(tmp_path, with_second_sink=False)


def test_columns_more_than_simulated_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run_columns_check(tmp_path, read_count=3)


def column_text(**values):
    figures = {f"{name}_1": value for name, value in
               {"pixel_az": -1.5e-7, "pixel_r": -1.4e-7, "pixel_s": -1.4e-7, "sink_az": 1.5e-7,
                "sink_window": 1.3e-7, "fd_window": 0.95, "cap": 1.2e-12}.items()}
    figures.update(values)
    return "\n".join(f"{name} = {value:.10e}" for name, value in figures.items()) + "\n"


def test_column_reader_takes_magnitudes():
    samples = bench.read_columns(column_text(), 1)
    assert samples.pixel_az == [pytest.approx(1.5e-7)] and samples.sink_az == [pytest.approx(1.5e-7)]


@pytest.mark.parametrize("values", [{"pixel_r_1": -1e3}, {"sink_window_1": 0.0}, {"fd_window_1": -1e3},
                                    {"cap_1": 0.0}, {"cap_1": -1.2e-12}])
def test_column_reader_rejects_failed_or_empty_probes(values):
    with pytest.raises(BenchError):
        bench.read_columns(column_text(**values), 1)


def test_column_reader_rejects_garbled_text():
    with pytest.raises(BenchError):
        bench.read_columns(column_text().replace("1.2000000000e-12", "failed"), 1)


def driver_circuit(count, step_ok=True):
    """Stand-in drivers with VR at 0.78 + k mV, and sink copies on the VB1 gate source."""
    lines = ["* vb1 check", *NFET_STAND_IN, "VGATE gate 0 1.0", "VDRAIN drain 0 1.5"]
    for k in range(1, count + 1):
        lines += [f"VR{k} vr{k} 0 {0.78 + 0.001 * k:.4f}", f"XM4G{k} drain {'gate' if step_ok else 'fixed'} 0 0 ntransistor"]
    if not step_ok:
        lines.append("VFIXED fixed 0 1.0")
    return lines


def run_blocks_check(tmp_path, count=3, step_ok=True):
    control = filled_control(tmp_path, "vb1.sp", count=count, vb1_step="1.001")
    deck = tmp_path / "vb1_check.sp"
    deck.write_text("\n".join(driver_circuit(count, step_ok) + [".control", "set num_threads=1", control.rstrip("\n"),
                                                                ".endc", ".end"]) + "\n")
    return bench.read_drivers(run_ngspice(deck), count, 1e-3)


def test_blocks_known_answer(tmp_path):
    blocks = run_blocks_check(tmp_path)
    print(f"stand-in drivers: {blocks}")
    assert blocks.vb1 == [pytest.approx(0.781), pytest.approx(0.782), pytest.approx(0.783)]
    # gm/I of the square law at 0.5 V overdrive, over a 1 mV step: 2 ln(0.501/0.5)/1 mV
    assert blocks.gm_over_i == pytest.approx(2 * math.log(0.501 / 0.5) / 1e-3, rel=1e-4)


def test_blocks_without_a_step_fail(tmp_path):
    with pytest.raises(BenchError):
        run_blocks_check(tmp_path, step_ok=False)


def run_coupling_check(tmp_path, stray):
    """Stand-in chains: OUT_S reaches OUT_R through stray over stray + 1 pF."""
    control = filled_control(tmp_path, "coupling.sp", frequency="10k")
    lines = ["* coupling check", "VOUTS out_s 0 dc 0.6 ac 1", f"CC out_s out_r {stray}", "CR out_r 0 1p",
             "RHOLD out_r 0 1e12"]
    deck = tmp_path / "coupling_check.sp"
    deck.write_text("\n".join(lines + [".control", "set num_threads=1", control.rstrip("\n"), ".endc", ".end"]) + "\n")
    return bench.read_coupling(run_ngspice(deck))


def test_coupling_known_answer(tmp_path):
    assert run_coupling_check(tmp_path, "20.408163f") == pytest.approx(0.02, rel=1e-5)


def test_coupling_of_a_joined_chain_fails(tmp_path):
    with pytest.raises(BenchError):
        run_coupling_check(tmp_path, "2p")


# prediction of one chain

def offsets(**changes):
    values = {"ratio_r": 0.9, "ratio_s": 0.9, "sigma_ratio": 0.0, "i_az": 150e-9, "i_cs1": 150e-9, "i_cs2": 123e-9,
              "sigma_az": 0.0,
              "sigma_window": 0.0, "correlation": 1.0, "sigma_step": 0.0, "step_level": 0.0, "sigma_c": 0.0,
              "sigma_vb1": 0.004, "sigma_level": 0.03, "sigma_buffer": 0.001, "sigma_level_buffer": 0.0075}
    values.update(changes)
    return bench.Offsets(**values)


def test_chain_prediction_known_answer():
    # 0.9 x 150 - 123 = 12 nA for 14 us on 1.68 pF: 0.1 V above VREF, 3% of it from the level alone
    chain = bench.predict_chain(offsets(), 0.9, [(12e-9, 0.03)], 32, 35, 0.5, 14e-6, 1.68e-12)
    assert chain.i_net == pytest.approx(12e-9, rel=1e-9)
    assert chain.v_dark == pytest.approx(0.6, rel=1e-9)
    assert chain.sigma == pytest.approx(3e-3, rel=1e-9)
    assert chain.sigma_other == pytest.approx(0.0, abs=1e-15)


def test_chain_prediction_starts_from_the_pixel_auto_zero_current():
    # a pixel that leaves its reset 2% above I_CS1 carries 0.9 x 153 - 123 = 14.7 nA in the window
    chain = bench.predict_chain(offsets(i_az=153e-9), 0.9, [(14.7e-9, 0.03)], 32, 35, 0.5, 14e-6, 1.68e-12)
    assert chain.i_net == pytest.approx(14.7e-9, rel=1e-9)
    assert chain.v_dark == pytest.approx(0.5 + 14.7e-9 * 14e-6 / 1.68e-12, rel=1e-9)


def test_chain_level_spread_follows_the_measured_slope():
    # a window current that moves by 3 nA for each unit of level spreads by 3% of 3 nA: 0.025 V/nA x 0.09 nA
    chain = bench.predict_chain(offsets(), 0.9, [(3e-9, 0.03)], 32, 35, 0.5, 14e-6, 1.68e-12)
    assert chain.sigma == pytest.approx(0.09e-9 * 14e-6 / 1.68e-12, rel=1e-9)


def test_chain_level_spreads_add_in_quadrature():
    # the comp's level moves 12 nA a unit by 3%, the buffer's 16 nA a unit by 2.25%: 0.36 and 0.36 nA
    chain = bench.predict_chain(offsets(), 0.9, [(12e-9, 0.03), (-16e-9, 0.0225)], 32, 35, 0.5, 14e-6, 1.68e-12)
    assert chain.sigma == pytest.approx(math.hypot(0.36e-9, 0.36e-9) * 14e-6 / 1.68e-12, rel=1e-9)
    assert chain.sigma_other == pytest.approx(0.0, abs=1e-15)


def test_proportional_level_known_answer():
    # both sinks rise 3% at their auto-zero current: the window sinks 90 and 91 nA become 92.7 and 93.73 nA,
    # the pixels rise by 3 nA, so the net current rises by 0.285 nA over ln(1.03)
    base = ([100e-9, 102e-9], [150e-9, 151e-9], [90e-9, 91e-9])
    raised = ([103e-9, 105e-9], [154.5e-9, 155.53e-9], [95e-9, 96e-9])
    expected = (3e-9 - 0.03 * 90.5e-9) / math.log(1.03)
    assert bench.proportional_level_slope(base, raised) == pytest.approx(expected, rel=1e-9)


def test_proportional_level_ignores_the_raised_window_sink():
    # the raised run's window sink moved by the gate step, not in proportion, and must not count
    base = ([100e-9, 102e-9], [150e-9, 151e-9], [90e-9, 91e-9])
    raised = ([103e-9, 105e-9], [154.5e-9, 155.53e-9], [1e-6, 1e-6])
    assert bench.proportional_level_slope(base, raised) == pytest.approx((3e-9 - 0.03 * 90.5e-9) / math.log(1.03),
                                                                         rel=1e-9)


@pytest.mark.parametrize("raised", [([103e-9], [154.5e-9], [95e-9]),
                                    ([103e-9, 105e-9], [150e-9, 151e-9], [95e-9, 96e-9]),
                                    ([103e-9, 105e-9], [149e-9, 155e-9], [95e-9, 96e-9])])
def test_proportional_level_bad_runs_fail(raised):
    with pytest.raises(BenchError):
        bench.proportional_level_slope(([100e-9, 102e-9], [150e-9, 151e-9], [90e-9, 91e-9]), raised)


def test_level_slope_known_answer():
    base = ([100e-9, 102e-9], [88e-9, 89e-9])
    raised = ([103e-9, 105e-9], [90.5e-9, 91.5e-9])
    # the net current rises by 0.5 nA for a relative step of 0.03: 16.7 nA a unit of level
    assert bench.level_slope(base, raised, 0.03) == pytest.approx(0.5e-9 / 0.03, rel=1e-9)
    assert bench.level_slope(raised, base, 0.03) == pytest.approx(-0.5e-9 / 0.03, rel=1e-9)


@pytest.mark.parametrize("raised, step", [(([1e-7], [9e-8]), 0.03), ((([1e-7, 1e-7], [9e-8, 9e-8])), 0.0)])
def test_level_slope_bad_runs_fail(raised, step):
    with pytest.raises(BenchError):
        bench.level_slope(([1e-7, 1e-7], [9e-8, 9e-8]), raised, step)


def test_chain_prediction_keeps_the_level_apart():
    # C_FIR's 0.1% of 0.1 V is spread apart from the level; the level adds 3 mV to it in quadrature
    chain = bench.predict_chain(offsets(sigma_c=0.001), 0.9, [(12e-9, 0.03)], 32, 35, 0.5, 14e-6, 1.68e-12)
    assert chain.sigma_other == pytest.approx(1e-4, rel=1e-9)
    assert chain.sigma == pytest.approx(math.hypot(3e-3, 1e-4), rel=1e-9)


def run_buffers_check(tmp_path, offsets):
    """Stand-in buffers: output k sits offsets[k] from the shared input."""
    control = filled_control(tmp_path, "vbbuf.sp", count=len(offsets))
    lines = ["* buffer check", "VIN inp 0 0.78"]
    lines += [f"VO{k} out{k} 0 {0.78 + offset:.6f}" for k, offset in enumerate(offsets, start=1)]
    deck = tmp_path / "vbbuf_check.sp"
    deck.write_text("\n".join(lines + [".control", "set num_threads=1", control.rstrip("\n"), ".endc", ".end"]) + "\n")
    return bench.read_buffers(run_ngspice(deck), len(offsets))


def test_buffers_known_answer(tmp_path):
    found = run_buffers_check(tmp_path, [-2e-3, 1e-3, 3e-3])
    print(f"stand-in buffer offsets {found}")
    assert found == [pytest.approx(-2e-3, abs=1e-9), pytest.approx(1e-3, abs=1e-9), pytest.approx(3e-3, abs=1e-9)]


def test_buffer_that_does_not_follow_fails(tmp_path):
    with pytest.raises(BenchError, match="from its input"):
        run_buffers_check(tmp_path, [1e-3, -0.2])


@pytest.mark.parametrize("text", ["offset_1 = 1e-3\n", "offset_1 = 1e-3\noffset_2 = x\n",
                                  "offset_1 = 1e-3\noffset_2 = 2e-3\noffset_2 = 2e-3\n"])
def test_buffer_reader_rejects_missing_or_garbled_text(text):
    with pytest.raises(BenchError):
        bench.read_buffers(text, 2)


def test_buffer_lines_wire_unity_gain():
    lines = bench.buffer_lines(2, 150e-9).splitlines()
    assert lines == ["IIBIAS1 vdd ibias1 1.5e-07", "XBUF1 out1 inp out1 ibias1 vdd 0 vbbuf",
                     "IIBIAS2 vdd ibias2 1.5e-07", "XBUF2 out2 inp out2 ibias2 vdd 0 vbbuf"]
    ports = next(line for line in (bench.CELLS / "vbbuf.sp").read_text().splitlines() if line.startswith(".subckt"))
    assert ports.split()[2:5] == ["OUT", "INP", "INN"]
