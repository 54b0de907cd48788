* Row select level
.subckt rowbias VBP IBIAS VDD VSS
* reference diode
* one column sink copy on the block's own bias input
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* select-level branch
* the column's M2-copy branch at 32 times its current, so the level is the column's and its source impedance
* is 32 times lower: a row line of up to 2 pF taken from VDD settles to 1 mV within 1.4 us at every corner.
* One block serves the array, so each column carries 1/128 of its 4.9 uA. A buffer amplifier would hold the
* line as well, but would need its own compensation against a load that steps by 2 pF at every row start.
* The m copies share one mismatch draw, which is the pessimistic case for the level.
XMA YB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
XMB VBP VBP YB VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=32
XMBS VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
.ends rowbias
