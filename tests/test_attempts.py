"""Lone-device attempts driver."""
import math
import shutil

import numpy as np
import pytest

from benches import attempts
from benches.attempts import Device, Job
from benches.noise_post import NoiseDataError
from model.constants import BOLTZMANN, ELECTRON_CHARGE as ELECTRON
from model.noise import cds_variance

KELVIN = 300.15
FREQ = np.logspace(0, 9, 181)
NAME = "onoise.m.xdut.msky130_fd_pr__pfet_01v8"

# level-1 pMOS under the kit's name: I = KP/2 (W/L) (V_SG - 0.5)^2 with KP = 100u and W/L = 1,
# so 5 uA needs V_SG = 0.8162 V and gives gm = 2I/V_ov = 31.62 uS; Meyer's C_gs = 2/3 Cox W L = 2.30 fF
# at TOX = 10 nm, and the channel noise is 8kT gm / 3
STAND_IN = [".model pm pmos level=1 vto=-0.5 kp=100u tox=10n",
            ".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0",
            "Msky130_fd_pr__pfet_01v8 d g s b pm w={w*1u} l={l*1u}",
            ".ends sky130_fd_pr__pfet_01v8",
            ".temp 27"]


def spectra(thermal, flicker, other=None):
    """Drain current spectra in A/sqrt(Hz) as the lone deck writes them."""
    other = np.zeros_like(FREQ) if other is None else other
    return {"frequency": FREQ, "onoise_spectrum": np.sqrt(thermal ** 2 + flicker ** 2 + other ** 2),
            NAME: np.sqrt(thermal ** 2 + flicker ** 2 + other ** 2), NAME + ".id": thermal, NAME + ".1overf": flicker,
            NAME + ".rg": other}


def bias(gm, c_gate):
    return {"gate_v": 1.0, "drain_a": 140e-9, "gm_s": gm, "c_gate_f": c_gate, "vdsat_v": 0.07, "edge_ratio": 1.0}


# densities and electrons

def test_channel_parts_land_on_their_own_terms():
    thermal = np.full_like(FREQ, 2e-13)
    flicker = np.sqrt(1e-22 / FREQ)
    densities = attempts.drain_densities(spectra(thermal, flicker, np.full_like(FREQ, 1e-13)))
    print({name: float(value[0]) for name, value in densities.items()})
    assert densities["thermal"] == pytest.approx(thermal ** 2)
    assert densities["flicker"] == pytest.approx(flicker ** 2)
    assert densities["total"] == pytest.approx(thermal ** 2 + flicker ** 2 + 1e-26)


def test_white_drain_noise_in_electrons():
    gm, c_fd = 2.2e-6, 4.2e-15
    density = np.full_like(FREQ, 4 * BOLTZMANN * KELVIN * 2.0 * gm)
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * 2.0 / (gm * attempts.T_INT)) * c_fd / ELECTRON
    found = attempts.fd_electrons(FREQ, density, gm, c_fd)
    print(f"white: {found:.4f} e- against {expected:.4f}")
    assert found == pytest.approx(expected, rel=0.01)


def test_sink_noise_refers_through_the_pixel_gm():
    gm1, gm4, c_gate, c_rest = 2.0e-6, 1.0e-6, 1.3e-15, 2.9e-15
    zero = np.zeros_like(FREQ)
    m1 = (bias(gm1, c_gate), spectra(zero, zero))
    sink = np.full_like(FREQ, math.sqrt(4 * BOLTZMANN * KELVIN * 2.0 * gm4))
    m4 = (bias(gm4, 1e-15), spectra(sink, zero))
    terms = attempts.pixel_terms(m1, m4, c_rest)
    c_fd = c_rest + c_gate
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * 2.0 * gm4 / gm1 ** 2 / attempts.T_INT) * c_fd / ELECTRON
    print({name: round(value, 4) for name, value in terms.items()})
    assert terms["c_fd_ff"] == pytest.approx(c_fd * 1e15)
    assert terms["m4_thermal"] == pytest.approx(expected, rel=0.01)
    assert terms["m1_thermal"] == terms["m1_flicker"] == terms["m4_flicker"] == 0


def test_cascode_share_reaches_the_sink_but_not_m1():
    zero = np.zeros_like(FREQ)
    white = np.full_like(FREQ, 1e-13)
    m1 = (bias(2e-6, 1.3e-15), spectra(white, zero))
    m4 = (bias(1e-6, 1e-15), spectra(white, zero))
    plain = attempts.pixel_terms(m1, m4, 2.9e-15)
    lossy = attempts.pixel_terms(m1, m4, 2.9e-15, cascode=0.5)
    print(plain, lossy)
    assert lossy["m1_thermal"] == pytest.approx(plain["m1_thermal"])
    assert lossy["m4_thermal"] == pytest.approx(2 * plain["m4_thermal"])
    assert lossy["ktc"] == pytest.approx(2 * plain["ktc"])


def test_flicker_and_reset_terms_add_to_the_total():
    gm1, c_gate, c_rest = 2.2e-6, 1.3e-15, 2.9e-15
    zero = np.zeros_like(FREQ)
    flicker = np.sqrt(1e-10 * gm1 ** 2 / FREQ)
    terms = attempts.pixel_terms((bias(gm1, c_gate), spectra(zero, flicker)), (bias(1e-6, 1e-15), spectra(zero, zero)),
                                 c_rest)
    c_fd = c_rest + c_gate
    flicker_e = math.sqrt(cds_variance(FREQ, 1e-10 / FREQ, attempts.T_INT, attempts.T_SEP)) * c_fd / ELECTRON
    ktc_e = math.sqrt(2 * BOLTZMANN * KELVIN / attempts.C_FIR_EFF) / (
        ELECTRON * gm1 * attempts.T_INT / (c_fd * attempts.C_FIR_EFF))
    print({name: round(value, 4) for name, value in terms.items()})
    assert terms["m1_flicker"] == pytest.approx(flicker_e, rel=1e-6)
    assert terms["ktc"] == pytest.approx(ktc_e, rel=1e-9)
    assert terms["total"] == pytest.approx(math.sqrt(flicker_e ** 2 + ktc_e ** 2 + sum(
        value ** 2 for value in attempts.OTHER_E.values())), rel=1e-9)


def test_other_terms_follow_c_fd_over_gm():
    zero = np.zeros_like(FREQ)
    m4 = (bias(1e-6, 1e-15), spectra(zero, zero))
    slow = attempts.pixel_terms((bias(1e-6, 1e-15), spectra(zero, zero)), m4, 3e-15, reference=2e-9)
    print(slow)
    assert slow["bias"] == pytest.approx(2 * attempts.OTHER_E["bias"])


def test_missing_channel_noise_fails():
    columns = spectra(np.ones_like(FREQ), np.ones_like(FREQ))
    del columns[NAME + ".1overf"]
    with pytest.raises(NoiseDataError):
        attempts.drain_densities(columns)


def test_bad_gm_fails():
    with pytest.raises(ValueError):
        attempts.fd_electrons(FREQ, np.ones_like(FREQ), 0.0, 4e-15)


# deck text

def test_stack_chains_from_drain_to_rail():
    lines = attempts.device_lines(Device("nfet_01v8", 0.42, 18.0, 2))
    print("\n".join(lines))
    assert lines[1].split()[:5] == ["X1", "d", "g", "s1", "b"]
    assert lines[2].split()[:5] == ["X2", "s1", "g", "s", "b"]
    assert lines[-1] == "XDUT d g rail rail stack"
    assert Device("nfet_01v8", 0.42, 18.0, 2).probe == "x1.msky130_fd_pr__nfet_01v8"


def test_corner_takes_its_own_process_and_passives():
    lines, supply = attempts.corner_lines("ss_cold")
    text = "\n".join(lines)
    assert supply == 1.62
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text and ".temp -40" in text


# deck on a stand-in device

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_lone_deck_on_a_stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(attempts, "corner_lines", lambda corner: (STAND_IN, 1.8))
    found, columns = attempts.run_lone(Job("m1", Device("pfet_01v8", 1.0, 1.0), 5e-6, 1.0, 0.9), tmp_path)
    gm = 2 * 5e-6 / math.sqrt(0.1)
    thermal = attempts.drain_densities(columns)["thermal"]
    print(found, f"thermal {thermal[0]:.4e} A^2/Hz")
    assert 1.8 - found["gate_v"] == pytest.approx(0.5 + math.sqrt(0.1), abs=1e-4)
    assert found["gm_s"] == pytest.approx(gm, rel=1e-3)
    assert found["c_gate_f"] == pytest.approx(2 / 3 * 3.9 * 8.854e-12 / 10e-9 * 1e-12, rel=0.02)
    assert thermal[0] == pytest.approx(8 / 3 * BOLTZMANN * KELVIN * gm, rel=0.02)
    assert found["edge_ratio"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_lone_deck_without_a_crossing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(attempts, "corner_lines", lambda corner: (STAND_IN, 1.8))
    with pytest.raises(NoiseDataError):
        attempts.run_lone(Job("m1", Device("pfet_01v8", 1.0, 1.0), 1.0, 1.0, 0.9), tmp_path)
