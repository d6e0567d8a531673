* a subcircuit whose ports lack the ground
.subckt pair in out g
X0 out g in in sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.3 as=0.4 ps=3.3 w=3 l=0.15
.ends pair
