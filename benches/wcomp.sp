* Window comparator
.include ../cells/wcomp.sp
.include ../cells/flagline.sp
.include clocks/timing.sp
.param vth_lo_v=0.45 vth_hi_v=1.0 overdrive=0.02 dark_v=0.6
.param ramp_start=50u ramp_length=60u ramp_span=0.015
.param t_stop={ramp_start+ramp_length+2u}
.csparam vth_lo_v={vth_lo_v}
.csparam vth_hi_v={vth_hi_v}
.csparam ramp_start={ramp_start}
.csparam ramp_length={ramp_length}
.csparam ramp_span={ramp_span}
.csparam t_stop={t_stop}

VDD vdd 0 {vdd}

* threshold pins
* 1 kohm each, then 1.3 mm of line across the array as a pi section
VTHLO ck_vth_lo 0 {vth_lo_v}
RTHLO ck_vth_lo vth_lo_pin 1k
CWLOA vth_lo_pin 0 150f
RWLO vth_lo_pin vth_lo 170
CWLOB vth_lo 0 150f
VTHHI ck_vth_hi 0 {vth_hi_v}
RTHHI ck_vth_hi vth_hi_pin 1k
CWHIA vth_hi_pin 0 150f
RWHI vth_hi_pin vth_hi 170
CWHIB vth_hi 0 150f

* search clock
* the hold slot's WCLK, then WCLK held high again for the slow ramp
VWCLK ck_wclk 0 PWL(0 0 {t_wclk_on} 0 {t_wclk_on+5n} {vdd} {t_wclk_off} {vdd} {t_wclk_off+5n} 0
+ {ramp_start-2u} 0 {ramp_start-2u+5n} {vdd} {t_stop} {vdd})
RWCLK ck_wclk wclk 1k

* held column under test
* C_A as the chain's four 0.3 pF MIM units and the OUT rail's extracted 179 fF, let go by a select gate at the
* signal window's end as the chain is. It decides below VTH_LO, and is masked for the ramp
VHELD ck_held 0 {vth_lo_v-overdrive}
RHELD ck_held held 1k
VSEL ck_sel 0 PWL(0 {vdd} {t_win_s+t_int} {vdd} {t_win_s+t_int+5n} 0)
RSEL ck_sel sel 1k
XSELIN sel_n sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELIP sel_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELRN held sel out_r 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELRP held sel_n out_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELSN held sel out_s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELSP held sel_n out_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCAR out_r 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
XCAS out_s 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
CRAILR out_r 0 179f
CRAILS out_s 0 178.2f
VMASK ck_mask 0 PWL(0 0 {t_wclk_off+1u} 0 {t_wclk_off+1u+5n} {vdd})
RMASK ck_mask mask 1k
XCMP out_r out_s vth_lo vth_hi wclk mask lo_n hi_n vdd 0 wcomp

* ramped column
* its OUT_R sits at the dark level through the slot, then falls slowly through VTH_LO
VRAMP ck_ramp 0 PWL(0 {dark_v} {ramp_start-4u} {dark_v} {ramp_start-3u} {vth_lo_v+ramp_span}
+ {ramp_start} {vth_lo_v+ramp_span} {ramp_start+ramp_length} {vth_lo_v-ramp_span})
RRAMP ck_ramp out_ramp 1k
XCARAMP out_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
RRAMPS ck_ramp out_ramp_s 1k
XCARAMPS out_ramp_s 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
RMASKRAMP 0 mask_ramp 1k
XRAMP out_ramp out_ramp_s vth_lo vth_hi wclk mask_ramp lo_n hi_n vdd 0 wcomp

* other 126 columns
* one instance scaled by m, masked, on the same threshold and flag lines, with their outputs at the level of the
* column under test, so that they all decide with it
RHELDO ck_held out_o 1k
CHELDO out_o 0 {126*1.38p}
RMASKO ck_mask_o mask_o 1k
VMASKO ck_mask_o 0 {vdd}
XOTHERS out_o out_o vth_lo vth_hi wclk mask_o lo_n hi_n vdd 0 wcomp m=126

* flag lines
* 1.3 mm of wire each, then the receivers, each loaded by a sky130_fd_sc_hd inv_1 input's two devices
CWLON lo_n 0 300f
CWHIN hi_n 0 300f
XFLAGS lo_n hi_n wclk lo hi vdd 0 flagline
XLOADLN lo_load lo 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.169 as=0.169 pd=1.82 ps=1.82
XLOADLP lo_load lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
XLOADHN hi_load hi 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.169 as=0.169 pd=1.82 ps=1.82
XLOADHP hi_load hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52

.control
save v(out_r) v(out_s) v(vth_lo) v(vth_hi) v(lo_n) v(lo) v(hi) v(ck_ramp) v(out_ramp)
tran 5n $&t_stop 0 20n

* sample the slot
* a failed meas leaves the -1e3 placed before it
let out_r_before = -1e3
let out_r_flags = -1e3
let out_s_before = -1e3
let out_s_flags = -1e3
let lo_line_before = -1e3
let lo_line_flags = -1e3
let hi_line_before = -1e3
let hi_line_flags = -1e3
let lo_n_fall = -1e3
let lo_rise = -1e3
let hi_flags = -1e3
let lo_line_top = -1e3
let lo_line_bottom = -1e3
let hi_line_top = -1e3
let hi_line_bottom = -1e3
let lo_flip = -1e3
let supply = $&@vdd[dc]
let half = supply/2
let before = t_wclk_on - t_lead
meas tran out_r_before find v(out_r) at=$&before
meas tran out_s_before find v(out_s) at=$&before
meas tran lo_line_before find v(vth_lo) at=$&before
meas tran hi_line_before find v(vth_hi) at=$&before
meas tran hi_flags find v(hi) at=$&t_flags
meas tran lo_line_top max v(vth_lo) from=$&t_wclk_on to=$&t_wclk_off
meas tran lo_line_bottom min v(vth_lo) from=$&t_wclk_on to=$&t_wclk_off
meas tran hi_line_top max v(vth_hi) from=$&t_wclk_on to=$&t_wclk_off
meas tran hi_line_bottom min v(vth_hi) from=$&t_wclk_on to=$&t_wclk_off
meas tran lo_n_fall when v(lo_n)=$&half fall=1 from=$&t_wclk_on to=$&t_wclk_off
meas tran lo_rise when v(lo)=$&half rise=1 from=$&t_wclk_on to=$&t_wclk_off
if lo_n_fall < 0
  echo "error: the LO_N line never fell in the slot for an output below VTH_LO"
  quit 1
end
if lo_rise < 0
  echo "error: LO never rose in the slot for an output below VTH_LO"
  quit 1
end

* sample the held outputs and the lines at the decision
* the wired-OR takes it when LO_N crosses half the supply, so the column decides against the levels there
meas tran out_r_flags find v(out_r) at=$&lo_n_fall
meas tran out_s_flags find v(out_s) at=$&lo_n_fall
meas tran lo_line_flags find v(vth_lo) at=$&lo_n_fall
meas tran hi_line_flags find v(vth_hi) at=$&lo_n_fall
if out_r_before < -100 or out_r_flags < -100 or out_s_before < -100 or out_s_flags < -100
  echo "error: a held output sample is missing"
  quit 1
end
if lo_line_before < -100 or lo_line_flags < -100 or hi_line_before < -100 or hi_line_flags < -100
  echo "error: a threshold line sample is missing"
  quit 1
end
if lo_line_top < -100 or lo_line_bottom < -100 or hi_line_top < -100 or hi_line_bottom < -100
  echo "error: a threshold line extreme is missing"
  quit 1
end
if hi_flags < -100 or hi_flags > half
  echo "error: HI was asserted in the slot for a dark output"
  quit 1
end

* report the kickback at the decision
let kick_out_r_mv = abs(out_r_flags - out_r_before)*1e3
let kick_out_s_mv = abs(out_s_flags - out_s_before)*1e3
let kick_vth_lo_mv = abs(lo_line_flags - lo_line_before)*1e3
let kick_vth_hi_mv = abs(hi_line_flags - hi_line_before)*1e3
let kick_vth_mv = max(kick_vth_lo_mv, kick_vth_hi_mv)
print kick_out_r_mv kick_out_s_mv kick_vth_lo_mv kick_vth_hi_mv kick_vth_mv

* report the lines' largest excursion over the slot, WCLK's edges included
let swing_vth_lo_mv = max(lo_line_top - lo_line_before, lo_line_before - lo_line_bottom)*1e3
let swing_vth_hi_mv = max(hi_line_top - hi_line_before, hi_line_before - hi_line_bottom)*1e3
print swing_vth_lo_mv swing_vth_hi_mv

* report the decision and LO at the logic's input, in us from the row start
let decision_line_us = lo_n_fall*1e6
let decision_us = lo_rise*1e6
print decision_line_us decision_us

* find where LO flips on the slow ramp
meas tran lo_flip find v(out_ramp) when v(lo)=$&half rise=1 from=$&ramp_start to=$&t_stop
if lo_flip < -100
  echo "error: LO never flipped on the ramp"
  quit 1
end
let lo_offset_mv = (lo_flip - vth_lo_v)*1e3
let lo_flip_error_mv = abs(lo_offset_mv)
let ramp_mv_per_us = 2*ramp_span/ramp_length*1e-3
print lo_offset_mv lo_flip_error_mv ramp_mv_per_us
.endc
.end
