* Column array around the selected pixel
.param ibias_a=150n vref_v=0.5 cfd=2.5f

* bench sources
* every clock and bias reaches the IP through 1 kohm
IIBIAS vdd ck_ibias {ibias_a}
RIBIAS ck_ibias ibias 1k
VVREF ck_vref 0 {vref_v}
RVREF ck_vref vref 1k
RSELROW ck_selrow selrow 1k
RRST ck_rst rst 1k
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

* deselected pixels
* one instance scaled by m: they only load and leak into COL, and one mismatch draw for all is the pessimistic case
XDESEL fdd col col seld_n vdd 0 vdd 0 pixel m=127
CFDD fdd 0 {127*cfd}
VFDD fdd_src 0 1.4
RFDD fdd_src fdd 1meg

* column wire
CWIRE col 0 160f

* row drivers
* SEL_N swings between VDD and VBP
XDRVP sel_n selrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDRVN sel_n selrow vbp 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDRVQ sel_n selrow_n vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDRVIN selrow_n selrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRVIP selrow_n selrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XDSLP seld_n 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
CWSEL sel_n 0 20f

* column core and compensation
XCORE col vb phi_cs park sel_r rst_r iirsh_r iirrst_r out_r sel_s rst_s iirsh_s iirrst_s out_s mode vref vdd 0 colcore
XCOMP vb vbp ibias rst_n rst cb2 vdd 0 comp

* next-stage loads
COUTR out_r 0 50f
COUTS out_s 0 50f
