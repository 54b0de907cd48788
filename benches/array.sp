* Column array around the selected pixel
.include ../cells/rowbias.sp
.include ../cells/azsw.sp
.include ../cells/vbbuf.sp
.include ../cells/csrc.sp
.include ../cells/trimdac.sp
.include ../cells/wcomp.sp
.include ../cells/flagline.sp
.param ibias_a=150n vref_v=0.5 cfd=2.5f

* bench sources
* every clock and bias reaches the IP through 1 kohm
VVREF ck_vref 0 {vref_v}
RVREF ck_vref vref 1k
RSELROW ck_selrow selrow 1k
RRSTN ck_rst_n rst_n 1k
RPARK ck_park park 1k
RPHICS ck_phi_cs phi_cs 1k
RCB2 ck_cb2 cb2 1k
RSELR ck_sel_r sel_r 1k
RSELS ck_sel_s sel_s 1k
RRSTR ck_rst_r rst_r 1k
RRSTS ck_rst_s rst_s 1k
RMODE ck_mode mode 1k
RIIRRSTR ck_iirrst_r iirrst_r 1k
RIIRSHR ck_iirsh_r iirsh_r 1k
RIIRRSTS ck_iirrst_s iirrst_s 1k
RIIRSHS ck_iirsh_s iirsh_s 1k
RAZSW ck_azsw azsw 1k

* deselected pixels
* one instance scaled by m: they only load and leak into COL, and one mismatch draw for all is the pessimistic case
XDESEL fdd col azl seld_n vdd vdd pixel m=127
CFDD fdd 0 {127*cfd}

* deselected FD level
* a deselected FD sits at its own auto-zero level less its charge, so it follows the selected FD 40 mV above it,
* four sigma of M1's threshold spread. A fixed 1.4 V lay above any auto-zero level and leaked 20 nA through the
* deselected resets into AZL at fs, 1.62 V, 85 C
BFDD fdd_src 0 V=v(fd)+0.04
RFDD fdd_src fdd 1meg

* rest of their reset switches
* the kit's lvt devices ignore an instance's m, so the m instance holds one reset pMOS for 127 pixels;
* the other 126 stand beside it as one device 126 times as wide, off with its gate at VDD
XDESELRST fdd vdd azl vdd sky130_fd_pr__pfet_01v8_lvt w=79.38 l=0.35 nf=1 ad=23.02 as=23.02 pd=159.34 ps=159.34

* column wire
CWIRE col 0 160f

* auto-zero line
* the pixels' reset sources run on a wire of their own beside COL, joined to it only during auto-zero
CWAZL azl 0 160f
XAZSW azl col azsw vref vdd 0 azsw

* shared row blocks
* the select level and the row drivers serve all 128 columns; they draw from vdd_row,
* so the power bench can count one column's share of them
VROWSUP vdd vdd_row 0
IIBIASROW vdd_row ck_ibias_row {ibias_a}
RIBIASROW ck_ibias_row ibias_row 1k
XROWBIAS vbp ibias_row vdd_row 0 rowbias

* row drivers
* SEL_N swings between VDD and VBP
XDRVP sel_n selrow vdd_row vdd_row sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDRVN sel_n selrow vbp 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDRVQ sel_n selrow_n vbp vdd_row sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDRVIN selrow_n selrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRVIP selrow_n selrow vdd_row vdd_row sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDSLP seld_n 0 vdd_row vdd_row sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
CWSEL sel_n 0 20f

* rest of the row line
* the other 127 columns' M2 with source at the selected X level and drain mid-window, and 1.3 mm of row wire at 0.23 fF/um
XM2ROW colrow sel_n xrow vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=127
BXROW xrow 0 V=max(v(vdd)-0.12, 0)
VCOLROW colrow 0 0.7
CWROW sel_n 0 300f

* column core
XCORE col vb phi_cs park sel_r rst_r iirsh_r iirrst_r out_r sel_s rst_s iirsh_s iirrst_s out_s mode vref vdd 0 colcore

* shared compensation block and VB line buffer
* one of each serves the array; they draw from vdd_comp, so the power bench can count one column's share
* AZR meets COLR through the replica reset return, which azloop opens, and the buffer's inverting input
* meets its output through RVBN, which vbline opens
VCOMPSUP vdd vdd_comp 0
IIBIAS vdd_comp ck_ibias {ibias_a}
RIBIAS ck_ibias ibias 1k
XCOMP vbs ibias rst_n cb2 colr azr vdd_comp 0 comp
RAZR azr colr 1
IIBIASBUF vdd_comp ck_ibias_buf {ibias_a}
RIBIASBUF ck_ibias_buf ibias_buf 1k
XVBBUF vbo vbs vbn ibias_buf vdd_comp 0 vbbuf
RVBN vbn vbo 1

* trim DAC on the buffer's input
* its code sources stand at code 0, the untrimmed bias of every locked row; the trimdac bench alters them
IIBIASDAC vdd_comp ck_ibias_dac {ibias_a}
RIBIASDAC ck_ibias_dac ibias_dac 1k
VCODE6 ck_d6 0 0
VCODE5 ck_d5 0 0
VCODE4 ck_d4 0 0
VCODE3 ck_d3 0 0
VCODE2 ck_d2 0 0
VCODE1 ck_d1 0 0
VCODE0 ck_d0 0 0
RCODE6 ck_d6 d6 1k
RCODE5 ck_d5 d5 1k
RCODE4 ck_d4 d4 1k
RCODE3 ck_d3 d3 1k
RCODE2 ck_d2 d2 1k
RCODE1 ck_d1 d1 1k
RCODE0 ck_d0 d0 1k
XTRIM vbs d6 d5 d4 d3 d2 d1 d0 cb2 ibias_dac vdd_comp 0 trimdac

* VB line
* 1.3 mm of 1 um metal2 across 128 columns, as a pi section, with the selected column at the far end
RWVB vbo vb 170
CWVBO vbo 0 150f
CWVB vb 0 150f

* other 127 columns' sinks
* one instance scaled by m, with its PHI_CS switch, C_CS and sink, switched onto the line at the same edges;
* its supply is kept apart, so power counts none of it
VCOLSSUP vdd vdd_cols 0
XCSROW colrow vb phi_cs g4row vdd_cols 0 csrc m=127

* rest of their PHI_CS switches
* the kit's lvt devices ignore an instance's m, so the m instance holds one switch pair for 127 C_CS;
* the other 126 pairs stand beside it as one pair 126 times as wide, driven by the instance's own inverter
XCSROWN vb phi_cs g4row 0 sky130_fd_pr__nfet_01v8_lvt w=52.92 l=0.15 nf=1 ad=15.35 as=15.35 pd=106.42 ps=106.42
XCSROWP vb xcsrow.phi_cs_n g4row vdd_cols sky130_fd_pr__pfet_01v8_lvt w=52.92 l=0.35 nf=1 ad=15.35 as=15.35 pd=106.42 ps=106.42

* next-stage loads
COUTR out_r 0 50f
COUTS out_s 0 50f

* window comparators, idle
* WCLK stays low in image rows, so the column's comparator only loads OUT_R and OUT_S, with a matched input each
VWCLK ck_wclk 0 0
RWCLK ck_wclk wclk 1k
RMASK 0 mask 1k
XWCOMP out_r out_s vth_lo vth_hi wclk mask lo_n hi_n vdd 0 wcomp

* threshold pins
* 1 kohm each, then 1.3 mm of line across the array as a pi section
VTHLO ck_vth_lo 0 0.45
RTHLO ck_vth_lo vth_lo_pin 1k
CWLOA vth_lo_pin 0 150f
RWLO vth_lo_pin vth_lo 170
CWLOB vth_lo 0 150f
VTHHI ck_vth_hi 0 1.0
RTHHI ck_vth_hi vth_hi_pin 1k
CWHIA vth_hi_pin 0 150f
RWHI vth_hi_pin vth_hi 170
CWHIB vth_hi 0 150f

* other 127 columns' comparators
* one instance scaled by m on the same lines, its inputs on a held dark level; its supply is kept apart
VOUTROW ck_outrow 0 0.6
ROUTROW ck_outrow outrow 1k
XWCOMPROW outrow outrow vth_lo vth_hi wclk mask lo_n hi_n vdd_cols 0 wcomp m=127

* flag lines and their receivers
* one for the array on the shared supply, each receiver loaded by a sky130_fd_sc_hd inv_1 input's two devices
CWLON lo_n 0 300f
CWHIN hi_n 0 300f
XFLAGS lo_n hi_n wclk lo hi vdd_comp 0 flagline
XLOADLN lo_load lo 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.169 as=0.169 pd=1.82 ps=1.82
XLOADLP lo_load lo vdd_comp vdd_comp sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
XLOADHN hi_load hi 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.169 as=0.169 pd=1.82 ps=1.82
XLOADHP hi_load hi vdd_comp vdd_comp sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
