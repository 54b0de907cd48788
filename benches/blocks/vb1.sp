* VB1 of separate compensation block drivers
.include ${header}

VDD vdd 0 {vdd}

* VB1 driver
* comp's elements on the driver's own nets, as drawn. The replicas, their sinks and the switches carry none of its current.
.subckt vb1driver IBIAS VR VDD VSS
${driver}
.ends vb1driver

* drivers
${blocks}

* sink copies at the held VB1 and the auto-zero COL level
VGATE gate 0 ${vb1}
VDRAIN drain 0 ${col}
${sinks}

.control
set numdgt = 10
let count = ${count}
op

* report each driver's VB1
let k = 1
while k le count
  let vb1_{$$&k} = v(vr{$$&k})
  print vb1_{$$&k}
  let k = k + 1
end

* sum the sink copies at the held VB1, then 1 mV above it
* each op starts a new plot, so each sum is printed before the next
let sink_low = 0
let k = 1
while k le count
  let sink_low = sink_low + @m.xm4g{$$&k}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
print sink_low
alter vgate dc = ${vb1_step}
op
let sink_high = 0
let k = 1
while k le count
  let sink_high = sink_high + @m.xm4g{$$&k}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
print sink_high
.endc
.end
