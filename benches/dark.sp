* Dark output
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir1.sp

VDD vdd 0 {vdd}

.save v(out_r) v(out_s) @m.xdesel.xm2.msky130_fd_pr__pfet_01v8[id]
.tran 20n 43.5u

* held outputs, both chains
.meas tran dark_out_v find v(out_r) at=43.4u
.meas tran dark_out_v find v(out_s) at=43.4u

* net current from the window slopes, at the nominal C_FIR,eff of 1.6 pF
.meas tran out_r_a find v(out_r) at=16.5u
.meas tran out_r_b find v(out_r) at=20.5u
.meas tran out_s_a find v(out_s) at=32.5u
.meas tran out_s_b find v(out_s) at=36.5u
.meas tran i_net_r_na param='(out_r_b-out_r_a)/4u*1.6e-12*1e9'
.meas tran i_net_s_na param='(out_s_b-out_s_a)/4u*1.6e-12*1e9'

* deselected pixels' leakage into COL in the reset window
.meas tran leak_na find @m.xdesel.xm2.msky130_fd_pr__pfet_01v8[id] at=18.5u
.meas tran leak_col_na param='abs(leak_na)*1e9'
.end
