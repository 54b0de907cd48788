* Column core
.subckt colcore COL VB PHI_CS PARK SEL_R RST_R IIRSH_R IIRRST_R OUT_R SEL_S RST_S IIRSH_S IIRRST_S OUT_S MODE VREF VDD VSS
* M4's held gate G4 is a net of the core, so benches reach it by one name in the schematic and the extracted core
XCS COL VB PHI_CS G4 VDD VSS csrc
XCHR COL OUT_R SEL_R RST_R IIRSH_R IIRRST_R MODE VREF VDD VSS chain
XCHS COL OUT_S SEL_S RST_S IIRSH_S IIRRST_S MODE VREF VDD VSS chain

* park switch
* holds COL at VREF between windows
XPARK COL PARK VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends colcore
