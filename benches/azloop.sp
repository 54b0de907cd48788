* Auto-zero loop stability
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include array.sp

VDD vdd 0 {vdd}

* clocks
* held at the auto-zero state, through the array's 1 kohm
VSELROW ck_selrow 0 {vdd}
VRSTN ck_rst_n 0 0
VPARK ck_park 0 0
VCB2 ck_cb2 0 0
VSELR ck_sel_r 0 0
VSELS ck_sel_s 0 0
VRSTR ck_rst_r 0 {vdd}
VRSTS ck_rst_s 0 {vdd}
VMODE ck_mode 0 0
VIIRRSTR ck_iirrst_r 0 0
VIIRSHR ck_iirsh_r 0 0
VIIRRSTS ck_iirrst_s 0 0
VIIRSHS ck_iirsh_s 0 0

* sampled sink gate
* PHI_CS stays on, so the held gate takes VB1 as its DC value; C_CS grounds it for AC either way
VPHICS ck_phi_cs 0 {vdd}

* auto-zero line joined to COL
VAZSW ck_azsw 0 {vdd}

* selected pixel
* its reset reaches COL only through the probe
XPIX fd col az sel_n rst_n vdd pixel
CFD fd 0 {cfd}

* stability probes
* VPROBE opens the loop for the voltage run, IPROBE drives COL for the current run
VPROBE az azl DC 0 AC 1
IPROBE 0 azl DC 0 AC 0
* the replicas' pair sits across the array's reset return, which the second block opens
VPROBER azr colr DC 0 AC 0
IPROBER 0 colr DC 0 AC 0

.control
* record the bias point
op
let fd_v = v(fd)
let col_v = v(col)
print fd_v col_v

* run the voltage injection
ac dec 40 1 10g
let tv = -v(azl)/v(az)

* run the current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 10g
let ti = (1 + i(vprobe))/(-i(vprobe))

* combine the two runs
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)

* refer the phase to the low-frequency end
* the continuous phase can start a whole turn away from zero
let turn = floor((loop_deg[0] + 180)/360)
let loop_deg = loop_deg - 360*turn
let dc_gain_db = db(loop_mag[0])
let dc_deg = loop_deg[0]
print dc_gain_db dc_deg
if abs(dc_deg) > 90
  echo "error: the loop is not negative at low frequency"
  quit 1
end

* find the crossover
let ugf_hz = -1
let cross_deg = -1e3
meas ac ugf_hz when loop_mag=1 fall=1
meas ac cross_deg find loop_deg at=ugf_hz
if ugf_hz < 0
  echo "error: the loop gain never crosses unity"
  quit 1
end
if cross_deg < -900
  echo "error: no phase at the crossover"
  quit 1
end
let phase_margin_deg = 180 + cross_deg
let ugf_mhz = ugf_hz/1e6
print phase_margin_deg ugf_mhz
.endc

.control
* open the replica loop at its reset return
* the pixel's probe stays a short, so the pixel loop is closed and quiet
alter razr = 1e30
alter vprobe acmag=0
alter iprobe acmag=0
alter vprober acmag=1
alter iprober acmag=0

* record the replicas' bias point
op
let replica_fd_v = v(xcomp.fdr1)
let replica_col_v = v(colr)
print replica_fd_v replica_col_v

* run the voltage injection
ac dec 40 1 10g
let tv = -v(colr)/v(azr)
set voltage_run = $curplot

* run the current injection
alter vprober acmag=0
alter iprober acmag=1
ac dec 40 1 10g
let ti = (1 + i(vprober))/(-i(vprober))

* combine the two runs
let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)

* refer the phase to the low-frequency end
let turn = floor((loop_deg[0] + 180)/360)
let loop_deg = loop_deg - 360*turn
let replica_dc_gain_db = db(loop_mag[0])
let replica_dc_deg = loop_deg[0]
print replica_dc_gain_db replica_dc_deg
if abs(replica_dc_deg) > 90
  echo "error: the replica loop is not negative at low frequency"
  quit 1
end

* find the crossover
let replica_ugf_hz = -1
let replica_cross_deg = -1e3
meas ac replica_ugf_hz when loop_mag=1 fall=1
meas ac replica_cross_deg find loop_deg at=replica_ugf_hz
if replica_ugf_hz < 0
  echo "error: the replica loop gain never crosses unity"
  quit 1
end
if replica_cross_deg < -900
  echo "error: no phase at the replica loop's crossover"
  quit 1
end
let replica_phase_margin_deg = 180 + replica_cross_deg
let replica_ugf_mhz = replica_ugf_hz/1e6
print replica_phase_margin_deg replica_ugf_mhz
.endc
.end
