* Integration bias point of the column, small signal
.include ${header}
.include ${netlist}
.include ${root}/cells/comp.sp
.include ${root}/benches/column.sp

VDD vdd 0 {vdd}

* clocks in the signal window
Vselrow ck_selrow 0 {vdd}
Vazsw ck_azsw 0 0
Vrst_n ck_rst_n 0 {vdd}
Vpark ck_park 0 0
Vphi_cs ck_phi_cs 0 0
Vcb2 ck_cb2 0 0
Vsel_r ck_sel_r 0 0
Vsel_s ck_sel_s 0 {vdd}
Vrst_r ck_rst_r 0 0
Vrst_s ck_rst_s 0 0
Vmode ck_mode 0 ${mode}
Viirrst_r ck_iirrst_r 0 0
Viirsh_r ck_iirsh_r 0 0
Viirrst_s ck_iirrst_s 0 0
Viirsh_s ck_iirsh_s 0 0

* mid-window holds
* FD and M4's gate have no DC path once the reset and PHI_CS are open, so they are held at their transient values
VFD fd 0 dc ${fd} ac 1
VG4 xcore.g4 0 dc ${g4}
* COL is held by the sensing source, whose current is the column's net current
VCOL col 0 dc ${col} ac 0

.control
op
let i_col = i(vcol)
echo "i_col = $$&i_col"
* pixel transconductance and FD capacitance, FD driven
ac lin 1 ${frequency} ${frequency}
let gm = -real(i(vcol))
let c_fd = -imag(i(vfd))/(2*pi*${frequency})
echo "gm = $$&gm"
echo "c_fd = $$&c_fd"

* integration capacitance, COL driven with the signal chain selected
alter @vfd[acmag] = 0
alter @vcol[acmag] = 1
ac lin 1 ${frequency} ${frequency}
let c_fir = -imag(i(vcol))/(2*pi*${frequency})
echo "c_fir = $$&c_fir"

* the same with C_IIR shared
let level = @vdd[dc]
alter viirsh_s dc = level
ac lin 1 ${frequency} ${frequency}
let c_shared = -imag(i(vcol))/(2*pi*${frequency})
echo "c_shared = $$&c_shared"
${sweep}
.endc
.end
