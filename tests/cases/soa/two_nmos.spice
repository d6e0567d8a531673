* deliberate test case of the SOA check: two NMOS sharing gate, source and bulk, stressed unequally
.subckt two da db g s b
XA da g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XB db g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
.ends
