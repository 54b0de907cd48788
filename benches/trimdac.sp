* Trim DAC
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir1.sp
.include clocks/timing.sp
.param codes=128
.csparam codes={codes}

VDD vdd 0 {vdd}

* hold FD, M4's gate and COL
* 1e30 ohm leaves them free in the transient, and the control block closes the holds to 1 ohm
VFDHOLD fd_hold 0 dc 0
RFDHOLD fd_hold fd 1e30
VG4HOLD g4_hold 0 dc 0
RG4HOLD g4_hold xcore.g4 1e30
VCOLHOLD col_hold 0 dc 0
RCOLHOLD col_hold col 1e30

* DAC copy on a held output
* its own bias input and code, with CB2 high; the code sweeps as one source split into bits
VDDDAC vdd vdd_dac 0
IIBIASCOPY vdd_dac ck_ibias_copy {ibias_a}
RIBIASCOPY ck_ibias_copy ibias_copy 1k
VOUTCOPY out_copy 0 0.8
VCODECOPY code_copy 0 0
BBIT6 ck_c6 0 V={vdd}*(floor((v(code_copy)+0.5)/64)-2*floor((v(code_copy)+0.5)/128))
BBIT5 ck_c5 0 V={vdd}*(floor((v(code_copy)+0.5)/32)-2*floor((v(code_copy)+0.5)/64))
BBIT4 ck_c4 0 V={vdd}*(floor((v(code_copy)+0.5)/16)-2*floor((v(code_copy)+0.5)/32))
BBIT3 ck_c3 0 V={vdd}*(floor((v(code_copy)+0.5)/8)-2*floor((v(code_copy)+0.5)/16))
BBIT2 ck_c2 0 V={vdd}*(floor((v(code_copy)+0.5)/4)-2*floor((v(code_copy)+0.5)/8))
BBIT1 ck_c1 0 V={vdd}*(floor((v(code_copy)+0.5)/2)-2*floor((v(code_copy)+0.5)/4))
BBIT0 ck_c0 0 V={vdd}*(floor(v(code_copy)+0.5)-2*floor((v(code_copy)+0.5)/2))
RBIT6 ck_c6 c6 1k
RBIT5 ck_c5 c5 1k
RBIT4 ck_c4 c4 1k
RBIT3 ck_c3 c3 1k
RBIT2 ck_c2 c2 1k
RBIT1 ck_c1 c1 1k
RBIT0 ck_c0 c0 1k
XTRIMCOPY out_copy c6 c5 c4 c3 c2 c1 c0 vdd_dac ibias_copy vdd_dac 0 trimdac

.control
* keep each row's figures in a plot of their own, since vectors stay with the transient's plot
setplot new
set rows = $curplot
let fd_mid = vector(2)
let g4_mid = vector(2)
let col_mid = vector(2)
let vb2 = vector(2)
let vbs2 = vector(2)
let vb1_before = vector(2)
let vb1_after = vector(2)
let out_r_end = vector(2)
let slope_r = vector(2)
let slope_s = vector(2)
let i_net_r = vector(2)
let i_net_s = vector(2)

* run a dark row at code 0, then at full scale
save v(out_r) v(out_s) v(fd) v(col) v(xcore.g4) v(vb) v(vbs)
foreach row 0 1
  if $row > 0
    alter vcode6 dc = $&@vdd[dc]
    alter vcode5 dc = $&@vdd[dc]
    alter vcode4 dc = $&@vdd[dc]
    alter vcode3 dc = $&@vdd[dc]
    alter vcode2 dc = $&@vdd[dc]
    alter vcode1 dc = $&@vdd[dc]
    alter vcode0 dc = $&@vdd[dc]
  end
  tran 20n $&t_read

  * sample the row
  * a failed meas leaves the -1e3 placed before it
  let out_end = -1e3
  let out_r_a = -1e3
  let out_r_b = -1e3
  let out_s_a = -1e3
  let out_s_b = -1e3
  let fd_v = -1e3
  let g4_v = -1e3
  let col_v = -1e3
  let vb2_v = -1e3
  let vbs2_v = -1e3
  let vb1_before_v = -1e3
  let vb1_after_v = -1e3
  let span = 4u
  let held = t_read - t_lead
  meas tran out_end find v(out_r) at=$&held

  * take each window's slope over the middle 4 us
  let instant = t_mid_r - span/2
  meas tran out_r_a find v(out_r) at=$&instant
  let instant = t_mid_r + span/2
  meas tran out_r_b find v(out_r) at=$&instant
  let instant = t_mid_s - span/2
  meas tran out_s_a find v(out_s) at=$&instant
  let instant = t_mid_s + span/2
  meas tran out_s_b find v(out_s) at=$&instant

  * sample the reset window's bias point
  meas tran fd_v find v(fd) at=$&t_mid_r
  meas tran g4_v find v(xcore.g4) at=$&t_mid_r
  meas tran col_v find v(col) at=$&t_mid_r

  * sample VB2 as the column holds it, and VB1 on the line before CB2 and at the end of the row
  let instant = t_cs2 - t_lead
  meas tran vb2_v find v(xcore.g4) at=$&instant
  meas tran vbs2_v find v(vbs) at=$&instant
  let instant = t_cs1 - t_lead
  meas tran vb1_before_v find v(vb) at=$&instant
  meas tran vb1_after_v find v(vb) at=$&held
  if out_end < -100 or out_r_a < -100 or out_r_b < -100 or out_s_a < -100 or out_s_b < -100
    echo "error: an output sample is missing"
    quit 1
  end
  if fd_v < -100 or g4_v < -100 or col_v < -100 or vb2_v < -100 or vbs2_v < -100
    echo "error: a bias sample is missing"
    quit 1
  end
  if vb1_before_v < -100 or vb1_after_v < -100
    echo "error: a VB1 sample is missing"
    quit 1
  end

  let {$rows}.out_r_end[$row] = out_end
  let {$rows}.fd_mid[$row] = fd_v
  let {$rows}.g4_mid[$row] = g4_v
  let {$rows}.col_mid[$row] = col_v
  let {$rows}.vb2[$row] = vb2_v
  let {$rows}.vbs2[$row] = vbs2_v
  let {$rows}.vb1_before[$row] = vb1_before_v
  let {$rows}.vb1_after[$row] = vb1_after_v
  let {$rows}.slope_r[$row] = (out_r_b - out_r_a)/span
  let {$rows}.slope_s[$row] = (out_s_b - out_s_a)/span
end
setplot $rows

* check that VB2 rose with the trim
let vb2_move_mv = (vb2[1] - vb2[0])*1e3
print vb2_move_mv
if vb2_move_mv < 1
  echo "error: VB2 moved by $&vb2_move_mv mV from code 0 to full scale"
  quit 1
end

* compare VB1 at the end of each row, after CB2 has let the line go back
let vb1_shift_mv = abs(vb1_after[1] - vb1_after[0])*1e3
let vb1_return_mv = (vb1_after[0] - vb1_before[0])*1e3
let dark_out_code0_v = out_r_end[0]
let dark_out_full_v = out_r_end[1]
print vb1_shift_mv vb1_return_mv dark_out_code0_v dark_out_full_v

* hold the clocks in the reset window, as the dark bench does
delete all
set supply = $&@vdd[dc]
alter rfdhold = 1
alter rg4hold = 1
alter rcolhold = 1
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

* measure C_FIR,eff from COL at each row's bias point, and scale the window slopes to the net current
foreach row 0 1
  let fd_hold = {$rows}.fd_mid[$row]
  let g4_hold = {$rows}.g4_mid[$row]
  let col_hold = {$rows}.col_mid[$row]
  alter vfdhold dc = $&fd_hold
  alter vg4hold dc = $&g4_hold
  alter vcolhold dc = $&col_hold
  alter vcolhold ac = 1
  set fd_target = $&fd_hold
  op
  if abs(v(fd) - $fd_target) > 1e-3
    echo "error: held operating point is off, FD at $&v(fd) V"
    quit 1
  end
  ac lin 1 1k 1k
  let c_fir_eff = -imag(i(vcolhold))/(2*pi*real(frequency))
  let c_fir_eff_pf = c_fir_eff*1e12
  if c_fir_eff_pf < 0.5 or c_fir_eff_pf > 5
    echo "error: C_FIR,eff of $&c_fir_eff_pf pF is not the chain's"
    quit 1
  end
  print c_fir_eff_pf
  let {$rows}.i_net_r[$row] = {$rows}.slope_r[$row]*c_fir_eff*1e9
  let {$rows}.i_net_s[$row] = {$rows}.slope_s[$row]*c_fir_eff*1e9
end
setplot $rows
let i_net_code0_na = i_net_r[0]
let i_net_full_na = i_net_r[1]
let i_net_full_s_na = i_net_s[1]
print i_net_code0_na i_net_full_na i_net_full_s_na
let vbs_mid = (vbs2[0] + vbs2[1])/2
set vbs_mid = $&vbs_mid

* step the DAC copy through every code into VBS held between its two levels
alter voutcopy dc = $vbs_mid
let full = codes - 1
dc vcodecopy 0 $&full 1
let full = codes - 1
let current = i(voutcopy)
let dac_code0_na = current[0]*1e9
let dac_full_na = current[full]*1e9
let step = current[1,full] - current[0,full - 1]
if length(step) < full
  echo "error: the code sweep is short"
  quit 1
end
if dac_full_na < 10
  echo "error: the DAC copy gives $&dac_full_na nA at full scale"
  quit 1
end

* scale the copy's steps by VB2's measured move per nA
let vb2_per_na_mv = {$rows}.vb2_move_mv/(dac_full_na - dac_code0_na)
let vb2_step_mv = {$rows}.vb2_move_mv/full
let vb2_least_step_mv = vecmin(step)*1e9*vb2_per_na_mv
let vb2_most_step_mv = vecmax(step)*1e9*vb2_per_na_mv
print dac_code0_na dac_full_na vb2_per_na_mv vb2_step_mv vb2_least_step_mv vb2_most_step_mv
.endc
.end
