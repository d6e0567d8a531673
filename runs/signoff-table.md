Copied from build/signoff/mux4/spec/table.md of `bash .ci/run` on a clean clone of commit d2c65e1 with an empty HOME under taskset -c 0,1, run on 2026-12-26 (SIGNOFF OPEN; lock, rebuilt, drc, lvs and pex passed for mux4, channel, booster, driver, switch and the four primitive cells; the faults pmos_cut, no_dummies_mid and no_dummies_spread are open, see signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ron over a 0 to 1.2 V input, both ramp directions | at most 500 | 352.61 | ohm | ss_hot | 215.85 | 352.61 | met |
| Peak Ron over the lower of the two end values (0 V and 1.2 V) | at most 2 | 1.3938 |  | ss_cold | 1.0935 | 1.3938 | met |
| Load-resistor Ron against the direct current measurement, worst point | at most 1 | 0.092706 | % | fs_hot | 0.091847 | 0.092706 | met |
| Predicted Ron against the load-resistor bench, both ramp directions | at most 10 | 8.2358 | % | fs_cold | 2.8832 | 8.2358 | met |
| Magnitude of the hold pedestal at a 0.6 V input | at most 2 | 19.683 | mV | sf_cold | 1.8744 | 19.683 | missed |
| Highest minus lowest pedestal over 0.1 to 1.1 V inputs | at most 1 | 19.788 | mV | sf_cold | 1.0571 | 19.788 | missed |
| Predicted pedestal against the transient run, worst input level | at most 0.3 | 21.834 | mV | sf_cold | 0.1688 | 21.834 | missed |
| Channel-to-channel pedestal difference at 0.6 V, sigma of 40 seeds | at most 0.3 |  | mV |  |  |  | not measured |
| Off-channel isolation at 10 MHz into the 2 pF hold capacitor | at least 60 |  | dB |  |  |  | not measured |
| THD of a 1 Vpp 1 kHz sine into 10 kohm | at most -70 |  | dB |  |  |  | not measured (stretch) |
| Bounding box of the 4:1 channel group | at most 2000 | 2871.2 | um2 | the bounding box of mux4 | 2871.2 | 2871.2 | missed (stretch) |
