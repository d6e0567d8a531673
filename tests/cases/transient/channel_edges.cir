Turn-off edges of the channel's schematic, for tests/test_transient.py
* ---------------------------------------------------------------------------
* channel_edges.cir : the channel's third turn-off at tt, 0.1 V in
* ---------------------------------------------------------------------------
* The test fills in {lib} and {netlist}. The channel has 2 pF on out and is
* used three times, 100 ns on and 50 ns off; its third enable falls at 500 ns
* over 0.2 ns. Each time is taken from that fall.
.lib {lib} tt
.include {netlist}
.option temp=27
.option reltol=1e-4 trtol=1

Vvdd  vdd  0  1.2
Vin   in   0  0.1
Vrel  rel  0  0
Ven   en   0  PWL(0 0 100n 0 100.2n 1.2 200n 1.2 200.2n 0 250n 0 250.2n 1.2 350n 1.2 350.2n 0 400n 0 400.2n 1.2 500n 1.2 500.2n 0)
Xch   in   out  en  rel  rel  rel  rel  vdd  0  channel
Chold out  0  2p

.control
set num_threads=1
save v(xch.g) v(xch.phid) v(xch.lift) @m.xch.xdb.xpulldown.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 521n 0 0.05n
meas tran g_at when v(xch.g)=0.6 fall=last
meas tran phid_at when v(xch.phid)=0.6 fall=last
meas tran lifted_at when v(xch.lift)=0.6 rise=last
meas tran released_at when v(xch.lift)=0.6 fall=last
meas tran lost integ @m.xch.xdb.xpulldown.msky130_fd_pr__nfet_01v8[id] from=500n to=520n
let g_s = g_at - 500n
let phid_s = phid_at - 500n
let lifted_s = lifted_at - 500n
let released_s = released_at - 500n
print g_s phid_s lifted_s released_s lost
.endc
.end
