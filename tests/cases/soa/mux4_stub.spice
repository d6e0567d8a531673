* deliberate test case of the SOA check: a 4:1 multiplexer of plain transmission gates, small
* enough for one ngspice run in the tests and built of the devices in the small lookup table
.subckt inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
.ends

.subckt gate in out en vdd vss
Xinv en enb vdd vss inverter
XN in en out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XP in enb out vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=2
.ends

.subckt mux4 in0 in1 in2 in3 out en0 en1 en2 en3 rel vdd vss
Xch0 in0 out en0 vdd vss gate
Xch1 in1 out en1 vdd vss gate
Xch2 in2 out en2 vdd vss gate
Xch3 in3 out en3 vdd vss gate
.ends
