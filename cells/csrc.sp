* Sampled column current sink
.subckt csrc COL VB PHI_CS G4 VDD VSS
* sink
* 0.42/18: strong inversion at 150 nA (gm/I about 7/V), so gm4 is about 0.4 gm1
* longer fails the model's Pclm check at ss and -40 C
XM4 COL G4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* held gate
* 0.9 pF, three chain units: one sample holds the sink through both windows, so its switch charge and kT/C are common to both
XCCS G4 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=3

* gate sample switch
* minimum lvt transmission gate: a standard-Vt pair is 4.5 Mohm near 0.83 V at ss_cold and leaves C_CS unsettled
* held, both gates sit 0.7 V or more beyond their sources, so the lvt pair still leaks nothing measurable
XSN VB PHI_CS G4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP VB PHI_CS_N G4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local inverter
XIN PHI_CS_N PHI_CS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP PHI_CS_N PHI_CS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends csrc
