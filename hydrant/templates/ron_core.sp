Load-resistor Ron bench of the switch core, filled in by hydrant.benches
* ---------------------------------------------------------------------------
* ron_core.sp : load-resistor Ron bench of the switch core
* ---------------------------------------------------------------------------
* Both copies of the switch follow the same input ramp. One pulls its output
* to vss through RL and the other to vdd.
.lib {lib} {process}
.include {netlist}
.option temp={temp}

* ---------------------------------------------------------------------------
* supplies and static controls
* ---------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vphi   phi   0  {vdd}
Vphib  phib  0  0
Vd     d     0  0

* ---------------------------------------------------------------------------
* load to vss
* ---------------------------------------------------------------------------
Vin_lo     src_lo  0       PWL(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0 {stop} 0)
Vsense_lo  src_lo  in_lo   0
Bgate_lo   g_lo    0       V=v(in_lo)+{vdd}
Xlo        in_lo   out_lo  g_lo  d  phi  phib  vdd  0  switch
Chold_lo   out_lo  0       {chold}
Rload_lo   out_lo  0       {rload}

* ---------------------------------------------------------------------------
* load to vdd
* ---------------------------------------------------------------------------
Vin_hi     src_hi  0       PWL(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0 {stop} 0)
Vsense_hi  src_hi  in_hi   0
Bgate_hi   g_hi    0       V=v(in_hi)+{vdd}
Xhi        in_hi   out_hi  g_hi  d  phi  phib  vdd  0  switch
Chold_hi   out_hi  0       {chold}
Rload_hi   out_hi  vdd     {rload}

* ---------------------------------------------------------------------------
* ramp and samples
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {step} {stop} 0 {max_step}

* linearize resamples onto the tran step, which is where the input levels fall
linearize v(in_lo) v(out_lo) i(Vsense_lo) v(in_hi) v(out_hi) i(Vsense_hi)

* The vdd copy's current leaves the switch by its input, so its sign is turned
* to make both sense currents positive. Sweep is 1 on the rising ramp, -1 on
* the falling one and 0 in the holds.
let sweep    = (time gt {rise_start} - {step}/2) * (time lt {rise_end} + {step}/2) - (time gt {fall_start} - {step}/2) * (time lt {fall_end} + {step}/2)
let vin      = v(in_lo)
let vout_lo  = v(out_lo)
let sense_lo = i(Vsense_lo)
let vin_hi   = v(in_hi)
let vout_hi  = v(out_hi)
let sense_hi = -i(Vsense_hi)
wrdata {data} sweep vin vout_lo sense_lo vin_hi vout_hi sense_hi
.endc
.end
