* Dark output
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir2.sp
.include clocks/timing.sp

VDD vdd 0 {vdd}

* charge transfer into FD in the second row, for the conversion gain that puts the dark CDS in electrons
.param nelec=50 t_tx={t_row+t_charge} i_tx={nelec*qe/t_charge_len}
.csparam nelec={nelec}
ITX fd 0 PWL(0 0 {t_tx} 0 {t_tx+t_charge_edge} {i_tx} {t_tx+t_charge_len} {i_tx} {t_tx+t_charge_len+t_charge_edge} 0)

* hold FD, M4's gate and COL
* 1e30 ohm leaves them free in the transient, and the control block closes the holds to 1 ohm
VFDHOLD fd_hold 0 dc 0
RFDHOLD fd_hold fd 1e30
VG4HOLD g4_hold 0 dc 0
RG4HOLD g4_hold xcore.g4 1e30
VCOLHOLD col_hold 0 dc 0
RCOLHOLD col_hold col 1e30

.control
* save what the row is judged by
* comp holds 32 replica pixels
let replicas = 32
save v(out_r) v(out_s) v(fd) v(col) v(xcore.g4) @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id]
save @m.xdesel.xm2.msky130_fd_pr__pfet_01v8[id]
let k = 1
while k le replicas
  save @m.xcomp.xr{$&k}.xm1.msky130_fd_pr__pfet_01v8[id]
  let k = k + 1
end
let stop = t_row + t_read
tran 20n $&stop

* sum the replica pixels' currents
let k = 1
let i_rep = 0*time
while k le replicas
  let i_rep = i_rep + @m.xcomp.xr{$&k}.xm1.msky130_fd_pr__pfet_01v8[id]
  let k = k + 1
end

* sample the row
* a failed meas leaves the -1e3 placed before it
let out_r_end = -1e3
let out_s_end = -1e3
let out_r_a = -1e3
let out_r_b = -1e3
let out_s_a = -1e3
let out_s_b = -1e3
let fd_reset_mid_v = -1e3
let fd_signal_mid_v = -1e3
let g4_bias_v = -1e3
let col_bias_v = -1e3
let i_pix_az = -1e3
let i_pix_post = -1e3
let i_rep_az = -1e3
let i_rep_post = -1e3
let leak = -1e3
let out_r_charged = -1e3
let out_s_charged = -1e3
let held = t_read - t_lead
meas tran out_r_end find v(out_r) at=$&held
meas tran out_s_end find v(out_s) at=$&held

* take each window's slope over the middle 4 us
let span = 4u
let instant = t_mid_r - span/2
meas tran out_r_a find v(out_r) at=$&instant
let instant = t_mid_r + span/2
meas tran out_r_b find v(out_r) at=$&instant
let instant = t_mid_s - span/2
meas tran out_s_a find v(out_s) at=$&instant
let instant = t_mid_s + span/2
meas tran out_s_b find v(out_s) at=$&instant

* sample the biases and currents
meas tran fd_reset_mid_v find v(fd) at=$&t_mid_r
meas tran fd_signal_mid_v find v(fd) at=$&t_mid_s
meas tran g4_bias_v find v(xcore.g4) at=$&t_mid_r
meas tran col_bias_v find v(col) at=$&t_mid_r
meas tran i_pix_az find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at=$&t_az
meas tran i_pix_post find @m.xpix.xm1.msky130_fd_pr__pfet_01v8[id] at=$&t_mid_r
meas tran i_rep_az find i_rep at=$&t_az
let instant = t_cs2 - t_lead
meas tran i_rep_post find i_rep at=$&instant
meas tran leak find @m.xdesel.xm2.msky130_fd_pr__pfet_01v8[id] at=$&t_mid_r
let instant = t_row + held
meas tran out_r_charged find v(out_r) at=$&instant
meas tran out_s_charged find v(out_s) at=$&instant
if out_r_end < -100 or out_s_end < -100 or out_r_a < -100 or out_r_b < -100 or out_s_a < -100 or out_s_b < -100
  echo "error: an output sample is missing"
  quit 1
end
if fd_reset_mid_v < -100 or fd_signal_mid_v < -100 or g4_bias_v < -100 or col_bias_v < -100
  echo "error: a bias sample is missing"
  quit 1
end
if out_r_charged < -100 or out_s_charged < -100
  echo "error: the charged row's sample is missing"
  quit 1
end
if i_pix_az < -100 or i_pix_post < -100 or i_rep_az < -100 or i_rep_post < -100 or leak < -100
  echo "error: a current sample is missing"
  quit 1
end

* reject probes that found no device
* a missing device's current reads as zero rather than failing its meas
if abs(i_pix_az) < 1e-12 or abs(i_rep_az) < 1e-12
  echo "error: a probed device carries no current"
  quit 1
end

* report the held outputs and their CDS
let dark_out_v = out_r_end
print dark_out_v
let dark_out_v = out_s_end
print dark_out_v
let dark_cds_mv = (out_s_end - out_r_end)*1e3
print dark_cds_mv

* put the dark CDS in electrons at the second row's conversion gain
* a failed let leaves the -1e3 placed before it
let cg_uv_per_e = -1e3
let dark_cds_e = -1e3
let cg_uv_per_e = (out_s_charged - out_r_charged - dark_cds_mv*1e-3)/nelec*1e6
if cg_uv_per_e < 100
  echo "error: the charged row gives $&cg_uv_per_e uV/e-"
  quit 1
end
let dark_cds_e = dark_cds_mv*1e3/cg_uv_per_e
if dark_cds_e < -100
  echo "error: the dark CDS in electrons is missing"
  quit 1
end
print cg_uv_per_e dark_cds_e

* compare the post-reset currents
* the pixel integrates in the reset window; the replicas are sampled for I_CS2 just before PHI_CS opens
let i_pixel_az_na = abs(i_pix_az)*1e9
let i_pixel_post_na = abs(i_pix_post)*1e9
let i_replica_az_na = abs(i_rep_az)/replicas*1e9
let i_replica_post_na = abs(i_rep_post)/replicas*1e9
let pixel_ratio = i_pix_post/i_pix_az
let replica_ratio = i_rep_post/i_rep_az
let ratio_difference = pixel_ratio - replica_ratio
print i_pixel_az_na i_pixel_post_na i_replica_az_na i_replica_post_na
print pixel_ratio replica_ratio ratio_difference

* measure FD's droop between the window midpoints, positive as FD falls
let fd_droop_mv_per_us = (fd_reset_mid_v - fd_signal_mid_v)/(t_mid_s - t_mid_r)*1e-3
print fd_reset_mid_v fd_signal_mid_v fd_droop_mv_per_us

* report the deselected pixels' leakage into COL
let leak_col_na = abs(leak)*1e9
print leak_col_na

* keep what the small-signal runs need
* vectors stay with the transient's plot, so carry them over as variables
set fd_bias = $&fd_reset_mid_v
set g4_bias = $&g4_bias_v
set col_bias = $&col_bias_v
let slope_r = (out_r_b - out_r_a)/span
let slope_s = (out_s_b - out_s_a)/span
set slope_r = $&slope_r
set slope_s = $&slope_s
set supply = $&@vdd[dc]

* close the holds at the reset window's midpoint values
delete all
alter rfdhold = 1
alter rg4hold = 1
alter rcolhold = 1
alter vfdhold dc = $fd_bias
alter vg4hold dc = $g4_bias
alter vcolhold dc = $col_bias

* hold the clocks in the reset window
* the resets and CB2 stay on, so the replica FDs, COLR and C_IIR have DC paths and the operating point converges;
* the pixel's reset then only joins two holds
* the auto-zero line stays parked as in the windows, or its wire and lead network would count as C_FIR
alter vselrow dc = $supply
alter vazsw dc = 0
alter vrst_n dc = 0
alter vpark dc = 0
alter vphi_cs dc = 0
alter vcb2 dc = $supply
alter vsel_r dc = $supply
alter vrst_r dc = 0
alter vsel_s dc = 0
alter vrst_s dc = $supply
alter viirrst_r dc = $supply
alter viirrst_s dc = $supply

* measure C_FIR,eff from COL
op
if abs(v(fd) - $fd_bias) > 1e-3
  echo "error: held operating point is off, FD at $&v(fd) V"
  quit 1
end
alter vcolhold ac = 1
ac lin 1 1k 1k
let c_fir_eff = -imag(i(vcolhold))/(2*pi*real(frequency))
let c_fir_eff_pf = c_fir_eff*1e12
if c_fir_eff_pf < 0.5 or c_fir_eff_pf > 5
  echo "error: C_FIR,eff of $&c_fir_eff_pf pF is not the chain's"
  quit 1
end
print c_fir_eff_pf

* scale the window slopes to the net current
let i_net_r_na = $slope_r*c_fir_eff*1e9
let i_net_s_na = $slope_s*c_fir_eff*1e9
print i_net_r_na i_net_s_na
.endc
.end
