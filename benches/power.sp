* Column power
.include ../cells/comp.sp
.include ../cells/colcore.sp
.include column.sp
.include clocks/fir2row.sp
.include clocks/timing.sp
.param columns=128

VDD vdd 0 {vdd}

.save i(VDD) i(VROWSUP) i(VCOMPSUP) i(VCOLSSUP) i(VVREF) v(ck_vref)
.tran 20n {2*t_row}

* second row, with the row let go and taken again as in the array
* the column's own supply, and VREF counted whichever way its current flows
.meas tran p_all avg par('-vdd*i(VDD)') from={t_row} to={2*t_row}
.meas tran p_row avg par('vdd*i(VROWSUP)') from={t_row} to={2*t_row}
.meas tran p_comp avg par('vdd*i(VCOMPSUP)') from={t_row} to={2*t_row}
.meas tran p_cols avg par('vdd*i(VCOLSSUP)') from={t_row} to={2*t_row}
.meas tran p_vref avg par('-v(ck_vref)*i(VVREF)') from={t_row} to={2*t_row}
.meas tran column_uw param='(p_all-p_row-p_comp-p_cols+abs(p_vref))*1e6'

* the select level, the compensation block, the line buffer, their bias inputs and the row driver
* serve every column of the row; the other columns' sinks are theirs
.meas tran comp_uw param='p_comp*1e6'
.meas tran shared_uw param='(p_row+p_comp)*1e6'
.meas tran shared_per_column_uw param='shared_uw/columns'
.meas tran power_uw param='column_uw+shared_per_column_uw'
.end
