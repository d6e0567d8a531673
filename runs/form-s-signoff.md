# Sign-off of form S after extraction, outside CI

Hand-written record of two runs of `signoff run signoff/mux4.toml --only drc,lvs,pex,spec`
on commit 1b54e83 of branch form-s2, made on 2026-12-26 on the shared host with eight
ngspice runs at a time. Neither is a CI run: form S is not on main, because its sign-off
does not fit CI's budget (`runs/ci-budget.md`, section 6).

## 1 With wiring resistance (parasitics = "rc" on mux4, as configured)

DRC 11 of 11, LVS 18 of 18 and extraction 11 of 11 passed. The spec group ran for
3378 s of wall time and 20570 CPU-s. ron_model and ped_model each ran out of the
project's 600 s limit on one ngspice run at five corners, marked time-out below.

| Corner | ron_max (ohm) | ron_ratio | ron_method (%) | ped_mid (mV) | ped_spread (mV) | ron_model (%) | ped_model (mV) |
|---|---|---|---|---|---|---|---|
| ff_cold | 226.1 | 1.161 | 0.092 | 0.594 | 0.162 | 4.75 | time-out |
| ff_hot | 274.7 | 1.098 | 0.117 | 0.630 | 0.451 | 3.95 | 0.127 |
| fs_cold | 315.4 | 1.351 | 0.092 | 0.374 | 0.306 | 8.02 | time-out |
| fs_hot | 352.5 | 1.173 | 0.239 | 0.436 | 0.685 | 5.06 | time-out |
| sf_cold | 235.9 | 1.191 | 0.092 | 0.710 | 0.626 | time-out | time-out |
| sf_hot | 288.5 | 1.120 | 0.093 | 0.697 | 0.358 | 3.55 | time-out |
| ss_cold | 324.3 | 1.381 | 0.092 | 0.225 | 0.454 | time-out | 0.322 |
| ss_hot | 369.7 | 1.201 | 0.093 | 0.518 | 0.608 | time-out | 0.073 |
| tt | 290.9 | 1.184 | 0.093 | 0.563 | 0.320 | time-out | 0.127 |
| tt_cold | 265.7 | 1.250 | 0.092 | 0.463 | 0.247 | time-out | 0.094 |
| tt_hot | 315.0 | 1.142 | 0.093 | 0.577 | 0.489 | 4.09 | 0.135 |

The specification's ped_mid row (at most 2 mV) and ped_spread row (at most 1 mV) are met
at all 11 corners: the worst mid-rail pedestal is 0.710 mV at sf_cold and the worst spread
0.685 mV at fs_hot. The Ron rows are met at every corner, worst 369.7 ohm at ss_hot and a
ratio of 1.381 at ss_cold. ped_model (at most 0.3 mV) misses at ss_cold by 0.022 mV and
was not measured at five corners; ron_model (at most 10 %) was measured at six corners,
worst 8.02 % at fs_cold.

## 2 Without wiring resistance (parasitics = "c" on mux4), for comparison only

The same run with mux4 extracted with wiring capacitance alone took 252 s of wall time and
933 CPU-s for drc, lvs, pex and spec together. Every ngspice run ended. The pedestal rows
moved little (worst ped_mid 0.712 mV at sf_cold, worst spread 0.751 mV at fs_hot), but Ron
fell by 50 to 80 ohm at every corner (295.9 against 369.7 ohm at ss_hot), the ratio rose to
1.633 at ss_cold, ron_model missed at fs_cold with 11.8 % (the model's Ron rises from 4.6 %
low at 0 V to 11.8 % high at 1.2 V there), and ped_model missed at sf_cold (0.387 mV) and
ss_cold (0.322 mV). The wiring resistance is a fifth of Ron, so a sign-off without it would
not hold the Ron rows to the specification, and the project keeps "rc" on mux4.
