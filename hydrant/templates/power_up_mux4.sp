Power-up bench of mux4, channel 0 from the rise of the supply, written by hydrant.benches
* ---------------------------------------------------------------------------
* power_up_mux4.sp : recovery of channel 0 after power-up
* ---------------------------------------------------------------------------
* {sequence}
* in0 rises with vdd to the first level and in1 to in3 to mid-rail, as
* sources on the same supply would, so that no input junction is forward
* biased.
{header}
* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vvdd   vdd   0  PWL({supply})
Vin0   in0   0  PWL({input})
Vin1   in1   0  PWL({mid_rail})
Vin2   in2   0  PWL({mid_rail})
Vin3   in3   0  PWL({mid_rail})
Ven0   en0   0  PWL({enable})
Ven1   en1   0  0
Ven2   en2   0  0
Ven3   en3   0  0
Vrel   rel   0  0

* ---------------------------------------------------------------------------
* multiplexer and hold capacitor
* ---------------------------------------------------------------------------
Xdut   in0  in1  in2  in3  out  en0  en1  en2  en3  rel  vdd  0  mux4
Chold  out  0  {chold}

* ---------------------------------------------------------------------------
* transient and figures
* ---------------------------------------------------------------------------
* The operating point is taken with vdd at 0 V, so every boot capacitor
* starts empty. Tolerances as in the pedestal bench.
.option reltol=1e-4 trtol=1 klu

.control
set num_threads=1
tran {max_step} {stop} 0 {max_step}

* out minus in0 as the off time after power-up begins
meas tran out_powered find v(out) at={powered}
meas tran in_powered find v(in0) at={powered}
let power_up_error_mv = (out_powered - in_powered) * 1e3

* each pedestal is out 40 ns after the enable falls minus out 1 ns before the
* fall, and each tracking error out minus in0 1 ns before the fall
{measures}
let peds = vector({count})
{collect}
let ped_mid_mv    = abs({mid})
let ped_spread_mv = vecmax(peds) - vecmin(peds)
print power_up_error_mv
{prints}
print ped_mid_mv
print ped_spread_mv
.endc
.end
