Ron bench of mux4, channel 0 on its fifth use, written by hydrant bench from hydrant/templates/ron_mux4.sp
* ---------------------------------------------------------------------------
* ron_mux4.sp : load-resistor and direct Ron bench of mux4
* ---------------------------------------------------------------------------
* One copy of mux4 takes the input ramp on in0 twice, in two transients. The
* first pulls out to vdd through RL and the second to vss. in1 to in3 are held
* at 0.6 V with their channels off, so that their leakage into out is part of
* what is measured. Channel 0 is used four times before the ramp, 50 ns off
* between uses, and the ramp is taken on its fifth use.

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vin1   in1   0  0.6
Vin2   in2   0  0.6
Vin3   in3   0  0.6
Ven0   en0   0  PWL(0 0 1e-07 0 1.002e-07 {vdd} 2e-07 {vdd} 2.002e-07 0 2.5e-07 0 2.502e-07 {vdd} 3.5e-07 {vdd} 3.502e-07 0 4e-07 0 4.002e-07 {vdd} 5e-07 {vdd} 5.002e-07 0 5.5e-07 0 5.502e-07 {vdd} 6.5e-07 {vdd} 6.502e-07 0 7e-07 0 7.002e-07 {vdd})
Ven1   en1   0  0
Ven2   en2   0  0
Ven3   en3   0  0
Vrel   rel   0  0

* ---------------------------------------------------------------------------
* switch and load
* ---------------------------------------------------------------------------
Vin     src   0     PWL(0 0 2e-06 0 5e-05 {vdd} 5.2e-05 {vdd} 0.0001 0 0.000102 0)
Vsense  src   in0   0
Xdut    in0   in1  in2  in3  out  en0  en1  en2  en3  rel  vdd  0  mux4
Chold   out   0     2e-12
Rload   out   rail  10000
Vrail   rail  0     {vdd}

* ---------------------------------------------------------------------------
* ramp, samples and figures
* ---------------------------------------------------------------------------
* The trapezoidal rule rings on the sense sources through the holds, by some
* microamperes at 0.1 us steps, so the bench integrates with Gear's method.
* Ron follows the charge that the fifth turn-on leaves on the boosted gate. At
* the default reltol that charge moved with the time step, by up to 5 mV of
* Vgs and 2 % of Ron at ss_cold, so reltol is tightened to 1e-4.
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2e-06 0.000102 0 1e-06

* linearize resamples onto the tran step, which is where the input levels fall
linearize v(vdd) v(in0) v(out) i(Vsense)

* One copy run twice costs less than two copies run once, because the sparse
* solver's time per iteration grows 2.8-fold from one copy to two.
set to_vdd = $curplot
alter Vrail dc = 0
tran 2e-06 0.000102 0 1e-06
linearize v(vdd) v(in0) v(out) i(Vsense)

* The current of the pass to vdd leaves the switch by its input, so its sign is
* turned to make both sense currents positive. Sweep is 1 on the rising ramp,
* -1 on the falling one and 0 in the holds.
let sweep    = (time gt 2e-06 - 2e-06/2) * (time lt 5e-05 + 2e-06/2) - (time gt 5.2e-05 - 2e-06/2) * (time lt 0.0001 + 2e-06/2)
let vin      = v(in0)
let vout_lo  = v(out)
let sense_lo = i(Vsense)
let vin_hi   = {$to_vdd}.v(in0)
let vout_hi  = {$to_vdd}.v(out)
let sense_hi = -1 * {$to_vdd}.i(Vsense)
wrdata ron_mux4.dat sweep vin vout_lo sense_lo vin_hi vout_hi sense_hi

* each level from the pass whose output is farther from its load's rail
let supply   = v(vdd)
let ramp     = abs(sweep)
let to_vss   = vin ge (supply / 2 - 1m)
let drop     = to_vss * (vin - vout_lo) + (1 - to_vss) * (vout_hi - vin_hi)
let load     = to_vss * vout_lo / 10000 + (1 - to_vss) * (supply - vout_hi) / 10000
let sense    = to_vss * sense_lo + (1 - to_vss) * sense_hi
let ron      = ramp * drop / (load + 1e-15)
let direct   = drop / (sense + 1e-15)
let ends     = ramp * ((vin lt 1m) + (vin gt (supply - 1m)))
let end_ron  = ends * ron + (1 - ends) * 1e12
let ron_max_ohm    = vecmax(ron)
let ron_ratio      = ron_max_ohm / vecmin(end_ron)
let ron_method_pct = vecmax(ramp * abs(ron - direct) / (direct + 1e-15)) * 100
print ron_max_ohm
print ron_ratio
print ron_method_pct
.endc
.end
