* Compensation replica and column bias
.subckt comp VB IBIAS RST_N RST CB2 COLR AZR VDD VSS
* replica pixels
* eleven separate instances, so their mismatch averages; eleven keeps COLR at 3 pF for the pixel's loop speed,
* and one extra sink copy then sets I_net to 1/12 of the pixel current
* the smallest legal MIM stands for each FD: 2.65 fF, near the pixel's 2.5 fF
XR1 FDR1 COLR AZR VBPR RST_N RST VDD VSS pixel
XR2 FDR2 COLR AZR VBPR RST_N RST VDD VSS pixel
XR3 FDR3 COLR AZR VBPR RST_N RST VDD VSS pixel
XR4 FDR4 COLR AZR VBPR RST_N RST VDD VSS pixel
XR5 FDR5 COLR AZR VBPR RST_N RST VDD VSS pixel
XR6 FDR6 COLR AZR VBPR RST_N RST VDD VSS pixel
XR7 FDR7 COLR AZR VBPR RST_N RST VDD VSS pixel
XR8 FDR8 COLR AZR VBPR RST_N RST VDD VSS pixel
XR9 FDR9 COLR AZR VBPR RST_N RST VDD VSS pixel
XR10 FDR10 COLR AZR VBPR RST_N RST VDD VSS pixel
XR11 FDR11 COLR AZR VBPR RST_N RST VDD VSS pixel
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

* replica column load
* 3 pF, eleven times the pixel's 0.27 pF on COL, so the replica loop runs at the pixel's 9 uS/pF
* and keeps the same residue of the reset ramp; at 1 pF the replicas lost 13% of their current
* after the reset opened at ff_hot while the pixel gained 19%
XCCOLR COLR VSS sky130_fd_pr__cap_mim_m3_1 w=38.45 l=38.45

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

* extra finger
* one more copy joins while CB2 is high, so VB2 sinks 11/12 of the replica current
XM4X1 COLR VB SX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
* the eightfold current is the start-up kick: after power-up C_CS still holds a wrong VB2
* when the second row samples, and VB must recover from that share within 2 us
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

* local inverter
XIN CB2_N CB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP CB2_N CB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comp
