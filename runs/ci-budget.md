# CI budget

CI runs `.ci/run` on a clean clone: `make`, `make test` and `make signoff`, one after the other. It must end within 60 minutes on a machine with two cores. The budget is 100 CPU-minutes for everything, so that two cores finish within 50 minutes of parallel work and keep 10 minutes for the serial parts (the build, DRC, LVS and extraction).

## 1 Two-core runs

Every run below is `.ci/run` on a clean clone in /work with an empty HOME, started under `taskset -c 0,1` on 2026-12-25 with nothing else running on the machine (8 virtual cores, ngspice-45). The clone of commit 51f5b9e is the project before issue 8. Its `.ci/run` was given the stage timer of the later one and its pytest line `--durations=12`, so that all runs report the same stages. Commit eefd33e holds the changes of issue 8, and commit 7e66c6e adds the pedestal bench, ped_model and three planted faults of issue 9. CPU time is user plus sys, children included.

| Stage | 51f5b9e wall (s) | 51f5b9e CPU (s) | eefd33e wall (s) | eefd33e CPU (s) | 7e66c6e wall (s) | 7e66c6e CPU (s) |
|---|---|---|---|---|---|---|
| Python environment (venv and pip) | 8.7 | 8.4 | in `make` | in `make` | in `make` | in `make` |
| `make` (tables, views, layout) | 49.3 | 86.7 | 63.4 | 104.3 | 84.7 | 139.6 |
| `make test` (pytest) | 606.2 | 1000.7 | 165.7 | 286.5 | 168.1 | 286.5 |
| `make signoff` (`signoff run signoff/mux4.toml`) | 386.9 | 771.1 | 380.7 | 755.3 | 1043.4 | 1987.2 |
| Whole run | 1051.1 | 1866.9 | 609.8 | 1146.0 | 1296.3 | 2413.3 |

The whole run took 31.1 CPU-minutes and 17.5 minutes of wall time before issue 8, and 19.1 CPU-minutes and 10.2 minutes after it. With the pedestal bench, ped_model and the three faults it takes 40.2 CPU-minutes and 21.6 minutes. Every run ended with SIGNOFF OPEN, every open item on `signoff/pending`. The 7e66c6e run passed 445 tests with 5 expected failures. An earlier two-core run of 51f5b9e, made while other work ran on the remaining six cores, took 974 s of wall time and 1732 CPU-s. A later run of commit 7ea5bc6, whose simulations are those of 7e66c6e, took 1663 s of wall time and 3078 CPU-s (51.3 CPU-minutes) with nothing else of the project running, so the same work moves by up to 30 % with the load of the shared host. The budget's headroom must cover that. The run of commit d2c65e1 on 2026-12-26, whose simulations are again those of 7e66c6e, took 2071.6 s of wall time (34.5 minutes) and 3790 CPU-s (63.2 CPU-minutes): `make` 91.3 s, `make test` 310.0 s and `make signoff` 1670.3 s of wall time, with the dummy study of branch form-s2 running on three of the other six cores. It passed 445 tests with 5 expected failures and ended with SIGNOFF OPEN. Its sign-off table is `runs/signoff-table.md`. The run of commit b6fde95, which changes only this record and the table, took 1473.1 s of wall time (24.6 minutes) and 2779 CPU-s (46.3 CPU-minutes), while schematic ngspice runs of a design review of branch form-s2 used up to three of the other six cores for part of it, and gave the same table.

The run of commit 7bd4b15 on 2026-12-26, the first with form S and the sign-off netlist of `make pex`, took 3327.4 s of wall time (55.5 minutes) and 5366.7 CPU-s (89.4 CPU-minutes): `make` 124.4 s, `make test` 725.2 s and `make signoff` 2477.8 s, while a sign-off of the faults alone of the same commit ran on six of the other cores for its first 33 minutes. It passed 524 tests with 59 expected failures and ended with SIGNOFF FAIL only because `signoff/pending` still held the row of no_dummies_mid, which the run caught (the row is removed in e609167). The Ron decks took 4159 of its CPU-s: 11 runs of ron (109 s a run), 11 of ron_model (128 s) and the 11 of pmos_cut (141 s). The pedestal decks took 20 s a run, ped_model 40 s, and the SOA sequence of `make test` 493 s of wall time for its 11 runs on the two cores. After it, the SOA sequence is factored with KLU (commit 22a4dab), which took an SOA run from 56 to 19 s at tt and from 60 to 23 s at ss_cold with every rule's worst figure the same to 0.1 mV.

The run of commit c39663d on 2026-12-26, the merge of form S into main, made with nothing else of the project running, took 3753.7 s of wall time (62.6 minutes) and 5999.2 CPU-s (100.0 CPU-minutes): `make` 80.6 s, `make test` 320.0 s (524 passed, 59 expected failures) and `make signoff` 3353.1 s (spec 2045 s, faults 1307 s), and ended with SIGNOFF OPEN, every open item on `signoff/pending`. Its sign-off table is `runs/signoff-table.md`. It is over the 60 minutes of the budget. The host ran slower during it than earlier that day: the Ron deck at tt took 119 to 191 s a run in it, two at a time, and 90.5 s alone on an idle core at its end, while the Ron deck of the spec run of commit f44c9fb at tt had taken 56.4 s and 41.8 s on single cores at about 03:55 and 04:05 that day (scratch runs with `.option acct`). The Ron decks are three quarters of the CPU time (ron, ron_model and pmos_cut, 33 runs), so they must be made cheaper before CI has margin again on this host; the row hydrant:ci:budget of `signoff/pending` holds this.

The run of commit d3c9332 on 2026-12-26 (branch boost-turn-on: the 6 um top switch and the 40 ns pedestal reading of `doc/study.rst` section 10.7, and the one-copy Ron deck of section 7) was made under `taskset -c 4,5` while three other pieces of the project's work ran on the other six cores, with a load average of about 9 on the eight. It took 3747.3 s of wall time (62.5 minutes) and 6029.5 CPU-s (100.5 CPU-minutes): `make` 140.1 s, `make test` 616.0 s (540 passed, 59 expected failures) and `make signoff` 2991.2 s (spec 1968 s, faults 1022 s). A run of each sign-off bench took, in wall time two at a time, 90 to 120 s for ron, 96 to 141 s for ron_model, 28 to 58 s for pedestal and 89 to 119 s for ped_model, whose model now integrates the 40 ns to the later reading. It ended with SIGNOFF FAIL only because `signoff/pending` still held the row of no_dummies_spread, which this design catches (removed in commit 395a848). It is again over the 60 minutes of the budget, on a host loaded more heavily than in the run of c39663d, so the row hydrant:ci:budget stays open until a two-core run on a quiet host, or a cheaper pedestal model, brings it under.

The run of commit f2685b4 (the same with the power-up bench and its tests of `doc/study.rst` section 10.8, and the stale pending row removed) was made the same way under `taskset -c 4,5` on 2026-12-26, while two other `.ci/run` clones used five and six of the other cores. It ended with exit 0 and SIGNOFF OPEN, every open item on `signoff/pending`, in 3818.8 s of wall time (63.6 minutes) and 6097.6 CPU-s (101.6 CPU-minutes): `make` 176.8 s, `make test` 819.3 s (576 passed, 59 expected failures) and `make signoff` 2822.7 s (spec 1870 s, faults 952 s). The tests of the power-up bench added about 200 s to `make test`, which runs its ngspice tests one after another, so that one of the two cores is idle for most of the stage.

The run of commit 427a23c, which adds the release of held dummies (`doc/study.rst` section 10.9) and the rebuilt timer (section 10.10), was made under `taskset -c 0-3,6` on five cores on 2026-12-26, with the two-core run of f2685b4 on two of the other cores for its first 13 minutes. It ended with exit 0 and SIGNOFF OPEN, every open item on `signoff/pending`, in 3758.3 s of wall time (62.6 minutes) and 8744.4 CPU-s (145.7 CPU-minutes): `make` 88.8 s, `make test` 919.5 s (643 passed, 22 expected failures) and `make signoff` 2750.0 s (spec 1151 s). It was not run on two cores. Its 145.7 CPU-minutes, against 101.6 for f2685b4, put a two-core run at about 75 minutes or more, so the budget is further from being met with the release and the rebuilt timer. The growth has not been traced yet: the release adds six devices to every channel and three transients of tests/test_release.py, and the SOA sequence is 8 % longer.

The run of commit 16518b0, whose circuits, benches and tests are those of 427a23c (it changes only the README and one reason in `signoff/pending`), was made under `taskset -c 0,1` on 2026-12-26 with nothing else running on the machine (load average 2.0 during the sign-off). It ended with exit 0 and SIGNOFF OPEN, every open item on `signoff/pending`, in 5954 s of wall time (99.2 minutes) and 9285.9 CPU-s (154.8 CPU-minutes): `make` 164.8 s, `make test` 1200.2 s (643 passed, 22 expected failures) and `make signoff` 4589.9 s (spec 2856 s, faults 1732 s). This is the first two-core run of the release and the rebuilt timer, and it is 39 minutes over the budget on a quiet host; `make signoff` alone takes 76.5 minutes.

## 2 Stages, benches and tests

The table gives every item of the 7e66c6e run that takes more than a few seconds. CPU-s a run is the item's CPU time divided by its runs. Every run is one ngspice thread, two at a time. The sign-off benches are timed by the time stamps of their run folders, the lookup tables by their own log lines in the eefd33e run, and the SOA runs by `make soa` on the eefd33e clone under `taskset -c 0,1` (`runs/soa-report.txt`). The faults are the rest of the sign-off's CPU time. A ron run took 21.7 s here and 32.1 s in the eefd33e run, so a single bench's figure moves by up to a third with the mix of runs that share the cores, while the totals hold.

| Item | Runs | CPU-s a run | CPU-min in all |
|---|---|---|---|
| Lookup tables (`make`, 11 corners) | 11 | 7.9 | 1.5 |
| Python environment, views, benches, layout and netlists (`make`) | 1 | 53 | 0.9 |
| SOA sequence of the extracted `mux4` (`tests/conftest.py`, 11 corners) | 11 | 24.5 | 4.5 |
| Booster Vgs against the transient (`tests/test_booster_transient.py`), read from the ss_cold SOA run | 0 | | 0 |
| Booster power-up (`tests/test_booster_transient.py`) | 1 | 5.7 | 0.1 |
| Switch core with ideal gate edges, and the bench's figures on a stepped out (`tests/test_pedestal.py`) | 8 | 1.5 | 0.2 |
| Other tests, about 430 cases | 1 | 10 | 0.2 |
| Sign-off lock, rebuilt, DRC, LVS and extraction | 1 | 20 | 0.3 |
| Sign-off bench ron (11 corners) | 11 | 21.7 | 4.0 |
| Sign-off bench ron_model (11 corners) | 11 | 30.3 | 5.6 |
| Sign-off bench pedestal (11 corners, five levels in one transient) | 11 | 28.7 | 5.3 |
| Sign-off bench ped_model (11 corners) | 11 | 27.8 | 5.1 |
| Faults pmos_cut, no_dummies_mid and no_dummies_spread: patch, `make views gds`, extraction and the row's bench at 11 corners | 3 | 258 | 12.9 |
| Measured total | | | 40.2 |

## 3 Changes to the benches and tests

Each change below was compared with the bench before it at one corner, in runs made on this machine on 2026-12-25. The before figures of the tests come from the durations that pytest printed in the 51f5b9e run of section 1. Every ngspice deck now runs in its own run folder, so no deck writes `bsim4v5.out` into the project.

| Item | Before | After | CPU before (min) | CPU after (min) |
|---|---|---|---|---|
| SOA sequence, 11 corners | 0.2 ns step, default tolerances | 1 ns step, reltol 1e-4, trtol 1 | 14.6 | 4.5 |
| Booster Vgs against the transient | own transient at ss_cold | read from the ss_cold SOA run | 1.2 | 0 |
| Booster power-up | 0.2 ns step, default tolerances | 1 ns step, reltol 1e-4 | 0.6 | 0.1 |
| Ron benches ron and ron_model, 22 runs | 0.2 us step, default tolerances | 0.5 us step, gear, reltol 1e-4 | 12.7 | 12.4 |
| Pedestal bench (new), 11 runs | reference: 0.05 ns step, reltol 1e-5, 442 to 461 s a run | 1 ns step, reltol 1e-4, trtol 1, 34 s a run | | 5.3 |

The SOA figures were held against a reference run of the same sequence with a 0.05 ns step and default tolerances, made while the step was chosen (its deck was a copy of the SOA template and is not kept). At ss_cold the worst figure of each rule is listed below in V. The before column is the run of commit c52379e, the after column the run of `runs/soa-report.txt`.

| Rule at ss_cold | Reference, 0.05 ns | Before, 0.2 ns | After, 1 ns with reltol 1e-4 and trtol 1 |
|---|---|---|---|
| gate-source | 1.306 | 1.301 | 1.307 |
| gate-drain | 1.306 | 1.302 | 1.307 |
| drain-source | 1.743 | 1.729 | 1.741 |
| gate-bulk off | 2.141 | 2.141 | 2.141 |
| source junction | 0.206 | 0.205 | 0.204 |

The after run is closer to the reference than the run it replaces, because trtol 1 bounds the step by the truncation error where the edges are fast. A 1 ns step with reltol 1e-4 alone gave 1.700 V drain-source, 43 mV low, and was not taken.

The pedestal bench takes its five levels as consecutive uses of one transient of 1.42 us, after four uses at the first level. Each level would otherwise need its own transient of at least the four early uses and the measured one, 0.85 us. Its step was chosen against the reference run of the same deck at tt, ss_cold and ff_hot, each run alone on one core with the kit's library section of the corner. The following table gives the largest difference over the five levels.

| Corner | Largest difference (mV) | Level |
|---|---|---|
| tt | 0.0105 | 0.1 V |
| ss_cold | 0.0330 | 1.1 V, where the sample has not settled (design review, section 7) |
| ss_cold, the other four levels | 0.0095 | 0.85 V |
| ff_hot | 0.0094 | 0.1 V |

The booster's Vgs at ss_cold was 1.0976 V at a 0 V input and 1.0163 V at 1.2 V in its own transient (run of commit c52379e), and is 1.0975 V and 1.0162 V read from the SOA run (`runs/test-figures.txt`). The power-up case gave a first Vgs of 1.0606 V before and 1.0605 V after, with CB at 1.2000 V in both.

The Ron bench was compared at ss_cold and tt with a reference run at reltol 1e-5. Its default tolerance had let the boosted Vgs at the fifth turn-on move by about 5 mV with the step, which moved ron_max at ss_cold between 317.8 and 323.9 ohm as the step was changed.

| Figure | Before (51f5b9e) | Reference, reltol 1e-5 | After (eefd33e) |
|---|---|---|---|
| ron_max at ss_cold (ohm) | 323.93 | 321.95 | 321.85 |
| ron_ratio at ss_cold | 1.3981 | 1.3940 | 1.3938 |
| ron_max at tt (ohm) | 276.94 | 277.83 | 277.97 |
| ron_ratio at tt | 1.1749 | 1.1764 | 1.1763 |
| ron_method at ss_cold (%) | 0.0920 | | 0.0920 |

Over all 11 corners the after run gives a worst ron_max of 352.61 ohm at ss_hot (351.01 before), a worst ratio of 1.3938 at ss_cold (1.3981 before), the same ron_method of 0.0927 % at fs_hot, and a worst ron_model error of 8.24 % at fs_cold (9.18 % before). The ron_model error is lower at every corner, because the bench's Vgs no longer carries the numerical error. The Ron benches take about as long as before (30.4 and 38.5 s a run for ron and ron_model before, 32.1 and 35.7 s after), because the tighter tolerance takes back what the longer step saves. They were changed for the accuracy of the figures, not for time.

The SOA sequence of form S (commit 38c5e68) is 1450 ns long, 250 ns more than before. Channel 2 drives out to 0 V and channel 1 back to 1.2 V while channel 0 holds 1.2 V with its dummy's gate boosted, and channel 1 turns on again after its own boosted hold. Its cost was measured on the schematic `mux4` of form S, since the extracted one needs the layout of form S, which is not drawn yet. Each sequence ran four times at ss_cold and at tt, alternating with the other, one run at a time, on 2026-12-25 with other work on the machine (load average about 3.5 of 8 cores). The following table gives the median CPU time of a run, ngspice and the check together.

| Corner | Time points before | Time points after | CPU-s before | CPU-s after |
|---|---|---|---|---|
| ss_cold | 2201 | 2955 | 6.75 | 7.39 |
| tt | 2145 | 2847 | 6.20 | 6.86 |

The longer sequence adds about 0.65 CPU-s a corner on the schematic netlist, 10 %, or 7 CPU-s over the 11 corners. Single runs moved by up to 30 % with the load. The extracted sequence of section 2 must be measured again once the layout of form S exists.

## 4 Benches and faults to come

The estimates below come from hand-written probe decks in `runs/budget-probes/`, run with `run.sh` on the extracted `mux4` at tt on one quiet core: a 1 kHz sine of two periods (32 s) and an AC run of the twelve isolation points (5 s). A run inside CI costs about 1.3 times as much as the same run alone at tt, so the probes are scaled by 1.3. The mismatch bench runs its seeds at tt only, and is estimated from the pedestal bench's 28.7 CPU-s a run, rounded up to 33. A layout fault rebuilds its copy and runs only the drawn checks and its own check.

| Item | Runs | CPU-s a run | CPU-min in all |
|---|---|---|---|
| Bench mismatch, 40 seeds at tt | 40 | 33 | 22.0 |
| Bench isolation, twelve AC points | 11 | 6.5 | 1.2 |
| Bench thd (stretch row) | 11 | 42 | 7.7 |
| Faults long_route, no_guard_ring and no_well_tap, build and drawn checks | 3 | 60 | 3.0 |
| Estimated total to come | | | 33.9 |

With the measured 40.2 CPU-minutes of the plain phase the estimate came to 74.1 CPU-minutes. Form S with the sign-off netlist took 89.4 CPU-minutes in its first run (section 1), and its pedestal run costs about 20 s against 28.7 s, so the mismatch bench would take about 13 CPU-minutes and the benches to come about 25. Together they pass the budget of 100 CPU-minutes, so the Ron decks, three quarters of today's sign-off, must be made cheaper before those benches are added.

## 5 Options measured and not taken

The options below were tried and dropped.

| Option | Result |
|---|---|
| KLU sparse solver, measured again on the sign-off netlist (section 7) | one copy of `mux4` took more than 146 CPU-s for the first 2 us against 38 s with the default solver, and two copies needed ngspice's transient operating point |
| trtol 70, 30 or 20 on the Ron deck of section 7 | trtol 70 (commit c012836, `signoff sim signoff/mux4.toml ron` and `ron_model` at the 11 corners) took a ron run from 106 to 142 CPU-s down to 40 to 52 s, but moved ron_max at fs_cold by 0.25 % and ron_model by 0.27 percentage points against the reference. trtol 20 moved ron_max there by 0.13 %, and trtol 30 at ss_cold by 0.10 % |
| Gear's method of order 3 or 4 on the Ron deck of section 7 | the same figures at fs_cold to 0.002 %, and 78.5 and 81.0 CPU-s against 88.5 s at order 2, within the spread of single runs |
| itl4 40, or bypass 0, on the Ron deck | the same iterations, time points and figures, so the rejected time points do not come from Newton's iteration limit |
| A looser reltol before the ramp and a tighter one on it, set with `stop`, `option` and `resume` | ngspice keeps the tolerances with which the transient started |
| One `mux4` in the Ron bench, its load reference switched at mid-rail | Ron 1.2 to 1.45 % high above mid-rail at tt, because out is pulled to vdd while the channel is off, which lowers the next Vgs by 6 mV |
| Ron bench sampled every 1 us | ron_method 0.184 %, and ron_max jumps by 2 % at ss_cold as the step changes |
| Ron bench at 0.5 us with default tolerances | 20.6 s at ss_cold against 33.5 s, within 0.05 % of the run before, but it keeps that run's numerical error of the Vgs |
| KLU sparse solver | 377 s for the Ron bench at ss_cold, and a wrong ron_method figure |
| ron_model reading the transient of the ron bench | depends on the order in which `signoff` runs its benches and on its run folders, which the project does not control |

## 6 Form S and the sign-off netlist

Form S (the boosted dummy, its timer and the booster's gate set) adds about 27 devices to every channel, most of them NMOS devices whose bulk is a node of its own on vss. On Magic's netlist as `signoff` extracts it, `mux4` of form S has 340 vss nodes joined through the substrate by 6314 resistors, against 151 nodes and 2949 resistors for the plain phase, and the whole spec group took 20570 CPU-s (343 CPU-minutes) in a run on commit 1b54e83 of 2026-12-26, with ron_model and ped_model out of the project's 600 s limit on one ngspice run at five corners each. The table gives ngspice's factorisation time (`.option acct`) on the first 150 ns of a Ron deck with one copy of `mux4`, in scratch runs on 2026-12-26 whose decks and netlists are not kept. The first six rows ran side by side in one batch on commit 1b54e83 and on main at f2f1169, the last three in a later batch on main at b800abf and branch form-s2 at 9839ae7, one run a core, with a 0.1 ns step.

| Netlist of mux4 | Iterations | Factor time (s) | Per iteration (ms) |
|---|---|---|---|
| plain phase, rc | 235 | 0.78 | 3.3 |
| form S, rc | 473 | 8.53 | 18.0 |
| form S, rc, with an n-well strip between neighbouring channels (layout probe, not drawn) | 473 | 6.43 | 13.6 |
| form S, rc, vss's resistors cut to a spanning tree (netlist probe, in an earlier batch where form S, rc took 6.77 s) | 467 | 4.50 | 9.6 |
| form S, rc, vss as one node (netlist probe) | 481 | 1.33 | 2.8 |
| form S, c only, four extracted channels joined on out | 488 | 0.02 | 0.04 |
| plain phase, rc, 0.1 ns step | 3617 | 8.56 | 2.4 |
| form S, rc, 0.1 ns step | 3767 | 41.18 | 10.9 |
| form S, rc, vss joined as `hydrant pex` joins it, 0.1 ns step | 3806 | 6.40 | 1.7 |

A deep n-well under the timer and the driver of each channel (a layout probe, not drawn or checked) left the cost as it was (48.4 s against 41.2 s in the same batch), because the isolated p-wells are still joined to vss through their taps. Options of ngspice that did not help on Magic's netlist, each against the same deck of two copies of `mux4` side by side: pivot tolerances (pivrel 1e-5 and pivtol 1e-20, 42.6 to 46.6 s against 41.3 s), the resistors above 1 Gohm removed (45.6 s), separate supplies for the two copies (33.1 against 34.3 s), and KLU, whose operating point failed on that deck.

Sign-off now simulates the netlist of `make pex`, Magic's netlist with vss joined into one node (README, section Sign-off netlist). Its figures against the full network are in `runs/form-s-signoff.md`, section 3, and a test holds the difference at sf_cold. The pedestal decks (the pedestal bench and ped_model's transient) are factored with KLU, which took a pedestal run from 61.5 s to 15.7 s at tt with the same figures to 0.01 mV, and across the 11 corners moved the pedestal by at most 2.5 uV and the spread by at most 4 uV. The Ron decks keep the default solver, because under KLU ngspice takes steps of 20 to 70 ns on the input ramp (section 5). In the spec group of commit f44c9fb, six runs at a time on the shared host, a run of each bench took the time below.

| Bench | Wall time a run (s) |
|---|---|
| ron | 98 to 118 |
| ron_model | 99 to 134 |
| pedestal | 17 to 26 |
| ped_model | 38 to 43 |

## 7 Ron deck of form S

A Ron run of form S costs about 100 to 140 CPU-s on the sign-off netlist, and nearly all of it goes before the ramp starts. The table gives ngspice's count (`.option acct`) for the deck that `signoff sim signoff/mux4.toml ron --corner C` wrote at commit 124a699, run again alone on one core with `ngspice -b` in a scratch folder, once to the end and once stopped at 0.71 us, just after the fifth turn-on. The decks are not kept.

| Corner | Part of the run | Accepted time points | Rejected time points | Newton iterations |
|---|---|---|---|---|
| ss_cold | whole run, 102 us | 1292 | 421 | 6104 |
| ss_cold | first 0.71 us (four uses and the fifth turn-on) | 1026 | 406 | 5457 |
| tt | whole run, 102 us | 1220 | 354 | 5596 |
| tt | first 0.71 us | 975 | 348 | 5054 |

The first 0.71 us takes 89 to 90 % of the iterations, and the 100 us ramp about 225 time points, almost every one at the longest step. In a run of one copy of `mux4` at ss_cold, each of the nine enable edges took 97 to 107 time points within 50 ns of it, set by the truncation error at reltol 1e-4, and the plateaus between them only a few. At ss_cold an iteration cost 18.8 ms: 5.1 ms to load the devices, 10.7 ms to factor the matrix of 4713 equations and 2.3 ms to solve it. With one copy of `mux4` (2365 equations) the first 0.71 us took 936 time points and 5035 iterations at 6.5 ms each, 3.8 ms of them in the factorisation. The sparse solver's time per iteration thus grows 2.8-fold from one copy to two.

### 7.1 Change

The deck now holds one copy of `mux4` and runs the transient twice (commit 4de1073). The first pass pulls out to vdd through RL, and `alter` then moves RL's far end to vss for the second. Each pass sees its own load from the start, through the four early uses, as each copy did before, so the channel is still measured on its fifth use in both ramp directions with both loads. This is not the single copy of section 5, whose load was switched at mid-rail within one transient. The ramp's longest step is also raised from 0.5 to 1 us. Its levels are still sampled every 2 us, and the longer step moved Ron by under 0.01 % at ss_cold. ron_model runs the same deck through `hydrant.benches.run_ron_mux4`, so it changes with it, and so does the fault pmos_cut, which reruns `ron`. In a scratch run of the new deck at ss_cold with `.option acct` (87 CPU-s), the two passes took 1159 and 1087 time points and 5720 and 5469 iterations, 7.8 ms an iteration against 18.8 ms with two copies.

### 7.2 Reference

The reference is the deck of commit 124a699 at reltol 1e-5, run alone with `ngspice -b`. At reltol 1e-5 ngspice finds no operating point at ss_cold or tt by Newton's method, gmin stepping or source stepping, and falls back to a transient operating point. That leaves the dummy gates of the idle channels 1 to 3 (node d) at 1.17 to 1.20 V instead of 0.80 V at ss_cold and raises ron_max there to 336.26 ohm, 3.7 % above the bench. At fs_cold gmin stepping failed as well, and that run was stopped. The references at ss_cold, tt and fs_cold therefore start from the bench's own operating point at reltol 1e-4, given as `.ic` on all 2300 nodes. At fs_hot gmin stepping converges at reltol 1e-5 to the same point within 30 uV. The table gives each figure with its difference from the reference. The before runs are of commit 124a699, in a copy of its tree with the build of this branch, and the after runs of commit 4de1073, both `signoff sim signoff/mux4.toml ron --corner C` and `signoff sim signoff/mux4.toml ron_model --corner C`.

| Corner | Run | ron_max (ohm) | ron_ratio | ron_method (%) | ron_model (%) |
|---|---|---|---|---|---|
| ss_cold | reference | 324.16 | 1.3804 | 0.09238 | 6.70 |
| ss_cold | before | 324.21 (+0.016 %) | 1.3804 (-0.004 %) | 0.09238 (-0.00000) | 6.68 (-0.017) |
| ss_cold | after | 324.23 (+0.021 %) | 1.3804 (-0.005 %) | 0.09236 (-0.00002) | 6.68 (-0.023) |
| tt | reference | 290.77 | 1.1838 | 0.09259 | 4.73 |
| tt | before | 290.86 (+0.032 %) | 1.1839 (+0.004 %) | 0.09259 (-0.00000) | 4.69 (-0.034) |
| tt | after | 290.85 (+0.028 %) | 1.1838 (+0.000 %) | 0.09257 (-0.00002) | 4.68 (-0.045) |
| fs_hot | reference | 352.30 | 1.1735 | 0.23896 | 5.13 |
| fs_hot | before | 352.43 (+0.036 %) | 1.1733 (-0.016 %) | 0.23897 (+0.00000) | 5.09 (-0.041) |
| fs_hot | after | 352.39 (+0.027 %) | 1.1731 (-0.035 %) | 0.23897 (+0.00000) | 5.11 (-0.018) |
| fs_cold | reference | 315.09 | 1.3505 | 0.09239 | 8.12 |
| fs_cold | before | 315.27 (+0.058 %) | 1.3506 (+0.012 %) | 0.09239 (-0.00000) | 8.06 (-0.063) |
| fs_cold | after | 315.28 (+0.063 %) | 1.3505 (-0.002 %) | 0.09237 (-0.00002) | 8.05 (-0.068) |

The new deck holds every figure within 0.07 % of the reference, ron_method within 0.00002 percentage points and the ron_model error within 0.07 percentage points, as close as the deck it replaces.

### 7.3 Figures and CPU time at every corner

The table gives each corner's figures and the CPU time of a run (user plus sys, `signoff` included), before (commit 124a699) and after (commit 4de1073), as before / after. The before runs were made two at a time on two cores and the after runs three at a time on three, on 2026-12-26 with other work of the project on the remaining cores of the host. The before figures equal those of `runs/signoff-table.md` and `runs/form-s-signoff.md`, section 3, to within 0.1 ohm and 0.02 percentage points.

| Corner | ron_max (ohm) | ron_ratio | ron_method (%) | ron_model (%) | ron CPU-s | ron_model CPU-s |
|---|---|---|---|---|---|---|
| ff_cold | 226.00 / 225.97 | 1.1610 / 1.1608 | 0.0921 / 0.0921 | 4.77 / 4.78 | 132 / 97 | 149 / 96 |
| ff_hot | 274.67 / 274.67 | 1.0980 / 1.0980 | 0.1171 / 0.1171 | 3.97 / 3.99 | 112 / 83 | 113 / 81 |
| fs_cold | 315.27 / 315.28 | 1.3506 / 1.3505 | 0.0924 / 0.0924 | 8.06 / 8.05 | 133 / 82 | 130 / 86 |
| fs_hot | 352.43 / 352.39 | 1.1733 / 1.1731 | 0.2390 / 0.2390 | 5.09 / 5.11 | 108 / 75 | 121 / 79 |
| sf_cold | 235.86 / 235.84 | 1.1906 / 1.1905 | 0.0921 / 0.0921 | 4.03 / 4.03 | 135 / 98 | 137 / 98 |
| sf_hot | 288.42 / 288.41 | 1.1197 / 1.1196 | 0.0934 / 0.0934 | 3.58 / 3.56 | 106 / 85 | 135 / 92 |
| ss_cold | 324.21 / 324.23 | 1.3804 / 1.3804 | 0.0924 / 0.0924 | 6.68 / 6.68 | 126 / 86 | 138 / 99 |
| ss_hot | 369.57 / 369.59 | 1.2010 / 1.2010 | 0.0931 / 0.0931 | 4.78 / 4.77 | 133 / 77 | 130 / 96 |
| tt | 290.86 / 290.85 | 1.1839 / 1.1838 | 0.0926 / 0.0926 | 4.69 / 4.68 | 142 / 84 | 120 / 86 |
| tt_cold | 265.59 / 265.58 | 1.2499 / 1.2499 | 0.0923 / 0.0923 | 5.54 / 5.52 | 127 / 78 | 133 / 93 |
| tt_hot | 314.91 / 314.90 | 1.1422 / 1.1423 | 0.0932 / 0.0932 | 4.13 / 4.13 | 136 / 85 | 128 / 87 |
| all 11 | | | | | 1388 / 929 | 1434 / 993 |

The 22 runs took 2822 CPU-s before and 1922 CPU-s after, 32 % less. A Ron run now costs about 75 to 100 CPU-s against 106 to 149 s, which falls short of the halving that this work aimed at. The options of section 5 that would halve it moved the figures by more than the reference allows. The whole two-core run of `.ci/run` is still to be measured with this deck.
