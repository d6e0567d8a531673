* Hand-written test input: a capacitor line whose value is not a number
.subckt mux4 in0 out vdd vss
C0 xch0_xbst_t vss 2.5q
C1 xch0_g vss 1f
.ends
