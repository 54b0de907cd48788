* Signal range up to saturation
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir7.sp
.include clocks/timing.sp

VDD vdd 0 {vdd}

* charge transfer into FD: a start-up row and a dark row, then 10, 100, 300, 1000 and 3000 e-
* the first row after start-up reads a dark CDS 0.04 to 0.13 mV off the settled one, 0.5 to 1.9% of the 10 e- step,
* so the dark reference is the second row
* 3000 e- lies well past saturation at every corner, where a leaking switch on COL once folded the output back
.param i_e={qe/t_charge_len}
.param t_tx1={2*t_row+t_charge} t_tx2={3*t_row+t_charge} t_tx3={4*t_row+t_charge} t_tx4={5*t_row+t_charge}
+ t_tx5={6*t_row+t_charge}
ITX fd 0 PWL(0 0
+ {t_tx1} 0 {t_tx1+t_charge_edge} {10*i_e} {t_tx1+t_charge_len} {10*i_e} {t_tx1+t_charge_len+t_charge_edge} 0
+ {t_tx2} 0 {t_tx2+t_charge_edge} {100*i_e} {t_tx2+t_charge_len} {100*i_e} {t_tx2+t_charge_len+t_charge_edge} 0
+ {t_tx3} 0 {t_tx3+t_charge_edge} {300*i_e} {t_tx3+t_charge_len} {300*i_e} {t_tx3+t_charge_len+t_charge_edge} 0
+ {t_tx4} 0 {t_tx4+t_charge_edge} {1000*i_e} {t_tx4+t_charge_len} {1000*i_e} {t_tx4+t_charge_len+t_charge_edge} 0
+ {t_tx5} 0 {t_tx5+t_charge_edge} {3000*i_e} {t_tx5+t_charge_len} {3000*i_e} {t_tx5+t_charge_len+t_charge_edge} 0)

.control
save v(out_r) v(out_s)
let stop = 6*t_row + t_read + t_lead
tran 20n $&stop

* read the held CDS output of every row after the start-up row
compose charge values 0 10 100 300 1000 3000
let cds = v(out_s) - v(out_r)
foreach row 0 1 2 3 4 5
  let instant = t_read + t_row*($row + 1)
  let cds_$row = -1e3
  meas tran cds_$row find cds at=$&instant
  if cds_$row < -100
    echo "error: CDS output of row $row is missing"
    quit 1
  end
end
let dark_r_v = -1e3
let dark_s_v = -1e3
let top_s_v = -1e3
let instant = t_read + t_row
meas tran dark_r_v find v(out_r) at=$&instant
meas tran dark_s_v find v(out_s) at=$&instant
let instant = t_read + 6*t_row
meas tran top_s_v find v(out_s) at=$&instant
if dark_r_v < -100 or dark_s_v < -100 or top_s_v < -100
  echo "error: an output level is missing"
  quit 1
end

* compare each step per electron with the 10 e- one
let gain_10_uv_per_e = 1e6*(cds_1 - cds_0)/charge[1]
if gain_10_uv_per_e <= 0
  echo "error: the 10 e- step is not positive"
  quit 1
end
let min_rise_mv = 1e6
let linear_range_e = charge[5]
let inside = 1
let last_step = 0
let last_dev = 0
foreach row 1 2 3 4 5
  let step_mv_$row = 1e3*(cds_$row - cds_0)
  let gain_dev_pct_$row = 100*((1e3*step_mv_$row/charge[$row])/gain_10_uv_per_e - 1)
  print step_mv_$row gain_dev_pct_$row

  * track the smallest rise between neighbouring charges
  if $row > 1
    let rise = step_mv_$row - last_step
    if rise < min_rise_mv
      let min_rise_mv = rise
    end

    * interpolate the first crossing of 2% from the 10 e- gain
    let here = abs(gain_dev_pct_$row)
    if inside > 0 and here > 2
      let linear_range_e = charge[$row - 1] + (2 - last_dev)*(charge[$row] - charge[$row - 1])/(here - last_dev)
      let inside = 0
    end
  end
  let last_step = step_mv_$row
  let last_dev = abs(gain_dev_pct_$row)
end
print gain_10_uv_per_e min_rise_mv linear_range_e dark_r_v dark_s_v top_s_v
.endc
.end
