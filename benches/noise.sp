* Read noise at the integration bias point
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir1.sp
.include clocks/timing.sp

* use the sparse solver, because KLU gives wrong .noise results
.option sparse

VDD vdd 0 {vdd}

* hold FD, M4's gate and COL
* 1e30 ohm leaves them free in the transient, and the control block closes the holds to 1 ohm
* noisy=0 keeps the holds out of the spectra
VFDHOLD fd_hold 0 dc 0
RFDHOLD fd_hold fd 1e30 noisy=0
VG4HOLD g4_hold 0 dc 0
RG4HOLD g4_hold xcore.g4 1e30 noisy=0
VCOLHOLD col_hold 0 dc 0
RCOLHOLD col_hold col 1e30 noisy=0

* sense the COL current, 1 V per A
HSENSE sense 0 VCOLHOLD 1

* probe the temperature
BTEMP tprobe 0 V=temper
RTEMP tprobe 0 1meg noisy=0

.control
* find the bias at mid-window of the reset window
save fd col xcore.g4
let stop = t_mid_r + t_lead
tran 20n $&stop
let fd_bias_v = 1e99
let g4_bias_v = 1e99
let col_bias_v = 1e99
meas tran fd_bias_v find v(fd) at=$&t_mid_r
meas tran g4_bias_v find v(xcore.g4) at=$&t_mid_r
meas tran col_bias_v find v(col) at=$&t_mid_r
if fd_bias_v > 1e98 | g4_bias_v > 1e98 | col_bias_v > 1e98
  echo "Error: no bias point from the transient"
  quit 1
end
set fd_bias = $&fd_bias_v
set g4_bias = $&g4_bias_v
set col_bias = $&col_bias_v
set supply = $&@vdd[dc]

* check that the M4 gate hold reaches the real gate
* a netlist without that node would leave the hold alone on a new node at 0 V
if $g4_bias < 0.2
  echo "Error: M4 gate at $g4_bias V, the hold is not on the sink's gate"
  quit 1
end

* close the holds at the mid-window values
delete all
alter rfdhold = 1
alter rg4hold = 1
alter rcolhold = 1
alter vfdhold dc = $fd_bias
alter vg4hold dc = $g4_bias
alter vcolhold dc = $col_bias

* set the clocks to their mid-window levels
* the reset chain's select stays open and its reset closed, so its switch noise is left to the kT/C term
alter vselrow dc = $supply
alter vazsw dc = 0
alter vrst_n dc = $supply
alter vpark dc = 0
alter vphi_cs dc = 0
alter vcb2 dc = 0
alter vsel_r dc = 0
alter vrst_r dc = $supply
alter vsel_s dc = 0
alter vrst_s dc = $supply

* check the held operating point
op
let i_net = i(vcolhold)
if abs(v(fd) - $fd_bias) > 1e-3 | abs(i_net) > 1u
  echo "Error: held operating point is off, FD at $&v(fd) V, COL current $&i_net A"
  quit 1
end
set temp = $&v(tprobe)
set i_net = $&i_net

* measure C_FD,eff and gm from FD
alter vfdhold ac = 1
ac lin 1 1k 1k
let c_fd_eff = -imag(i(vfdhold)) / (2 * pi * real(frequency))
let gm = abs(i(vcolhold))

* reject holds that reach no pixel
* a hold off its net drives or senses nothing, and gm reads zero
if gm < 1n | c_fd_eff < 0.1f
  echo "Error: gm of $&gm S and C_FD,eff of $&c_fd_eff F, the holds reach no pixel"
  quit 1
end
set c_fd_eff = $&c_fd_eff
set gm = $&gm

* refer the COL current noise to FD
* one point a summary keeps every device's generators, which benches/noise_post.py groups
noise v(sense) vfdhold dec 20 1 1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectra.txt all

* measure C_FIR,eff from COL with the reset chain's select closed
alter vfdhold ac = 0
alter vcolhold ac = 1
alter vsel_r dc = $supply
alter vrst_r dc = 0
ac lin 1 1k 1k
let c_fir_eff = -imag(i(vcolhold)) / (2 * pi * real(frequency))
if c_fir_eff < 0.5p | c_fir_eff > 5p
  echo "Error: C_FIR,eff of $&c_fir_eff F is not the chain's"
  quit 1
end

* write the bias figures in SI units
let fd_bias_v = $fd_bias
let g4_bias_v = $g4_bias
let col_bias_v = $col_bias
let temp_c = $temp
let i_net_a = $i_net
let gm_s = $gm
let c_fd_eff_f = $c_fd_eff
let c_fir_eff_f = c_fir_eff
print fd_bias_v g4_bias_v col_bias_v temp_c i_net_a gm_s c_fd_eff_f c_fir_eff_f > bias.txt
.endc
.end
