Copied from build/signoff/mux4/spec/table.md of `.ci/run` on a clean clone of commit c39663d in /work with an empty HOME under taskset -c 0,1, run on 2026-12-26 (SIGNOFF OPEN; lock, rebuilt, drc, lvs and pex passed for mux4, channel, booster, dummy_booster, timer, driver, switch and the four primitive cells; the fault no_dummies_mid was caught, and pmos_cut and no_dummies_spread are open, see signoff/pending). mux4 is simulated on the netlist of `make pex`, Magic's netlist with vss joined into one node.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ron over a 0 to 1.2 V input, both ramp directions | at most 500 | 369.57 | ohm | ss_hot | 226 | 369.57 | met |
| Peak Ron over the lower of the two end values (0 V and 1.2 V) | at most 2 | 1.3804 |  | ss_cold | 1.098 | 1.3804 | met |
| Load-resistor Ron against the direct current measurement, worst point | at most 1 | 0.23897 | % | fs_hot | 0.092087 | 0.23897 | met |
| Predicted Ron against the load-resistor bench, both ramp directions | at most 10 | 8.0591 | % | fs_cold | 3.5747 | 8.0591 | met |
| Magnitude of the hold pedestal at a 0.6 V input | at most 2 | 0.72 | mV | sf_cold | 0.2351 | 0.72 | met |
| Highest minus lowest pedestal over 0.1 to 1.1 V inputs | at most 1 | 0.6717 | mV | fs_hot | 0.1495 | 0.6717 | met |
| Predicted pedestal against the transient run, worst input level | at most 0.3 | 0.5659 | mV | sf_cold | 0.0905 | 0.5659 | missed |
| Channel-to-channel pedestal difference at 0.6 V, sigma of 40 seeds | at most 0.3 |  | mV |  |  |  | not measured |
| Off-channel isolation at 10 MHz into the 2 pF hold capacitor | at least 60 |  | dB |  |  |  | not measured |
| THD of a 1 Vpp 1 kHz sine into 10 kohm | at most -70 |  | dB |  |  |  | not measured (stretch) |
| Bounding box of the 4:1 channel group | at most 2000 | 6591.8 | um2 | the bounding box of mux4 | 6591.8 | 6591.8 | missed (stretch) |
