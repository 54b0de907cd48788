* Gm-cell pixel
.subckt pixel FD COL AZ SEL_N RST_N VDD
* transconductor
* 0.8/0.35: gm about 3 uS in the windows at tt, gate about the rest of FD
* standard Vt, because an lvt M1 needs only 0.07 to 0.13 V of V_SG at ff_hot and leaves M1 and M2 in triode
XM1 X FD VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* select cascode
* standard Vt and 2 um long, so 127 deselected pixels leak under 2 nA at ff_hot
XM2 COL SEL_N X VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* auto-zero reset
* its column side AZ is a port of its own, wired to COL above, so a bench can open the loop there
* pMOS alone: an nMOS helper's n+ drain on FD leaked FD down by 0.06 mV/us at 85 C, a 21 mV dark CDS offset
* 0.63 um wide for 70 deg of auto-zero margin at ss_cold, where FD sits at 0.6 V and the pMOS is barely on
XMRST FD RST_N AZ VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends pixel
