# bison-readout

bison-readout is the pixel and column readout of a low-light inspection imager on SKY130 (`sky130_fd_pr`, 1.8 V devices only). Each pixel turns its floating-diffusion (FD) voltage into a current with a pMOS transconductor, and the column integrates that current on a capacitor for a fixed window. Two windows, one before and one after charge transfer, land on two matched integrator chains, and their difference is the correlated double sample (CDS). Integration gives the read chain a sinc-shaped transfer, which sets the thermal noise and suppresses flicker noise. An auto-zero reset ties FD to the column, so the pixel current equals the sampled column current whatever the transconductor's threshold, and a x32 replica of the pixel sets the column sink for the windows, so the dark output stays in range with no trim.

The technique follows the Gm-cell pixel with an adjustable sinc-type filter (L. Han and A. J. P. Theuwissen, "A Deep Sub-Electron Temporal Noise CMOS Image Sensor With Adjustable Sinc-Type Filter to Achieve Photon-Counting Capability," IEEE Solid-State Circuits Letters, 2021, section II).

## Block diagram

```
                 VDD                                          VDD
                  |                                            |
  FD ---------| M1 pfet_01v8_lvt                     comp: 32 replica pixels on COLR,
  |               |  X                               32 + 3 sink copies, MREF on IBIAS,
  +--[MRST p | MRSTN n]-- AZ                         VBP generator, VB1 driver
  |                       |                           VB (VB1, or VB2 while CB2)   VBP
 C_FD 2.5 fF   SEL_N -| M2 pfet_01v8 (cascode)               |                   |
 (testbench)              |                                   |        row driver -> SEL_N
                +---------+-- COL (127 deselected pixels, 160 fF wire)
                |         |            |             |
         PARK to VREF   chain R       chain S      csrc: PHI_CS switch, C_CS 1 pF,
                        OUT_R         OUT_S        M4 nfet_01v8 sink to VSS
```

A chain is a transmission-gate select from COL to its output OUT, C_A (1.2 pF) on OUT, C_B (1.8 pF) switched in by MODE for FIR+IIR mode, a reset from OUT to VREF, and a passive IIR stage whose C_IIR (100 fF) is emptied to VREF and then shared with OUT once every T_IIR. The column core `colcore` is the current sink, both chains and the park switch.

## Results

Every figure below comes from `make check` (`signoff run signoff/readout.toml`) on the schematic netlists of every block, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The column core is not drawn yet, so no figure comes from an extracted layout. The worst value over the row's corners is given.

| Row | Limit | Value | Where | Netlist |
|---|---|---|---|---|
| read_noise | at most 1.5 e- rms | 1.17 e- rms | tt | schematic, .noise estimate weighted by the CDS sinc, kT/C added |
| conversion_gain | at least 500 uV/e- | 787 uV/e- (787 to 1108) | ss_hot | schematic (column core not drawn yet) |
| dark_output | 0.3 to 1.5 V | 0.67 to 1.14 V | 16 samples at each corner | schematic |
| comp_settling | at most 100 us | 55 us | every corner | schematic |
| iir_gain | at most 10 % | 0.93 % | tt | schematic against the model's closed form |
| column_power | at most 14 uW | 12.2 uW | tt | schematic |
| model_agreement | at most 5 % | 0.50 % | ff_hot | model against schematic |
| readout_typical | at most 2 % | 0.41 % | tt | schematic |
| readout | at most 5 % | 0.71 % | ff_hot | schematic |
| autozero_stability | at least 60 deg | 87.5 deg | ss_cold | schematic |
| read_noise_stretch (stretch) | at most 0.6 e- rms | 1.17 e- rms, missed | tt | schematic |
| photon_counting (stretch) | at least 3 peaks | not measured | | the model's histogram is not built |

At tt the read noise splits into M1 flicker 0.87 e-, M4 thermal 0.51 e-, M1 thermal 0.44 e-, M4 flicker 0.33 e-, the bias branches 0.14 e-, the chain resets' kT/C 0.07 e- and M2 0.04 e- (noise bench, schematic). Items that are not met or not built stand in `signoff/pending`, which CI prints.

## Ports

| Cell (file) | Ports |
|---|---|
| `pixel` (cells/pixel.sp) | FD COL AZ SEL_N RST_N RST VDD VSS |
| `comp` (cells/comp.sp) | VB VBP IBIAS RST_N RST CB2 VDD VSS |
| `csrc` (cells/csrc.sp) | COL VB PHI_CS VDD VSS |
| `chain` (cells/chain.sp) | COL OUT SEL RST IIR_SH IIR_RST MODE VREF VDD VSS |
| `colcore` (cells/colcore.sp) | COL VB PHI_CS PARK SEL_R RST_R IIRSH_R IIRRST_R OUT_R SEL_S RST_S IIRSH_S IIRRST_S OUT_S MODE VREF VDD VSS |

AZ is the column side of the pixel's reset. It must be wired to COL in the array (and is wired to COLR inside comp). It is a port of its own so that the auto-zero loop can be opened for the stability bench.

## Operation

You supply IBIAS (150 nA into the pin), VREF (0.5 V) and the clocks. Every row runs the following sequence, with RST and RST_N ramping over 0.5 us and every other clock switching in 5 ns.

| Time (us) | Action |
|---|---|
| 0 | SEL_N to VBP, PARK on, PHI_CS on (M4's gate to VB1), chain resets on |
| 2.0 | PHI_CS off, auto-zero current held on C_CS |
| 2.5 to 8.0 | PARK off, reset on: the pixel and the replicas auto-zero; the reset ramps off from 7.5 |
| 8.5 | PARK on, CB2 on (VB to VB2) |
| 9.0 to 11.0 | PHI_CS on, then off: the window current is held; CB2 off at 11.2 |
| 11.3 | reset-chain reset off |
| 11.5 to 25.5 | PARK off, reset-chain select on: reset window, T_int = 14 us |
| 25.6 | PARK on |
| 25.5 to 27.5 | charge transfer into FD |
| 27.3 | signal-chain reset off |
| 27.5 to 41.5 | PARK off, signal-chain select on: signal window |
| 41.6 | PARK on, outputs held until the next row; the row period is 44 us |

Timing requirements:
- PARK must turn on at least 0.1 us after a chain select turns off. A select that is still on when PARK closes discharges the held output to VREF.
- PARK and CB2 must stay off until 0.5 us after the reset has finished ramping off.
- In FIR+IIR mode, MODE is high, each window lasts M x T_IIR (T_IIR = 400 ns, M = 10), and each chain receives its own non-overlapping IIR_RST and IIR_SH clocks during its own window only.

`benches/rowclocks.py` writes this timing as ngspice clock sources into `benches/clocks/` (generated files, committed with their generator).

## Using the project

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure stands in `signoff/pending`.

    make          # a typical readout (dark, 10 e- and 40 e- rows at tt), with its figures
    make check    # what CI runs: regenerate the clocks, run the tests, then signoff run on signoff/readout.toml

`.ci/run` installs what the project needs (make, patch, and the Python packages in `requirements.txt`) and then calls `make check`. While designing, run one bench at one corner, for example `signoff sim signoff/readout.toml cg --corner tt`.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| benches/ | one ngspice deck a bench, the top `column.sp`, block decks and the row clocks |
| model/ | the Python model: closed-form gain, noise integral, block benches |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest for the model and every measurement, and the planted faults |
| doc/ | design review table and design notes |

## Run time

One 44 us row of the whole column at tt takes about 10 s of ngspice analysis time on this machine (19.7 s for the two rows of cg, 37.9 s for the three rows of readout, in the signoff run of `make check` on 8 cores). The signoff run holds about 150 row-equivalents over its corners, samples and planted fault. `make check` took 275 s of wall time in a clean clone on 8 cores (`.ci/run`, which also installs the Python packages first).
