* Mismatch of the pixel, the column sink and the chain capacitor
.include ${header}
.include ${netlist}
.include ${root}/cells/rowbias.sp
.include ${root}/cells/azsw.sp
.include ${clocks}

VDD vdd 0 {vdd}

* reset edge, auto-zero line and select level
* one rowbias serves the whole row, so its single draw is common to every pixel here as in the array
RRSTN ck_rst_n rst_n 1k
RAZSW ck_azsw azsw 1k
VVREF vref 0 ${vref}
IIBIASROW vdd ibias_row ${ibias}
XROWBIAS sel_n ibias_row vdd 0 rowbias

* sink gate and column hold
* the sink gates hold VB1 through the auto-zero and VB2 from the replica sample on, as C_CS does.
* Each column is held at the window level from the park edge on, as PARK and the selected chain hold it.
VG4 g4 0 PWL(0 ${vb1} ${gate_edge} ${vb1} ${gate_edge_end} ${vb2})
VHOLD hold 0 ${col}
VHOLDON hold_on 0 PWL(0 0 ${hold_edge} 0 ${hold_edge_end} 1)
.model holdsw sw vt=0.5 vh=0 ron=1 roff=1e15

* pixels and sinks
${columns}

* chain capacitors
${chains}

.control
set numdgt = 10
let columns = ${count}

* save each column's currents, FD and chain source
let k = 1
while k le columns
  save @m.xp{$$&k}.xm1.msky130_fd_pr__pfet_01v8[id] @m.xm4c{$$&k}.msky130_fd_pr__nfet_01v8[id] v(fd{$$&k}) vc{$$&k}#branch
  let k = k + 1
end
tran 20n ${stop}

* sample each column
* a failed meas leaves the -1e3 placed before it, which the reader rejects
let k = 1
while k le columns
  let probe = -1e3
  meas tran probe find @m.xp{$$&k}.xm1.msky130_fd_pr__pfet_01v8[id] at=${t_az}
  let pixel_az_{$$&k} = probe
  let probe = -1e3
  meas tran probe find @m.xp{$$&k}.xm1.msky130_fd_pr__pfet_01v8[id] at=${t_mid_r}
  let pixel_r_{$$&k} = probe
  let probe = -1e3
  meas tran probe find @m.xp{$$&k}.xm1.msky130_fd_pr__pfet_01v8[id] at=${t_mid_s}
  let pixel_s_{$$&k} = probe
  let probe = -1e3
  meas tran probe find @m.xm4c{$$&k}.msky130_fd_pr__nfet_01v8[id] at=${t_az}
  let sink_az_{$$&k} = probe
  let probe = -1e3
  meas tran probe find @m.xm4c{$$&k}.msky130_fd_pr__nfet_01v8[id] at=${t_mid_s}
  let sink_window_{$$&k} = probe
  let probe = -1e3
  meas tran probe find v(fd{$$&k}) at=${t_mid_s}
  let fd_window_{$$&k} = probe
  print pixel_az_{$$&k} pixel_r_{$$&k} pixel_s_{$$&k} sink_az_{$$&k} sink_window_{$$&k} fd_window_{$$&k}
  let k = k + 1
end

* measure each chain's C_A
ac lin 1 ${frequency} ${frequency}
let k = 1
while k le columns
  let cap_{$$&k} = -imag(i(vc{$$&k}))/(2*pi*${frequency})
  print cap_{$$&k}
  let k = k + 1
end
.endc
.end
