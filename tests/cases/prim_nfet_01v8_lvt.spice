* prim_nfet_01v8_lvt.spice : hand-written LVS view of the nfet_01v8_lvt primitive test cell
.subckt prim_nfet_01v8_lvt s g d vss
XM d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=3
.ends
