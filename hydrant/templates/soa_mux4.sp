Switching sequence of the 4:1 multiplexer for the SOA check, filled in by hydrant.soa
* ---------------------------------------------------------------------------
* soa_mux4.sp : switching sequence of the 4:1 multiplexer
* ---------------------------------------------------------------------------
.lib {lib} {process}
.include {netlist}
.option temp={temp}

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vvdd  vdd  0  {vdd}
Vvss  vss  0  0
Vin1  in1  0  {vdd}
Vin2  in2  0  0
Vin3  in3  0  {mid}

* in0 rises in the hold before channel 0 last turns on
Vin0  in0  0  PWL(0 0 820n 0 880n {vdd})

* ---------------------------------------------------------------------------
* enables, 0.2 ns edges
* ---------------------------------------------------------------------------
* Every enable stays low for the first 100 ns, so that each boot capacitor is
* charged before its channel first turns on. From 1100 ns channel 0 holds a
* 1.2 V input, its dummy's gate boosted to about 2.3 V, while channel 2 drives
* out to 0 V and channel 1, boosted the same way since 550 ns, drives it back
* to 1.2 V. Channel 2's enable releases both held dummies. From 1400 ns
* channel 1 holds 1.2 V, boosted again, and rel releases it at 1440 ns with
* every enable low. Channel 2 then drives out to 0 V once more. Channel 3 is
* never used, so its dummy booster stays as it powered up but for the releases.
Ven0  en0  0  PWL(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0 600n 0 600.2n {vdd} 800n {vdd} 800.2n 0
+                 900n 0 900.2n {vdd} 1100n {vdd} 1100.2n 0)
Ven1  en1  0  PWL(0 0 350n 0 350.2n {vdd} 550n {vdd} 550.2n 0
+                 1300n 0 1300.2n {vdd} 1400n {vdd} 1400.2n 0)
Ven2  en2  0  PWL(0 0 1150n 0 1150.2n {vdd} 1250n {vdd} 1250.2n 0 1470n 0 1470.2n {vdd} 1520n {vdd} 1520.2n 0)
Ven3  en3  0  0
Vrel  rel  0  PWL(0 0 1440n 0 1440.2n {vdd} 1460n {vdd} 1460.2n 0)

* ---------------------------------------------------------------------------
* multiplexer and hold capacitor
* ---------------------------------------------------------------------------
Xdut   in0 in1 in2 in3 out en0 en1 en2 en3 rel vdd vss mux4
Chold  out vss {chold}

* ---------------------------------------------------------------------------
* transient, every node voltage kept
* ---------------------------------------------------------------------------
* The cascode's drain-source peak at each turn-off lasts well under a
* nanosecond. A tight truncation tolerance (trtol) puts the time points on it
* wherever it falls, so the maximum step can stay long between the edges.
* KLU runs the extracted mux4 about three times faster than the default
* solver, with every rule's worst figure the same to 0.1 mV.
.option reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set filetype=binary
tran {max_step} {stop} 0 {max_step}
write {raw}
.endc
.end
