* VB line buffer
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir3hold.sp
.include clocks/timing.sp

VDD vdd 0 {vdd}

* loop probe
* VPROBE lies across RVBN, which the stability block opens; IPROBE drives the output side
VPROBE vbn vbo DC 0 AC 0
IPROBE 0 vbo DC 0 AC 0

* held sink gates
* 1e30 ohm leaves them free in the transient; the stability block closes them with PHI_CS open
VG4HOLD g4_hold 0 dc 0
RG4HOLD g4_hold xcore.g4 1e30
VG4ROWHOLD g4row_hold 0 dc 0
RG4ROWHOLD g4row_hold g4row 1e30

.control
* run three rows
* the second row's slots find C_CS at the first row's VB2 and VB1, as every row after power-up does;
* the third row holds its second slot for 6 us, so G4 reaches VB2's final value there
save v(vbs) v(vb) v(xcore.g4)
let hold = 6u
let stop = 2*t_row + t_cs2 + hold
tran 20n $&stop

* sample the line at rest, each slot of the second row just before it opens, and the held slot
* a failed meas leaves the -1e3 placed before it
let vb_rest = -1e3
let vbs_rest = -1e3
let g4_end1 = -1e3
let g4_end2 = -1e3
let g4_start1 = -1e3
let g4_start2 = -1e3
let g4_again2 = -1e3
let g4_final2 = -1e3
let instant = t_row - t_lead
meas tran vb_rest find v(vb) at=$&instant
meas tran vbs_rest find v(vbs) at=$&instant
meas tran g4_start1 find v(xcore.g4) at=$&instant
let instant = t_row + t_cs1 - t_lead
meas tran g4_end1 find v(xcore.g4) at=$&instant
let instant = t_row + t_cs2_start - t_lead
meas tran g4_start2 find v(xcore.g4) at=$&instant
let instant = t_row + t_cs2 - t_lead
meas tran g4_end2 find v(xcore.g4) at=$&instant
let instant = 2*t_row + t_cs2 - t_lead
meas tran g4_again2 find v(xcore.g4) at=$&instant
let instant = stop - t_lead
meas tran g4_final2 find v(xcore.g4) at=$&instant
if vb_rest < -100 or vbs_rest < -100 or g4_end1 < -100 or g4_end2 < -100 or g4_start1 < -100 or g4_start2 < -100
  echo "error: a line or gate sample is missing"
  quit 1
end
if g4_again2 < -100 or g4_final2 < -100
  echo "error: a held-slot sample is missing"
  quit 1
end

* check that the rows repeat
* the held slot stands for the second row's only if the third row reached the same gate at the same instant
let repeat_mv = (g4_again2 - g4_end2)*1e3
print repeat_mv
if abs(repeat_mv) > 0.1
  echo "error: the second and third rows differ by $&repeat_mv mV at the second slot"
  quit 1
end

* refer each slot's end to its final value
* VB1 is static, so its final value is the line at rest before the slot
let g4_error1_mv = (g4_end1 - vb_rest)*1e3
let g4_error2_mv = (g4_end2 - g4_final2)*1e3
let g4_settle_mv = abs(g4_error1_mv)
if abs(g4_error2_mv) > g4_settle_mv
  let g4_settle_mv = abs(g4_error2_mv)
end

* report the step each slot brings to the line, and the buffer's offset at VB1
let offset_mv = (vb_rest - vbs_rest)*1e3
let share1_mv = (g4_start1 - vb_rest)*1e3
let share2_mv = (g4_start2 - g4_final2)*1e3
print offset_mv share1_mv share2_mv g4_error1_mv g4_error2_mv g4_settle_mv
.endc

.control
* hold the clocks at the end of a reset window
* the resets stay on, so the replica FDs and the selected FD have DC paths; CB2 is low, so the line sits at VB1
delete all
set supply = $&@vdd[dc]
alter vselrow dc = $supply
alter vrst_n dc = 0
alter vazsw dc = $supply
alter vpark dc = 0
alter vcb2 dc = 0
alter vsel_r dc = 0
alter vsel_s dc = 0
alter vrst_r dc = $supply
alter vrst_s dc = $supply
alter vphi_cs dc = $supply

* open the loop at the buffer's inverting input
alter rvbn = 1e30
op
let vb1_v = v(vb)
print vb1_v
set vb1_hold = $&vb1_v

* run the greatest load, then the least
* greatest: every PHI_CS switch closed, so the line carries 128 C_CS; least: every switch open, with the
* sink gates held at VB1 because they then have no DC path
foreach case 0 1
  if $case > 0
    alter vphi_cs dc = 0
    alter vg4hold dc = $vb1_hold
    alter vg4rowhold dc = $vb1_hold
    alter rg4hold = 1
    alter rg4rowhold = 1
    op
  end

  * run the voltage injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1 10g
  let tv = -v(vbo)/v(vbn)
  set voltage_run = $curplot

  * run the current injection
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1 10g
  let ti = (1 + i(vprobe))/(-i(vprobe))

  * combine the two runs
  let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = 180/pi*cph(loop)

  * refer the phase to the low-frequency end
  let turn = floor((loop_deg[0] + 180)/360)
  let loop_deg = loop_deg - 360*turn
  let dc_gain_db = db(loop_mag[0])
  let dc_deg = loop_deg[0]
  print dc_gain_db dc_deg
  if abs(dc_deg) > 90
    echo "error: the buffer loop is not negative at low frequency"
    quit 1
  end

  * find the crossover
  let ugf_hz = -1
  let cross_deg = -1e3
  meas ac ugf_hz when loop_mag=1 fall=1
  meas ac cross_deg find loop_deg at=ugf_hz
  if ugf_hz < 0
    echo "error: the buffer loop gain never crosses unity"
    quit 1
  end
  if cross_deg < -900
    echo "error: no phase at the buffer loop's crossover"
    quit 1
  end
  let phase_margin_deg = 180 + cross_deg
  let ugf_mhz = ugf_hz/1e6
  if $case > 0
    echo "least load, PHI_CS open"
  else
    echo "greatest load, PHI_CS closed"
  end
  print phase_margin_deg ugf_mhz
end
.endc
.end
