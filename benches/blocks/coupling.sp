* Coupling of the signal chain into the held reset chain
.include ${header}
.include ${netlist}

VDD vdd 0 {vdd}
VVREF vref 0 ${vref}
VVB vb 0 ${vb2}

* held outputs after the signal window
* both selects and resets are off, PARK holds COL at VREF and MODE is low, as the outputs wait to be read.
* OUT_R keeps its dark level through 1e12 ohm, far above C_FIR's impedance at the test frequency.
XCORE vref vb vdd vdd 0 0 0 0 out_r 0 0 0 0 out_s 0 vref vdd 0 colcore
VOUTS out_s 0 dc ${v_dark} ac 1
VHOLD hold 0 ${v_dark}
RHOLD hold out_r 1e12

.control
set numdgt = 10
op
ac lin 1 ${frequency} ${frequency}
let coupling = mag(v(out_r))/mag(v(out_s))
print coupling
.endc
.end
