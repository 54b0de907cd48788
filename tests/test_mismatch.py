"""Mismatch model and its block benches."""
import math

import pytest

from model.mismatch import (capacitor_sigma, cds_level_sigma, chains_capacitor_sigma, combined_sigma, coupling_offset,
                            coupling_sigma, dark_output, dark_output_sigma, level_current_sigma, level_sigma, mean_sigma,
                            net_current, ratio_current_sigma, sink_current_sigma, step_sigma)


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
