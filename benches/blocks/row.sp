* Readout rows for the block benches
.include ${header}
.include ${netlist}
.include ${root}/cells/comp.sp
.include ${root}/benches/column.sp
.include ${clocks}
.include ${timing}
.param nelec=${electrons}

VDD vdd 0 {vdd}

* charge transfer into FD
.param t_tx=${charge_start} i_tx={nelec*qe/t_charge_len}
ITX fd 0 PWL(0 0 {t_tx} 0 {t_tx+t_charge_edge} {i_tx} {t_tx+t_charge_len} {i_tx} {t_tx+t_charge_len+t_charge_edge} 0)

.save v(out_r) v(out_s) v(fd) v(col) v(xcore.g4)
.tran 20n ${stop}

${measures}
.end
