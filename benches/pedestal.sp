Pedestal bench of mux4, channel 0 from its fifth use, written by hydrant bench from hydrant/templates/pedestal_mux4.sp
* ---------------------------------------------------------------------------
* pedestal_mux4.sp : hold pedestal of mux4 at five input levels
* ---------------------------------------------------------------------------
* Channel 0 tracks for 100 ns and opens, with 50 ns off between uses. The
* first four uses are at the first level, and the next five take one level
* each, so every measured use follows at least four others. in0 moves to the
* next level in the off time, after the hold has been measured. in1 to in3
* are held at 0.6 V with their channels off.

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vin0   in0   0  PWL(0 0.1 8.42e-07 0.1 8.47e-07 0.35 9.92e-07 0.35 9.97e-07 0.6 1.142e-06 0.6 1.147e-06 0.85 1.292e-06 0.85 1.297e-06 1.1)
Vin1   in1   0  0.6
Vin2   in2   0  0.6
Vin3   in3   0  0.6
Ven0   en0   0  PWL(0 0 1e-07 0 1.002e-07 {vdd} 2e-07 {vdd} 2.002e-07 0 2.5e-07 0 2.502e-07 {vdd} 3.5e-07 {vdd} 3.502e-07 0 4e-07 0 4.002e-07 {vdd} 5e-07 {vdd} 5.002e-07 0 5.5e-07 0 5.502e-07 {vdd} 6.5e-07 {vdd} 6.502e-07 0 7e-07 0 7.002e-07 {vdd} 8e-07 {vdd} 8.002e-07 0 8.5e-07 0 8.502e-07 {vdd} 9.5e-07 {vdd} 9.502e-07 0 1e-06 0 1.0002e-06 {vdd} 1.1e-06 {vdd} 1.1002e-06 0 1.15e-06 0 1.1502e-06 {vdd} 1.25e-06 {vdd} 1.2502e-06 0 1.3e-06 0 1.3002e-06 {vdd} 1.4e-06 {vdd} 1.4002e-06 0)
Ven1   en1   0  0
Ven2   en2   0  0
Ven3   en3   0  0
Vrel   rel   0  0

* ---------------------------------------------------------------------------
* multiplexer and hold capacitor
* ---------------------------------------------------------------------------
Xdut   in0  in1  in2  in3  out  en0  en1  en2  en3  rel  vdd  0  mux4
Chold  out  0  2e-12

* ---------------------------------------------------------------------------
* transient and figures
* ---------------------------------------------------------------------------
* The switching edges last under a nanosecond. A tight truncation tolerance
* puts the time points on them, so the longest step can stay long between them.
* KLU factors the extracted mux4 about four times faster than the default
* sparse solver, with the same pedestals to 0.01 mV.
.option reltol=1e-4 trtol=1 klu

.control
set num_threads=1
tran 1e-09 1.442e-06 0 1e-09

* each pedestal is out 40 ns after the enable falls, once the dummy's lift
* has ended, minus out 1 ns before the fall
meas tran out_before_0 find v(out) at=7.99e-07
meas tran out_after_0 find v(out) at=8.4e-07
meas tran out_before_1 find v(out) at=9.49e-07
meas tran out_after_1 find v(out) at=9.9e-07
meas tran out_before_2 find v(out) at=1.099e-06
meas tran out_after_2 find v(out) at=1.14e-06
meas tran out_before_3 find v(out) at=1.249e-06
meas tran out_after_3 find v(out) at=1.29e-06
meas tran out_before_4 find v(out) at=1.399e-06
meas tran out_after_4 find v(out) at=1.44e-06
let peds = vector(5)
let ped_0v1_mv = (out_after_0 - out_before_0) * 1e3
let peds[0] = ped_0v1_mv
let ped_0v35_mv = (out_after_1 - out_before_1) * 1e3
let peds[1] = ped_0v35_mv
let ped_0v6_mv = (out_after_2 - out_before_2) * 1e3
let peds[2] = ped_0v6_mv
let ped_0v85_mv = (out_after_3 - out_before_3) * 1e3
let peds[3] = ped_0v85_mv
let ped_1v1_mv = (out_after_4 - out_before_4) * 1e3
let peds[4] = ped_1v1_mv
let ped_mid_mv    = abs(ped_0v6_mv)
let ped_spread_mv = vecmax(peds) - vecmin(peds)
print ped_0v1_mv
print ped_0v35_mv
print ped_0v6_mv
print ped_0v85_mv
print ped_1v1_mv
print ped_mid_mv
print ped_spread_mv
.endc
.end
