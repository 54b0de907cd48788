* Flag lines
.include ../cells/wcomp.sp
.include ../cells/flagline.sp
.include clocks/timing.sp
.param vth_lo_v=0.45 vth_hi_v=1.0 overdrive=0.02 dark_v=0.6
.param t_second={t_row+t_wclk_on}
.param t_stop={t_row+t_wclk_off+0.2u}
.csparam t_second={t_second}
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
* two search rows; the columns below are masked in the second
VWCLK ck_wclk 0 PWL(0 0 {t_wclk_on} 0 {t_wclk_on+5n} {vdd} {t_wclk_off} {vdd} {t_wclk_off+5n} 0
+ {t_second} 0 {t_second+5n} {vdd} {t_row+t_wclk_off} {vdd} {t_row+t_wclk_off+5n} 0)
RWCLK ck_wclk wclk 1k
VMASK ck_mask 0 PWL(0 0 {t_row} 0 {t_row+5n} {vdd})
RMASK ck_mask mask 1k

* low column, driven below VTH_LO through 1 kohm onto its chain's C_A
VLOW ck_low 0 {vth_lo_v-overdrive}
RLOWR ck_low low_r 1k
RLOWS ck_low low_s 1k
XCALR low_r 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
XCALS low_s 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
XLOW low_r low_s vth_lo vth_hi wclk mask lo_n hi_n vdd 0 wcomp

* high column, above VTH_HI
VHIGH ck_high 0 {vth_hi_v+overdrive}
RHIGHR ck_high high_r 1k
RHIGHS ck_high high_s 1k
XCAHR high_r 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
XCAHS high_s 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.08 m=4
XHIGH high_r high_s vth_lo vth_hi wclk mask lo_n hi_n vdd 0 wcomp

* other 126 columns
* one instance scaled by m, at the dark level, unmasked, on the same lines
VDARK ck_dark 0 {dark_v}
RDARK ck_dark out_o 1k
CDARK out_o 0 {126*2.76p}
RMASKO 0 mask_o 1k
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
save v(lo) v(hi) v(lo_n) v(hi_n)
tran 5n $&t_stop 0 20n

* find when each flag reaches the logic's input, and check it holds to the strobe
* a failed meas leaves the -1e3 placed before it
let lo_rise = -1e3
let hi_rise = -1e3
let lo_strobe = -1e3
let hi_strobe = -1e3
let lo_before = -1e3
let lo_masked = -1e3
let hi_masked = -1e3
let supply = $&@vdd[dc]
let half = supply/2
let before = t_wclk_on - t_lead
meas tran lo_before find v(lo) at=$&before
meas tran lo_rise when v(lo)=$&half rise=1 from=$&t_wclk_on to=$&t_wclk_off
meas tran hi_rise when v(hi)=$&half rise=1 from=$&t_wclk_on to=$&t_wclk_off
meas tran lo_strobe find v(lo) at=$&t_strobe
meas tran hi_strobe find v(hi) at=$&t_strobe
meas tran lo_masked max v(lo) from=$&t_second to=$&t_stop
meas tran hi_masked max v(hi) from=$&t_second to=$&t_stop
if lo_rise < 0 or hi_rise < 0
  echo "error: a flag never reached the logic's input"
  quit 1
end
if lo_strobe < -100 or hi_strobe < -100 or lo_before < -100 or lo_masked < -100 or hi_masked < -100
  echo "error: a flag sample is missing"
  quit 1
end
if lo_before > half
  echo "error: LO was high before the slot"
  quit 1
end

* report the later flag's arrival in us from the row start, and whether both held to the strobe
let lo_flag_us = lo_rise*1e6
let hi_flag_us = hi_rise*1e6
let flag_us = max(lo_flag_us, hi_flag_us)
let flags_held = (lo_strobe gt half) and (hi_strobe gt half)
print lo_flag_us hi_flag_us flag_us flags_held

* report whether a masked column reached the logic
let masked_flags = (lo_masked gt half) or (hi_masked gt half)
let masked_flag_max_v = max(lo_masked, hi_masked)
print masked_flags masked_flag_max_v
.endc
.end
