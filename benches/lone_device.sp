* Lone transistor noise at a held bias

* corner and device under test
* benches/attempts.py writes both into the run folder: XDUT d g rail rail with supply_v, rail_v, drain_v, edge_v
* and target_a, and in .spiceinit the probed device's path (dut_model) and any noise-card edits (card)
.include corner.sp
.include device.sp

* use the sparse solver, because KLU gives wrong .noise results
.option sparse

* rail, gate and held drain
VRAIL rail 0 {rail_v}
VG g 0 dc {rail_v}
VD d 0 dc {drain_v}

* sense the drain current, 1 V per A
HSENSE sense 0 VD 1

.control
* find the gate level that carries the target current
* a coarse sweep over the whole supply, then a fine one around the crossing
dc vg 0 $&supply_v 2m
let current = abs(i(vd))
let gate_coarse = -1e3
meas dc gate_coarse find v(g) when current=$&target_a
if gate_coarse < -100
  echo "Error: no gate level carries $&target_a A"
  quit 1
end
let low = gate_coarse - 4m
let high = gate_coarse + 4m
dc vg $&low $&high 20u
let current = abs(i(vd))
let gate_v = -1e3
meas dc gate_v find v(g) when current=$&target_a
if gate_v < -100
  echo "Error: the fine sweep lost the crossing"
  quit 1
end
set gate = $&gate_v

* hold the gate and check the current
alter vg dc = $&gate_v
op
let drain_a = abs(i(vd))
if abs(drain_a/target_a - 1) > 2e-3
  echo "Error: held current $&drain_a A against $&target_a A"
  quit 1
end
set drain = $&drain_a
let vdsat_v = abs(@m.xdut.{$dut_model}[vdsat])
set vdsat = $&vdsat_v

* current kept with the drain moved to the edge of its range
alter vd dc = $&edge_v
op
let edge_ratio = abs(i(vd)) / $drain
set edge = $&edge_ratio
alter vd dc = $&drain_v

* measure gm and the gate capacitance with the drain held
alter vg ac = 1
ac lin 1 1k 1k
let gm_s = abs(real(i(vd)))
let c_gate_f = -imag(i(vg)) / (2 * pi * real(frequency))
if gm_s < 1n | c_gate_f < 0.01f
  echo "Error: gm of $&gm_s S and gate capacitance of $&c_gate_f F"
  quit 1
end
set gm = $&gm_s
set c_gate = $&c_gate_f

* edit the noise card for a decomposition run, one parameter a word of the card variable
* altermod takes one parameter a call, and the device stays in the bin it was placed in
if $?card
  foreach edit $card
    altermod m.xdut.{$dut_model} $edit
  end
end

* drain current noise, with every generator of the device
noise v(sense) vg dec 20 1 1g 1
* the spectra are the plot before the integrated noise
setplot previous
set wr_singlescale
set wr_vecnames
wrdata spectra.txt all

* write the bias figures in SI units
* vectors do not carry across analysis plots, so the figures come back from control variables
let gate_v = $gate
let drain_a = $drain
let gm_s = $gm
let c_gate_f = $c_gate
let vdsat_v = $vdsat
let edge_ratio = $edge
print gate_v drain_a gm_s c_gate_f vdsat_v edge_ratio > bias.txt
.endc
.end
