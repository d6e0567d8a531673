* an NMOS and a PMOS on supply nets of several pieces, in signoff extract's form
.subckt pair in out g vdd vss
X0 out__p1 g in__p1 vss__s1 sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.3 as=0.4 ps=3.3 w=3 l=0.15
X1 out__p2 g vss__s2 vss__s2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 out__p2 g in vdd__w1 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
Rw0 in in__p1 12.5
Rw1 out out__p1 7.25
Rw2 out__p1 out__p2 3.5
Rw3 vss vss__s1 4400
Rw4 vss vss__s2 8800
Rw5 vss__s1 vss__s2 13200
Rw6 g vss__s2 1e9
Rw7 vdd vdd__w1 950
Cw0 out__p1 vss__s1 1.5e-15
Cw1 vss__s1 vss__s2 2e-16
Cw2 g out__p2 3e-16
Cw3 vdd__w1 vss__s1 4e-15
.ends pair
