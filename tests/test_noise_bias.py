"""Bias point, gm and capacitances that the noise bench writes for the read-noise integral."""
import math

import numpy as np
import pytest

from deckrun import netlist_lines, run_with_control
from benches.noise_post import read_bias, read_spectra
from model.constants import BOLTZMANN

GM = 2.5e-6
C_FD = 4e-15
C_CHAIN_R = 1.5e-12
C_CHAIN_S = 2.2e-12
C_WIRE = 0.2e-12
I_NET = 15e-9
R_NOISE = 10e6
FD_MID = 0.97
G4 = 0.76
COL = 0.55
KELVIN = 300.15

CLOCKS = {"vselrow": 1.8, "vazsw": 0, "vrst_n": 1.8, "vpark": 1.8, "vphi_cs": 0, "vcb2": 0,
          "vsel_r": 1.8, "vrst_r": 0, "vsel_s": 0, "vrst_s": 1.8}


def switch(name, one, other, clock):
    """1 ohm between two nodes while the clock is high, 1 Tohm while it is low, and silent.

    ngspice's own switch keeps the state of the previous operating point into the next ac run.
    """
    return f"B{name} {one} {other} I=(v({clock}) > 0.9 ? 1 : 1e-12)*(v({one})-v({other}))"


def stand_in(with_core=True, i_net=I_NET):
    """Pixel as a transconductance on C_FD, two chains on switches, park holding COL through the transient."""
    lines = ["* noise bench stand-in", ".param vdd=1.8"]
    lines += [f"{name} ck_{name[1:]} 0 {level}" for name, level in CLOCKS.items()]
    lines += [# ramp FD through the reset window, past FD_MID at its middle
              f"VFD fd_src 0 PWL(0 0.95 11.5u 0.95 25.5u 0.99 30u 0.99)", "RFD fd_src fd 1meg", f"CFD fd 0 {C_FD}",
              f"VFDREF fd_ref 0 {FD_MID}", f"GPIX col 0 fd fd_ref {GM}",

              # load COL with its wire, net current and a noisy resistor, parked in the transient
              f"CWIRE col 0 {C_WIRE}", f"INET 0 col {i_net}", f"RNOISE col col_src {R_NOISE}",
              f"VCOLSRC col_src 0 {COL}", switch("PARK", "col", "col_src", "ck_park"),

              # switch each chain from COL and reset it to VREF
              "VVREF vref 0 0.5",
              switch("SELR", "col", "chain_r", "ck_sel_r"), f"CR chain_r 0 {C_CHAIN_R}",
              switch("RSTR", "chain_r", "vref", "ck_rst_r"),
              switch("SELS", "col", "chain_s", "ck_sel_s"), f"CS chain_s 0 {C_CHAIN_S}",
              switch("RSTS", "chain_s", "vref", "ck_rst_s")]
    if with_core:
        lines += [".subckt core A", "RG g4 A 1k", ".ends core", f"VG4 g4_src 0 {G4}", "XCORE g4_src core"]
    return lines


def run_bench(folder, with_core=True, i_net=I_NET, miss=None):
    """Run the bench's own netlist lines and control block on the stand-in; miss moves one hold off its node."""
    bench = netlist_lines("benches/noise.sp")
    if miss:
        bench = [line.replace(f" {miss} 1e30", f" {miss}_elsewhere 1e30") if line.startswith("R") else line
                 for line in bench]
        assert any(f"{miss}_elsewhere" in line for line in bench), miss
    code, figures = run_with_control(folder, "noise_check", stand_in(with_core, i_net) + bench, "benches/noise.sp")
    print(f"ngspice exit {code}, bias.txt {'written' if (folder / 'bias.txt').exists() else 'absent'}")
    return code


def test_known_answer(folder):
    assert run_bench(folder) == 0
    bias = read_bias(folder / "bias.txt")
    print(bias)
    # FD lags its source by 4 ns of the ramp, 11 uV
    assert bias["fd_bias_v"] == pytest.approx(FD_MID, abs=3e-5)
    assert bias["g4_bias_v"] == pytest.approx(G4, abs=1e-6)
    assert bias["col_bias_v"] == pytest.approx(COL, abs=1e-6)
    assert bias["temp_c"] == pytest.approx(27.0)
    assert bias["i_net_a"] * 1e9 == pytest.approx((I_NET - GM * (bias["fd_bias_v"] - FD_MID)) * 1e9, rel=1e-4)
    assert bias["gm_s"] * 1e6 == pytest.approx(GM * 1e6, rel=1e-4)
    assert bias["c_fd_eff_f"] * 1e15 == pytest.approx(C_FD * 1e15, rel=1e-3)
    assert bias["c_fir_eff_f"] * 1e12 == pytest.approx((C_CHAIN_R + C_WIRE) * 1e12, rel=1e-3)


def test_spectra_are_the_column_current_referred_to_fd(folder):
    assert run_bench(folder) == 0
    spectra = read_spectra(folder / "spectra.txt")
    current = math.sqrt(4 * BOLTZMANN * KELVIN / R_NOISE)
    print(f"{len(spectra['frequency'])} frequencies, onoise {spectra['onoise_spectrum'][0]:.4g} against {current:.4g}")
    assert spectra["frequency"][0] == pytest.approx(1.0)
    assert spectra["frequency"][-1] == pytest.approx(1e9)
    assert np.allclose(spectra["onoise_spectrum"], current, rtol=1e-3, atol=0)
    assert np.allclose(spectra["inoise_spectrum"], current / GM, rtol=1e-3, atol=0)


def test_net_current_keeps_its_sign(folder):
    assert run_bench(folder, i_net=-I_NET) == 0
    bias = read_bias(folder / "bias.txt")
    assert bias["i_net_a"] * 1e9 == pytest.approx((-I_NET - GM * (bias["fd_bias_v"] - FD_MID)) * 1e9, rel=1e-4)


@pytest.mark.parametrize("miss", ["fd", "col"])
def test_hold_off_its_node_fails(folder, miss):
    assert run_bench(folder, miss=miss) != 0
    assert not (folder / "bias.txt").exists()


def test_missing_sink_gate_fails(folder):
    assert run_bench(folder, with_core=False) != 0
    assert not (folder / "bias.txt").exists()
