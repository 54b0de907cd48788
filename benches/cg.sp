* Conversion gain
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir2.sp
.include clocks/timing.sp
.param nelec=50

VDD vdd 0 {vdd}

* charge transfer into FD in the second row
.param t_tx={t_row+t_charge} i_tx={nelec*qe/t_charge_len}
ITX fd 0 PWL(0 0 {t_tx} 0 {t_tx+t_charge_edge} {i_tx} {t_tx+t_charge_len} {i_tx} {t_tx+t_charge_len+t_charge_edge} 0)

.save v(out_r) v(out_s) @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id]
.tran 20n {2*t_row-t_lead}

.meas tran cds_dark find par('v(out_s)-v(out_r)') at={t_read}
.meas tran cds_sig find par('v(out_s)-v(out_r)') at={t_row+t_read}
.meas tran cg_uv_per_e param='(cds_sig-cds_dark)/nelec*1e6'
.meas tran i_az find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at={t_az}
.meas tran i_post find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at={t_mid_r}
.meas tran post_over_az param='i_post/i_az'
.end
