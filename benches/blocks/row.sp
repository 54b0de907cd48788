* Readout rows for the block benches
.include ${header}
.include ${netlist}
.include ${root}/cells/comp.sp
.include ${root}/benches/column.sp
.include ${clocks}
.include ${timing}

VDD vdd 0 {vdd}

* charge transfer into FD
${charge}

.save v(out_r) v(out_s) v(fd) v(col) v(xcore.g4)
.tran 20n ${stop}

${measures}
.end
