# bison-readout

bison-readout is the pixel and column readout of a low-light inspection imager on SKY130 (`sky130_fd_pr`, 1.8 V devices only). Each pixel turns its floating-diffusion (FD) voltage into a current with a pMOS transconductor, and the column integrates that current on a capacitor for a fixed window. Two windows, one before and one after charge transfer, land on two matched integrator chains, and their difference is the correlated double sample (CDS). Integration gives the read chain a sinc-shaped transfer, which sets the thermal noise and suppresses flicker noise. An auto-zero reset ties FD to the column, so the pixel current equals the sampled column current whatever the transconductor's threshold, and a x32 replica of the pixel sets the column sink for the windows, so the dark output stays in range with no trim. One compensation block serves the whole array of up to 128 columns, as in the original, and a unity-gain buffer carries its bias to every column's sink over one shared line. The V_b1 search's parts lower the dark level from its untrimmed place by a trim of the window sink: a trim DAC for the array, a window comparator in each column on two wired-OR flag lines, and the search logic in SystemVerilog, which goes through the stock OpenROAD flow on sky130hd.

```
  pixel x 128 rows            one a column                              one for the array
  FD -> M1 -> M2 --COL--+-- colcore: csrc (C_CS, M4) ----- VB line <--- vbbuf <-- VBS <-- comp (x32 replica)
                        |   chain R -> OUT_R --+                                    ^
                        |   chain S -> OUT_S --+--> column ADC                      | trim current while CB2
                        +-- azsw (AZL)         |                                 trimdac <-- code[6:0]
                                               v                                    ^
                            wcomp: OUT_R vs VTH_LO, VTH_HI (dummy on OUT_S)          |
                                  | LO_N, HI_N (wired-OR)   ^ MASK[j]               |
                                  v                         |                      |
                            flagline -> LO, HI ----> vb1_search (rtl/) ------------+
                                                     clk 10 MHz, row_strobe, start, mode,
                                                     comp_en (gates WCLK), done, error, mask[127:0]
```

The technique follows the Gm-cell pixel with an adjustable sinc-type filter (L. Han and A. J. P. Theuwissen, "A Deep Sub-Electron Temporal Noise CMOS Image Sensor With Adjustable Sinc-Type Filter to Achieve Photon-Counting Capability," IEEE Solid-State Circuits Letters, 2021, section II).

You design an imager from [doc/datasheet.md](doc/datasheet.md): the block diagram, pins and ports, bias and supply, the row timing and its requirements, the operating modes, every figure and its curves, what changed from the 180 nm original, and the limits of use.

## Results

Every figure below comes from `signoff run signoff/readout.toml` in `make check` with the pixel, comp, the VB line buffer, azsw, rowbias, the trim DAC, the window comparators and the flag lines as schematics and the column core extracted from its layout, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). signoff prints "on the schematic" for these rows, because the pixel is a schematic. The worst value over the row's corners is given.

| Row | Limit | Value | Where | Netlist |
|---|---|---|---|---|
| read_noise | at most 1.5 e- rms | 1.23 e- rms | tt, .noise estimate weighted by the CDS sinc, kT/C added | schematic pixel, extracted core |
| conversion_gain | at least 500 uV/e- | 554 uV/e- (554 to 716) | ss_hot | schematic pixel, extracted core |
| dark_output | 0.3 to 1.5 V | 0.575 to 0.627 V | 16 samples at each corner | schematic pixel, extracted core |
| comp_settling | at most 100 us | 55 us | every corner | schematic pixel, extracted core |
| iir_gain | at most 10 % | 1.45 % | tt, transistors against the model's closed form | model against extracted core |
| column_power | at most 14 uW | 1.21 uW | tt, with 1/128 of comp, the VB line buffer and rowbias | schematic pixel, extracted core |
| model_agreement | at most 5 % | 1.37 % (0.63 to 1.37) | tt | model against extracted core |
| readout_typical | at most 2 % | 0.29 % | tt | schematic pixel, extracted core |
| readout | at most 5 % | 1.20 % | ff_hot | schematic pixel, extracted core |
| autozero_stability | at least 60 deg | 110.9 deg | ff_hot | schematic pixel, extracted core |
| replica_stability | at least 60 deg | 80.1 deg | tt | schematic pixel, extracted core |
| vb_line_stability | at least 60 deg | 67.0 deg (67.0 to 93.2) | ff_hot, least load | schematic pixel, extracted core |
| read_noise_stretch (stretch) | at most 0.6 e- rms | 1.23 e- rms, missed | tt | schematic pixel, extracted core |
| photon_counting (stretch) | at least 3 peaks | 0 peaks, missed | tt, the model's histogram at its own 1.23 e- rms | model |
| search_logic | at most 0 failures | 0 | logic bench: directed checks, the reset test and 200 seeds in Icarus | RTL |
| search_flow_setup | at least 0 ns | 19.36 ns | flow bench, slow corner with a 5% derate (19.80 ns at the fast corner) | routed netlist |
| search_flow_hold | at least 0 ns | 0.099 ns | flow bench, fast corner with a 5% derate (0.273 ns at the slow corner) | routed netlist |
| search_flow_violations | at most 0 | 0 | flow bench, routing DRC and antenna | routed layout |

The project adds rows of its own, judged in the same run.

| Row | Limit | Value | Where | Netlist |
|---|---|---|---|---|
| row_select_dark_output | 0.3 to 1.5 V | 0.581 to 0.622 V | rowsel, row let go and taken again at every row start | schematic pixel, extracted core |
| row_select_conversion_gain | at least 500 uV/e- | 554 uV/e- | rowsel, ss_hot | schematic pixel, extracted core |
| row_select_settling | at most 2.5 us | 0.52 us | rowsel, ss_hot, a 0.83 to 0.85 pF row line | schematic pixel, extracted core |
| replica_tracking | -0.1 to 0.2 | -0.029 to -0.017 | dark, post-reset current ratio of the pixel less that of the replicas, 16 samples at each corner | schematic pixel, extracted core |
| range_monotonic | at least 0 mV | 50.3 mV | range, ss_hot, smallest rise of the CDS step from one charge to the next up to 3000 e- | schematic pixel, extracted core |
| range_monotonic_low_supply | at least 0 mV | 60.8 mV | range, ff_hot at 1.62 V | schematic pixel, extracted core |
| vb_line_settling | at most 1 mV | 0.19 mV | vbline, ff_hot, a column's held sink gate against its final value at the end of each PHI_CS slot | schematic pixel, extracted core |
| column_power_array | at most 2 uW | 1.21 uW | power, tt, the column with 1/128 of comp, the VB line buffer and rowbias | schematic pixel, extracted core |
| search_gate_level | at most 0 failures | 0 | flow bench: the logic bench's directed checks, reset test and 20 seeds on the routed netlist, unit delay | routed netlist |
| model_linear_range | at most 20 % | 6.1 % (4.3 to 6.1) | model, ss_hot, the model's linear range against the transistors' settled rows | model against extracted core |
| trim_least_step | above 0 mV | 0.232 mV | trimdac, ff_hot, least rise of VB2 from one code to the next | schematic DAC, extracted core |
| trim_vb1_shift | at most 0.1 mV | 0.023 mV | trimdac, ss_hot, VB1 at full scale against code 0 | schematic DAC, extracted core |
| trim_full_scale_net_current | at most -5 nA | -18.3 nA (-26.6 to -18.3) | trimdac, ff_hot, I_net of a dark row at full scale | schematic DAC, extracted core |
| wcomp_kickback_out_r | at most 0.5 mV | 0.26 mV (0.10 to 0.26) | wcomp, ss_hot, held OUT_R at the decision against its level before WCLK, 127 more comparators deciding | schematic |
| wcomp_kickback_threshold | at most 2 mV | 0.25 mV (0.01 to 0.25) | wcomp, ff_hot, the larger threshold line's kick at the decision, 128 comparators behind 1 kohm pins | schematic |
| wcomp_flip_level | within 5 mV | 1.22 mV | wcomp, ss_cold, LO's static flip level against VTH_LO on a 0.5 mV/us ramp with the comparator already enabled, not the level at which LO reads at a search row's strobe (datasheet, V_b1 search) | schematic |
| wcomp_decision | at most 44.0 us | 42.70 us | wcomp, ss_hot, LO at the logic's input for an output 20 mV below VTH_LO | schematic |
| wcomp_offset | at most 5 mV | 3.30 mV | wcomp, tt, sigma of LO's flip level over 16 samples | schematic |
| flags_valid | at most 43.0 us | 42.70 us | flags, ss_hot, the later of LO and HI at the logic's input from one column of 128 | schematic |
| flags_held | 1 | 1 | flags, both flags still asserted at the 43.6 us row strobe, every corner | schematic |
| flags_masked | 0 | 0 | flags, a masked column never reaches the logic's input, every corner | schematic |

At tt the read noise splits into M1 flicker 0.89 e-, M4 thermal 0.61 e-, M1 thermal 0.47 e-, M4 flicker 0.34 e-, the chain resets' kT/C 0.10 e-, the bias blocks 0.05 e- and M2 0.03 e- (noise bench). M4 is found in the extracted core as the core's channel noise, because only M4 conducts into COL at the held bias point. Items that are not met stand in `signoff/pending`, which CI prints. The stretch rows stay open after three recorded attempts (an hvt M1, twice the pixel current, a larger sink), whose figures are in the design notes and summed up in the datasheet: none reaches 0.6 e-, because M1's flicker noise alone floors near 0.69 e- with the kit's cards.

The comp_settling figure can only take the instants at which PHI_CS samples VB (VB1 at 2 + 44k us, VB2 at 11 + 44k us). The bench reports 55 us because the second row's VB2 sample is the first within 1% at every corner, so the true settling lies between 11 and 55 us.

### The model

The model bench runs at every corner of the same run, takes its parameters from block benches at that corner, and prints the model's own figures beside the transistors'. They are estimates of the model.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG, model against transistors (uV/e-) | 699 / 689 | 724 / 716 | 558 / 554 | 699 / 691 |
| read noise, model fit against .noise estimate (e- rms) | 1.229 / 1.229 | 1.055 / 1.057 | 1.405 / 1.402 | 1.356 / 1.352 |
| linear range, model against settled rows of the model bench (e-) | 87 / 91 | 74 / 79 | 93 / 99 | 98 / 103 |
| linear range of the range bench (e-) | 95 | 82 | 104 | 108 |
| dark level of OUT_R, model against the dark bench's mean (V) | 0.614 / 0.608 | 0.590 / 0.580 | 0.616 / 0.611 | 0.626 / 0.622 |
| dark spread of OUT_R, model against 16 samples (mV) | 2.74 / 1.80 | 2.92 / 1.68 | 1.51 / 1.72 | 3.20 / 2.12 |
| dark CDS spread, model against 16 samples (mV) | 0.068 / 0.045 | 0.055 / 0.031 | 0.122 / 0.057 | 0.165 / 0.113 |
| resolved photon-counting peaks at a 3 e- mean | 0 | 0 | 0 | 0 |

The range bench and the model bench both take their 10 e- reference against a dark row that follows a start-up row. The model bench runs its own rows of 10, 100, 300 and 1000 e-, and the model_linear_range row holds the model against them. The model's FD sweep lets COL follow the output through the window, as the sink, the chain's select and C_FIR move it. The model's dark spread counts the current level that comp's VB1 driver sets for both sink currents alike, and the line buffer's offset. A spread over 16 samples is itself uncertain by about 18%, and the samples' spread at tt fell from 2.62 to 1.80 mV between the last two CI runs, whose only change in the dark bench's circuit was devices added to the idle window comparator, while their mean moved by 0.6 mV. Three histogram peaks of a 3 e- mean need 0.379 e- rms or less. The planted faults of `signoff/readout.toml` are an inverted MODE at the C_B switches (caught by conversion_gain) and the signal chain's MODE pin wired to PARK, which the block bench cannot see, so the transistors' CDS step falls while the model's does not (caught by model_agreement), and in the search logic a vote that counts four rows for three (caught by search_logic). The datasheet gives the dark level, range, full well and crossed corners in full.

## Layout

![column core](doc/colcore_layout.png)

layout/colcore.tcl draws the column core in Magic from the kit's device generators, and `make layout` writes build/layout/colcore.gds. The slice is 19.31 um wide and 279.09 um tall (5389 um^2), for two columns read out at the top and the bottom of the array. The devices sit one to a row under the C_IIR, C_CS and lower chain MIMs. C_A and C_B of both chains are built from one 0.3 pF unit MIM (16 x 9.08 um), four for C_A and six for C_B, in the order D RB SB SB RA RB SA SA RB RA SB SB RA RB SA SA RB RA SB SB RB D with a dummy at each end. OUT_R and OUT_S run on mirrored metal4 rails (179.0 and 178.2 fF extracted), and G4 runs between VDD and VREF. C_CS is three units (0.9 pF). `signoff run signoff/colcore.toml` finds zero DRC errors in both decks, an LVS match and 855 fF of extracted wiring, and judges conversion_gain on the extracted core with the schematic pixel at every corner. The plot comes from `make plots` (doc/plot_layout.py).

### Abstract view

`make layout` then reads the GDS back into Magic with layout/colcore_lef.tcl and writes build/layout/colcore.lef, the view you place the core with. It is a CLASS BLOCK macro of 19.31 by 279.09 um. Each port is a metal2 pin at the foot of its track on the bottom edge, and obstructions cover every other shape from the wells to metal4, so you reach the core only from below on metal2. The script stops without a LEF if the labelled ports and its table of directions differ. signoff's lef check judges the LEF against the GDS.

The pins, their directions and uses are listed in the datasheet.

## Using the project

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure stands in `signoff/pending`.

    make          # the column core layout, then a typical readout (dark, 10 e- and 40 e- rows at tt), with its figures
    make check    # what CI runs: the clocks, the layout, the tests, then signoff run on signoff/colcore.toml and signoff/readout.toml

`make logic` runs the search logic's Icarus testbench and `make flow` the stock OpenROAD flow of the logic, whose results stay in build/flow; signoff runs both as benches. `.ci/run` installs what the project needs (make, patch, and the Python packages in `requirements.txt`) and then calls `make check`. While designing, run one bench at one corner, for example `signoff sim signoff/readout.toml cg --corner tt`. `make crossed` runs the crossed corners, `make attempts` runs the lone-device noise analysis of the stretch-noise attempts, and `make plots` redraws the layout plot and the datasheet's curves from the last `make signoff` run, none of them in CI.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| layout/ | the Magic script that draws the column core |
| rtl/ | the search logic in SystemVerilog, with its generated margin |
| flow/ | the stock OpenROAD flow's settings, constraints and timing script for the logic |
| benches/ | one ngspice deck a bench, the logic's Icarus testbench with its generated array model, the top `column.sp` and `array.sp`, the block benches with their templates, the row clocks and times, the crossed-corner configuration, and the lone-device noise deck with its driver for `make attempts` |
| model/ | the Python model: closed-form gain, the noise fit and integral, mismatch, the photon-counting histogram, and records against T_int |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest for the model and every measurement, with the stand-in inputs in `tests/cases/`, and the planted faults |
| doc/ | the datasheet with its plots and their scripts, the design review table, design notes and the crossed-corner record |

## Run time

One 44 us row of the whole column at tt takes about 10 s of ngspice analysis time on this machine. The model bench adds a noise run, the FD and COL sweep, its own range rows and the mismatch block benches, 1 to 2.5 minutes a corner. The logic bench takes about 30 s and the flow bench about 2 minutes (the flow itself 79 to 126 s on 2 cores). On an otherwise idle machine with 8 cores, `.ci/run` in a clean clone with an empty HOME and only the kit and flow variables set took 1358 s of wall time, of which the rows of signoff/readout.toml took 617 s and its three planted faults 702 s. Two earlier clean-clone runs with the full environment took 879 s, with another job of up to three ngspice runs sharing the machine, and 1029 s, with `make crossed` sharing it for the last 10 minutes. `make crossed` takes about 10 minutes, and `make plots` about 30 s.
