* FIR integrator chain with passive IIR stage
.subckt chain COL OUT SEL RST IIR_SH IIR_RST MODE VREF VDD VSS
* window select
* transmission gate: COL stays within 11 mV of OUT at 150 nA from 0.3 to 1.5 V at ss_cold
* 1.5 um long pMOS: at 0.35 um, off with its gate at VDD, it leaked a saturated COL into the held output
XSELN COL SEL OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSELP COL SEL_N OUT VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* integration capacitors
* one 0.3 pF unit for both, so the two chains match in either mode
* C_A 1.2 pF alone in FIR mode
XCA OUT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
* C_B 1.8 pF joins while MODE is high, for 3 pF in FIR+IIR mode
* with MODE low CBOT floats, and C_B adds only CBOT's wiring and switch junction, about 0.1 pF as drawn
XCB OUT CBOT sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=6
* 1 um: under 1 kohm at ss_cold, a 2 ns time constant with C_B, and under 25 pA off at ff_hot
XMODE CBOT MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VREF
* minimum size: 10 kohm at ss_cold empties 3.4 pF in well under 1 us, and the held OUT leaks least
XRST OUT RST VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* IIR stage
* C_IIR 100 fF, emptied to VREF and then shared with OUT once every T_IIR
XCIIR IIRN VSS sky130_fd_pr__cap_mim_m3_1 w=6.4 l=7.44
XIRST IIRN IIR_RST VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum lvt gate: under 90 kohm from 0.3 to 1.5 V at ss_cold, so a 150 ns share settles in 18 time constants
XSHN OUT IIR_SH IIRN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSHP OUT IIR_SH_N IIRN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local inverters
XI1N SEL_N SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P SEL_N SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XI2N IIR_SH_N IIR_SH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P IIR_SH_N IIR_SH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
.ends chain
