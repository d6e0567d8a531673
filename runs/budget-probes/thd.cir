Budget probe: a THD-like transient of the extracted mux4
* ---------------------------------------------------------------------------
* thd.cir : channel 0 on for three periods of a 1 kHz sine
* ---------------------------------------------------------------------------
* Hand-written ngspice deck for the CI budget, not a sign-off bench. run.sh
* fills in {lib}, {corner}, {temp} and {netlist}. A 0.6 V + 0.5 V sine at
* 1 kHz passes channel 0 into 10 kohm to a 0.6 V reference and 2 pF.
.lib {lib} {corner}
.include {netlist}
.option temp={temp}
.option reltol=1e-4

Vvdd  vdd  0  1.2
Vin0  in0  0  SIN(0.6 0.5 1k 200n)
Vin1  in1  0  0.6
Vin2  in2  0  0.6
Vin3  in3  0  0.6
Ven0  en0  0  PWL(0 0 100n 0 100.2n 1.2)
Ven1  en1  0  0
Ven2  en2  0  0
Ven3  en3  0  0
Vrel  rel  0  0
Xdut  in0 in1 in2 in3 out en0 en1 en2 en3 rel vdd 0 mux4
Chold out 0 2p
Vref  ref 0 0.6
Rload out ref 10k

.control
set num_threads=1
tran 1u 3.0002m 0 1u
rusage elapsed
.endc
.end
