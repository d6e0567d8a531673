# Sign-off of form S after extraction, outside CI

Record of the sign-off runs of form S's `mux4` on branch form-s2, made on
2026-12-26 on the shared host. None is a CI run. Sections 1 and 2 are two runs of
`signoff run signoff/mux4.toml --only drc,lvs,pex,spec` on commit 1b54e83 with eight ngspice
runs at a time, on Magic's netlist as `signoff` extracts it. Section 3 compares them with the
netlist that sign-off now simulates, in which `hydrant pex` joins every piece of vss into one
node (`runs/ci-budget.md`, section 6).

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

## 3 With vss joined into one node (the sign-off netlist)

`hydrant pex` takes Magic's netlist with wiring resistance and joins the 340 pieces of vss
into one node, dropping the 6314 resistors of the substrate and the ground wiring between
them. Every device, every other net's resistance and every capacitance stay as Magic
extracted them. The table below holds the run of `signoff run signoff/mux4.toml --only
pex,spec` on commit f44c9fb, with six ngspice runs at a time, in which the pedestal decks
are factored with KLU. Each cell gives the figure and, after the slash, its change from
section 1.

| Corner | ron_max (ohm) | ron_ratio | ron_method (%) | ped_mid (mV) | ped_spread (mV) | ron_model (%) | ped_model (mV) |
|---|---|---|---|---|---|---|---|
| ff_cold | 226.0 / -0.1 | 1.161 / 0 | 0.092 / 0 | 0.610 / +0.016 | 0.149 / -0.013 | 4.78 / +0.03 | 0.093 |
| ff_hot | 274.6 / -0.1 | 1.098 / 0 | 0.117 / 0 | 0.644 / +0.014 | 0.436 / -0.015 | 3.99 / +0.04 | 0.154 / +0.027 |
| fs_cold | 315.2 / -0.2 | 1.351 / 0 | 0.092 / 0 | 0.379 / +0.005 | 0.282 / -0.024 | 8.07 / +0.05 | 0.153 |
| fs_hot | 352.4 / -0.1 | 1.173 / 0 | 0.239 / 0 | 0.452 / +0.016 | 0.672 / -0.013 | 5.09 / +0.03 | 0.151 |
| sf_cold | 235.9 / 0 | 1.191 / 0 | 0.092 / 0 | 0.720 / +0.010 | 0.571 / -0.055 | 4.03 | 0.563 |
| sf_hot | 288.4 / -0.1 | 1.120 / 0 | 0.093 / 0 | 0.701 / +0.004 | 0.336 / -0.022 | 3.57 / +0.02 | 0.128 |
| ss_cold | 324.2 / -0.1 | 1.380 / -0.001 | 0.092 / 0 | 0.236 / +0.011 | 0.433 / -0.021 | 6.68 | 0.312 / -0.010 |
| ss_hot | 369.6 / -0.1 | 1.201 / 0 | 0.093 / 0 | 0.531 / +0.013 | 0.594 / -0.014 | 4.78 | 0.096 / +0.023 |
| tt | 290.9 / 0 | 1.184 / 0 | 0.093 / 0 | 0.569 / +0.006 | 0.295 / -0.025 | 4.69 | 0.152 / +0.025 |
| tt_cold | 265.6 / -0.1 | 1.250 / 0 | 0.092 / 0 | 0.477 / +0.014 | 0.240 / -0.007 | 5.54 | 0.092 / -0.002 |
| tt_hot | 314.9 / -0.1 | 1.142 / 0 | 0.093 / 0 | 0.591 / +0.014 | 0.474 / -0.015 | 4.14 / +0.05 | 0.160 / +0.025 |

The Ron rows move by at most 0.2 ohm, because no part of Ron's path lies on vss. The
pedestal at 0.6 V rises by 4 to 16 uV, and the spread falls by 7 to 55 uV, most at sf_cold,
where the full network gives 0.626 mV and the joined one 0.571 mV. With the full network the
worst spread is 0.685 mV (fs_hot), 0.315 mV inside the specification's ped_spread row, so the
largest difference found, 0.055 mV, is a sixth of that margin. Every row but ped_model is met
at every corner on both netlists. The joined netlist is the less conservative of the two for
the spread, by up to 0.06 mV, and that is its known error.

ped_model misses at sf_cold (0.563 mV at 1.1 V) and ss_cold (0.312 mV at 0.6 V). At sf_cold
the bench's sample at 1.1 V has not settled when the enable falls: out is 56 mV short of the
input 20 ns before the fall and 0.3 mV short 1 ns before it, because the booster raises g
slowly at the slow-PMOS cold corner (g is 1.76 V 20 ns before the fall and 1.88 V at it). The
channel goes on charging out for the 3 to 4 ns that MN takes to close, so the bench's
pedestal at 1.1 V (1.279 mV) holds that settling as well as the injected charge, which the
model (0.718 mV) predicts alone. The waveforms come from the ped_model deck of that run at
sf_cold, run again with its nodes written out.

## 4 Other netlists and solvers measured

Two more choices were measured and not taken.

With vdd joined as well as vss (commit c821055, `--only pex,spec`, six runs at a time), the
spec group took 432 s of wall time against 531 s, but the n-well's resistance under MP and DP
is then gone too, and the spread at sf_cold fell to 0.498 mV, 0.128 mV under the full
network's. The Ron rows moved by at most 0.3 ohm.

KLU, ngspice's other sparse solver, was held against the default solver on the same joined
netlist (vss only): the pedestal at 0.6 V moved by at most 2.5 uV and the spread by at most
4 uV over the 11 corners (the run of section 3 against the same run with the default solver),
while a pedestal run took 17 to 26 s against 65 to 94 s. On the Ron deck, KLU made ngspice
take steps of 20 to 70 ns on the input ramp instead of 0.5 us, and a run at tt had not ended
after more than three minutes, against 42 s with the default solver, so only the pedestal
decks use it. On Magic's full network KLU's operating point had failed in the Ron deck of two
copies of `mux4` (`runs/ci-budget.md`, section 6), but the pedestal deck at sf_cold runs
with it in 32 s (a scratch deck of `hydrant bench`'s pedestal deck with the kit's sf models at
-40 C), and gives ped_mid 0.7142 mV and a spread of 0.621 mV against 0.7142 and 0.6253 mV with
the default solver in the review's run (`doc/design_review.rst`, section 11). The test that
holds the joined netlist to the full network (`tests/test_pex.py`) therefore factors both
with KLU.
