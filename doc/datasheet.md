# bison-readout datasheet

bison-readout is a Gm-cell pixel and column readout for SKY130 (`sky130_fd_pr`, 1.8 V devices only). You get a pixel, a compensation block and a column core for each column, and one select-level block for the whole array. The pixel turns its floating-diffusion (FD) voltage into a current with a pMOS transconductor, and the column integrates that current on a capacitor for a fixed window, T_int. A reset window and a signal window land on two matched integrator chains, and their difference is the correlated double sample (CDS). Integration gives the read chain a sinc-shaped transfer, which sets the thermal noise and cuts the flicker noise. The pixel auto-zeroes against the sampled column current, and a x32 replica of the pixel sets the column sink for the windows, so the dark output stays in range at every corner with no trim.

The conversion gain is CG = q·gm·T_int/(C_FD·C_FIR). With the 2.5 fF FD of the testbench, 150 nA of pixel current and T_int = 14 us, CG is 562 to 735 uV/e- over the corners, and the read noise is 1.24 e- rms at tt.

The technique follows L. Han and A. J. P. Theuwissen, "A Deep Sub-Electron Temporal Noise CMOS Image Sensor With Adjustable Sinc-Type Filter to Achieve Photon-Counting Capability," IEEE Solid-State Circuits Letters, 2021 (the letter below), section II.

## Block diagram

```
                 VDD                                         VDD
                  |                                           |
  FD ---------| M1 pfet_01v8                         comp: 32 replica pixels on COLR (9.2 pF behind 31 kohm),
  |               |  X                               AZR wired to COLR, 32 + 3 sink copies,
  +--[MRST pfet_01v8_lvt]-- AZ                       MREF on IBIAS, VB1 driver, replica select level
  |    RST_N                |                              |
 C_FD 2.5 fF   SEL_N -| M2 pfet_01v8 (cascode)             VB (VB1, or VB2 while CB2)
 (testbench)     |         |                   AZL ----------+
                 |         +-- COL ------------|-- azsw: joins AZL to COL while AZSW is high,
  rowbias --> row driver                       |   parks AZL at VREF otherwise; 0.9 pF behind 500 kohm on AZL
  (select level VBP, one per array)            |
                 +---------+-- COL (127 deselected pixels, 160 fF wire)
                           |            |             |
                    PARK to VREF     chain R        chain S      csrc: PHI_CS switch, C_CS 0.9 pF,
                                     OUT_R          OUT_S        M4 nfet_01v8 0.42/18 sink to VSS
```

A chain is a transmission-gate select from COL to its output OUT, C_A (1.2 pF) on OUT, C_B (1.8 pF) switched in by MODE for FIR+IIR mode, a reset from OUT to VREF, and a passive IIR stage whose C_IIR (100 fF) is emptied to VREF and then shared with OUT once every T_IIR. The column core `colcore` holds the current sink, both chains and the park switch, and it is the drawn block. The pixels' reset sources sit on a column line of their own, AZL, which meets COL only while the pixel auto-zeroes, because a bright pixel drives COL near VDD and a reset pMOS on that line would leak it back into FD.

## Pins and ports

The column core is placed from its LEF (`make layout` writes build/layout/colcore.lef). It is a CLASS BLOCK macro of 19.31 by 279.09 um with every pin on metal2 at the bottom edge.

| Pin | Direction | Use | Connect to |
|---|---|---|---|
| COL | inout | analog | the column line of the pixels |
| VB | input | analog | comp's VB of the same column |
| VREF | input | analog | 0.5 V reference |
| OUT_R, OUT_S | output | analog | the column ADC's two inputs |
| PHI_CS, PARK, SEL_R, RST_R, IIRSH_R, IIRRST_R, SEL_S, RST_S, IIRSH_S, IIRRST_S, MODE | input | signal | the row clocks below, 0 to VDD |
| VDD, VSS | inout | power, ground | the supply |

The other blocks are schematics.

| Cell (file) | Ports | Instances |
|---|---|---|
| `pixel` (cells/pixel.sp) | FD COL AZ SEL_N RST_N VDD | one a pixel; AZ goes to the column's AZL |
| `comp` (cells/comp.sp) | VB IBIAS RST_N CB2 COLR AZR VDD VSS | one a column; AZR is wired to COLR |
| `azsw` (cells/azsw.sp) | AZL COL AZSW VREF VDD VSS | one a column, with the auto-zero line's lead network (0.9 pF of MIM, 436 um², behind a 0.35 x 500 um poly resistor) |
| `rowbias` (cells/rowbias.sp) | VBP IBIAS VDD VSS | one for the array; VBP feeds the row drivers |
| `csrc`, `chain` (cells/csrc.sp, cells/chain.sp) | COL VB PHI_CS G4 VDD VSS; COL OUT SEL RST IIR_SH IIR_RST MODE VREF VDD VSS | inside colcore |

## Supply and bias

| Quantity | Value |
|---|---|
| VDD | 1.62 to 1.98 V, one rail |
| Temperature | -40 to 85 C |
| IBIAS of each comp | 150 nA into the pin |
| IBIAS of rowbias | 150 nA into the pin, one for the array |
| VREF | 0.5 V; the column draws or returns a few nA |
| Column power at tt | 11.79 uW, comp included, with 1/128 of rowbias and the row driver (0.07 uW) |
| rowbias and the row driver at tt | 8.9 uW for the array (rowbias draws 4.9 uA) |

Every clock and bias reaches the blocks through 1 kohm in the testbenches, and the clocks switch in 5 ns. RST_N ramps over 0.5 us at both edges.

## Row timing

A row lasts 44 us. Times are from the row start (t0).

| Time (us) | Action |
|---|---|
| 0 | row selected (SEL_N to VBP), PARK on, PHI_CS on (M4's gate to VB1), chain resets on |
| 2.0 | PHI_CS off: the auto-zero current is held on C_CS |
| 2.4 | AZSW on: AZL joins COL |
| 2.5 to 8.0 | PARK off, RST_N low: the pixel and the replicas auto-zero; RST_N ramps back up from 7.5 |
| 8.2 | AZSW off: AZL parks at VREF |
| 8.5 | PARK on, CB2 on (VB to VB2) |
| 9.0 to 11.0 | PHI_CS on, then off: the window current is held; CB2 off at 11.2 |
| 11.3 | reset-chain reset off |
| 11.5 to 25.5 | PARK off, SEL_R on: reset window |
| 25.6 | PARK on |
| 25.5 to 27.5 | charge transfer into FD |
| 27.3 | signal-chain reset off |
| 27.5 to 41.5 | PARK off, SEL_S on: signal window |
| 41.6 | PARK on; OUT_R and OUT_S are held until 44.0, where your ADC samples them |
| 41.7 | the row may be let go (SEL_N to VDD) |

You must keep these timing requirements:
- PARK must turn on at least 0.1 us after a chain select turns off. A select that is still on when PARK closes discharges the held output to VREF.
- PARK and CB2 must stay off until 0.5 us after RST_N is back at VDD.
- AZSW must be on before RST_N starts to fall and stay on until RST_N is back at VDD, and it must be off while either chain select is on.
- Each chain's reset must end 0.2 us before its window opens.
- The next row must be selected at its t0, 2.5 us before its reset starts. rowbias settles a row line of up to 2 pF to within 1 mV in 1.4 us at every corner, and 0.52 us at most for the 0.85 pF line of the rowsel bench.
- In FIR+IIR mode, MODE is high and each chain gets its own non-overlapping IIR_RST and IIR_SH pulses during its own window only: in each period of T_IIR, IIR_RST from 0.02 to 0.17 us into each 0.4 us period and IIR_SH from 0.22 to 0.37 us.

benches/timing.py holds these times once, and `python3 -m benches.rowclocks` writes them as ngspice clock sources and parameters into benches/clocks/ (generated, committed with the generator).

## Operating modes

| Mode | MODE | C_FIR | Window | CG at tt |
|---|---|---|---|---|
| FIR | low | C_A, 1.2 pF (1.67 pF effective with COL and wiring) | T_int = 14 us | 690 uV/e- (transistors), 701 uV/e- (model) |
| FIR+IIR | high | C_A + C_B, 3 pF (3.45 pF effective), C_IIR 100 fF (124 fF effective) | M x T_IIR = 10 x 0.4 us | 81.6 uV/e- (transistors), 80.4 uV/e- (model) |

In FIR mode CG grows in proportion to T_int. In FIR+IIR mode each share keeps C_FIR/(C_FIR + C_IIR) = 0.965 of the integrated charge, so CG levels off with a time constant of about 29 periods. The closed forms are equations (1) to (3) of the letter, section II, in model/readout.py, with the last share's tail counted. The row timing of benches/timing.py is built for T_int = 14 us. For another T_int you lengthen or shorten both windows alike and keep the rest of the sequence. The curves below give the model's CG, full well, dynamic range and read noise against T_int.

## Performance

The figures come from `signoff run signoff/readout.toml` in `make check` (CI), with the pixel, comp, azsw and rowbias as schematics and the column core extracted from its layout. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The worst figure over the row's corners is given. Source names the netlist: "schematic and extracted" is the schematic pixel with the extracted core, "model" is the Python model with its parameters from block benches at the same corner.

| Row | Limit | Figure | Where | Source | Bench |
|---|---|---|---|---|---|
| read_noise | at most 1.5 e- rms | 1.24 e- rms | tt | .noise estimate, schematic and extracted | noise |
| conversion_gain | at least 500 uV/e- | 562 uV/e- (562 to 735) | ss_hot | schematic and extracted | cg |
| dark_output | 0.3 to 1.5 V | 0.597 to 0.618 V | 16 samples at each corner | schematic and extracted | dark |
| comp_settling | at most 100 us | 55 us | every corner | schematic and extracted | startup |
| iir_gain | at most 10 % | 1.52 % | tt | transistors against the model | iir |
| column_power | at most 14 uW | 11.79 uW | tt | schematic and extracted | power |
| model_agreement | at most 5 % | 1.94 % (1.16 to 1.94) | ff_hot | model against transistors | model |
| readout_typical | at most 2 % | 0.17 % | tt | schematic and extracted | readout |
| readout | at most 5 % | 0.44 % | ss_hot | schematic and extracted | readout |
| autozero_stability | at least 60 deg | 111.3 deg | ff_hot | schematic and extracted | azloop |
| replica_stability | at least 60 deg | 77.7 deg | tt | schematic and extracted | azloop |
| read_noise_stretch | at most 0.6 e- rms | 1.24 e- rms, missed | tt | .noise estimate, schematic and extracted | noise |
| photon_counting | at least 3 peaks | 0 peaks, missed | tt | model | model |
| row_select_dark_output | 0.3 to 1.5 V | 0.602 to 0.614 V | every corner | schematic and extracted | rowsel |
| row_select_conversion_gain | at least 500 uV/e- | 562 uV/e- | ss_hot | schematic and extracted | rowsel |
| row_select_settling | at most 2.5 us | 0.52 us | ss_hot | schematic and extracted | rowsel |
| replica_tracking | -0.1 to 0.2 | -0.029 to -0.016 | 16 samples at each corner | schematic and extracted | dark |
| range_monotonic | at least 0 mV | 51.1 mV | ss_hot | schematic and extracted | range |
| range_monotonic_low_supply | at least 0 mV | 60.6 mV | ff_hot at 1.62 V | schematic and extracted | range |

The read noise is an estimate from .noise at the integration bias point, weighted by the CDS sinc of two 14 us windows 16 us apart, with both chains' kT/C added by calculation. ngspice has no periodic noise analysis. At tt it splits into M1 flicker 0.89 e-, M4 thermal 0.62 e-, M1 thermal 0.47 e-, M4 flicker 0.34 e-, kT/C 0.10 e-, the bias blocks 0.05 e- and M2 0.03 e-.

The model's own figures come from the model bench of the same run, at every corner.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG, model (uV/e-) | 701 | 744 | 571 | 691 |
| CG, transistors (uV/e-) | 690 | 735 | 562 | 678 |
| read noise, model (e- rms) | 1.237 | 1.050 | 1.407 | 1.378 |
| read noise, .noise estimate (e- rms) | 1.237 | 1.052 | 1.404 | 1.374 |
| linear range, model (e-) | 83 | 73 | 92 | 91 |
| linear range, range bench (e-) | 116 | 115 | 158 | 127 |
| dark level of OUT_R and OUT_S, model (V) | 0.612, 0.610 | 0.613, 0.611 | 0.616, 0.610 | 0.621, 0.614 |
| dark level of OUT_R and OUT_S, mean of the dark bench's 16 samples (V) | 0.604, 0.603 | 0.603, 0.602 | 0.607, 0.602 | 0.613, 0.609 |
| dark spread of OUT_R and OUT_S, model (mV) | 1.26, 1.26 | 1.40, 1.40 | 1.28, 1.30 | 1.67, 1.66 |
| dark spread of OUT_R and OUT_S, 16 samples (mV) | 2.22, 2.19 | 2.52, 2.49 | 1.53, 1.49 | 2.43, 2.36 |
| dark CDS spread, model and 16 samples (mV) | 0.067, 0.051 | 0.068, 0.047 | 0.125, 0.085 | 0.169, 0.158 |
| resolved histogram peaks at a 3 e- mean (pch_peaks) | 0 | 0 | 0 | 0 |

The model fits S(f) = S_w + K_f/f^α to the noise deck's FD-referred density (at tt S_w = 1.30e-14 V²/Hz, K_f = 3.8e-10 V², α = 0.99), integrates it through the same CDS weight and adds the chains' kT/C. Its histogram is a Poisson mixture of Gaussians of that noise, and a peak counts as resolved where the valley on each side falls below 0.9 of it. Three peaks of a 3 e- mean need 0.379 e- rms or less.

The mismatch part of the model takes the offsets of 64 separate pixels, sinks and C_A units and 32 VB1 drivers from block benches with mismatch, and the chains' coupling in the drawn core. Its dark level sits 5 to 10 mV above the dark bench's mean, and its spread is 0.56 to 0.85 of the samples'. The model does not hold the chain switches' charge injection or every effect of the auto-zero residue on the current level, so use the dark bench's spread for your ADC's range.

## Curves

CDS output above the dark level against charge, from the range bench (schematic and extracted). The output grows with charge up to saturation at every corner:

![CDS output against charge](cds_vs_charge.png)

CG, full well and dynamic range against T_int in both modes, from the model, with the transistors' CG at 14 us (FIR, every corner) and at 4 us (FIR+IIR, tt) marked. The full well is the charge at which the signal chain reaches 1.5 V, and the curves stop where it lies past the end of the model's FD sweep (about 10000 e-):

![CG, full well and dynamic range against T_int](cg_vs_t_int.png)

Read noise against T_int, from the model, with the .noise estimate at 14 us marked:

![read noise against T_int](noise_vs_t_int.png)

The photon-counting histogram at a 3 e- mean, from the model, at its own read noise and at the noise where three peaks resolve:

![photon-counting histogram](histogram.png)

The dark output of both chains over the 16 mismatch samples at each corner (dark bench), with the model's mean and 3 sigma:

![dark output spread](dark_spread.png)

The range, full well and dynamic range at each corner are in [records.md](records.md), which `make plots` writes from the same run. The full well of the transistors is interpolated between the range bench's rows, and the model's full well holds COL at its mid-window level, so it reads lower.

The drawn column core, turned on its side:

![column core layout](colcore_layout.png)

`make plots` redraws every plot from the last `make signoff` run (doc/plots.py and doc/plot_layout.py).

## Changes from the 180 nm original

The letter's sensor is built in a standard 180 nm CIS process with a 10 um pixel pitch (section II and Table I). This readout keeps its architecture and its row sequence, and changes the following.

Thresholds. The original runs a thick-oxide select (M2) and holds its filters between output thresholds of 1.9 V and 0.4 V, with the filters reset to a 1.7 V reference (section II). SKY130 gives you 1.8 V devices, so every device here is a 1.8 V device, M2 is a standard-V_t pfet_01v8 0.8/2 um cascode with its on level generated by rowbias, VREF is 0.5 V and the output window is 0.3 to 1.5 V. M1 is a standard-V_t pMOS, because an lvt M1 left FD near VDD at ff_hot. The reset is an lvt pMOS alone: an nMOS helper leaked FD through its n+ junction at 85 C.

Headroom. The original's pixel runs on 1.5 uA (section II). At 1.62 V the pixel, M2 and the sink must share what is left after M1's V_SG, so this pixel runs on 150 nA and M1 sits near weak inversion (gm 1.9 to 2.6 uS). The column sink is nMOS with the sampled gate of the original's pMOS source, because the pixel sources its current into COL. The dark level sits 0.10 to 0.12 V above VREF and leaves the signal 0.88 V or more below the top of the window.

Flicker noise. The original reports 0.31 e- rms at best and 0.42 e- rms at the peak of its noise distribution (section III). SKY130 has no buried-channel or pinned-photodiode pixel devices, and M1's flicker noise dominates here (0.89 e- of the 1.24 e- at tt), followed by M4's thermal noise.

Capacitor options. SKY130's MIM (2 fF/um²) serves for C_FIR, C_B, C_IIR and C_CS, all built from one 0.3 pF unit (C_IIR a single 6.4 x 7.44 um MIM). C_FIR is 1.2 pF in FIR mode (3.4 pF originally) to keep CG above 500 uV/e- at 150 nA, and 3 pF with 100 fF of C_IIR in FIR+IIR mode as in the original. C_CS is 0.9 pF (1 pF originally). The testbench FD is an ideal 2.5 fF, and the pixel's devices bring C_FD,eff to 4.1 to 4.4 fF.

Compensation. The original shares one compensation block among the whole array (section II). Here each column has its own, with 32 replica pixels and 9.2 pF on COLR, because the replica must reproduce the pixel's post-reset current with the pixel's loop speed. The select level is the one block that the array shares.

## Limits of use

Linear range. The CDS step per electron grows with charge, because M1's transconductance rises as FD falls. It stays within 2% of its 10 e- value up to 115 e- at ss_cold (1.62 V), 116 e- at tt (1.8 V), 158 e- at ss_hot (1.62 V), 123 e- at ff_hot on 1.62 V and 127 e- at ff_hot (1.98 V), from the range bench. At the crossing of slow pMOS and fast nMOS at 1.62 V and -40 C (`make crossed`, outside CI) it is 67 e-. Beyond the linear range the output still rises with charge up to saturation near VDD, so you can calibrate it.

Dark signal and temperature. The mean dark CDS offset (OUT_S less OUT_R) is -1.27 mV at tt and -1.45 mV at ss_cold, and -4.88 mV (ss_hot) and -4.75 mV (ff_hot) at 85 C, where FD rises by 0.0145 mV/us between the windows through the reset pMOS's p+ drain. That is about 7 to 9 e- at 85 C. Its spread over the 16 samples is 0.05 to 0.16 mV. The dark level itself follows the replica and stays within 0.597 to 0.618 V over the corners and samples (dark bench).

Sharing. comp serves one column. Its replica sets the window current of its own column's sink, and its VB1 driver is sized for one C_CS, so sharing one comp among columns is not verified. rowbias serves one array of up to 128 columns: its level settles a 2 pF row line within 1.4 us, and a longer line needs a longer wait before the auto-zero starts at 2.5 us.

Auto-zero residue. The auto-zero loops settle through lead networks (0.9 pF behind 500 kohm on AZL, and 31 kohm in series with COLR's MIM), which keep their phase margins above 60 deg at the locked corners and at every crossing of `make crossed`. AZL parks at VREF between rows, so in every reset the pixel loop must first carry that capacitor to its auto-zero level, and the pixel current ends the reset 1.2 to 4.8% above the sampled current at the locked corners and 11% above it at ff, 1.98 V, 85 C with high capacitors (dark bench in `signoff sim`, no samples). The residue is set by the corner, about 8 nA per volt between the auto-zero level and VREF, and not by each pixel's threshold. It raises CG by up to 3.5% and moves the replica tracking by about -0.015. If you lengthen the reset, the residue falls with a time constant of about 0.8 us.

Crossed corners. `make crossed` runs azloop, cg, dark, rowsel, range and startup at ten crossings of process, supply, temperature and passives outside CI (doc/crossed_corners.txt), and every row holds at every crossing. The least margins are 64.5 deg (pixel loop) and 65.5 deg (replica loop) at slow pMOS, fast nMOS, 1.62 V and -40 C, the lowest CG is 597 uV/e- (ff, 1.98 V, 85 C, high capacitors), and the linear range falls to 67 e- at that slow pMOS, fast nMOS and cold crossing.

What the simulations leave out. The FD is an ideal 2.5 fF capacitor and the photodiode is a current pulse of known charge, so the real FD junction's leakage and capacitance, the transfer gate and lag are not simulated. The letter waits more than 100 us between the reset and the first window to release charge trapped in the reset channel (section II). Here that wait is 3.5 us, and the kit's models have no trapping, so random telegraph noise and trapped-charge release are not simulated. The read noise is a .noise estimate at one bias point, and the clocked switches' noise enters only as kT/C. The pixel, comp and rowbias are schematics with estimated junctions and 160 fF of COL wire, and only the column core is extracted.
