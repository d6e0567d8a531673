* prim_pfet_01v8_lvt.spice : hand-written LVS view of the pfet_01v8_lvt primitive test cell
.subckt prim_pfet_01v8_lvt s g d vdd
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=3
.ends
