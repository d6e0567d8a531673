Pedestal of the switch core with ideal gate edges, for tests/test_pedestal.py
* ---------------------------------------------------------------------------
* switch_ideal.cir : MN and DN switched by ideal sources, as in finding R1
* ---------------------------------------------------------------------------
* The test fills in {lib}, {netlist}, {vin}, {gate_on} and {dn_gate}. g falls
* from vin + 1.2 V to 0 over 0.5 ns from 10 ns, and d is held at 0 or rises
* over 0.5 ns from 11.7 ns, to 1.2 V as the plain phase did or to vin + 1.2 V
* as the dummy booster does. MP and DP are held off with their gates at vdd,
* so their gates do not move.
.lib {lib} tt
.include {netlist}
.option temp=27
.option reltol=1e-4 trtol=1

Vvdd   vdd   0  1.2
Vin    in    0  {vin}
Vg     g     0  PWL(0 {gate_on} 10n {gate_on} 10.5n 0)
Vd     d     0  {dn_gate}
Vphi   phi   0  1.2
Vphib  phib  0  1.2
Xsw    in  out  g  d  phi  phib  vdd  0  switch
Chold  out   0  2p

.control
set num_threads=1
tran 10p 40n 0 10p
meas tran out_before find v(out) at=9.9n
meas tran out_after find v(out) at=30n
let ped_mv = (out_after - out_before) * 1e3
print ped_mv
.endc
.end
