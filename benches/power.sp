* Column power
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir2row.sp
.include clocks/timing.sp
.param columns=128

VDD vdd 0 {vdd}

.save i(VDD) i(VROWSUP) i(VVREF) v(ck_vref)
.tran 20n {2*t_row}

* second row, with the row let go and taken again as in the array
* the column's own supply, with IBIAS drawn from it, and VREF counted whichever way its current flows
.meas tran p_all avg par('-vdd*i(VDD)') from={t_row} to={2*t_row}
.meas tran p_row avg par('vdd*i(VROWSUP)') from={t_row} to={2*t_row}
.meas tran p_vref avg par('-v(ck_vref)*i(VVREF)') from={t_row} to={2*t_row}
.meas tran column_uw param='(p_all-p_row+abs(p_vref))*1e6'

* the select level, its bias input and the row driver serve every column of the row
.meas tran shared_uw param='p_row*1e6'
.meas tran shared_per_column_uw param='shared_uw/columns'
.meas tran power_uw param='column_uw+shared_per_column_uw'
.end
