* Gm-cell pixel
.subckt pixel FD COL AZ SEL_N RST_N RST VDD VSS
* transconductor
* 0.8/0.35: gm about 3 uS in the windows at tt, gate about the rest of FD
* standard Vt, because an lvt M1 needs only 0.07 to 0.13 V of V_SG at ff_hot and leaves M1 and M2 in triode
XM1 X FD VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* select cascode
* standard Vt and 2 um long, so 127 deselected pixels leak under 2 nA at ff_hot
XM2 COL SEL_N X VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* auto-zero reset
* its column side AZ is a port of its own, wired to COL above, so a bench can open the loop there
* minimum lvt pair, so the injected charge stays small against 2.5 fF
* the nMOS conducts where FD sits too low for the pMOS, down to 0.6 V at ss_cold
XMRST FD RST_N AZ VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSTN FD RST AZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pixel
