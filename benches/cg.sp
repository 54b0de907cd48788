* Conversion gain
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir2.sp
.param nelec=50 qe=1.602177e-19

VDD vdd 0 {vdd}

* charge transfer into FD in the second row
ITX fd 0 PWL(0 0 70.0u 0 70.05u {nelec*qe/1u} 71.0u {nelec*qe/1u} 71.05u 0)

.save v(out_r) v(out_s) @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id]
.tran 20n 87.9u

.meas tran cds_dark find par('v(out_s)-v(out_r)') at=43.5u
.meas tran cds_sig find par('v(out_s)-v(out_r)') at=87.5u
.meas tran cg_uv_per_e param='(cds_sig-cds_dark)/nelec*1e6'
.meas tran i_az find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at=7.4u
.meas tran i_post find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at=18u
.meas tran post_over_az param='i_post/i_az'
.end
