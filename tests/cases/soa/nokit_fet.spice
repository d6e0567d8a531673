* deliberate test case of the SOA check: a transistor of the made-up model nokit_fet, which must fail
.subckt cell d g s b
XM1 d g s b nokit_fet L=0.15 W=2 nf=1
.ends
