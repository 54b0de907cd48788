* Whole column readout
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir3.sp
.param qe=1.602177e-19 n2=10 n3=40

VDD vdd 0 {vdd}

* charge transfer into FD: dark, 10 e- and 40 e- rows
ITX fd 0 PWL(0 0 70.0u 0 70.05u {n2*qe/1u} 71.0u {n2*qe/1u} 71.05u 0
+ 114.0u 0 114.05u {n3*qe/1u} 115.0u {n3*qe/1u} 115.05u 0)

.save v(out_r) v(out_s)
.tran 20n 131.6u

* CDS of each row, outputs held
.meas tran cds_dark find par('v(out_s)-v(out_r)') at=43.5u
.meas tran cds_10 find par('v(out_s)-v(out_r)') at=87.5u
.meas tran cds_40 find par('v(out_s)-v(out_r)') at=131.5u
.meas tran step_10_mv param='(cds_10-cds_dark)*1e3'
.meas tran step_40_mv param='(cds_40-cds_dark)*1e3'
.meas tran linearity_pct param='abs(step_40_mv/(4*step_10_mv)-1)*100'
.meas tran cg_10_uv_per_e param='step_10_mv/n2*1e3'
.end
