* Offset of separate VB line buffers
.include ${header}
.include ${root}/cells/vbbuf.sp

VDD vdd 0 {vdd}

* buffers
* each in unity gain on one input level, as the array wires its VB line buffer
VIN inp 0 ${vb}
${buffers}

.control
set numdgt = 10
let count = ${count}
op

* report each buffer's offset
let k = 1
while k le count
  let offset_{$$&k} = v(out{$$&k}) - v(inp)
  print offset_{$$&k}
  let k = k + 1
end
.endc
.end
