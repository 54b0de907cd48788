* Auto-zero line switch
.subckt azsw AZL COL AZSW VREF VDD VSS
* line to column
* the pixels' reset sources sit on AZL, which meets COL only during auto-zero; a saturated COL near VDD
* would otherwise turn the selected reset pMOS slightly on and lift FD
* lvt and 1 um wide: a standard one had 0.05 V of overdrive at ss_hot and put a pole near the loop's crossover
XSW AZL AZSW COL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lead network
* C_Z 0.9 pF (three chain units) behind R_Z 500 kohm of high-resistance poly (0.35 x 500 um) puts a zero below
* the pixel loop's crossover at sf and -40 C, where FD auto-zeroes at 0.555 V and the barely-on reset pMOS makes
* a pole near 0.25 MHz with FD; without it the margin there was 26 deg. The line parks at VREF in the windows,
* so COL never sees it. The loop charges C_Z from VREF in every reset, and a larger R_Z leaves more of that charge
* unsettled when the reset opens
XRZ AZL AZLZ VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCZ AZLZ VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=3

* line park
XPK AZL AZSW_N VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local inverter
XIN AZSW_N AZSW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP AZSW_N AZSW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends azsw
