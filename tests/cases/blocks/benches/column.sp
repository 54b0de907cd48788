* Column stand-in with known transconductances and capacitances
* the netlist file sets every parameter, and each switch is 1 ohm while its clock is high and 1 Tohm while it is low

* pixel: C_FD on FD, gm into COL about the rest level
CFD fd 0 {c_fd}
RFD fd fd_rest 1e14
VFDREST fd_rest 0 {fd_rest}
GPIX col 0 fd fd_rest {gm}

* column: wire, net current and a rest level through 1 Mohm
CWIRE col 0 {c_wire}
INET 0 col {i_net}
RCOL col col_rest 1meg
VCOLREST col_rest 0 {col_rest}

* sink: M4's gate inside the core, a transconductance into COL about its rest level
.subckt core COL REST
RG g4 REST 1meg
GSINK COL 0 g4 REST {g_sink}
.ends core
XCORE col g4_rest core
VG4REST g4_rest 0 {g4_rest}

* reset chain, C_A and C_IIR of their own
BSELR col chain_r I=(v(ck_sel_r) > 0.9 ? 1 : 1e-12)*(v(col)-v(chain_r))
CAR chain_r 0 {c_r}
BSHR chain_r iir_r I=(v(ck_iirsh_r) > 0.9 ? 1 : 1e-12)*(v(chain_r)-v(iir_r))
CIIRR iir_r 0 {c_iir_r}

* signal chain, C_B switched in by MODE
BSELS col chain_s I=(v(ck_sel_s) > 0.9 ? 1 : 1e-12)*(v(col)-v(chain_s))
CAS chain_s 0 {c_a}
BMODE chain_s b_s I=(v(ck_mode) > 0.9 ? 1 : 1e-12)*(v(chain_s)-v(b_s))
CBS b_s 0 {c_b}
BSHS chain_s iir_s I=(v(ck_iirsh_s) > 0.9 ? 1 : 1e-12)*(v(chain_s)-v(iir_s))
CIIRS iir_s 0 {c_iir}

* outputs: OUT_S rises with FD's fall from its rest level, OUT_R holds
VOUTR out_r 0 0.6
VOUTSBASE outs_base 0 0.62
EOUTS out_s outs_base fd_rest fd {out_gain}
