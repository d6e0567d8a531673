* deliberate test case of the SOA check: a transistor line with three terminals, which must fail
.subckt cell d g s b
XM1 d g s sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
.ends
