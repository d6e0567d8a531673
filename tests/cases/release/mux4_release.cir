Release of a held channel's dummy in mux4, for tests/test_release.py
* ---------------------------------------------------------------------------
* mux4_release.cir : channel 1 samples 0.1 V after channel 0 has held 1.1 V
* ---------------------------------------------------------------------------
* The test fills in {lib}, {process}, {temp}, {vdd}, {netlist} and {raw}.
* Every use is 100 ns on, from the enable's rise to the start of its 0.2 ns
* fall, with 2 pF on out. Channel 1 samples 0.1 V at 250 ns (its reference,
* after a hold of its own), at 550 ns (released by its enable after channel
* 0 has held 1.1 V) and at 870 ns (after rel has released channel 0 from
* 840 to 860 ns with every enable low). Each pedestal is read as the bench
* reads it. Last, channel 1 is enabled at 1125 ns, 5 ns after channel 0's
* fall, inside channel 0's lift.
.lib {lib} {process}
.include {netlist}
.option temp={temp}

Vvdd  vdd  0  {vdd}
Vin0  in0  0  1.1
Vin1  in1  0  0.1
Vin2  in2  0  0.6
Vin3  in3  0  0.6
Ven0  en0  0  PWL(0 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0 700n 0 700.2n {vdd} 800n {vdd} 800.2n 0
+                 1020n 0 1020.2n {vdd} 1120n {vdd} 1120.2n 0)
Ven1  en1  0  PWL(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 250n 0 250.2n {vdd} 350n {vdd} 350.2n 0
+                 550n 0 550.2n {vdd} 650n {vdd} 650.2n 0 870n 0 870.2n {vdd} 970n {vdd} 970.2n 0
+                 1125n 0 1125.2n {vdd} 1180n {vdd} 1180.2n 0)
Ven2  en2  0  0
Ven3  en3  0  0
Vrel  rel  0  PWL(0 0 840n 0 840.2n {vdd} 860n {vdd} 860.2n 0)
Xdut  in0 in1 in2 in3 out en0 en1 en2 en3 rel vdd 0 mux4
Chold out 0 2p

* as the pedestal bench: the edges get their time points from trtol, and KLU
* factors the extracted mux4
.option reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set filetype=binary
save v(out) v(en0) v(en1) v(rel) v(xdut.xch0_d) v(xdut.xch0_xdb_b) v(xdut.xch0_lift)
tran 1n 1190n 0 1n
write {raw}
.endc
.end
