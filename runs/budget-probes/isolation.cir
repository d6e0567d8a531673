Budget probe: an isolation-like AC run of the extracted mux4
* ---------------------------------------------------------------------------
* isolation.cir : every input in turn at three levels, 10 MHz
* ---------------------------------------------------------------------------
* Hand-written ngspice deck for the CI budget, not a sign-off bench. run.sh
* fills in {lib}, {corner}, {temp} and {netlist}. All enables and rel are low, and
* each input in turn carries 1 V AC at 0, 0.6 and 1.2 V.
.lib {lib} {corner}
.include {netlist}
.option temp={temp}

Vvdd  vdd  0  1.2
Vin0  in0  0  0.6 ac 0
Vin1  in1  0  0.6 ac 0
Vin2  in2  0  0.6 ac 0
Vin3  in3  0  0.6 ac 0
Xdut  in0 in1 in2 in3 out 0 0 0 0 0 vdd 0 mux4
Chold out 0 2p

.control
set num_threads=1
foreach source vin0 vin1 vin2 vin3
  foreach level 0 0.6 1.2
    alter $source dc=$level
    alter $source acmag=1
    ac lin 1 10meg 10meg
    alter $source acmag=0
    alter $source dc=0.6
  end
end
rusage elapsed
.endc
.end
