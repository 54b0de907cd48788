# bison-readout datasheet

bison-readout is a Gm-cell pixel and column readout for SKY130 (`sky130_fd_pr`, 1.8 V devices only). You get a pixel, a column core and a window comparator for each column, and one compensation block, one VB line buffer, one select-level block, one trim DAC, one pair of flag-line receivers and the V_b1 search logic for the whole array of up to 128 columns. The pixel turns its floating-diffusion (FD) voltage into a current with a pMOS transconductor, and the column integrates that current on a capacitor for a fixed window, T_int. A reset window and a signal window land on two matched integrator chains, and their difference is the correlated double sample (CDS). Integration gives the read chain a sinc-shaped transfer, which sets the thermal noise and cuts the flicker noise. The pixel auto-zeroes against the sampled column current, and a x32 replica of the pixel sets the column sink for the windows, so the dark output stays in range at every corner with no trim.

The conversion gain is CG = q·gm·T_int/(C_FD·C_FIR). With the 2.5 fF FD of the testbench, 150 nA of pixel current and T_int = 14 us, CG is 554 to 716 uV/e- over the corners, the read noise is 1.23 e- rms at tt, and a column draws 1.21 uW with its share of the blocks that the array shares.

The technique follows L. Han and A. J. P. Theuwissen, "A Deep Sub-Electron Temporal Noise CMOS Image Sensor With Adjustable Sinc-Type Filter to Achieve Photon-Counting Capability," IEEE Solid-State Circuits Letters, 2021 (the letter below), section II.

## Block diagram

```
                 VDD                                  one for the array:
                  |                                   comp: 32 replica pixels on COLR (9.2 pF behind 31 kohm,
  FD ---------| M1 pfet_01v8                          let go while CB2 is high), AZR wired to COLR,
  |               |  X                                32 + 3 sink copies, MREF on IBIAS, VB1 driver
  +--[MRST pfet_01v8_lvt]-- AZ                               | VB (VB1, or VB2 while CB2), R_T 100 kohm
  |    RST_N                |                                | VBS (trim point)
 C_FD 2.5 fF   SEL_N -| M2 pfet_01v8 (cascode)        vbbuf: unity-gain buffer, 5.5 pF on its output
 (testbench)     |         |                                 |
                 |         |                          VB line to all 128 columns' csrc
  rowbias --> row driver   |                                 |
  (select level VBP, one per array)       AZL --- azsw: joins AZL to COL while AZSW is high,
                 |         |               |      parks AZL at VREF otherwise; 0.9 pF behind 500 kohm on AZL
                 +---------+-- COL (127 deselected pixels, 160 fF wire)
                           |            |             |
                    PARK to VREF     chain R        chain S      csrc: PHI_CS switch from the VB line, C_CS 0.9 pF,
                                     OUT_R          OUT_S        M4 nfet_01v8 0.42/18 sink to VSS
                                       |              |
                         wcomp: OUT_R against VTH_LO and VTH_HI, dummy inputs on OUT_S, one a column
                                       | LO_N, HI_N: wired-OR lines of 128 columns, MASK[j] per column
                         flagline: precharge and receivers -> LO, HI
                                       |
                         vb1_search (rtl/): code[6:0] -> trimdac -> VBS while CB2 is high
```

A chain is a transmission-gate select from COL to its output OUT, C_A (1.2 pF) on OUT, C_B (1.8 pF) switched in by MODE for FIR+IIR mode, a reset from OUT to VREF, and a passive IIR stage whose C_IIR (100 fF) is emptied to VREF and then shared with OUT once every T_IIR. The column core `colcore` holds the current sink, both chains and the park switch, and it is the drawn block. One comp serves the array, as in the original. Its VB node drives the replicas' sinks and, through R_T, the input VBS of the VB line buffer, which drives the VB line to every column's C_CS. At each PHI_CS edge all 128 C_CS (115 pF) join the line, carrying the 18 mV between VB1 and VB2, and the buffer brings the line back before the slot ends. The V_b1 search adds a trim current into VBS while CB2 is high, so every column's window sink draws more and the dark level falls, and it sets the current from the window comparators' flags (see V_b1 search). The pixels' reset sources sit on a column line of their own, AZL, which meets COL only while the pixel auto-zeroes, because a bright pixel drives COL near VDD and a reset pMOS on that line would leak it back into FD.

## Pins and ports

The column core is placed from its LEF (`make layout` writes build/layout/colcore.lef). It is a CLASS BLOCK macro of 19.31 by 279.09 um with every pin on metal2 at the bottom edge.

| Pin | Direction | Use | Connect to |
|---|---|---|---|
| COL | inout | analog | the column line of the pixels |
| VB | input | analog | the VB line from vbbuf's OUT, shared by every column |
| VREF | input | analog | 0.5 V reference |
| OUT_R, OUT_S | output | analog | the column ADC's two inputs: high-impedance, or a sampling capacitor of at most 0.16 pF, reset before it samples (below) |
| PHI_CS, PARK, SEL_R, RST_R, IIRSH_R, IIRRST_R, SEL_S, RST_S, IIRSH_S, IIRRST_S, MODE | input | signal | the row clocks below, 0 to VDD |
| VDD, VSS | inout | power, ground | the supply |

OUT_R and OUT_S are held on their chains' capacitors with nothing driving them. Every CG figure of this datasheet holds for a high-impedance input that loads each output no more than the idle window comparator does, the only load in the benches. An ADC that samples each output onto a capacitor C_s, reset to a fixed level before it joins the held output, shares the held charge: it divides the CDS step by 1 + C_s/C_hold and pulls each held level toward its own reset level. C_hold is what stays on the output once its chain's select opens at the end of its window: C_A, four MIM units of 0.298 pF by the kit's card at nominal capacitance (0.338 pF at the high-capacitance corners ss_cold and ss_hot, 0.261 pF at ff_hot), and the output's rail, 178 to 179 fF extracted. That is 1.37 pF at tt, 1.53 pF at ss_cold and ss_hot and 1.22 pF at ff_hot, with the idle comparator's gate and the select's junctions on top. C_FIR,eff (1.70 pF at tt) is larger, because it counts COL, which leaves the output with the select. In FIR mode CG stays at 500 uV/e- or more at the four corners while C_s is at most C_hold·(CG/500 uV/e- - 1), which is least at ss_hot: 1.53 pF × (554/500 - 1) = 0.165 pF, with CG from the cg bench of `signoff run signoff/readout.toml` (schematic pixel, extracted core), against 0.47 to 0.66 pF at the other corners. So sample onto at most 0.16 pF, the sampling switch's own capacitance included, or put a buffer between each output and the ADC.

The other blocks are schematics.

| Cell (file) | Ports | Instances |
|---|---|---|
| `pixel` (cells/pixel.sp) | FD COL AZ SEL_N RST_N VDD | one a pixel; AZ goes to the column's AZL |
| `comp` (cells/comp.sp) | VBS IBIAS RST_N CB2 COLR AZR VDD VSS | one for the array; AZR is wired to COLR; VBS goes to the buffer's INP |
| `vbbuf` (cells/vbbuf.sp) | OUT INP INN IBIAS VDD VSS | one for the array; INN is wired to OUT, and OUT drives the VB line |
| `azsw` (cells/azsw.sp) | AZL COL AZSW VREF VDD VSS | one a column, with the auto-zero line's lead network (0.9 pF of MIM, 436 um², behind a 0.35 x 500 um poly resistor) |
| `rowbias` (cells/rowbias.sp) | VBP IBIAS VDD VSS | one for the array; VBP feeds the row drivers |
| `trimdac` (cells/trimdac.sp) | OUT D6 D5 D4 D3 D2 D1 D0 CB2 IBIAS VDD VSS | one for the array; OUT to comp's VBS, D6..D0 from the logic's code, MSB first |
| `wcomp` (cells/wcomp.sp) | OUT_R OUT_S VTH_LO VTH_HI WCLK MASK LO_N HI_N VDD VSS | one a column; LO_N and HI_N on the array's flag lines, MASK from the logic's mask[j] |
| `flagline` (cells/flagline.sp) | LO_N HI_N WCLK LO HI VDD VSS | one for the array; LO and HI to the logic |
| `csrc`, `chain` (cells/csrc.sp, cells/chain.sp) | COL VB PHI_CS G4 VDD VSS; COL OUT SEL RST IIR_SH IIR_RST MODE VREF VDD VSS | inside colcore |

## Supply and bias

| Quantity | Value |
|---|---|
| VDD | 1.62 to 1.98 V, one rail, held still through both windows (below) |
| Temperature | -40 to 85 C |
| IBIAS of comp | 150 nA into the pin, one for the array |
| IBIAS of vbbuf | 150 nA into the pin, one for the array |
| IBIAS of rowbias | 150 nA into the pin, one for the array |
| VREF | 0.5 V; the column draws or returns a few nA |
| IBIAS of trimdac | 150 nA into the pin, one for the array |
| VTH_LO, VTH_HI | 0.45 V and 1.0 V, each through at most 1 kohm; the comparators draw no DC from them |
| Column power at tt | 1.21 uW: the column's own 0.29 uW and 1/128 of the shared blocks (0.92 uW) |
| comp and vbbuf at tt | 108 uW for the array, most of it the buffer's tail |
| rowbias and the row driver at tt | 8.9 uW for the array (rowbias draws 4.9 uA) |
| idle window comparator | 0.04 nA at tt, 10 nA at ff_hot (power bench) |

VDD must hold still from the reset window to the end of the signal window (11.5 to 41.5 us into the row). M1's source is on VDD and FD floats from the end of the pixel's reset (8.0 us) to the end of the signal window, so a VDD step between the windows reads as charge on FD, about one electron for each q/C_FD of step (64 uV with the testbench's 2.5 fF FD, by calculation). A step of 0.1 mV between the windows thus reads as about 1.6 e-, more than the read noise. No bench moves the supply. The read noise figures are stated for a noiseless supply.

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
| 8.5 | PARK on, CB2 on: comp's VB goes to VB2, and the VB line follows through the buffer |
| 9.0 to 11.0 | PHI_CS on, then off: the window current is held; CB2 off at 11.2 |
| 11.3 | reset-chain reset off |
| 11.5 to 25.5 | PARK off, SEL_R on: reset window |
| 25.6 | PARK on |
| 25.5 to 27.5 | charge transfer into FD |
| 27.3 | signal-chain reset off |
| 27.5 to 41.5 | PARK off, SEL_S on: signal window |
| 41.6 | PARK on; OUT_R and OUT_S are held until 44.0, where your ADC samples them |
| 41.7 | the row may be let go (SEL_N to VDD) |
| 41.7 to 43.9 | search rows only: WCLK high, the comparators decide and pull the flag lines (see V_b1 search) |
| 43.6 | row strobe of the search logic, one master-clock cycle |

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
| FIR | low | C_A, 1.2 pF (1.70 pF effective with COL, wiring and the idle comparator) | T_int = 14 us | 689 uV/e- (transistors), 699 uV/e- (model) |
| FIR+IIR | high | C_A + C_B, 3 pF (3.49 pF effective), C_IIR 100 fF (124 fF effective) | M x T_IIR = 10 x 0.4 us | 82.3 uV/e- (transistors), 81.1 uV/e- (model) |

In FIR mode CG grows in proportion to T_int. In FIR+IIR mode each share keeps C_FIR/(C_FIR + C_IIR) = 0.965 of the integrated charge, so CG levels off with a time constant of about 29 periods. The closed forms are equations (1) to (3) of the letter, section II, in model/readout.py, with the last share's tail counted. The row timing of benches/timing.py is built for T_int = 14 us. For another T_int you lengthen or shorten both windows alike and keep the rest of the sequence. The curves below give the model's CG, full well, dynamic range and read noise against T_int.

## V_b1 search

Untrimmed, the dark level sits where the replica's 32/35 ratio puts it, 0.58 to 0.65 V at 14 us, because the window sink carries 3/35 less than the pixel and the net current I_net (10.9 to 20.2 nA over the corners and crossings) charges both chains. The V_b1 search lowers I_net toward the code at which LO, read at the search row's strobe, flags the lowest column's reset-window output, and then backs off by a margin, so the signal keeps its swing to the top of the output window whatever the corner. LO can read asserted at the strobe for an output some way above VTH_LO (see Window comparator and flag lines), so the search can end with the lowest column further above VTH_LO than the margin alone puts it, which errs on the safe side. It follows the letter's window-comparator loop on V_b1 (section III), with the trim applied to VB2 alone. The parts are one trim DAC for the array, one window comparator a column, two wired-OR flag lines with their receivers, and the search logic. The loop closed on transistors is not part of this release (see the limits of use), so every figure of this section comes from a bench of one part.

### Search rows

A search row is an ordinary FIR row whose outputs are not image data. The logic raises comp_en for the rows whose flags it takes, and you gate WCLK with it. In that row the comparators compare OUT_R, which carries no photo charge, with VTH_LO and VTH_HI while WCLK is high, and pull the flag lines. The logic takes LO and HI at its row strobe and sets the DAC code for the next row at the same strobe, so the code is steady through the next row's CB2 slot. Image rows leave WCLK low, and then the comparators draw only leakage.

| Time in a search row (us) | Action |
|---|---|
| 41.7 | WCLK high: the comparators' tails turn on |
| 42.0 to 42.7 | LO and HI reach the logic's input (flags bench, every corner) |
| 43.0 | latest time at which LO and HI must be valid at the logic's input |
| 43.6 | row strobe, one master-clock cycle: the logic takes the flags and may change the code |
| 43.9 | WCLK low: the flag lines precharge again |

### Trim DAC

`trimdac` mirrors IBIAS/76 (about 2 nA) into 127 binary-weighted pMOS units. A set bit steers its units to the output and a clear bit dumps them to VSS, so every source stays saturated. The output passes to comp's VBS only while CB2 is high. While CB2 is low the sum is dumped to VSS, so VB1, the replicas and the pixels' auto-zero current do not see the code. A current into VBS flows through R_T into the replica diode and raises VB2, so the window sink carries more and I_net falls. Code 0 is no trim, and every locked row runs at code 0.

The trimdac bench runs a dark row at code 0 and one at full scale, and takes the DAC's current at every code by DC from a copy held at the VB2 level, scaled by VB2's move per nA between the two rows. Schematic DAC, comp and pixel with the extracted core, `signoff run signoff/readout.toml`:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff, 1.98 V, 85 C, cap high |
|---|---|---|---|---|---|
| full scale (nA) | 251.0 | 246.8 | 250.6 | 254.0 | 254.0 |
| VB2 per nA into VBS (mV) | 0.126 | 0.131 | 0.142 | 0.117 | 0.147 |
| VB2 step, mean and least (mV) | 0.248, 0.241 | 0.254, 0.245 | 0.281, 0.273 | 0.235, 0.232 | 0.290 least |
| VB1 moved at full scale (mV) | 0.008 | 0.000 | 0.023 | 0.020 | 0.000 |
| I_net at code 0 and at full scale (nA) | 13.23, -21.54 | 10.94, -26.55 | 14.88, -19.02 | 13.49, -18.26 | 20.20, -20.59 |
| dark OUT_R at code 0 and at full scale (V) | 0.609, 0.319 | 0.582, 0.297 | 0.612, 0.355 | 0.621, 0.334 | 0.652, 0.344 |

The last column comes from `make crossed` (signoff sim on benches/crossed.toml). A step is about 2.3 mV of dark output at 14 us (2.0 mV at ss_hot). The DAC's monotonicity under mismatch was not simulated. Each unit is 8 um² of pMOS, and by hand the step into the MSB spreads by about 0.6 of a step, which the search's margin of 33 codes covers.

### Window comparator and flag lines

`wcomp` holds two continuous comparators biased only while WCLK is high: a pMOS pair (8/1.5 um) for OUT_R against VTH_LO and an nMOS pair (7.5/1 um) for OUT_R against VTH_HI. The same two input devices sit on OUT_S as dummies, so both chains carry the same load. Each output drives an open-drain pull-down on its flag line through a gate that the column's MASK bit closes. Both tails run four times stronger until an internal enable EN, 0.23 to 0.66 us after WCLK rises, so the comparators settle in time at ss_cold. The end of that boost and the turn-on of 128 comparators kick both threshold lines and OUT_R, so the pull-downs wait for a second enable FEN, 0.12 to 0.36 us after EN, by which time the lines are back within 2 mV of their pins at every corner. Both delays come from long pMOS devices in strong inversion charging small MIMs, because delays taken from tail copies spread with each column's mismatch and put some columns' flags past 43.0 us at ss_cold. `flagline`, one for the array, precharges both lines while WCLK is low, holds them with weak keepers, and gives the logic active-high LO and HI.

Apply these thresholds through a pin of at most 1 kohm each:

| Pin | Value | Why |
|---|---|---|
| VTH_LO | 0.45 V | M4 leaves saturation near 0.31 to 0.35 V at ss_hot, so 0.45 V keeps the searched dark level, less its noise, above that edge |
| VTH_HI | 1.0 V | above the highest untrimmed dark level (0.652 V at ff, 1.98 V, 85 C, cap high, and about 0.72 V at 28 us), and 0.5 V below the top of the output window |

The wcomp bench puts the column under test 20 mV below VTH_LO on a held output built as the chain's (C_A of four 0.3 pF MIM units and the rail's extracted 179 fF, let go by a select gate at 41.5 us), with 126 more comparators as one scaled instance on the same threshold lines behind 1 kohm pins and 1.3 mm of line, and a 128th column on a slow ramp. The kickbacks are taken at the decision, the instant the column's LO_N line crosses VDD/2, against the levels before WCLK. Schematic cells, `signoff run signoff/readout.toml`:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kick on OUT_R (mV) | 0.110 | 0.097 | 0.260 | 0.218 |
| kick on OUT_S (mV) | 1.25 | 0.79 | 0.54 | 1.52 |
| larger kick of the two threshold lines (mV) | 0.080 | 0.011 | 0.033 | 0.246 |
| LO at the logic's input (us in the row) | 42.24 | 42.66 | 42.70 | 42.06 |
| LO's static flip level against VTH_LO on a 0.5 mV/us ramp (mV) | -0.44 | -1.22 | -0.78 | +0.03 |
| later of LO and HI at the logic's input, flags bench (us) | 42.24 | 42.66 | 42.70 | 42.06 |

The offset of LO's flip level over 16 mismatch samples at tt is 3.30 mV sigma. At the other corners (16 samples each, `signoff sim`, not in CI) it is 3.61 mV (ss_cold), 3.48 mV (ss_hot) and 3.07 mV (ff_hot), and the latest column's LO reaches the logic at 42.90 us at ss_cold. The HI comparator's flip level spreads by 3.9 to 4.3 mV sigma at tt (a hand-edited copy of the deck, not a bench). The flags bench also shows that a masked column never reaches the logic's input, and that both flags are still asserted at the 43.6 us strobe, at every corner.

The flip level of the table is a static one: the ramp starts 2 us after WCLK rises, with the comparator already enabled. It is not the level at which LO reads at the strobe of a search row. In a search row LO can read asserted at the 43.6 us strobe for a held output well above VTH_LO at the slow corners. A held OUT_R above VTH_LO, let go at 41.5 us as in the wcomp bench, was seen to read LO asserted at the strobe at ss_hot, ss_cold and tt, and at ff, 1.62 V, 85 C (copies of the wcomp deck, not a bench). No bench holds an output just above VTH_LO until the strobe, so no width of that band is stated here.

The idle comparators cost about 100 fF of gate on each chain output, which lowers CG by about 2% (702 to 689 uV/e- at tt, 565 to 554 uV/e- at ss_hot). Because the dummy inputs load OUT_S alike, the dark CDS moved by less than 0.2 mV at every corner. An idle comparator draws 0.04 nA at tt and 10 nA at ff_hot.

### Search logic

`vb1_search` (rtl/vb1_search.sv) is synthesisable SystemVerilog on one master clock of 10 MHz. The row sequencer will share that clock later.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | input | 1 | master clock, 10 MHz |
| rst_n | input | 1 | asynchronous reset, active low; released through a two-stage synchroniser |
| row_strobe | input | 1 | one clock cycle at 43.6 us of every row |
| lo, hi | input | 1 each | the flag receivers' outputs, asynchronous; two-stage synchronisers |
| start | input | 1 | starts a new search |
| mode | input | 1 | 0 FIR, 1 FIR+IIR |
| mask_shift, mask_data | input | 1 each | serial load of the mask register: at each clock with mask_shift high, mask <= {mask, mask_data} |
| code | output | 7 | the DAC code, MSB first to D6; changes only at a row strobe |
| done | output | 1 | high once a search has ended, with or without error |
| error | output | 1 | the search failed; the code is then 0 |
| comp_en | output | 1 | high through the search rows; gate WCLK with it. It moves 0.4 us after the strobe, after WCLK has fallen |
| mask | output | 128 | mask[j] to column j's MASK pin; cleared by reset |

After reset the logic counts SETTLE_ROWS row strobes while comp settles (comp_settling is 55 us, the specification's limit 100 us), and then searches by itself in FIR mode. It decides the code by successive approximation from the top bit. Each bit is tried for VOTE_ROWS rows. LO in a majority of them means the trial code trims too far, and the bit is cleared. After the last bit it takes the margin once, code = result - MARGIN_CODES, clamped at 0. A start pulse, or a change of mode from FIR+IIR back to FIR, starts a new search. In FIR+IIR mode the search does not run and the code is 0, so the dark level there is the untrimmed one.

| Parameter | Value | Set by |
|---|---|---|
| SETTLE_ROWS | 3 | 132 us, above the 100 us settling limit |
| VOTE_ROWS | 3 | majority of three rows |
| MARGIN_CODES | 33 | 4 sigma of 18.57 mV of single-output noise over a 2.287 mV step, rounded up (benches/search_model.py, which writes rtl/search_margin.svh) |
| CODE_BITS | 7 | the DAC |
| COLUMNS | 128 | the mask register |

The single-output noise is mostly FD's reset sample, which only CDS removes: 0.99 mV of kT/C on C_FD,eff times the window gain gm·T_int/C_FIR,eff of 18.8 at tt, with the chain reset and the devices' share added. A search takes 3 settle rows and 21 search rows, 1.06 ms from reset at 44 us a row, and 3 more rows when the result is 0.

| Error | Meaning | What to do |
|---|---|---|
| no LO at full scale | even the largest trim leaves every column above VTH_LO | check VTH_LO and the DAC's IBIAS |
| LO at code 0 | a column is below VTH_LO untrimmed: a stuck or dark-shorted column, or VTH_LO too high | mask the column and start again |
| LO and HI in one vote | the columns' spread spans the window | mask the outlying columns and start again |

A column stuck at LO holds its flag line in every row, so unmasked it gives the code-0 error. Load the mask from your defect map before the search.

The logic bench runs the RTL in Icarus around a behavioural model of the array: 128 columns with their own offsets (2.56 mV sigma, the dark bench's spread at tt), seeded Gaussian noise of 18.57 mV on every output of every row, the DAC's step of 2.287 mV (trimdac at tt), and the flags ORed through the mask bits as the flag lines do. Besides its directed checks and the reset test, it searches 200 fixed seeds. These are figures of the algorithm, from the last CI run:

| Figure | Value |
|---|---|
| seeds that end within two codes of the ideal code | 0.87 |
| search errors | 0 |
| search rows | 21 in every seed |
| lowest searched output above VTH_LO, worst seed and mean | 39.0 mV, 61.0 mV |

The ideal code is the last code at which the lowest of the 128 noisy outputs stays above VTH_LO in at least half the rows, less the margin. The lowest searched output is the lowest of 16 rows of 128 columns at the final code. A three-row vote near the turn point is itself noisy, which is why about one seed in eight ends more than two codes away. The model's comparators flip at VTH_LO exactly, so these figures leave out the band above VTH_LO in which LO can read asserted at the strobe.

The logic goes through the stock OpenROAD flow on sky130hd (`make flow`, flow/), with both the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty, and the flow bench times the routed design at each corner with a 5% derate:

| Figure | Value |
|---|---|
| cells, including the flow's port buffers | 635 |
| cell area (taps, fill and decaps excluded) | 8683 um² |
| setup slack, slow and fast | 19.36 ns, 19.80 ns |
| hold slack, slow and fast | 0.273 ns, 0.099 ns |
| routing DRC and antenna violations | 0 |
| directed checks, reset test and 20 seeds on the routed netlist at unit delay | 0 failures |

The 20 ns input and output budgets of flow/vb1_search.sdc set the setup slack. The timing is read with the flow's one extracted parasitics file at both corners, and no Magic or KLayout DRC runs on the logic's GDS.

## Performance

The figures come from `signoff run signoff/readout.toml` in `make check` (CI), with the pixel, comp, vbbuf, azsw, rowbias, trimdac, wcomp and flagline as schematics and the column core extracted from its layout. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The worst figure over the row's corners is given. Source names the netlist: "schematic and extracted" is the schematic pixel with the extracted core, "model" is the Python model with its parameters from block benches at the same corner.

| Row | Limit | Figure | Where | Source | Bench |
|---|---|---|---|---|---|
| read_noise | at most 1.5 e- rms | 1.23 e- rms | tt | .noise estimate, schematic and extracted | noise |
| conversion_gain | at least 500 uV/e- | 554 uV/e- (554 to 716) | ss_hot | schematic and extracted | cg |
| dark_output | 0.3 to 1.5 V | 0.575 to 0.627 V | 16 samples at each corner | schematic and extracted | dark |
| comp_settling | at most 100 us | 55 us | every corner | schematic and extracted | startup |
| iir_gain | at most 10 % | 1.45 % | tt | transistors against the model | iir |
| column_power | at most 14 uW | 1.21 uW | tt | schematic and extracted | power |
| model_agreement | at most 5 % | 1.37 % (0.63 to 1.37) | tt | model against transistors | model |
| readout_typical | at most 2 % | 0.29 % | tt | schematic and extracted | readout |
| readout | at most 5 % | 1.20 % | ff_hot | schematic and extracted | readout |
| autozero_stability | at least 60 deg | 110.9 deg | ff_hot | schematic and extracted | azloop |
| replica_stability | at least 60 deg | 80.1 deg | tt | schematic and extracted | azloop |
| vb_line_stability | at least 60 deg | 67.0 deg (67.0 to 93.2) | ff_hot, least load | schematic and extracted | vbline |
| read_noise_stretch | at most 0.6 e- rms | 1.23 e- rms, missed | tt | .noise estimate, schematic and extracted | noise |
| photon_counting | at least 3 peaks | 0 peaks, missed | tt | model | model |
| search_logic | at most 0 failures | 0 | one run | RTL in Icarus | logic |
| search_flow_setup | at least 0 ns | 19.36 ns | slow corner, 5% derate | routed netlist | flow |
| search_flow_hold | at least 0 ns | 0.099 ns | fast corner, 5% derate | routed netlist | flow |
| search_flow_violations | at most 0 | 0 | one run | routed layout | flow |
| row_select_dark_output | 0.3 to 1.5 V | 0.581 to 0.622 V | every corner | schematic and extracted | rowsel |
| row_select_conversion_gain | at least 500 uV/e- | 554 uV/e- | ss_hot | schematic and extracted | rowsel |
| row_select_settling | at most 2.5 us | 0.52 us | ss_hot | schematic and extracted | rowsel |
| replica_tracking | -0.1 to 0.2 | -0.029 to -0.017 | 16 samples at each corner | schematic and extracted | dark |
| range_monotonic | at least 0 mV | 50.3 mV | ss_hot | schematic and extracted | range |
| range_monotonic_low_supply | at least 0 mV | 60.8 mV | ff_hot at 1.62 V | schematic and extracted | range |
| vb_line_settling | at most 1 mV | 0.19 mV | ff_hot | schematic and extracted | vbline |
| column_power_array | at most 2 uW | 1.21 uW | tt | schematic and extracted | power |
| search_gate_level | at most 0 failures | 0 | one run | routed netlist, unit delay | flow |
| model_linear_range | at most 20 % | 6.1 % (4.3 to 6.1) | ss_hot | model against transistors | model |
| trim_least_step | above 0 mV | 0.232 mV | ff_hot | schematic and extracted | trimdac |
| trim_vb1_shift | at most 0.1 mV | 0.023 mV | ss_hot | schematic and extracted | trimdac |
| trim_full_scale_net_current | at most -5 nA | -18.3 nA (-26.6 to -18.3) | ff_hot | schematic and extracted | trimdac |
| wcomp_kickback_out_r | at most 0.5 mV | 0.26 mV (0.10 to 0.26) | ss_hot | schematic | wcomp |
| wcomp_kickback_threshold | at most 2 mV | 0.25 mV (0.01 to 0.25) | ff_hot | schematic | wcomp |
| wcomp_flip_level | within 5 mV | 1.22 mV | ss_cold, static, on a slow ramp with the comparator already enabled | schematic | wcomp |
| wcomp_decision | at most 44.0 us | 42.70 us | ss_hot | schematic | wcomp |
| wcomp_offset | at most 5 mV | 3.30 mV sigma | 16 samples at tt | schematic | wcomp |
| flags_valid | at most 43.0 us | 42.70 us | ss_hot | schematic | flags |
| flags_held | 1 | 1 | every corner | schematic | flags |
| flags_masked | 0 | 0 | every corner | schematic | flags |

The read noise is an estimate from .noise at the integration bias point, weighted by the CDS sinc of two 14 us windows 16 us apart, with both chains' kT/C added by calculation. ngspice has no periodic noise analysis. At tt it splits into M1 flicker 0.89 e-, M4 thermal 0.61 e-, M1 thermal 0.47 e-, M4 flicker 0.34 e-, kT/C 0.10 e-, the bias blocks 0.05 e- and M2 0.03 e-. The line buffer does not enter, because C_CS holds one sample of the line for both windows.

The model's own figures come from the model bench of the same run, at every corner.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG, model (uV/e-) | 699 | 724 | 558 | 699 |
| CG, transistors (uV/e-) | 689 | 716 | 554 | 691 |
| read noise, model (e- rms) | 1.229 | 1.055 | 1.405 | 1.356 |
| read noise, .noise estimate (e- rms) | 1.229 | 1.057 | 1.402 | 1.352 |
| linear range, model (e-) | 87 | 74 | 93 | 98 |
| linear range, transistors' settled rows in the model bench (e-) | 91 | 79 | 99 | 103 |
| dark level of OUT_R and OUT_S, model (V) | 0.614, 0.612 | 0.590, 0.589 | 0.616, 0.611 | 0.626, 0.619 |
| dark level of OUT_R and OUT_S, mean of the dark bench's 16 samples (V) | 0.608, 0.607 | 0.580, 0.579 | 0.611, 0.606 | 0.622, 0.617 |
| dark spread of OUT_R and OUT_S, model (mV) | 2.74, 2.74 | 2.92, 2.92 | 1.51, 1.45 | 3.20, 3.11 |
| dark spread of OUT_R and OUT_S, 16 samples (mV) | 1.80, 1.77 | 1.68, 1.67 | 1.72, 1.71 | 2.12, 2.06 |
| dark CDS spread, model and 16 samples (mV) | 0.068, 0.045 | 0.055, 0.031 | 0.122, 0.057 | 0.165, 0.113 |
| resolved histogram peaks at a 3 e- mean (pch_peaks) | 0 | 0 | 0 | 0 |

The model fits S(f) = S_w + K_f/f^α to the noise deck's FD-referred density (at tt S_w = 1.27e-14 V²/Hz, K_f = 3.8e-10 V², α = 0.99), integrates it through the same CDS weight and adds the chains' kT/C. Its histogram is a Poisson mixture of Gaussians of that noise, and a peak counts as resolved where the valley on each side falls below 0.9 of it. Three peaks of a 3 e- mean need 0.379 e- rms or less.

The mismatch part of the model takes the offsets of 64 separate pixels, sinks and C_A units, 32 VB1 drivers and 32 VB line buffers from block benches with mismatch, and the chains' coupling in the drawn core. Across the samples the window current follows the current level that comp's VB1 driver sets, because the replica loop sets VB2 for the same relative current as at VB1. The model scales each column's window sink by its own auto-zero rise, which gives 10.6, 11.2, 6.1 and 11.8 nA of window current for each unit of relative level at tt, ss_cold, ss_hot and ff_hot, where a regression over the dark bench's samples gives 10.4, 9.4, 7.5 and 11.5 nA. The buffer's offset (1.06 to 1.08 mV sigma over 32 buffers) moves both gates of every column alike and adds at most 0.23 mV of output spread. The model leaves out the chain switches' charge injection, which spreads OUT by 35 to 39 uV at 13 nA in a hand-run deck of 32 chains at tt. A spread over 16 samples is itself uncertain by about 18%, so use the dark bench's spread for your ADC's range.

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

The range, full well and dynamic range at each corner are in [records.md](records.md), which `make plots` writes from the same run. The full well of the transistors is interpolated on a log scale between the range bench's 1000 and 3000 e- rows, so it is coarse, while the model's follows COL through the window from its FD and COL sweep.

The drawn column core, turned on its side:

![column core layout](colcore_layout.png)

`make plots` redraws every plot from the last `make signoff` run (doc/plots.py and doc/plot_layout.py).

## Changes from the 180 nm original

The letter's sensor is built in a standard 180 nm CIS process with a 10 um pixel pitch (section II and Table I). This readout keeps its architecture and its row sequence, and changes the following.

Thresholds. The original runs a thick-oxide select (M2) and holds its filters between output thresholds of 1.9 V and 0.4 V, with the filters reset to a 1.7 V reference (section II). SKY130 gives you 1.8 V devices, so every device here is a 1.8 V device, M2 is a standard-V_t pfet_01v8 0.8/2 um cascode with its on level generated by rowbias, VREF is 0.5 V and the output window is 0.3 to 1.5 V. M1 is a standard-V_t pMOS, because an lvt M1 left FD near VDD at ff_hot. The reset is an lvt pMOS alone: an nMOS helper leaked FD through its n+ junction at 85 C.

Headroom. The original's pixel runs on 1.5 uA (section II). At 1.62 V the pixel, M2 and the sink must share what is left after M1's V_SG, so this pixel runs on 150 nA and M1 sits near weak inversion (gm 2.0 to 2.6 uS). The column sink is nMOS with the sampled gate of the original's pMOS source, because the pixel sources its current into COL. The dark level sits 0.08 to 0.13 V above VREF and leaves the signal 0.87 V or more below the top of the window.

Flicker noise. The original reports 0.31 e- rms at best and 0.42 e- rms at the peak of its noise distribution (section III). SKY130 has no buried-channel or pinned-photodiode pixel devices, and M1's flicker noise dominates here (0.89 e- of the 1.23 e- at tt), followed by M4's thermal noise.

Capacitor options. SKY130's MIM (2 fF/um²) serves for C_FIR, C_B, C_IIR and C_CS, all built from one 0.3 pF unit (C_IIR a single 6.4 x 7.44 um MIM). C_FIR is 1.2 pF in FIR mode (3.4 pF originally) to keep CG above 500 uV/e- at 150 nA, and 3 pF with 100 fF of C_IIR in FIR+IIR mode as in the original. C_CS is 0.9 pF (1 pF originally). The testbench FD is an ideal 2.5 fF, and the pixel's devices bring C_FD,eff to 4.1 to 4.4 fF.

Compensation. The original shares one compensation block among the whole array (section II), and so does this readout. The replica keeps 32 pixels and 9.2 pF on COLR, so that it reproduces the pixel's post-reset current with the pixel's loop speed, and a unity-gain buffer of kit transistors carries VB to every column, because 128 C_CS (115 pF) would otherwise load the replica diode at each PHI_CS edge.

## Stretch read noise attempts

The stretch read noise of 0.6 e- rms at tt is not met, and neither is photon counting. Three attempts were made on the design with the shared compensation block, each first on lone devices (`make attempts`) and then on the whole column with `signoff sim signoff/readout.toml noise cg dark range azloop power` at the four locked corners, with the schematic pixel and the extracted column core and no mismatch. The table gives the read noise at tt and what each change breaks. The design notes hold every figure.

| Attempt | Change | Read noise at tt (e- rms) | M1 flicker (e- rms) | What fails |
|---|---|---|---|---|
| today | pfet_01v8 0.8/0.35 um M1, 150 nA, M4 0.42/18 um | 1.229 | 0.890 | nothing |
| 1 | pfet_01v8_hvt M1, same size | 1.076 | 0.745 | auto-zero and replica margins of 16 deg at sf, 1.62 V, -40 C |
| 1 | pfet_01v8_lvt M1, 1.4/0.35 um | 22.8 | 0.774 | every row at every corner: FD auto-zeroes near VDD |
| 2 | 300 nA, every sink copy 0.84/18 um | 1.052 | 0.824 | replica_stability at tt (55.0 deg) and ss_hot (57.6 deg) |
| 3 | M4 four 1.26/18 um in series | 1.099 | 0.890 | conversion_gain (463 uV/e- at ss_hot), with the dark output below VREF; vbline gives no figure, because G4 does not repeat from row to row |
| 3 | M4 two 0.84/18 um in series | 1.137 | 0.890 | vbline gives no figure at ss_hot and ff_hot, because G4 does not repeat from row to row |

M1's flicker noise is the floor. The lowest M1 flicker term of any kit pMOS that biases the pixel is 0.69 e- rms (lone runs, W 0.42 to 2.8 um, L 0.35 to 1.0 um), so 0.6 e- rms is out of reach with a 2.5 fF FD and 14 us windows.

## Limits of use

Linear range. The CDS step per electron grows with charge, because M1's transconductance rises as FD falls. It stays within 2% of its 10 e- value up to 82 e- at ss_cold (1.62 V), 95 e- at tt (1.8 V), 104 e- at ss_hot (1.62 V), 106 e- at ff_hot on 1.62 V and 108 e- at ff_hot (1.98 V), from the range bench, whose dark reference follows a start-up row. `make crossed` (outside CI) gives the crossings in doc/crossed_corners.txt. Beyond the linear range the output still rises with charge up to saturation near VDD, so you can calibrate it.

Dark signal and temperature. The mean dark CDS offset (OUT_S less OUT_R) is -1.32 mV (-1.93 e-) at tt and -1.07 mV (-1.51 e-) at ss_cold, and -4.92 mV (-8.91 e-) at ss_hot and -5.05 mV (-7.33 e-) at ff_hot, where FD rises between the windows through the reset pMOS's p+ drain. The dark bench takes each sample's CG from a second row of 50 e- in the same deck, with the window comparators in place and idle. Over the 16 samples the offset spreads by 0.03 to 0.11 mV (-2.07 to -1.76 e- at tt, -9.05 to -8.70 e- at ss_hot). The dark level itself follows the replica and stays within 0.575 to 0.627 V over the corners and samples (dark bench).

Sharing. comp, vbbuf and rowbias each serve one array of up to 128 columns. The benches load the VB line with 1.3 mm of 1 um metal2 (170 ohm and 300 fF) and 128 columns' C_CS, with the column under test at the far end. A longer line, more columns or a larger C_CS needs its own vbline run, because every PHI_CS edge shares the 18 mV between VB1 and VB2 over all of them. rowbias settles a 2 pF row line within 1.4 us, and a longer line needs a longer wait before the auto-zero starts at 2.5 us.

Trim point. VBS, the buffer's input, follows comp's VB through R_T (100 kohm of high-resistance poly), and the trim DAC's output sits on it. A current into VBS while CB2 is high moves VB2, and with it every column's window current, by 0.117 to 0.147 mV per nA, and leaves VB1, the replicas and the pixels' auto-zero current alone. Leave VBS otherwise unloaded, and keep any other current off it while CB2 is low.

The search on transistors. Each part of the V_b1 search has its own bench, and the logic runs against a behavioural model of the array. The loop closed on transistors, with the logic co-simulated, seeded reset noise on every FD and rows of 10 e-, 40 e- and a saturating charge at the searched code, is not built, so no figure here shows CG, the readout step or the range at a searched code. Every locked row runs at code 0. In FIR+IIR mode the search does not run and the dark level is the untrimmed one.

Auto-zero residue. The auto-zero loops settle through lead networks (0.9 pF behind 500 kohm on AZL, and 31 kohm in series with COLR's MIM), which keep their phase margins above 60 deg at the locked corners and at every crossing of `make crossed`. AZL parks at VREF between rows, so in every reset the pixel loop must first carry that capacitor to its auto-zero level, and the pixel current ends the reset above the current that the column's sink draws at that instant: 2.5% at tt, 1.3% at ss_cold, 5.0% at ss_hot and 2.6% at ff_hot, and 10.9% at ff, 1.98 V, 85 C with high capacitors. Against the replicas' own current at the end of their reset it is 4.1%, -0.6%, 4.8%, 7.1% and 15.7%. These come from the dark bench in `signoff sim` at the four corners and from benches/crossed.toml at the crossing, no samples, with the shared compensation block before the window comparators joined the array, and the sink's current was probed in copies of those decks with one added measure. The residue is set by the corner, about 8 nA per volt between the auto-zero level and VREF, and not by each pixel's threshold. It raises CG by up to 3.5% and moves the replica tracking by about -0.015. If you lengthen the reset, the residue falls with a time constant of about 0.8 us.

Crossed corners. `make crossed` runs azloop, cg, dark, rowsel, range, startup, vbline, trimdac, wcomp and flags at ten crossings of process, supply, temperature and passives outside CI (doc/crossed_corners.txt). The least margins are 64.5 deg (pixel loop) and 65.6 deg (replica loop) at slow pMOS, fast nMOS, 1.62 V and -40 C, and 67.1 deg for the line buffer at fs, 1.62 V, 85 C. G4 ends each slot within 0.22 mV of its final value, the lowest CG is 609 uV/e- (ff, 1.98 V, 85 C, high capacitors), the dark output stays within 0.585 to 0.652 V, the smallest rise of the range is 24.3 mV (ff, 1.62 V, -40 C) and the least linear range is 80 e- (sf, 1.62 V, -40 C). The trim DAC's full scale still takes I_net to -13.9 nA or below (ss, 1.62 V, 85 C, low capacitors) with a least VB2 step of 0.196 mV. One project row misses at two crossings: the comparator's kick on OUT_R at the decision is 0.60 mV at ss, 1.98 V, -40 C and 0.56 mV at fs, 1.62 V, -40 C against its 0.5 mV. Both crossings are cold, where the HI pair's cancelling charge is weakest. It stays within 0.26 mV at the four locked corners, and it moves only search rows, whose outputs are not image data. Every other row holds at every crossing.

What the simulations leave out. The FD is an ideal 2.5 fF capacitor and the photodiode is a current pulse of known charge, so the real FD junction's leakage and capacitance, the transfer gate and lag are not simulated. The letter waits more than 100 us between the reset and the first window to release charge trapped in the reset channel (section II). Here that wait is 3.5 us, and the kit's models have no trapping, so random telegraph noise and trapped-charge release are not simulated. The read noise is a .noise estimate at one bias point, and the clocked switches' noise enters only as kT/C. The pixel, comp, vbbuf and rowbias are schematics with estimated junctions, 160 fF of COL wire and a pi section of VB line wire, and only the column core is extracted. The other 127 columns hang on the VB line as one csrc instance scaled by m, with their lvt switches added as one wide pair, because the kit's lvt devices do not scale by m.
