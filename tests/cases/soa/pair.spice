* deliberate test case of the SOA check: an NMOS with its bulk on ground and a PMOS with its bulk on vdd
.subckt pair nd ng ns pd pg ps vdd
XMN nd ng ns 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XMP pd pg ps vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1
.ends
