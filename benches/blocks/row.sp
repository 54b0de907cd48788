* Readout rows for the block benches
.include ${header}
.include ${netlist}
.include ${root}/cells/comp.sp
.include ${root}/benches/column.sp
.include ${clocks}
.include ${root}/benches/clocks/timing.sp
.param nelec=${electrons}

VDD vdd 0 {vdd}

* charge transfer into FD
ITX fd 0 PWL(0 0 ${charge_start} 0 ${charge_rise} {nelec*qe/${charge_length}} ${charge_stop} {nelec*qe/${charge_length}} ${charge_fall} 0)

.save v(out_r) v(out_s) v(fd) v(col) v(xcore.g4)
.tran 20n ${stop}

${measures}
.end
