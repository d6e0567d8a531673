* deliberate test case of the SOA check: one NMOS in a .subckt, for the raw files made by make_cases.py
.subckt cell d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
.ends
