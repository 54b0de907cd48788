"""Read noise of the noise bench, from its .noise spectra"""
import math
import sys
from pathlib import Path

import numpy as np

from benches.timing import T_INT_US, T_SEP_US
from model import readout
from model.noise import density_electrons, fit_density, read_noise_electrons, reset_variance, transistor_electrons

T_INT = T_INT_US * 1e-6
T_SEP = T_SEP_US * 1e-6

SPECTRA_FILE = "spectra.txt"
BIAS_FILE = "bias.txt"
BIAS_KEYS = ("fd_bias_v", "g4_bias_v", "col_bias_v", "temp_c", "i_net_a", "gm_s", "c_fd_eff_f", "c_fir_eff_f")

TOTAL_IN = "inoise_spectrum"
TOTAL_OUT = "onoise_spectrum"
M1 = "onoise.m.xpix.xm1.msky130_fd_pr__pfet_01v8"
M2 = "onoise.m.xpix.xm2.msky130_fd_pr__pfet_01v8"
CORE = "onoise.m.xcore."
BIAS = ("onoise.m.xcomp.", "onoise.m.xrowbias.")

CONTRIBUTORS = ("m1_thermal", "m1_flicker", "m2", "m4_thermal", "m4_flicker", "bias")

NOTE = ("read_noise_e is a .noise estimate at the integration bias point, weighted by the CDS sinc of two 14 us "
        "windows 16 us apart, with the chain kT/C added by calculation; model_read_noise_e is the model's estimate "
        "from its fit S_w + K_f/f^alpha of the same FD-referred density")


class NoiseDataError(Exception):
    pass


def read_spectra(path):
    """Columns of a wrdata file with one frequency column and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseDataError(f"{path}: fewer than two frequencies")
    names, rows = lines[0], lines[1:]
    if names[0] != "frequency":
        raise NoiseDataError(f"{path}: first column is {names[0]}, not frequency")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise NoiseDataError(f"{path}:{number}: {len(row)} fields for {len(names)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise NoiseDataError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise NoiseDataError(f"{path}: a value is not finite")
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseDataError(f"{path}: frequencies are not positive and rising")
    if np.any(table[:, 1:] < 0):
        raise NoiseDataError(f"{path}: a noise density is negative")
    return dict(zip(names, table.T))


def read_bias(path, keys=BIAS_KEYS, positive=("gm_s", "c_fd_eff_f", "c_fir_eff_f")):
    """The bench's bias figures, one "name = value" a line, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"{path}: missing")
    bias = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text) if equals else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NoiseDataError(f"{path}:{number}: cannot read {line!r}")
        bias[name.strip()] = value
    missing = [key for key in keys if key not in bias]
    if missing:
        raise NoiseDataError(f"{path}: no {', '.join(missing)}")
    for key in positive:
        if bias[key] <= 0:
            raise NoiseDataError(f"{path}: {key} = {bias[key]} is not positive")
    return bias


def device_totals(names):
    """Vectors that sum one device's generators, such as onoise.m.x1.m1 beside onoise.m.x1.m1.id"""
    parents = {name.rsplit(".", 1)[0] for name in names}
    return [name for name in names if name in parents]


def contributor_vectors(names):
    """The ngspice noise vectors that make up each named contributor."""
    devices = device_totals(names)
    core = [name for name in devices if name.startswith(CORE)]
    return {
        "m1_thermal": [M1 + ".id"],
        "m1_flicker": [M1 + ".1overf"],
        "m2": [M2],
        # the extracted core renumbers its devices, so M4 is found as the core's channel noise:
        # with PARK, both selects and the PHI_CS switch open and G4 held, only M4 conducts into COL
        "m4_thermal": [name + ".id" for name in core],
        "m4_flicker": [name + ".1overf" for name in core],
        # the bias blocks reach COL through the select level on M2's gate and the replica selects' level
        "bias": [name for name in devices if name.startswith(BIAS)],
    }


def input_densities(spectra):
    """Each contributor's density referred to FD in V^2/Hz, the rest being the total less the named ones."""
    groups = contributor_vectors(spectra)
    missing = [name for name in (TOTAL_IN, TOTAL_OUT) if name not in spectra]
    missing += [column for group in groups.values() for column in group if column not in spectra]
    missing += [f"for {name}" for name, group in groups.items() if not group]
    if missing:
        raise NoiseDataError(f"no spectrum {', '.join(missing)}")
    total = spectra[TOTAL_IN] ** 2
    if np.any(spectra[TOTAL_OUT] <= 0):
        raise NoiseDataError("output noise is zero, so the gain to FD is unknown")

    # refer output densities to FD through the bench's own gain
    inverse_gain = (spectra[TOTAL_IN] / spectra[TOTAL_OUT]) ** 2
    densities = {name: sum(spectra[column] ** 2 for column in group) * inverse_gain
                 for name, group in groups.items()}

    rest = total - sum(densities.values())
    if np.any(rest < -1e-6 * total):
        raise NoiseDataError("named contributors exceed the total noise")
    densities["rest"] = np.maximum(rest, 0.0)
    densities["total"] = total
    return densities


def read_noise(run_dir, t_int=T_INT, t_sep=T_SEP):
    """Read noise in e- rms, each contributor's share and the model's fit, from a noise bench's run folder."""
    run_dir = Path(run_dir)
    spectra = read_spectra(run_dir / SPECTRA_FILE)
    bias = read_bias(run_dir / BIAS_FILE)
    freq = spectra["frequency"]
    print(f"noise: {len(spectra) - 1} noise vectors, {len(freq)} frequencies from {freq[0]:.3g} to {freq[-1]:.3g} Hz")

    # integrate each contributor through the CDS weight
    densities = input_densities(spectra)
    c_fd = bias["c_fd_eff_f"]
    electrons = {name: density_electrons(freq, density, c_fd, t_int, t_sep) for name, density in densities.items()}

    # add both chains' reset kT/C through CG = q gm T_int / (C_FD,eff C_FIR,eff)
    kelvin = bias["temp_c"] + 273.15
    c_fir = bias["c_fir_eff_f"]
    conversion_gain = readout.conversion_gain(readout.fir_gain(bias["gm_s"], t_int, c_fir), c_fd)
    chains = reset_variance(c_fir, kelvin)
    electrons["ktc"] = math.sqrt(chains) / conversion_gain
    electrons["read_noise"] = read_noise_electrons(electrons.pop("total"), chains, conversion_gain)

    # fit the model's density to the total and integrate it the same way
    print("noise: fitting S_w + K_f/f^alpha to the FD-referred total")
    try:
        fit = fit_density(freq, densities["total"])
    except ValueError as error:
        raise NoiseDataError(f"density fit: {error}") from None
    electrons["model_read_noise"] = read_noise_electrons(transistor_electrons(fit, c_fd, t_int, t_sep), chains,
                                                         conversion_gain)
    return electrons, bias, conversion_gain, fit


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.noise_post RUN_DIR", file=sys.stderr)
        return 2
    try:
        electrons, bias, conversion_gain, fit = read_noise(argv[1])
    except NoiseDataError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"read_noise_e = {electrons['read_noise']:.4f}")
    print(f"model_read_noise_e = {electrons['model_read_noise']:.4f}")
    for name in (*CONTRIBUTORS, "rest", "ktc"):
        print(f"{name}_e = {electrons[name]:.4f}")
    s_white, k_flicker, alpha, residual = fit
    print(f"model_s_white_v2_per_hz = {s_white:.4e}")
    print(f"model_k_flicker_v2 = {k_flicker:.4e}")
    print(f"model_alpha = {alpha:.4f}")
    print(f"model_fit_rms_pct = {residual * 100:.2f}")
    print(f"gm_us = {bias['gm_s'] * 1e6:.4f}")
    print(f"c_fd_eff_ff = {bias['c_fd_eff_f'] * 1e15:.4f}")
    print(f"c_fir_eff_pf = {bias['c_fir_eff_f'] * 1e12:.4f}")
    print(f"cg_uv_per_e = {conversion_gain * 1e6:.2f}")
    print(f"i_net_na = {bias['i_net_a'] * 1e9:.3f}")
    print(NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
