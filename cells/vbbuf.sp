* VB line buffer
.subckt vbbuf OUT INP INN IBIAS VDD VSS
* reference diode
* one column sink copy on the block's own bias input, so the tail tracks the sinks across corners
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias chain
* twelve sink copies in one device, then a pMOS and an nMOS mirror at short length for the wide tail
XMB1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5.04 l=18 nf=1 ad=1.46 as=1.46 pd=10.66 ps=10.66
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* 24 times the chain: after power-up the first VB2 sample is far off, and the line must bring 128 C_CS back
* to VB1 within the next slot. 16 times left VB1 1.7% off at 46 us at ff, 1.98 V, 85 C with high capacitors
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 m=6

* input pair
* lvt and near weak inversion for the most gm per current; the tail node stays 0.22 V or more above VSS,
* above the tail's saturation voltage, with VB at 0.74 V (ff_hot) to 0.83 V (ss_cold)
XMP D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMN OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* mirror load
* lvt: a standard pair needed 1.25 V of V_SG at ss_cold, which left the input pair 0.14 V of V_DS and the line
* 7.7 mV below VB. The lvt mirror puts its diode within 0.1 V of VB at the slow corners, where CG is tightest
XML D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMO OUT D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* output capacitor
* sets the crossover while every PHI_CS switch is open and the line carries only its wire
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends vbbuf
