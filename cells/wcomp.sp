* Window comparator
.subckt wcomp OUT_R OUT_S VTH_LO VTH_HI WCLK MASK LO_N HI_N VDD VSS
* bias
* a long pMOS on WCLK sets the reference, 0.3 to 0.85 uA over the corners, and a quarter of it feeds each tail;
* the clamps hold both bias gates off while WCLK is low, so the cell draws only leakage in image rows
XRP RB WCLKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN RB RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XNB PB RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XRO RB WCLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO PB WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* idle clamps
* the mirror gates go to their rails while WCLK is low, so fewer nodes rest on leakage alone
XAO AL WCLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHO AH WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low comparator
* pMOS pair for the 0.45 V threshold, OUT_R on the mirror's diode side, so the output's swing stays off OUT_R.
* 12 um^2 a device; its gate charge on OUT_R grows with the area, so the pair is no larger than the offset needs
* the tail runs four times stronger until EN, so the mirror settles in time at ss_cold;
* the gate charge on OUT_R depends only on the final current
XTL SL PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTLB SLB PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=3
XTLS SL EN SLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long, narrow mirror loads run near strong inversion, so their threshold spread reaches the input at a fraction
XM1L AL OUT_R SL VDD sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2L BL VTH_LO SL VDD sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL1 AL AL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNL2 BL AL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* high comparator
* nMOS pair for the 1.0 V threshold. Its source falls as the LO pair's rises at turn-on, and 7.5 um of width
* cancels most of the LO pair's gate charge on OUT_R
* its tail is boosted until EN as well, because at one times the tail the VTH_HI line was still 5 mV low 0.5 us
* after WCLK at ss_cold and took 1 us to settle
XTH SH RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTHB SHB RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=3
XTHS SH ENN SHB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1H AH OUT_R SH VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2H BH VTH_HI SH VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPH1 AH AH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPH2 BH AH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equal sinks on both mirror sides pull AH from its clamp to its working level during the boost. With M1H off,
* AH fell on leakage alone, and its drain kick on OUT_R came after the decision at ss_cold only. EN cuts the
* sinks, so their mismatch stays out of the HI threshold (left on, they raised its sigma over 16 samples at tt
* to 6.3 mV, against 3.7 mV with 8 um pair devices and no sinks; cut at EN, 3.9 to 4.3 mV)
XBA ABA RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBB BBA RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBAS AH ENN ABA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBBS BH ENN BBA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dummy inputs on OUT_S
* the same devices with source and drain joined at the tail nodes, so OUT_S carries OUT_R's load and kick
XDL SL OUT_S SL VDD sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDH SH OUT_S SH VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* boost end
* long pMOS devices in strong inversion charge C_E and fire EN 0.23 to 0.66 us after WCLK. Tail copies spread the
* delay by tens of percent in weak inversion at ss_cold and put some columns' flags past 43.0 us
XEC1 EC1 WCLKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEC2 EC WCLKN EC1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XECR EC WCLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCE EC VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XEN1 ENN EC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEN2 ENN EC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag enable
* both pairs' outputs start at the asserting level and the boost's end kicks both lines and OUT_R, so the
* pull-downs wait for FEN, which a long pMOS fires once it has charged C_F from EN on. FEN comes 0.12 to 0.36 us
* after EN, and the lines are back within 2 mV of their pins 0.07 us after EN at every corner.
* The inverters on C_F are 0.5 um long, because minimum ones leaked 3.7 nA a column at ff_hot while WCLK is low
XFC FC ENN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFCR FC ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCF FC VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XFN1 FENN FC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFN2 FENN FC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFE1 FEN FENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFE2 FEN FENN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low flag gate
* pulls LO_N while OUT_R is below VTH_LO, once enabled and unless masked
XGL1 GL1 BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGL2 GL2 FENN GL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGL3 GL MASK GL2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGL4 GL BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGL5 GL FENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGL6 GL MASK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPDL LO_N GL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* high flag gate
* a NAND on BH, the enable and the inverted mask, so BH, which rests between the rails while WCLK is low,
* drives no inverter that could conduct through
XEI1 EN ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEI2 EN ENN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1 MASKN MASK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 MASKN MASK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH1 GHN BH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH2 GHN FEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH3 GHN MASKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH4 GHN FEN GH1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH5 GH1 MASKN GH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH6 GH2 BH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH7 GH GHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGH8 GH GHN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPDH HI_N GH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local inverters
XWN WCLKN WCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWP WCLKN WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends wcomp
