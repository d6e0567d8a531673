One channel held after its third use, for tests/test_dummy_booster.py
* ---------------------------------------------------------------------------
* channel_hold.cir : DN's gate and the input 40 ns after the enable falls
* ---------------------------------------------------------------------------
* The test fills in {lib}, {corner}, {temp}, {netlist} and {vin}. The channel
* has 2 pF on out and is used three times, 100 ns on and 50 ns off, as in the
* pedestal bench; its third enable falls at 500 ns over 0.2 ns. A 0.05 ns
* step with reltol 1e-4 puts d within 0.2 mV of a run with a 0.01 ns step.
.lib {lib} {corner}
.include {netlist}
.option temp={temp}
.option reltol=1e-4 trtol=1

Vvdd  vdd  0  1.2
Vin   in   0  {vin}
Vrel  rel  0  0
Ven   en   0  PWL(0 0 100n 0 100.2n 1.2 200n 1.2 200.2n 0 250n 0 250.2n 1.2 350n 1.2 350.2n 0 400n 0 400.2n 1.2 500n 1.2 500.2n 0)
Xch   in   out  en  rel  rel  rel  rel  vdd  0  channel
Chold out  0  2p

.control
set num_threads=1
tran 0.05n 541n 0 0.05n
meas tran d_held find v(xch.d) at=540n
meas tran in_held find v(in) at=540n
let step_v = d_held - in_held
print step_v
.endc
.end
