Copied from build/signoff/mux4/spec/table.md of `.ci/run` on a clean clone of commit 427a23c with an empty HOME under taskset -c 0-3,6, run on 2026-12-26 (lock, rebuilt, drc, lvs and pex passed for mux4, channel, booster, dummy_booster, timer, driver, switch and the four primitive cells; the faults are given in signoff/pending and doc/study.rst). mux4 is simulated on the netlist of `make pex`, Magic's netlist with vss joined into one node.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ron over a 0 to 1.2 V input, both ramp directions | at most 500 | 390.72 | ohm | ss_hot | 237.33 | 390.72 | met |
| Peak Ron over the lower of the two end values (0 V and 1.2 V) | at most 2 | 1.4088 |  | ss_cold | 1.1031 | 1.4088 | met |
| Load-resistor Ron against the direct current measurement, worst point | at most 1 | 0.23943 | % | fs_hot | 0.092138 | 0.23943 | met |
| Predicted Ron against the load-resistor bench, both ramp directions | at most 10 | 8.7892 | % | fs_cold | 3.5704 | 8.7892 | met |
| Magnitude of the hold pedestal at a 0.6 V input | at most 2 | 0.7665 | mV | sf_hot | 0.3617 | 0.7665 | met |
| Highest minus lowest pedestal over 0.1 to 1.1 V inputs | at most 1 | 0.8344 | mV | fs_hot | 0.2148 | 0.8344 | met |
| Predicted pedestal against the transient run, worst input level | at most 0.3 | 0.1765 | mV | tt_hot | 0.0648 | 0.1765 | met |
| Channel-to-channel pedestal difference at 0.6 V, sigma of 40 seeds | at most 0.3 |  | mV |  |  |  | not measured |
| Off-channel isolation at 10 MHz into the 2 pF hold capacitor | at least 60 |  | dB |  |  |  | not measured |
| THD of a 1 Vpp 1 kHz sine into 10 kohm | at most -70 |  | dB |  |  |  | not measured (stretch) |
| Bounding box of the 4:1 channel group | at most 2000 | 8295.3 | um2 | the bounding box of mux4 | 8295.3 | 8295.3 | missed (stretch) |
