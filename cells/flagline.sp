* Flag line pull-ups and receivers
.subckt flagline LO_N HI_N WCLK LO HI VDD VSS
* precharge while WCLK is low
* the comparators' pull-downs are all off then, so the lines return high with no current
XPL LO_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH HI_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keepers
* about 0.3 to 0.9 uA against a column pull-down of tens of uA, so one column pulls a line to a few mV
XKL LO_N VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKH HI_N VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* receivers
XRLN LO LO_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRLP LO LO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XRHN HI HI_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRHP HI HI_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
.ends flagline
