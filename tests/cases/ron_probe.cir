* ---------------------------------------------------------------------------
* ron_probe.cir : Ron of the extracted switch core at one input level
* ---------------------------------------------------------------------------
* Hand-written ngspice deck. The test fills in {lib}, {corner}, {temp} and
* {netlist}. The gate g is an ideal boosted drive from the bench, vin + 1.2 V;
* phib is low, phi high and d low, so MP conducts, DP and DN are off.
.lib {lib} {corner}
.include {netlist}
.option temp={temp}

* device under test
Xs in out g d phi phib vdd vss switch

* bench sources
Vin   in   0   {vin}
Vout  out  in  {vtest}
Vg    g    in  1.2
Vd    d    0   0
Vphi  phi  0   1.2
Vphib phib 0   0
Vvdd  vdd  0   1.2
Vvss  vss  0   0

.control
set num_threads=1
op
* current flows from Vout's positive terminal into out, so i(Vout) is negative
let i_out = -i(Vout)
let ron_ohm = {vtest} / i_out
print i_out
print ron_ohm
.endc
.end
