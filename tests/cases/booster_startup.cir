Power-up of the extracted mux4 with every boot capacitor empty
* ---------------------------------------------------------------------------
* booster_startup.cir : first use of channel 0 from a cold start
* ---------------------------------------------------------------------------
* Hand-written ngspice deck. The test fills in {lib}, {corner}, {temp} and
* {netlist}. With uic every node starts at 0 V, so each CB starts empty and
* the supply steps up at once. All enables stay low for 100 ns, then channel 0
* passes 0.6 V. A 1 ns step with reltol 1e-4 gave the first Vgs within 0.2 mV
* of a 0.1 ns run at the default tolerance, in a third of the time.
.lib {lib} {corner}
.include {netlist}
.option temp={temp}
.option reltol=1e-4

Vvdd  vdd  0  1.2
Vin0  in0  0  0.6
Vin1  in1  0  0.6
Vin2  in2  0  0.6
Vin3  in3  0  0.6
Ven0  en0  0  PWL(0 0 100n 0 100.2n 1.2 300n 1.2)
Ven1  en1  0  0
Ven2  en2  0  0
Ven3  en3  0  0
Vrel  rel  0  0
Xdut  in0 in1 in2 in3 out en0 en1 en2 en3 rel vdd 0 mux4
Chold out 0 2p

.control
set num_threads=1
tran 1n 300n 0 1n uic
let boost = v(xdut.xch0_g) - v(in0)
let plate = v(xdut.xch0_xbst_t) - v(xdut.xch0_xbst_b)
meas tran cb_before find plate at=99n
meas tran vgs_first find boost at=290n
meas tran out_first find v(out) at=290n
.endc
.end
