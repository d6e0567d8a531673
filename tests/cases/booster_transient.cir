Booster transient of the extracted mux4 at two input levels
* ---------------------------------------------------------------------------
* booster_transient.cir : boosted gate of channels 0 and 1 in turn
* ---------------------------------------------------------------------------
* Hand-written ngspice deck. The test fills in {lib}, {corner}, {temp} and
* {netlist}. Channel 0 passes 0 V and channel 1 passes 1.2 V, each on its
* first use after 100 ns with every enable low.
.lib {lib} {corner}
.include {netlist}
.option temp={temp}

Vvdd  vdd  0  1.2
Vin0  in0  0  0
Vin1  in1  0  1.2
Vin2  in2  0  0.6
Vin3  in3  0  0.6
Ven0  en0  0  PWL(0 0 100n 0 100.2n 1.2 300n 1.2 300.2n 0)
Ven1  en1  0  PWL(0 0 400n 0 400.2n 1.2 600n 1.2 600.2n 0)
Ven2  en2  0  0
Ven3  en3  0  0
Xdut  in0 in1 in2 in3 out en0 en1 en2 en3 vdd 0 mux4
Chold out 0 2p

.control
set num_threads=1
tran 0.1n 650n
let low  = v(xdut.xch0_g) - v(in0)
let high = v(xdut.xch1_g) - v(in1)
meas tran vgs_low find low at=290n
meas tran vgs_high find high at=590n
.endc
.end
