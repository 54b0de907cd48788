* Auto-zero line switch
.subckt azsw AZL COL AZSW VREF VDD VSS
* line to column
* the pixels' reset sources sit on AZL, which meets COL only during auto-zero; a saturated COL near VDD
* would otherwise turn the selected reset pMOS slightly on and lift FD
* lvt and 1 um wide: a standard one had 0.05 V of overdrive at ss_hot and put a pole near the loop's crossover
XSW AZL AZSW COL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line park
XPK AZL AZSW_N VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local inverter
XIN AZSW_N AZSW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP AZSW_N AZSW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends azsw
