* Compensation block start-up
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir6.sp
.include clocks/timing.sp

* ramp the supply
VDD vdd 0 PWL(0 0 10u {vdd})

* return the bench biases while VDD ramps
* an on-chip reference delivers its current only as the supply comes up, so IBIAS and the select level's bias ramp with VDD
IRAMP ck_ibias vdd PWL(0 {ibias_a} 10u 0)
IRAMPROW ck_ibias_row vdd_row PWL(0 {ibias_a} 10u 0)
IRAMPBUF ck_ibias_buf vdd_comp PWL(0 {ibias_a} 10u 0)

.control
save v(vb) v(vbp) v(vdd) v(xpix.x) v(col) v(xcore.g4)
let stop = 5*t_row + t_cs2 + t_lead
tran 20n $&stop uic

* sample VB where PHI_CS opens
* VB1 at the end of the first PHI_CS pulse, VB2 at the end of the second
foreach row 0 1 2 3 4 5
  let instant = t_cs1 + t_row*$row
  let vb1_$row = -1e3
  meas tran vb1_$row find v(vb) at=$&instant
  let instant = t_cs2 + t_row*$row
  let vb2_$row = -1e3
  meas tran vb2_$row find v(vb) at=$&instant
end

* check every sample
* a failed meas leaves the -1e3 placed before it
foreach row 0 1 2 3 4 5
  if vb1_$row < -100
    echo "error: VB1 sample of row $row is missing"
    quit 1
  end
  if vb2_$row < -100
    echo "error: VB2 sample of row $row is missing"
    quit 1
  end
end

* reject a bias still drifting in the last row
* the final values must not be compared with themselves while they move
let drift1 = abs(vb1_5 - vb1_4)/vb1_5
let drift2 = abs(vb2_5 - vb2_4)/vb2_5
print drift1 drift2
if drift1 > 1e-3
  echo "error: VB1 still drifts in the last row"
  quit 1
end
if drift2 > 1e-3
  echo "error: VB2 still drifts in the last row"
  quit 1
end

* find the first sample after which all stay within 1%
let settle1 = t_cs1*1e6
let settle2 = t_cs2*1e6
foreach row 0 1 2 3 4
  if abs(vb1_$row - vb1_5) > 0.01*vb1_5
    let settle1 = (t_cs1 + t_row*($row + 1))*1e6
  end
  if abs(vb2_$row - vb2_5) > 0.01*vb2_5
    let settle2 = (t_cs2 + t_row*($row + 1))*1e6
  end
end
let settle_us = settle1
if settle2 > settle1
  let settle_us = settle2
end
let vb1_v = vb1_5
let vb2_v = vb2_5
print settle1 settle2 vb1_v vb2_v settle_us

* check that VB is back at VB1 when the last row samples it
* the step from just before PHI_CS closes shows what C_CS, still at VB2, leaves on VB
* the held gate against VB at both instants shows whether the PHI_CS switch keeps up
let vb_open = -1e3
let vb_closed = -1e3
let gate_first = -1e3
let gate_second = -1e3
let last_row = 5*t_row
let instant = last_row - t_lead
meas tran vb_open find v(vb) at=$&instant
let instant = last_row + t_cs1
meas tran vb_closed find v(vb) at=$&instant
meas tran gate_first find v(xcore.g4) at=$&instant
let instant = last_row + t_cs2
meas tran gate_second find v(xcore.g4) at=$&instant
if vb_open < -100 or vb_closed < -100 or gate_first < -100 or gate_second < -100
  echo "error: a return or tracking sample is missing"
  quit 1
end
let vb1_return_pct = 100*(vb_closed - vb_open)/vb_open
let cs1_track_mv = 1e3*(gate_first - vb1_5)
let cs2_track_mv = 1e3*(gate_second - vb2_5)
print vb1_return_pct cs1_track_mv cs2_track_mv

* measure the selected pixel's bias in the reset window
let vbp_v = -1e3
let m1_vsd_v = -1e3
let instant = 4*t_row + t_mid_r
meas tran vbp_v find v(vbp) at=$&instant
let m1_vsd = v(vdd) - v(xpix.x)
meas tran m1_vsd_v find m1_vsd at=$&instant
if vbp_v < -100
  echo "error: VBP sample is missing"
  quit 1
end
if m1_vsd_v < -100
  echo "error: M1 V_SD sample is missing"
  quit 1
end
print vbp_v m1_vsd_v
.endc
.end
