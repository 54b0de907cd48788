"""Noise bench post-processing."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import noise_post as noise
from benches.noise_post import NoiseDataError
from model.constants import BOLTZMANN, ELECTRON_CHARGE as ELECTRON
from model.noise import cds_variance

ROOT = Path(__file__).resolve().parents[1]
KELVIN = 300.15
GAMMA = 2 / 3
GM = 2.0e-6
C_FD = 4.0e-15
C_FIR = 1.6e-12
FREQ = np.logspace(0, 9, 181)

COMP_DEVICE = "onoise.m.xcomp.xma.msky130_fd_pr__pfet_01v8"
# extracted core devices are numbered, not named
SINK = "onoise.m.xcore.x12.msky130_fd_pr__nfet_01v8"
CORE_SWITCH = "onoise.m.xcore.x3.msky130_fd_pr__nfet_01v8_lvt"


def thermal_density(gm=GM):
    """White drain-current noise 4kT gamma gm, referred to FD as 4kT gamma / gm in V^2/Hz."""
    return np.full_like(FREQ, 4 * BOLTZMANN * KELVIN * GAMMA / gm)


def write_run(folder, columns, bias=None):
    """A run folder as the bench leaves it, spectra in V/sqrt(Hz) or A/sqrt(Hz)."""
    names = ["frequency", *columns]
    table = np.column_stack([FREQ, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "spectra.txt").write_text("\n".join(lines) + "\n")
    bias = bias or {"fd_bias_v": 1.49, "g4_bias_v": 0.79, "col_bias_v": 0.59, "temp_c": KELVIN - 273.15,
                    "i_net_a": 15e-9, "gm_s": GM, "c_fd_eff_f": C_FD, "c_fir_eff_f": C_FIR}
    (folder / "bias.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in bias.items()))
    return folder


def bench_columns(m1_thermal, m4_flicker):
    """Output spectra with M1 thermal and M4 flicker noise only, through a gain gm from FD to COL."""
    zero = np.zeros_like(FREQ)
    onoise = np.sqrt(m1_thermal ** 2 + m4_flicker ** 2)
    return {
        "inoise_spectrum": onoise / GM,
        "onoise_spectrum": onoise,
        noise.M1: m1_thermal,
        noise.M1 + ".id": m1_thermal,
        noise.M1 + ".1overf": zero,
        noise.M2: zero,
        noise.M2 + ".id": zero,
        SINK: m4_flicker,
        SINK + ".id": zero,
        SINK + ".1overf": m4_flicker,
        CORE_SWITCH: zero,
        CORE_SWITCH + ".id": zero,
        CORE_SWITCH + ".1overf": zero,
        COMP_DEVICE: zero,
        COMP_DEVICE + ".id": zero,
    }


ROWBIAS_DEVICE = "onoise.m.xrowbias.xmb.msky130_fd_pr__pfet_01v8"


def with_bias_branches(columns, comp_thermal, rowbias_flicker):
    """Add noisy compensation and row-bias devices, each with its total and its generators."""
    columns = dict(columns)
    columns[COMP_DEVICE] = comp_thermal
    columns[COMP_DEVICE + ".id"] = comp_thermal
    columns[COMP_DEVICE + ".1overf"] = np.zeros_like(FREQ)
    columns[ROWBIAS_DEVICE] = rowbias_flicker
    columns[ROWBIAS_DEVICE + ".id"] = np.zeros_like(FREQ)
    columns[ROWBIAS_DEVICE + ".1overf"] = rowbias_flicker
    onoise = np.sqrt(columns["onoise_spectrum"] ** 2 + comp_thermal ** 2 + rowbias_flicker ** 2)
    columns["onoise_spectrum"] = onoise
    columns["inoise_spectrum"] = onoise / GM
    return columns


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "benches.noise_post", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


# run folder

def test_run_folder_gives_each_contributor(tmp_path):
    m1_thermal = np.sqrt(4 * BOLTZMANN * KELVIN * GAMMA * GM) * np.ones_like(FREQ)
    m4_flicker = np.sqrt(1e-10 * GM ** 2 / FREQ)
    electrons, _, conversion_gain, _ = noise.read_noise(write_run(tmp_path, bench_columns(m1_thermal, m4_flicker)))

    thermal_e = math.sqrt(4 * BOLTZMANN * KELVIN * GAMMA / (GM * noise.T_INT)) * C_FD / ELECTRON
    flicker_e = math.sqrt(cds_variance(FREQ, 1e-10 / FREQ, noise.T_INT, noise.T_SEP)) * C_FD / ELECTRON
    ktc_e = math.sqrt(2 * BOLTZMANN * KELVIN / C_FIR) / (ELECTRON * GM * noise.T_INT / (C_FD * C_FIR))
    print({name: round(value, 4) for name, value in electrons.items()})
    assert conversion_gain == pytest.approx(ELECTRON * GM * noise.T_INT / (C_FD * C_FIR))
    assert electrons["m1_thermal"] == pytest.approx(thermal_e, rel=0.01)
    assert electrons["m4_flicker"] == pytest.approx(flicker_e, rel=0.01)
    assert electrons["m1_flicker"] == electrons["m2"] == electrons["bias"] == 0
    assert electrons["rest"] < 0.01 * thermal_e
    assert electrons["ktc"] == pytest.approx(ktc_e, rel=1e-9)
    assert electrons["read_noise"] == pytest.approx(math.sqrt(thermal_e ** 2 + flicker_e ** 2 + ktc_e ** 2),
                                                    rel=0.01)


def test_bias_branches_count_once(tmp_path):
    m1_thermal = np.sqrt(4 * BOLTZMANN * KELVIN * GAMMA * GM) * np.ones_like(FREQ)
    comp_thermal = 0.5 * m1_thermal
    rowbias_flicker = np.sqrt(2e-11 * GM ** 2 / FREQ)
    columns = with_bias_branches(bench_columns(m1_thermal, np.zeros_like(FREQ)), comp_thermal, rowbias_flicker)
    electrons, _, _, _ = noise.read_noise(write_run(tmp_path, columns))

    thermal_e = math.sqrt(4 * BOLTZMANN * KELVIN * GAMMA / (GM * noise.T_INT)) * C_FD / ELECTRON
    flicker_e = math.sqrt(cds_variance(FREQ, 2e-11 / FREQ, noise.T_INT, noise.T_SEP)) * C_FD / ELECTRON
    bias_e = math.hypot(0.5 * thermal_e, flicker_e)
    print({name: round(value, 4) for name, value in electrons.items()}, f"expected bias {bias_e:.4f}")
    assert electrons["bias"] == pytest.approx(bias_e, rel=0.01)
    assert electrons["m1_thermal"] == pytest.approx(thermal_e, rel=0.01)
    assert electrons["m4_thermal"] == electrons["m4_flicker"] == 0
    assert electrons["rest"] < 0.01 * bias_e


def test_model_fit_follows_the_total(tmp_path):
    m1_thermal = np.sqrt(4 * BOLTZMANN * KELVIN * GAMMA * GM) * np.ones_like(FREQ)
    m4_flicker = np.sqrt(1e-10 * GM ** 2 / FREQ)
    electrons, _, _, fit = noise.read_noise(write_run(tmp_path, bench_columns(m1_thermal, m4_flicker)))
    print(f"fit {fit}, model {electrons['model_read_noise']:.4f} e-, bench {electrons['read_noise']:.4f} e-")
    assert fit[0] == pytest.approx(4 * BOLTZMANN * KELVIN * GAMMA / GM, rel=1e-3)
    assert fit[1] == pytest.approx(1e-10, rel=1e-3)
    assert fit[2] == pytest.approx(1.0, abs=1e-3)
    assert electrons["model_read_noise"] == pytest.approx(electrons["read_noise"], rel=0.01)


def test_post_prints_figures_and_the_estimate_note(tmp_path):
    m1_thermal = np.sqrt(4 * BOLTZMANN * KELVIN * GAMMA * GM) * np.ones_like(FREQ)
    result = run_post(write_run(tmp_path, bench_columns(m1_thermal, np.zeros_like(FREQ))))
    print(result.stdout)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    for name in ("read_noise_e", "model_read_noise_e", "m1_thermal_e", "m4_thermal_e", "bias_e", "rest_e", "ktc_e"):
        assert math.isfinite(float(figures[name]))
    assert any(".noise estimate" in line and "=" not in line for line in result.stdout.splitlines())


# bad input

def test_missing_spectra_fails(tmp_path):
    write_run(tmp_path, bench_columns(np.ones_like(FREQ), np.ones_like(FREQ)))
    (tmp_path / "spectra.txt").unlink()
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_bias_fails(tmp_path):
    write_run(tmp_path, bench_columns(np.ones_like(FREQ), np.ones_like(FREQ)))
    (tmp_path / "bias.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_garbled_number_fails(tmp_path):
    write_run(tmp_path, bench_columns(np.ones_like(FREQ), np.ones_like(FREQ)))
    path = tmp_path / "spectra.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    with pytest.raises(NoiseDataError):
        noise.read_spectra(path)


def test_complex_bias_value_fails(tmp_path):
    write_run(tmp_path, bench_columns(np.ones_like(FREQ), np.ones_like(FREQ)))
    path = tmp_path / "bias.txt"
    path.write_text(path.read_text().replace("c_fir_eff_f = 1.6000000000e-12", "c_fir_eff_f = 1.6e-12,0.0"))
    with pytest.raises(NoiseDataError):
        noise.read_bias(path)
    assert run_post(tmp_path).returncode != 0


def test_empty_spectrum_fails(tmp_path):
    write_run(tmp_path, bench_columns(np.ones_like(FREQ), np.ones_like(FREQ)))
    path = tmp_path / "spectra.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0


def test_missing_contributor_fails(tmp_path):
    columns = bench_columns(np.ones_like(FREQ), np.ones_like(FREQ))
    del columns[SINK + ".1overf"]
    write_run(tmp_path, columns)
    with pytest.raises(NoiseDataError, match="1overf"):
        noise.read_noise(tmp_path)
