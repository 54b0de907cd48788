* Row select in the array
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir2row.sp
.include clocks/timing.sp
.param nelec=50
.csparam nelec={nelec}

VDD vdd 0 {vdd}

* charge transfer into FD in the second row
.param t_tx={t_row+t_charge} i_tx={nelec*qe/t_charge_len}
ITX fd 0 PWL(0 0 {t_tx} 0 {t_tx+t_charge_edge} {i_tx} {t_tx+t_charge_len} {i_tx} {t_tx+t_charge_len+t_charge_edge} 0)

.control
save v(out_r) v(out_s) v(sel_n) @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdrvp.msky130_fd_pr__pfet_01v8[id]
let stop = 2*t_row - t_lead
tran 20n $&stop

* sample both rows
* a failed meas leaves the -1e3 placed before it
let dark_r = -1e3
let dark_s = -1e3
let sig_r = -1e3
let sig_s = -1e3
let i_az_dark = -1e3
let i_az_sig = -1e3
let i_post_dark = -1e3
let sel_dark = -1e3
let sel_sig = -1e3
let sel_free = -1e3
let sel_held = -1e3
let q_row = -1e3
let held = t_read - t_lead
meas tran dark_r find v(out_r) at=$&held
meas tran dark_s find v(out_s) at=$&held
let held = t_row + t_read - t_lead
meas tran sig_r find v(out_r) at=$&held
meas tran sig_s find v(out_s) at=$&held
let az_sig = t_row + t_az
meas tran i_az_dark find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at=$&t_az
meas tran i_az_sig find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at=$&az_sig
meas tran i_post_dark find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at=$&t_mid_r
meas tran sel_dark find v(sel_n) at=$&t_az
meas tran sel_sig find v(sel_n) at=$&az_sig

* sample the row line just before the row is let go and just before the next row start
let before_release = t_release - t_lead
let before_next = t_row - t_lead
meas tran sel_held find v(sel_n) at=$&before_release
meas tran sel_free find v(sel_n) at=$&before_next
meas tran q_row integ @m.xdrvp.msky130_fd_pr__pfet_01v8[id] from=$&t_release to=$&before_next
if dark_r < -100 or dark_s < -100 or sig_r < -100 or sig_s < -100
  echo "error: an output sample is missing"
  quit 1
end
if i_az_dark < -100 or i_az_sig < -100 or i_post_dark < -100
  echo "error: a pixel current sample is missing"
  quit 1
end
if sel_dark < -100 or sel_sig < -100 or sel_held < -100 or sel_free < -100 or q_row < -100
  echo "error: a row line sample is missing"
  quit 1
end

* reject probes that found no device
* a missing device's current reads as zero rather than failing its meas
if abs(i_az_dark) < 1e-12 or abs(i_az_sig) < 1e-12 or abs(q_row) < 1e-18
  echo "error: a probed device carries no current"
  quit 1
end

* report the dark row and the gain
let dark_out_v = dark_r
print dark_out_v
let dark_out_v = dark_s
print dark_out_v
let cds_dark = dark_s - dark_r
let cds_sig = sig_s - sig_r
let cg_uv_per_e = (cds_sig - cds_dark)/nelec*1e6
let i_az_dark_na = abs(i_az_dark)*1e9
let i_az_charged_na = abs(i_az_sig)*1e9
let post_over_az = i_post_dark/i_az_dark
print cg_uv_per_e i_az_dark_na i_az_charged_na post_over_az

* time the select level at each row start
* the last sample more than 1 mV off the level held at the auto-zero sample, counted from the row start
let off_dark = (time lt t_az)*(abs(v(sel_n) - sel_dark) gt 1m)
let off_sig = (time gt t_row)*(time lt az_sig)*(abs(v(sel_n) - sel_sig) gt 1m)
let settle_dark_us = vecmax(time*off_dark)*1e6
let settle_sig_us = (vecmax(time*off_sig) - t_row)*1e6
let sel_settle_us = settle_dark_us
if settle_sig_us > sel_settle_us
  let sel_settle_us = settle_sig_us
end
let sel_level_v = sel_sig
let sel_drift_mv = (sel_held - sel_dark)*1e3
print sel_level_v sel_settle_us sel_drift_mv

* size the row line from the charge its driver gives it between rows
let row_line_pf = abs(q_row)/(sel_free - sel_held)*1e12
print row_line_pf
.endc
.end
