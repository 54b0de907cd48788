* Whole column readout
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir3.sp
.include clocks/timing.sp
.param n2=10 n3=40

VDD vdd 0 {vdd}

* charge transfer into FD: dark, 10 e- and 40 e- rows
.param t_tx2={t_row+t_charge} i_tx2={n2*qe/t_charge_len}
.param t_tx3={2*t_row+t_charge} i_tx3={n3*qe/t_charge_len}
ITX fd 0 PWL(0 0 {t_tx2} 0 {t_tx2+t_charge_edge} {i_tx2} {t_tx2+t_charge_len} {i_tx2} {t_tx2+t_charge_len+t_charge_edge} 0
+ {t_tx3} 0 {t_tx3+t_charge_edge} {i_tx3} {t_tx3+t_charge_len} {i_tx3} {t_tx3+t_charge_len+t_charge_edge} 0)

.save v(out_r) v(out_s)
.tran 20n {2*t_row+t_read+t_lead}

* CDS of each row, outputs held
.meas tran cds_dark find par('v(out_s)-v(out_r)') at={t_read}
.meas tran cds_10 find par('v(out_s)-v(out_r)') at={t_row+t_read}
.meas tran cds_40 find par('v(out_s)-v(out_r)') at={2*t_row+t_read}
.meas tran step_10_mv param='(cds_10-cds_dark)*1e3'
.meas tran step_40_mv param='(cds_40-cds_dark)*1e3'
.meas tran linearity_pct param='abs((step_40_mv/n3)/(step_10_mv/n2)-1)*100'
.meas tran cg_10_uv_per_e param='step_10_mv/n2*1e3'
.end
