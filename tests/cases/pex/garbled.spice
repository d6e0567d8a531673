* a resistor line cut short
.subckt pair in out g vdd vss
X0 out g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.3 as=0.4 ps=3.3 w=3 l=0.15
Rw0 in vss__s1
.ends pair
