Budget probe: a pedestal-like transient of the extracted mux4
* ---------------------------------------------------------------------------
* pedestal.cir : four uses, then five tracked levels in one transient
* ---------------------------------------------------------------------------
* Hand-written ngspice deck for the CI budget, not a sign-off bench. run.sh
* fills in {lib}, {corner}, {temp} and {netlist}. Channel 0 is used four
* times at 0.6 V, then tracks 0.1, 0.35, 0.6, 0.85 and 1.1 V on five more
* uses, 100 ns on and 50 ns off, the way the pedestal bench will.
.lib {lib} {corner}
.include {netlist}
.option temp={temp}
.option reltol=1e-4 trtol=1

Vvdd  vdd  0  1.2
Vin0  in0  0  PWL(0 0.6 680n 0.6 690n 0.1 830n 0.1 840n 0.35 980n 0.35 990n 0.6 1130n 0.6 1140n 0.85
+                 1280n 0.85 1290n 1.1)
Vin1  in1  0  0.6
Vin2  in2  0  0.6
Vin3  in3  0  0.6
Ven0  en0  0  PULSE(0 1.2 100n 0.2n 0.2n 100n 150n 9)
Ven1  en1  0  0
Ven2  en2  0  0
Ven3  en3  0  0
Vrel  rel  0  0
Xdut  in0 in1 in2 in3 out en0 en1 en2 en3 rel vdd 0 mux4
Chold out 0 2p

.control
set num_threads=1
tran 1n 1470n 0 1n
rusage elapsed
.endc
.end
