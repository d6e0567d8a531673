* prim_pfet_01v8.spice : hand-written LVS view of the pfet_01v8 primitive test cell
.subckt prim_pfet_01v8 s g d vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=3
.ends
