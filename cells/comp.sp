* Compensation replica and column bias
.subckt comp VBS IBIAS RST_N CB2 COLR AZR VDD VSS
* replica pixels
* 32 separate instances, so their mismatch averages
* the smallest legal MIM stands for each FD: 2.65 fF, near the pixel's 2.5 fF
XR1 FDR1 COLR AZR VBPR RST_N VDD pixel
XR2 FDR2 COLR AZR VBPR RST_N VDD pixel
XR3 FDR3 COLR AZR VBPR RST_N VDD pixel
XR4 FDR4 COLR AZR VBPR RST_N VDD pixel
XR5 FDR5 COLR AZR VBPR RST_N VDD pixel
XR6 FDR6 COLR AZR VBPR RST_N VDD pixel
XR7 FDR7 COLR AZR VBPR RST_N VDD pixel
XR8 FDR8 COLR AZR VBPR RST_N VDD pixel
XR9 FDR9 COLR AZR VBPR RST_N VDD pixel
XR10 FDR10 COLR AZR VBPR RST_N VDD pixel
XR11 FDR11 COLR AZR VBPR RST_N VDD pixel
XR12 FDR12 COLR AZR VBPR RST_N VDD pixel
XR13 FDR13 COLR AZR VBPR RST_N VDD pixel
XR14 FDR14 COLR AZR VBPR RST_N VDD pixel
XR15 FDR15 COLR AZR VBPR RST_N VDD pixel
XR16 FDR16 COLR AZR VBPR RST_N VDD pixel
XR17 FDR17 COLR AZR VBPR RST_N VDD pixel
XR18 FDR18 COLR AZR VBPR RST_N VDD pixel
XR19 FDR19 COLR AZR VBPR RST_N VDD pixel
XR20 FDR20 COLR AZR VBPR RST_N VDD pixel
XR21 FDR21 COLR AZR VBPR RST_N VDD pixel
XR22 FDR22 COLR AZR VBPR RST_N VDD pixel
XR23 FDR23 COLR AZR VBPR RST_N VDD pixel
XR24 FDR24 COLR AZR VBPR RST_N VDD pixel
XR25 FDR25 COLR AZR VBPR RST_N VDD pixel
XR26 FDR26 COLR AZR VBPR RST_N VDD pixel
XR27 FDR27 COLR AZR VBPR RST_N VDD pixel
XR28 FDR28 COLR AZR VBPR RST_N VDD pixel
XR29 FDR29 COLR AZR VBPR RST_N VDD pixel
XR30 FDR30 COLR AZR VBPR RST_N VDD pixel
XR31 FDR31 COLR AZR VBPR RST_N VDD pixel
XR32 FDR32 COLR AZR VBPR RST_N VDD pixel
XCR1 FDR1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR2 FDR2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR3 FDR3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR4 FDR4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR5 FDR5 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR6 FDR6 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR7 FDR7 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR8 FDR8 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR9 FDR9 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR10 FDR10 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR11 FDR11 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR12 FDR12 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR13 FDR13 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR14 FDR14 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR15 FDR15 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR16 FDR16 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR17 FDR17 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR18 FDR18 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR19 FDR19 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR20 FDR20 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR21 FDR21 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR22 FDR22 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR23 FDR23 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR24 FDR24 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR25 FDR25 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR26 FDR26 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR27 FDR27 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR28 FDR28 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR29 FDR29 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR30 FDR30 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR31 FDR31 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR32 FDR32 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* replica column load
* 9.2 pF, close to 32 times the pixel's auto-zero load (COL and AZL)
* the post-reset ratio of the replicas tracks the pixel's within 0.015 from 3.7 to 15 pF
* 31 kohm of high-resistance poly (0.35 x 30 um) in series puts a zero below the loop's crossover at sf and -40 C,
* where each replica FD and its barely-on reset pMOS make a pole near 0.23 MHz; the plain MIM left 19 deg there.
* Above the zero the loop sees only COLR's wiring and crosses at 10 to 33 MHz at the locked corners, so a larger
* resistor costs margin at cold and fast corners (62.6 deg at ss, 1.98 V, -40 C with 35 kohm)
XCCOLR COLRZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
XRZR COLRS COLRZ VSS sky130_fd_pr__res_high_po w=0.35 l=30

* lead network cut
* the replica loop is open while CB2 is high, so the network is let go and the diode takes only COLR's wiring
* from the auto-zero level down to VB2; with the 9.2 pF on, G4 ended the slot 2.3 to 5.0 mV from its final value
* wide lvt pair, so that it adds little to R_Z while the loop runs
XLN COLR CB2_N COLRS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP COLR CB2 COLRS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica sink
* exactly one column sink copy for each replica, one by one
XM4R1 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R2 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R3 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R4 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R5 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R6 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R7 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R8 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R9 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R10 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R11 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R12 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R13 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R14 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R15 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R16 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R17 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R18 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R19 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R20 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R21 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R22 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R23 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R24 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R25 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R26 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R27 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R28 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R29 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R30 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R31 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4R32 COLR VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* extra finger
* three more copies join while CB2 is high, so VB2 sinks 32/35 of the replica current
XM4X1 COLR VB SX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4X2 COLR VB SX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4X3 COLR VB SX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSX SX CB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica diode while CB2 is high
* low-Vt pair: a standard one is 0.6 Mohm near 0.85 V at ss_cold, too slow for the 2.5 us before PHI_CS opens
* 0.5 um long, so the open pair leaks 2 nA rather than 17 nA from COLR into VB at ff_hot
XDN COLR CB2 VB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP COLR CB2_N VB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode
* one sink copy on IBIAS, mirrored into the bias branches below
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica cascode bias
* the replica selects get their own level, because COLR swings by 0.8 V at each CB2 edge
XMAR YBR VBPR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBR VBPR VBPR YBR VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBSR VBPR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VB1 driver reference
* a private copy of the select-level branch on MREF's mirror; no row line hangs on VBD,
* so VB1 stays put while the array's select level takes each new row line
XMA YB VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB VBD VBD YB VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBS VBD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VB1 driver
* eight copies of the reference branch feed eight sink copies, so VB1 is still M4's gate at IBIAS
* the eightfold current returns VB to within 1 mV of VB1 0.3 us after CB2 falls, and speeds VB1's rise at power-up
XMAD1 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD2 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD3 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD4 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD5 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD6 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD7 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD8 YD VBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBD1 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD2 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD3 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD4 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD5 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD6 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD7 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD8 VR VBD YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMRD1 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD2 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD3 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD4 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD5 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD6 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD7 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD8 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VB1 switch while CB2 is low
XRN VR CB2_N VB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP VR CB2 VB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim point
* the line buffer takes VBS, which follows VB through R_T. A trim current into VBS while CB2 is high moves
* VB2 alone, by 100 mV per uA, and leaves the replicas' sinks and VB1 where they are
XRT VB VBS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* local inverter
XIN CB2_N CB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP CB2_N CB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comp
