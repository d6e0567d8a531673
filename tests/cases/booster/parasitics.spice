* Hand-written test input: capacitors of a channel's boosted nodes in an extracted form
.subckt mux4 in0 out vdd vss
C0 xch0_xbst_t__1 vss 2.5f
C1 xch0_xbst_t vdd 1.5f
C2 xch0_g__3 vss 0.004p
C3 xch0_g xch0_xbst_t 7f
C4 xch1_g vss 9f
C5 out vss 100f
.ends
