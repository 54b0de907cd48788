* Compensation replica and column bias
.subckt comp VB VBP IBIAS RST_N RST CB2 VDD VSS
* replica pixels
* 32 separate instances, so their mismatch averages; the smallest legal MIM stands for each FD
XR1 FDR1 COLR COLR VBPR RST_N RST VDD VSS pixel
XR2 FDR2 COLR COLR VBPR RST_N RST VDD VSS pixel
XR3 FDR3 COLR COLR VBPR RST_N RST VDD VSS pixel
XR4 FDR4 COLR COLR VBPR RST_N RST VDD VSS pixel
XR5 FDR5 COLR COLR VBPR RST_N RST VDD VSS pixel
XR6 FDR6 COLR COLR VBPR RST_N RST VDD VSS pixel
XR7 FDR7 COLR COLR VBPR RST_N RST VDD VSS pixel
XR8 FDR8 COLR COLR VBPR RST_N RST VDD VSS pixel
XR9 FDR9 COLR COLR VBPR RST_N RST VDD VSS pixel
XR10 FDR10 COLR COLR VBPR RST_N RST VDD VSS pixel
XR11 FDR11 COLR COLR VBPR RST_N RST VDD VSS pixel
XR12 FDR12 COLR COLR VBPR RST_N RST VDD VSS pixel
XR13 FDR13 COLR COLR VBPR RST_N RST VDD VSS pixel
XR14 FDR14 COLR COLR VBPR RST_N RST VDD VSS pixel
XR15 FDR15 COLR COLR VBPR RST_N RST VDD VSS pixel
XR16 FDR16 COLR COLR VBPR RST_N RST VDD VSS pixel
XR17 FDR17 COLR COLR VBPR RST_N RST VDD VSS pixel
XR18 FDR18 COLR COLR VBPR RST_N RST VDD VSS pixel
XR19 FDR19 COLR COLR VBPR RST_N RST VDD VSS pixel
XR20 FDR20 COLR COLR VBPR RST_N RST VDD VSS pixel
XR21 FDR21 COLR COLR VBPR RST_N RST VDD VSS pixel
XR22 FDR22 COLR COLR VBPR RST_N RST VDD VSS pixel
XR23 FDR23 COLR COLR VBPR RST_N RST VDD VSS pixel
XR24 FDR24 COLR COLR VBPR RST_N RST VDD VSS pixel
XR25 FDR25 COLR COLR VBPR RST_N RST VDD VSS pixel
XR26 FDR26 COLR COLR VBPR RST_N RST VDD VSS pixel
XR27 FDR27 COLR COLR VBPR RST_N RST VDD VSS pixel
XR28 FDR28 COLR COLR VBPR RST_N RST VDD VSS pixel
XR29 FDR29 COLR COLR VBPR RST_N RST VDD VSS pixel
XR30 FDR30 COLR COLR VBPR RST_N RST VDD VSS pixel
XR31 FDR31 COLR COLR VBPR RST_N RST VDD VSS pixel
XR32 FDR32 COLR COLR VBPR RST_N RST VDD VSS pixel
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
* 1 pF keeps the replica loop well inside its reset switch pole (55 deg at ss_cold without it)
* and brings its reset-off response nearer the column pixel's
XCCOLR COLR VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* replica sink
* exactly 32 copies of the column sink M4, one by one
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

* cascode bias
* MA in triode under an M2 copy leaves M1 about 0.15 V of V_SD
* standard-Vt MA tracks MB, so the drop stays within 0.11 V cold to 0.17 V hot at 150 nA
XMA YB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB VBP VBP YB VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBS VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica cascode bias
* the replica selects get their own copy, because COLR swings by 0.8 V at each CB2 edge
* and their drain capacitance would kick the column's VBP at the start of the reset window
XMAR YBR VBPR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBR VBPR VBPR YBR VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBSR VBPR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VB1 driver
* eight copies of the VBP branch feed eight sink copies, so VB1 is still M4's gate at IBIAS
* the eightfold current is the start-up kick: after power-up C_CS still holds a wrong VB2
* when the second row samples, and VB must recover from that share within 2 us
XMAD1 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD2 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD3 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD4 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD5 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD6 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD7 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAD8 YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBD1 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD2 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD3 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD4 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD5 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD6 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD7 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBD8 VR VBP YD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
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

* local inverter
XIN CB2_N CB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP CB2_N CB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comp
