* two_fingers.spice : hand-written extraction-style netlist of a two-finger switch core
.subckt switch in out g d phi phib vdd vss
X0 in__t0 g__t0 out__t0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X1 out__t1 g__t1 in__t1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 out__t2 phi__t0 out__t3 vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0 ps=0 w=1.5 l=0.35
Rw0 in in__t0 50
Rw1 in in__t1 50
Rw2 out out__t0 25
Rw3 out out__t1 25
Rw4 g g__t0 10
C0 in out 1.5e-15
.ends
