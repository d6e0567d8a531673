Pedestal bench of mux4, channel 0 from its fifth use, written by hydrant bench from hydrant/templates/pedestal_mux4.sp
* ---------------------------------------------------------------------------
* pedestal_mux4.sp : hold pedestal of mux4 at five input levels
* ---------------------------------------------------------------------------
* Channel 0 tracks for 100 ns and opens, with 50 ns off between uses. The
* first four uses are at the first level, and the next five take one level
* each, so every measured use follows at least four others. in0 moves to the
* next level in the off time, after the hold has been measured. in1 to in3
* are held at 0.6 V with their channels off.
{header}
* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vin0   in0   0  PWL({input})
Vin1   in1   0  0.6
Vin2   in2   0  0.6
Vin3   in3   0  0.6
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
* The switching edges last under a nanosecond. A tight truncation tolerance
* puts the time points on them, so the longest step can stay long between them.
* KLU factors the extracted mux4 about four times faster than the default
* sparse solver, with the same pedestals to 0.01 mV.
.option reltol=1e-4 trtol=1 klu

.control
set num_threads=1
tran {max_step} {stop} 0 {max_step}

* each pedestal is out 40 ns after the enable falls, once the dummy's lift
* has ended, minus out 1 ns before the fall
{measures}
let peds = vector({count})
{collect}
let ped_mid_mv    = abs({mid})
let ped_spread_mv = vecmax(peds) - vecmin(peds)
{prints}
print ped_mid_mv
print ped_spread_mv
.endc
.end
