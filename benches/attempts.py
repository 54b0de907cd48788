"""Stretch read-noise attempts on lone devices"""
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.noise_post import NoiseDataError, read_bias, read_spectra
from benches.timing import T_INT_US, T_SEP_US
from model import readout
from model.noise import density_electrons, reset_variance

T_INT = T_INT_US * 1e-6
T_SEP = T_SEP_US * 1e-6

DECK = Path(__file__).with_name("lone_device.sp")
LONE_KEYS = ("gate_v", "drain_a", "gm_s", "c_gate_f", "vdsat_v", "edge_ratio")
WORKERS = 3

# BSIM4 names a generator onoise.m.X.M.id, the level-1 model onoise_m.X.M_id
CHANNEL = re.compile(r"^onoise[._]m\..*[._](id|1overf)$")

# corners as the locked limits and the crossed configuration define them
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ss_hot": ("ss", 1.62, 85, "high", "high"),
    "ff_hot": ("ff", 1.98, 85, "low", "low"),
    "sf_cold": ("sf", 1.62, -40, "typical", "typical"),
}

# pixel bias at mid reset window, tt: noise bench at its held operating point, schematic pixel, extracted core
M1_CURRENT = 144.4e-9
M1_VSD = 0.1376
M4_VDS = 0.5542
I_NET = 13.16e-9
C_FD_EFF = 4.233e-15
C_FIR_EFF = 1.676e-12
KELVIN = 300.15

# FD to COL transconductance over M1's own gm in the same run (2.246 against 2.328 uS), which M2 and
# M1's output conductance lose; M1's own noise loses the same share, the sink's and the chains' do not
CASCODE = 0.9645

# auto-zero bias: M1 carries I_CS1 (IBIAS) at the lowest V_SD (startup bench, ss_cold)
AZ_CURRENT = 150e-9
AZ_VSD = 0.12

# FD during auto-zero with today's M1: azloop at sf_cold (crossed corners) and ff_hot
AZ_FD = {"sf_cold": 0.555, "ff_hot": 1.275}

# the noise bench's terms at tt that no lone device holds, in e- rms: the bias blocks and M2
OTHER_E = {"bias": 0.050, "m2": 0.028}

# frequency at which the CDS weight on flicker noise peaks
FLICKER_BAND_HZ = 25e3

# noise-card edits that take the hvt's flicker apart, towards the standard device's card
HVT_CARDS = {
    "hvt card": (),
    "noib 0": ("noib=0",),
    "ef 1.0": ("ef=1",),
    "lintnoi -0.2 um": ("lintnoi=-2e-7",),
    "noib 0, ef 1.0, lintnoi -0.2 um": ("noib=0", "ef=1", "lintnoi=-2e-7"),
}


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    stack: int = 1

    @property
    def pmos(self):
        return self.model.startswith("pfet")

    @property
    def name(self):
        series = f"x{self.stack}" if self.stack > 1 else ""
        return f"{self.model}_{self.w:g}_{self.l:g}{series}"

    @property
    def probe(self):
        inner = f"msky130_fd_pr__{self.model}"
        return f"x1.{inner}" if self.stack > 1 else inner


TODAY_M1 = Device("pfet_01v8", 0.8, 0.35)
TODAY_M4 = Device("nfet_01v8", 0.42, 18.0)


@dataclass(frozen=True)
class Job:
    role: str
    device: Device
    current: float
    drain: float
    edge: float
    corner: str = "tt"
    card: tuple = ()

    @property
    def label(self):
        edits = "_" + "_".join(edit.split("=")[0] for edit in self.card) if self.card else ""
        return f"{self.role}_{self.device.name}_{self.current * 1e9:.0f}n{edits}"


def m1_job(device, corner="tt", current=M1_CURRENT, vsd=M1_VSD, card=()):
    return Job("m1", device, current, vsd, AZ_VSD, corner, card)


def m4_job(device, corner="tt", current=M1_CURRENT - I_NET):
    return Job("m4", device, current, M4_VDS, 0.3, corner)


def device_lines(device):
    """XDUT d g rail rail, one kit device or a series stack of equal ones."""
    area = device.w * 0.29
    perimeter = 2 * (device.w + 0.29)
    size = f"w={device.w:g} l={device.l:g} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    cell = f"sky130_fd_pr__{device.model}"
    if device.stack == 1:
        return [f"XDUT d g rail rail {cell} {size}"]

    # chain the stack from the drain down to the rail
    nodes = ["d"] + [f"s{index}" for index in range(1, device.stack)] + ["s"]
    lines = [".subckt stack d g s b"]
    lines += [f"X{index + 1} {nodes[index]} g {nodes[index + 1]} b {cell} {size}" for index in range(device.stack)]
    lines += [".ends stack", "XDUT d g rail rail stack"]
    return lines


def corner_lines(corner):
    """The kit's model files for a corner, as signoff includes them, and the corner's supply."""
    process, supply, temp, res, cap = CORNERS[corner]
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    res_params = "nom" if res == "typical" else res
    cap_params = "nom" if cap == "typical" else cap
    lines = [f"* {corner}: {process}, {supply} V, {temp} C"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res_params}.spice",
             f"continuous/parameters_cap_{cap_params}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                            "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {root / name}" for name in files]
    lines += [f".temp {temp}"]
    return lines, supply


def run_lone(job, run_dir):
    """Run the lone deck once and return its bias figures and spectra."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header, supply = corner_lines(job.corner)
    rail = supply if job.device.pmos else 0.0
    sign = -1 if job.device.pmos else 1

    # write the corner, the device and its bias
    (run_dir / "corner.sp").write_text("\n".join(header) + "\n")
    params = {"supply_v": supply, "rail_v": rail, "drain_v": rail + sign * job.drain,
              "edge_v": rail + sign * job.edge, "target_a": job.current}
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    lines += [f".csparam {name}={value:.6g}" for name, value in params.items()]
    (run_dir / "device.sp").write_text("\n".join(lines + device_lines(job.device)) + "\n")
    init = ["set num_threads=1", f"set dut_model={job.device.probe}"]
    if job.card:
        init.append(f"set card=( {' '.join(job.card)} )")
    (run_dir / ".spiceinit").write_text("\n".join(init) + "\n")
    shutil.copy(DECK, run_dir / DECK.name)

    # ngspice exits 0 after most control-block errors, so a missing figure is the test
    with open(run_dir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise NoiseDataError(f"{run_dir}: ngspice exited with {result.returncode}")
    bias = read_bias(run_dir / "bias.txt", LONE_KEYS, ("drain_a", "gm_s", "c_gate_f"))
    return bias, read_spectra(run_dir / "spectra.txt")


def drain_densities(spectra):
    """Drain current noise in A^2/Hz: the total, and the channel's thermal and flicker parts."""
    total = spectra.get("onoise_spectrum")
    if total is None:
        raise NoiseDataError("no onoise_spectrum")
    kinds = {name: CHANNEL.match(name)[1] for name in spectra if CHANNEL.match(name)}
    thermal = [name for name, kind in kinds.items() if kind == "id"]
    flicker = [name for name, kind in kinds.items() if kind == "1overf"]
    if not thermal or not flicker:
        raise NoiseDataError("no channel noise vectors (.id and .1overf)")
    densities = {"thermal": sum(spectra[name] ** 2 for name in thermal),
                 "flicker": sum(spectra[name] ** 2 for name in flicker),
                 "total": total ** 2}
    if np.any(densities["thermal"] + densities["flicker"] > densities["total"] * (1 + 1e-6)):
        raise NoiseDataError("channel noise exceeds the device's total")
    return densities


def fd_electrons(freq, drain_density, gm, c_fd):
    """A drain current density referred to FD through gm, through the CDS weight, in e- rms."""
    if not (gm > 0 and c_fd > 0):
        raise ValueError("gm and C_FD must be positive")
    return density_electrons(freq, np.asarray(drain_density) / gm ** 2, c_fd, T_INT, T_SEP)


def ktc_electrons(gm, c_fd, c_fir=C_FIR_EFF, kelvin=KELVIN):
    """Both chains' reset kT/C through CG = q gm T_int / (C_FD,eff C_FIR,eff), in e- rms."""
    conversion_gain = readout.conversion_gain(readout.fir_gain(gm, T_INT, c_fir), c_fd)
    return math.sqrt(reset_variance(c_fir, kelvin)) / conversion_gain


def pixel_terms(m1, m4, c_rest, reference=None, cascode=1.0):
    """Read noise terms of a pixel from its lone M1 and M4 runs, each given as (bias, spectra).

    M1's own noise reaches COL as its signal does; the sink, the chains and the bias blocks see the
    column's transconductance, M1's gm times cascode. reference is today's C_FD,eff over that
    transconductance, against which the bias blocks' and M2's terms are scaled.
    """
    (bias1, spectra1), (_, spectra4) = m1, m4
    gm1 = bias1["gm_s"]
    gm_column = gm1 * cascode
    c_fd = c_rest + bias1["c_gate_f"]
    d1, d4 = drain_densities(spectra1), drain_densities(spectra4)
    terms = {
        "m1_flicker": fd_electrons(spectra1["frequency"], d1["flicker"], gm1, c_fd),
        "m1_thermal": fd_electrons(spectra1["frequency"], d1["thermal"], gm1, c_fd),
        "m4_thermal": fd_electrons(spectra4["frequency"], d4["thermal"], gm_column, c_fd),
        "m4_flicker": fd_electrons(spectra4["frequency"], d4["flicker"], gm_column, c_fd),
        "ktc": ktc_electrons(gm_column, c_fd),
    }

    # the bias blocks and M2 reach COL as current, so they follow C_FD,eff over the transconductance
    scale = c_fd / gm_column / reference if reference else 1.0
    terms.update({name: value * scale for name, value in OTHER_E.items()})
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["gm_us"] = gm1 * 1e6
    terms["c_fd_ff"] = c_fd * 1e15
    return terms


def band_density(result):
    """Flicker drain current density at FLICKER_BAND_HZ, in A^2/Hz."""
    _, spectra = result
    return float(np.interp(FLICKER_BAND_HZ, spectra["frequency"], drain_densities(spectra)["flicker"]))


class Runner:
    """Lone runs in their own folders under one root, three at a time."""

    def __init__(self, root):
        self.root = Path(root)
        self.count = 0

    def run(self, jobs):
        def one(job):
            result = run_lone(job, self.root / job.corner / job.label)
            self.count += 1
            print(f"attempts: {self.count} runs, {job.label} at {job.corner}: V_G {result[0]['gate_v']:.4f} V, "
                  f"gm {result[0]['gm_s'] * 1e6:.3f} uS", flush=True)
            return result

        with ThreadPoolExecutor(WORKERS) as pool:
            return list(pool.map(one, jobs))


HEADING = (f"{'case':34s} {'M1 f':>6s} {'M1 th':>6s} {'M4 th':>6s} {'M4 f':>6s} {'kT/C':>6s} {'total':>6s} "
           f"{'gm uS':>6s} {'C_FD fF':>7s}")


def row(label, terms, extra=""):
    return (f"{label:34s} {terms['m1_flicker']:6.3f} {terms['m1_thermal']:6.3f} {terms['m4_thermal']:6.3f} "
            f"{terms['m4_flicker']:6.3f} {terms['ktc']:6.3f} {terms['total']:6.3f} {terms['gm_us']:6.3f} "
            f"{terms['c_fd_ff']:7.3f} {extra}")


class Pixel:
    """Today's pixel from its lone M1 and M4: the rest of FD and the reference for scaled terms."""

    def __init__(self, m1, m4):
        self.m1, self.m4 = m1, m4
        self.c_rest = C_FD_EFF - m1[0]["c_gate_f"]
        self.reference = C_FD_EFF / (m1[0]["gm_s"] * CASCODE)

    def terms(self, m1=None, m4=None):
        return pixel_terms(m1 or self.m1, m4 or self.m4, self.c_rest, self.reference, CASCODE)


def attempt_devices(runner):
    """Attempt 1: M1's device and area, with today's M4."""
    print("attempts: 1, M1 device and area at the pixel's bias, tt")
    candidates = [Device(model, w, l) for model in ("pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
                  for l in (0.35, 0.5, 0.7, 1.0) for w in (0.42, 0.6, 0.8, 1.0, 1.4, 2.0, 2.8)]
    results = runner.run([m1_job(TODAY_M1), m4_job(TODAY_M4)] + [m1_job(device) for device in candidates])
    pixel = Pixel(results[0], results[1])
    today = pixel.terms()
    print(f"attempts: C_FD,eff {C_FD_EFF * 1e15:.3f} fF less today's gate {results[0][0]['c_gate_f'] * 1e15:.3f} fF "
          f"leaves {pixel.c_rest * 1e15:.3f} fF")
    print(HEADING + f" {'C_g/rest':>8s} {'V_SG':>6s}")
    print(row("today " + TODAY_M1.name, today))

    # every size of each device, and the best of each
    best = {}
    for device, result in zip(candidates, results[2:]):
        terms = pixel.terms(m1=result)
        ratio = result[0]["c_gate_f"] / pixel.c_rest
        print(row(device.name, terms, f"{ratio:8.2f} {CORNERS['tt'][1] - result[0]['gate_v']:6.3f}"))
        if device.model not in best or terms["total"] < best[device.model][1]["total"]:
            best[device.model] = (device, terms)

    # take the hvt's flicker apart at today's size and at its best
    print(f"attempts: hvt flicker against the standard device's at {FLICKER_BAND_HZ / 1e3:g} kHz, tt")
    hvt_sizes = list(dict.fromkeys([Device("pfet_01v8_hvt", TODAY_M1.w, TODAY_M1.l), best["pfet_01v8_hvt"][0]]))
    jobs = [m1_job(Device("pfet_01v8", device.w, device.l)) for device in hvt_sizes]
    jobs += [m1_job(device, card=card) for device in hvt_sizes for card in HVT_CARDS.values()]
    cards = runner.run(jobs)
    for index, device in enumerate(hvt_sizes):
        standard = band_density(cards[index])
        for offset, name in enumerate(HVT_CARDS):
            result = cards[len(hvt_sizes) + index * len(HVT_CARDS) + offset]
            terms = pixel.terms(m1=result)
            print(f"{device.name:22s} {name:32s} density {band_density(result) / standard:6.3f} of standard, "
                  f"M1 flicker {terms['m1_flicker']:.3f} e-")

    # FD during auto-zero at the corners that bound it, against today's M1
    print("attempts: FD during auto-zero with the best size of each device")
    chosen = [TODAY_M1] + [entry[0] for entry in best.values()]
    jobs = [m1_job(device, corner, AZ_CURRENT, AZ_VSD) for corner in AZ_FD for device in chosen]
    levels = runner.run(jobs)
    for index, device in enumerate(chosen):
        terms = next((entry[1] for entry in best.values() if entry[0] == device), today)
        text = [f"{device.name:26s} total {terms['total']:.3f} e-, M1 flicker {terms['m1_flicker']:.3f} e-"]
        for number, corner in enumerate(AZ_FD):
            supply = CORNERS[corner][1]
            today_sg = supply - levels[number * len(chosen)][0]["gate_v"]
            sg = supply - levels[number * len(chosen) + index][0]["gate_v"]
            text.append(f"{corner} V_SG {sg:.3f} V, FD about {AZ_FD[corner] + today_sg - sg:.3f} V")
        print(", ".join(text))
    return pixel, best


def attempt_current(runner, pixel):
    """Attempt 2: pixel current up to 2x, with M4's width in proportion."""
    print("attempts: 2, pixel current with W4 in proportion, tt")
    factors = (1.0, 1.25, 1.5, 1.75, 2.0)
    jobs = []
    for factor in factors:
        sink = Device("nfet_01v8", round(TODAY_M4.w * factor, 3), TODAY_M4.l)
        jobs += [m1_job(TODAY_M1, current=M1_CURRENT * factor), m4_job(sink, current=(M1_CURRENT - I_NET) * factor)]
    results = runner.run(jobs)
    print(HEADING + f" {'M1 sat':>6s} {'M4@0.3':>6s} {'M4 sat':>6s}")
    found = {}
    for index, factor in enumerate(factors):
        m1, m4 = results[2 * index], results[2 * index + 1]
        found[factor] = pixel.terms(m1, m4)
        print(row(f"{factor:.2f} x I, W4 {TODAY_M4.w * factor:.3f} um", found[factor],
                  f"{m1[0]['vdsat_v']:6.3f} {m4[0]['edge_ratio']:6.4f} {m4[0]['vdsat_v']:6.3f}"))
    return found


def attempt_sink(runner, pixel):
    """Attempt 3: M4's area and gm4/I at today's pixel."""
    print("attempts: 3, M4 area and gm4/I at today's pixel, tt and ss_hot")
    sinks = [TODAY_M4, Device("nfet_01v8", 0.84, 18.0), Device("nfet_01v8", 1.68, 18.0),
             Device("nfet_01v8", 0.42, 9.0)]
    sinks += [Device("nfet_01v8", w, 18.0, stack) for stack in (2, 3, 4) for w in (0.42, 0.63, 0.84, 1.26)]
    results = runner.run([m4_job(sink) for sink in sinks] + [m4_job(sink, "ss_hot") for sink in sinks])
    print(HEADING + f" {'gm/I':>6s} {'@0.3tt':>6s} {'@0.3ss':>6s}")
    found = {}
    for index, sink in enumerate(sinks):
        tt, hot = results[index], results[len(sinks) + index]
        found[sink] = (pixel.terms(m4=tt), tt[0]["edge_ratio"], hot[0]["edge_ratio"])
        print(row(f"M4 {sink.name}", found[sink][0],
                  f"{tt[0]['gm_s'] / tt[0]['drain_a']:6.2f} {tt[0]['edge_ratio']:6.4f} {hot[0]['edge_ratio']:6.4f}"))

    # one device against a stack of two halves of it, the same W/L and area: the kit has no nfet_01v8 bin
    # longer than 18 um to compare the stacks with, and each device of a stack takes its thermal noise from its own V_DS
    print("attempts: one 0.42/18 um sink against two 0.42/9 um in series, tt")
    pair = (Device("nfet_01v8", 0.42, 18.0), Device("nfet_01v8", 0.42, 9.0, 2))
    for sink, result in zip(pair, runner.run([m4_job(sink) for sink in pair])):
        terms = pixel.terms(m4=result)
        print(f"M4 {sink.name:22s} thermal {terms['m4_thermal']:.3f} e-, flicker {terms['m4_flicker']:.3f} e-, "
              f"gm/I {result[0]['gm_s'] / result[0]['drain_a']:.2f} /V")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.attempts RUN_DIR", file=sys.stderr)
        return 2
    runner = Runner(argv[1])
    try:
        pixel, _ = attempt_devices(runner)
        attempt_current(runner, pixel)
        attempt_sink(runner, pixel)
    except (NoiseDataError, ValueError) as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    print(f"attempts: {runner.count} lone runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
