* deliberate test case of the SOA check: nested .subckt blocks with parameters, continuation lines
* and the expression forms of an xschem netlist
.param wide=4 long={2*0.35}

.subckt leaf a b vdd vss wn=1
XN a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 $ width from the instance
XP a b vdd vdd sky130_fd_pr__pfet_01v8
+ L = {long} W=wide nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
.ends

.subckt branch in out vdd vss
.param half={wide/2}
Xone in mid vdd vss leaf wn={half}
Xtwo mid out vdd gnd leaf
R1 in out 1k
C1 out vss 1f
Xres in mid sky130_fd_pr__res_generic_po W=0.33 L=1
.ends

.subckt top in out vdd vss
Xb in out vdd vss branch
.ends

.control
XN should not be read
XP nor this
.endc
