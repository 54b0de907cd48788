* Column power
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir2.sp

VDD vdd 0 {vdd}

.save i(VDD) i(VVREF) v(ck_vref)
.tran 20n 88u

* second row: supply, with IBIAS drawn from it, and VREF counted whichever way its current flows
.meas tran p_vdd avg par('-vdd*i(VDD)') from=44u to=88u
.meas tran p_vref avg par('-v(ck_vref)*i(VVREF)') from=44u to=88u
.meas tran power_uw param='(p_vdd+abs(p_vref))*1e6'
.end
