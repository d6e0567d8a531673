* prim_nfet_01v8.spice : hand-written LVS view of the nfet_01v8 primitive test cell
.subckt prim_nfet_01v8 s g d vss
XM d g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=3
.ends
