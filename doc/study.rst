==================================
Candidate study of the switch core
==================================

1 Candidates
============

The switch core passes 0 to 1.2 V from a channel input to the 2 pF hold
capacitor. Its low-side branch decides whether the middle of that range can be
passed at all, because the LVT thresholds with body effect come close to half
the supply at the cold corners. Four low-side candidates are weighed, each with
the sizing's high side (pfet_01v8, L = 0.35 um, in the sizing's ratio to MN).
A second form of candidate A, with an LVT PMOS, shows whether the high side can
rescue a plain gate drive. The candidates are listed in the following table.

.. list-table:: Candidates of the low-side branch
   :header-rows: 1

   * - Candidate
     - Low-side device
     - NMOS gate drive
     - High side
   * - A
     - nfet_01v8_lvt, L = 0.15 um
     - vdd
     - pfet_01v8, L = 0.35 um
   * - A2
     - nfet_01v8_lvt, L = 0.15 um
     - vdd
     - pfet_01v8_lvt, L = 0.35 um
   * - B
     - nfet_03v3_nvt, L = 0.5 um
     - vdd
     - pfet_01v8, L = 0.35 um
   * - C
     - nfet_01v8_lvt, L = 0.15 um
     - input + vdd (ideal boost)
     - pfet_01v8, L = 0.35 um
   * - D
     - nfet_01v8, L = 0.15 um
     - input + vdd (ideal boost)
     - pfet_01v8, L = 0.35 um

2 Method
========

Every figure comes from the lookup tables of ``hydrant lut`` at the eleven
corners of the specification, and is computed by ``hydrant study``, which
``make`` runs. The generated tables of section 3 are rebuilt and compared with
this copy in every sign-off run, so the figures quoted here are those of the
commit that holds this file.

Ron is predicted at input levels from 0 to 1.2 V in steps of 50 mV, with the
PMOS gate at 0 V and the NMOS gate at vdd (A, A2, B) or at the input plus vdd
(C, D). Each finger is read from the tables at its own gate-source and
source-body voltage, and the fingers are joined through the contacts of their
strips as the fet primitive draws them (185 ohm per n-diffusion contact and
585 ohm per p-diffusion contact, from the kit's Magic extraction rules). The
boosted drive is ideal here. The booster's own Vgs, which falls as the input
rises, is modelled for the ron_model row of ``mux4`` (section 8).

The off state is judged on one off channel at the hot corners, where leakage
is highest. The NMOS is taken with a terminal and its gate at 0 V, the PMOS
with a terminal and its gate at vdd. The isolation figure counts only the
off channels' conductance against 2 pF at 10 MHz and leaves out the strip and
junction coupling, so it is an upper bound. The hold droop is the off current
with 1.2 V across, into 2 pF.

3 Results
=========

.. include:: study_tables.rst

4 Verdict
=========

4.1 Candidate A
---------------

A plain gate drive leaves both devices below threshold in the middle of the
range. At the sizing's 9 um the worst Ron is 9.79e7 ohm at ss_cold, and even
the best corner (ff_hot) gives 49.7 kohm with a ratio of 301. With an LVT PMOS
(A2) the worst is still 127 kohm at ss_cold, with a ratio of 873. Width scales
the peak and the ends alike, so no width up to 56.25 um reaches 400 ohm (A2
gives 19.3 kohm at ss_cold at 56.25 um). A fails the specification's ron_max
and ron_ratio rows at every corner.

4.2 Candidate B
---------------

The native device conducts at Vgs = 0, so it cannot be turned off with its gate
at ground. Its off current at 1.2 V across is 1.66e4 to 3.67e4 nA/um at the
hot corners. One off channel of 9 um droops the held sample by 7.5e4 to
1.6e5 mV/us, and its off conductance alone limits isolation to -12.2 to
-20.2 dB, against the specification's isolation row of at least 60 dB. B also
fails ron_max and ron_ratio, because its Vgs falls to zero at a 1.2 V input
and the standard PMOS cannot carry the top of the range: 1.96 kohm at tt at
9 um, and 989 ohm with a ratio of 32 at ss_cold at 56.25 um.

4.3 Candidate C
---------------

With an ideal boost, C meets the Ron rows at the sizing's 9 um. Its worst Ron is
231 ohm at ss_hot, under the tool's design target of 400 ohm, and its worst
ratio is 1.17 at ss_cold. It would need only 6.75 um (three fingers of 2.25 um)
for 313 ohm. The sizing is wider because the booster delivers about 1.0 to
1.1 V of Vgs, not 1.2 V, and the extracted ``mux4`` reaches 353 ohm at ss_hot
with it (section 8). The LVT NMOS leaks 0.567 nA/um at ff_hot, so one off
channel droops 3.5 mV/us there. Its conductance bound on isolation is 81.2 dB
at ff_hot and sf_hot, the lowest of the hot corners, which leaves room for the
strip coupling of design review finding B2. The pedestal, mismatch and
isolation rows are not predicted yet.

4.4 Candidate D
---------------

D meets the design target at 9 um (293 ohm at ss_hot). It needs 6.75 um
(three fingers of 2.25 um) for a worst Ron of 398 ohm at ss_hot, with a worst
ratio of 1.48. Its standard NMOS leaks 0.0298 nA/um at ff_hot, about 19 times
less than C, and one off channel droops 0.146 mV/us.

4.5 Choice
----------

C and D both meet the Ron rows with an ideal boost. C keeps the larger Ron
margin and D the lower leakage. The choice between them is left to the solver,
which also weighs the pedestal and isolation rows, and the sizing keeps C for
now.

5 Leakage
=========

The off current of each device flavour at the hot corners is given in the last
table of section 3 (design review findings L1 and L2). pfet_01v8_lvt at
L = 0.35 um leaks 241 nA/um at ff_hot and 471 nA/um at fs_hot. The sizing's
pfet_01v8 at L = 0.35 um leaks under 0.001 nA/um at every hot corner, and at
L = 0.15 um 10 nA/um at ff_hot. The kit's fs section gives the leakiest PMOS
(471 against 241 nA/um at ff_hot), and its sf section the leakier NMOS of the
two skews (0.274 against 0.0209 nA/um for nfet_01v8_lvt), which matches the
corner note of the design review.

6 Limits of the prediction
==========================

The drawn contact rule gives MN's three 3 um fingers about 23 ohm of contact
resistance, while the Magic extraction of the same layout gives about 45 ohm
between the ports with MN's channels shorted, because it lumps each strip's
contacts at the device terminal. The agreement run of section 7 uses
the extracted wiring and so measures the tables and the bias model alone.

7 Agreement with the bench
==========================

``make characterise`` runs the Ron bench of the switch core on the extracted
netlist at every corner, in both ramp directions, and compares it point by
point with the prediction, which takes the extracted wiring between the fingers
and the ports. The result is kept in ``runs/ron_agreement.csv``, whose first
line names the commit that made it.

The run of ``runs/ron_agreement.csv`` (commit 9d1ceff) covers all 11 corners
and both ramp directions, 25 input levels each, 550 points. The worst error is
+0.45 %, at fs_hot on the down ramp at 1.05 V (bench 227.6 ohm, prediction
228.6 ohm), against the specification's 10 % for ron_model, and every error
lies between +0.05 and +0.45 %.

The prediction takes each finger with its channel halfway along the drop that
the bench's 10 kohm load makes across the switch. With the gate boosted from
the input, that drop (25 to 40 mV) takes from MN's gate drive in the pass to
vdd and adds to it in the pass to vss. An earlier run at commit e1da826, with
the tables read at their 5 mV alone, was low by 1.5 to 2.9 % below 0.6 V and
high by 1.3 to 2.7 % above, with its sign set by the load pass. The bench's
worst Ron is 247.0 ohm (ss_hot) with an ideal boosted gate; it is not the
specification's figure, which is taken on ``mux4`` with its own booster
(section 8).

8 Ron of mux4 with its booster
==============================

The booster charges CB (three fingers of 4 um by 4 um of nfet_01v8, about
400 fF) to vdd while the channel is off and places it across MN's gate and
input while it is on. Its Vgs is predicted by ``hydrant.booster`` from charge
conservation on the top plate and gate: the gate charge of CB, MN, the bottom
switch and the gate keep, the channel charge of the top switch and of the
cascode, the overlap and junction charge of every diffusion on the node, and
the extracted wiring capacitance of the t and g nets, all at their bias before
and after turn-on. Charge that flows through devices while they change over is
not counted. The Vgs falls as the input rises, from 1.111 V at 0 V to 1.006 V
at 1.2 V at ss_cold, against 1.098 and 1.016 V in a transient of the extracted
``mux4`` (``tests/test_booster_transient.py``, run of ``runs/test-figures.txt``).

The Ron prediction of a channel reads MN and MP finger by finger from the
extracted ``mux4`` with that Vgs, and evaluates each finger with its channel
halfway along the drop that the bench's 10 kohm load makes across the switch,
because the boosted gate follows the input and the drop changes its drive.
The sign-off benches ``ron`` and ``ron_model`` take the figures on the
extracted ``mux4`` at every corner. The run recorded in
``runs/signoff-table.md`` gives a worst Ron of 353 ohm at ss_hot, a worst ratio
of 1.39 at ss_cold, a method difference of at most 0.093 % and a worst
prediction error of 8.2 % at fs_cold, against the specification's 500 ohm, 2.0,
1 % and 10 %. The prediction error is largest at a 1.2 V input at the cold
corners, where MN is within 0.3 V of its threshold and the bench's drop moves
its drive most.

9 Pedestal of mux4
==================

The pedestal bench (``benches/pedestal.sp``) uses channel 0 of the extracted
``mux4`` four times at 0.1 V and then once at each of 0.1, 0.35, 0.6, 0.85 and
1.1 V, 100 ns on and 50 ns off, with 2 pF on out and the other inputs at
0.6 V. Each pedestal is out 20 ns after the enable falls minus out 1 ns before
it. The five levels share one transient, which needs a 1 ns step with reltol
1e-4 and trtol 1 and lies within 0.011 mV of a run with a 0.05 ns step and
reltol 1e-5 at tt, ss_cold and ff_hot (``runs/ci-budget.md``). The measured
figures below come from the CI run of ``runs/signoff-table.md``, and those
without dummies from the same run's planted fault no_dummies_spread, which
takes DN and DP out of the sizing. The predictions are those that
``ped_model`` printed in that run. ``hydrant pedestal`` prints the same
breakdown for any corner and level, and with the sizing of that fault's patch
it gives the predictions without dummies, on the same extracted netlist.

9.1 Measured and predicted pedestal
-----------------------------------

The following table gives the pedestal in mV at the five levels.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 14

   * - Corner and case
     - 0.1 V
     - 0.35 V
     - 0.6 V
     - 0.85 V
     - 1.1 V
   * - tt, measured
     - -1.70
     - -1.91
     - -2.22
     - -2.52
     - -2.79
   * - tt, predicted
     - -1.45
     - -1.74
     - -2.08
     - -2.44
     - -2.88
   * - tt, measured without dummies
     - -2.13
     - -2.42
     - -2.68
     - -2.90
     - -2.98
   * - tt, predicted without dummies
     - -2.24
     - -2.48
     - -2.71
     - -2.87
     - -2.78
   * - ss_cold, measured
     - -1.22
     - -1.48
     - -1.87
     - -2.01
     - -0.80
   * - ss_cold, predicted
     - -1.37
     - -1.62
     - -1.93
     - -2.13
     - -2.50
   * - ss_cold, measured without dummies
     - -1.88
     - -2.13
     - -2.36
     - -2.55
     - -2.37
   * - ff_hot, measured
     - -1.86
     - -2.11
     - -2.42
     - -2.78
     - -3.13
   * - ff_hot, predicted
     - -1.55
     - -1.88
     - -2.26
     - -2.72
     - -3.17
   * - ff_hot, measured without dummies
     - -2.22
     - -2.59
     - -2.89
     - -3.10
     - -3.13

Where the channel settles, the mid-rail pedestal is 1.87 to 2.42 mV and the
spread 1.06 to 1.29 mV, against the specification's 2 mV and 1 mV. The ss_cold
sample at 1.1 V is 1.1 mV short of the input when the channel opens, so its
figure holds the rest of the settling, and at sf_cold the channel does not
track in 100 ns at all (design review, section 7). Both corners fall outside
what the prediction describes.

9.2 Contributions at tt
-----------------------

The prediction integrates the out node through the turn-off. The phases
switch first, with the driver's RC into the gates and wiring of phib, and g
then falls at the pull-down's current. Charge put on out while MN still
conducts returns to the input through it, and the rest stays. The following
table gives what each device leaves on out at tt, in mV.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Device
     - 0.1 V
     - 0.35 V
     - 0.6 V
     - 0.85 V
     - 1.1 V
   * - MN
     - -2.24
     - -2.48
     - -2.71
     - -2.93
     - -3.15
   * - MP
     - +0.08
     - +0.09
     - +0.12
     - +0.19
     - +0.52
   * - DN
     - +0.85
     - +0.83
     - +0.74
     - +0.69
     - +0.72
   * - DP
     - -0.08
     - -0.10
     - -0.12
     - -0.28
     - -0.83
   * - wiring
     - -0.07
     - -0.08
     - -0.10
     - -0.12
     - -0.13

MN's channel charge falls from 2.14 to 1.74 fC on out as its Vgs falls with the
input, but its overlap charge after cut-off rises from 2.49 to 4.76 fC,
because g falls from vin plus a threshold to 0 after the channel has closed.
MN's part therefore grows by 0.9 mV over the range. The PMOS pair cancels
itself up to 0.6 V, where MP (pfet_01v8, L = 0.35 um) has no channel, and
leaves -0.31 mV at 1.1 V, where DP's full channel outweighs MP's half share.

DN cannot cancel MN above about 0.55 V. Its gate rises only to vdd, and its
channel sits at out, so its Vgs is 1.2 V minus the input while its threshold
with body bias is 0.61 V at 0.1 V and 0.66 V at 0.6 V at tt. DN's channel
charge drops from 0.92 fC at 0.1 V to 0.34 fC at 0.6 V and 0.02 fC at 1.1 V,
and only its overlap charge, which does not depend on the input, is left. The
measured share of the dummies (with them minus without) is +0.43, +0.51,
+0.46, +0.38 and +0.19 mV at tt, so the plain-phase dummies lower the pedestal
at low inputs and widen the spread, from 0.85 mV without them to 1.10 mV with
them. A DN whose gate is boosted above out, so that its channel follows MN's
at every level, is the fix of the plan's section 1.2.

At the two extreme corners the parts keep the same order, as the following
table of predicted contributions (mV) at three levels shows.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Device
     - ss_cold, 0.1 V
     - ss_cold, 0.6 V
     - ss_cold, 1.1 V
     - ff_hot, 0.1 V
     - ff_hot, 0.6 V
     - ff_hot, 1.1 V
   * - MN
     - -2.05
     - -2.48
     - -2.88
     - -2.43
     - -2.94
     - -3.42
   * - MP
     - +0.07
     - +0.11
     - +0.35
     - +0.08
     - +0.13
     - +0.65
   * - DN
     - +0.75
     - +0.66
     - +0.75
     - +0.94
     - +0.81
     - +0.70
   * - DP
     - -0.07
     - -0.11
     - -0.60
     - -0.08
     - -0.16
     - -0.97
   * - wiring
     - -0.07
     - -0.10
     - -0.13
     - -0.06
     - -0.10
     - -0.14

The measured share of the dummies is +0.65, +0.65, +0.49 and +0.54 mV at ss_cold
from 0.1 to 0.85 V, against +0.69, +0.66, +0.55 and +0.53 mV predicted, and
+0.36, +0.48, +0.47, +0.32 and +0.00 mV at ff_hot, against +0.87, +0.81, +0.67,
+0.33 and -0.25 mV predicted. This suggests that the model's early phase edge
matters less where MN and the pull-down are slow.

9.3 Accuracy of the prediction
------------------------------

Without dummies the prediction lies within 0.11 mV of the bench up to 0.85 V
at tt, and within 0.2 mV at 1.1 V, so MN's and MP's parts are described well.
With dummies it gives the dummies +0.79 mV at 0.1 V at tt against +0.43 mV
measured. The model's phase edge is too fast, even with the extracted 14.8 fF
of phib's wiring: a transient of the extracted ``mux4`` at tt shows phib rising
over about 1.3 ns and g reaching MN's threshold about 2 ns after the enable
falls, where the model has MN cut off 0.7 to 0.9 ns after the phases. More of
DN's charge then returns to the input through MN than the model allows. The
model was tried twice, as the following table shows, and neither was fitted to
the bench.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Try
     - Model
     - ped_error at the nine settling corners
   * - 1
     - Driver RC from the tables' conductance at full drive into the gates on
       phib, without wiring
     - 0.15 to 0.40 mV, worst at tt_hot, in a ``signoff run`` of the working
       tree before commit 7e66c6e
   * - 2
     - As 1, with the extracted wiring capacitance of phib
     - 0.17 to 0.31 mV, worst at tt_hot, in the run of
       ``runs/signoff-table.md``

The ped_model row stays open. Beyond the nine settling corners it is set by
the track of ss_cold and sf_cold, which no pedestal model covers.

9.4 Form S on the schematic
---------------------------

With form S, DN's gate d comes from the dummy booster. ``hydrant.dummy_booster``
predicts it from the charge of CB2's top plate joined to d, in the manner of
the booster's model of section 8, at the bias of every device on the node
before the join and once the lift holds CB2's bottom plate b on the input.
Three effects move d from that level. The join conducts while phid is still
high, so the pull-down takes 2.8 to 10.4 fC of CB2's charge before it lets go,
which lowers d by about 20 to 70 mV. The pass gate's release then kicks b by
-27 to +109 mV, the NMOS at low inputs and the PMOS at high ones, each with
half of its channel charge and its overlap, less what returns to the input
while it still conducts. At the hot corners b then leaks back towards the
input through the off pass gate, by up to 50 mV at ff_hot before the bench's
reading. d follows b through CB2, and DN, which turns on after MN has closed,
takes its whole channel and overlap charge from out.

The edges of the turn-off come from ``hydrant.transient``, a transient of the
channel's driver, booster, timer and dummy booster on the lookup tables, with
in and out held at the input. Each device's current is the tables' channel
conductance at 5 mV integrated along the channel and scaled to the tables'
drain current at 1.2 V, which the tables now hold over the whole gate sweep,
and each node's capacitance is its gates (divided as Meyer's model does),
overlaps and junctions. The transient gives g, the phases, the pull-down's
loss and the lift's edges. At tt and 0.1 V it has g through 0.6 V at 1.63 ns
against 1.73 ns in ngspice, phid's fall at 3.93 against 4.06 ns, the loss at
4.17 against 4.01 fC and the lift's release at 5.43 against 6.09 ns
(``tests/test_transient.py`` on commit 21e1fc6). The model's d at the bench's
reading lies within 6 mV of a transient of the channel at tt at 0.1 and 1.1 V
(``tests/test_dummy_booster.py``).

The following table gives the model's error (prediction minus bench) in mV
against the pedestal bench of ``mux4``'s schematic, from
``signoff sim signoff/mux4.toml ped_model --schematic`` at every corner on
commit 21e1fc6 (``runs/ped-model-schematic.txt``). The bench's pedestal lies
between -0.33 mV (fs_hot, 1.1 V) and +0.45 mV (sf_hot, 0.1 V).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - 0.1 V
     - 0.35 V
     - 0.6 V
     - 0.85 V
     - 1.1 V
   * - tt
     - -0.017
     - -0.001
     - -0.005
     - -0.005
     - -0.011
   * - tt_cold
     - +0.003
     - +0.012
     - +0.012
     - -0.006
     - -0.007
   * - tt_hot
     - -0.022
     - +0.021
     - +0.017
     - -0.025
     - -0.028
   * - ss_cold
     - +0.043
     - +0.051
     - +0.167
     - +0.032
     - +0.032
   * - ss_hot
     - -0.006
     - +0.002
     - -0.013
     - -0.011
     - -0.014
   * - ff_cold
     - -0.030
     - -0.019
     - -0.030
     - -0.043
     - -0.038
   * - ff_hot
     - -0.032
     - -0.002
     - -0.026
     - -0.058
     - -0.049
   * - sf_cold
     - -0.016
     - -0.011
     - -0.007
     - -0.042
     - -0.038
   * - sf_hot
     - -0.030
     - +0.024
     - +0.004
     - -0.032
     - -0.044
   * - fs_cold
     - +0.005
     - +0.014
     - +0.008
     - +0.008
     - +0.009
   * - fs_hot
     - -0.012
     - +0.006
     - -0.012
     - -0.038
     - -0.043

Every error is within 0.06 mV but one, 0.167 mV at ss_cold and 0.6 V. There
the pass gate's two low-threshold devices are both near their thresholds, and
b, which the model takes to reach the input while the lift is high, stops at
0.537 V, 63 mV short, when the lift lets it go. d is then 58 mV lower than the
model's. With b's level from the bench, the model gives -0.293 mV against the
bench's -0.286 mV. The transient on the tables puts b 154 mV short, because
its lift rises to only 1.06 V where the kit's overshoots vdd to 1.26 V, as the
NOR's upper PMOS turns off early in a race with the end inverter. It is
therefore not used for b's level.


10 Boosted dummy
================

With DN on the plain phase, its gate swings from 0 to VDD, so it has no
channel above an output of about 0.55 V, while MN releases the same charge at
every level. The block now drives DN from form S of the plan. A second MOS
capacitor, CB2, is charged to VDD while the channel tracks. After MN has
closed, its top plate t is joined to DN's gate d and its bottom plate b is
lifted onto the input for a short pulse, so that d rises to about the input
plus VDD and DN draws its channel charge from out. b is then released, and CB2
and d float together until the next turn-on, where b and d are reset while MN
is on. The following table lists the parts that this adds to each channel.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Devices
     - Role
   * - Dummy booster
     - CB2 (nfet_01v8 9/4 in three fingers), top charge, join
       (pfet_01v8_lvt 1/0.35), gate set (pfet_01v8 0.42/1), gate release
       and gate keep, bottom charge, pass gate (nfet_01v8_lvt 3/0.15 and
       pfet_01v8_lvt 7.5/0.6 in three fingers on a vdd well), cascode and
       pull-down (nfet_01v8 0.42/1)
     - charges CB2, joins t to d after MN has closed, lifts b onto the input
       for the pulse, and resets b and d at turn-on
   * - Timer
     - an inverter, a delay inverter and an end inverter whose NMOS
       switches (nfet_01v8 0.42/0.15) share a tail (nfet_01v8 0.42/4) with
       its gate on vdd, a MOS capacitor on each of their outputs (nfet_01v8
       2.5/1 and 3.75/1), two inverters to phidb and phid, a NAND and an
       inverter
     - delays phi to phidb and phid, and makes the lift pulse, high from
       phidb's rise until the end inverter's output has fallen
   * - Booster gate set
     - pfet_01v8 0.42/0.15 in the t well, top switch widened to 2 um
     - holds the top switch off through the off time

The join and the pass gate are low-threshold devices, unlike the rest of the
boosters. The join conducts only while t and d are joined, and d is held at
vss by its reset whenever they are apart. The pass gate joins b, which never
leaves the supply range, to the input. With a pfet_01v8 join, d was still
rising 20 ns after turn-off at sf_cold, and a standard-threshold pass gate did
not bring b to a mid-rail input at the cold corners. The reasons for the
other sizes (CB2 of 9/4, the pass gate's PMOS of 0.6 um, the gate set of
1 um and the NMOS delays of the timer) are kept as comments in
``design/mux4.sizing.toml``. The first timer, whose slow edges were long
PMOS devices, put phid 21 ns after phi at sf_cold, after the pedestal's
reading. The slow edges are NMOS pull-downs, so that the delay follows the
booster's NMOS pull-down of g over the skew corners. They were long NMOS
devices gated by the edge until section 10.10.

10.1 Pedestal of the two forms
------------------------------

The study runs (``python3 -m hydrant.dummy_study``, written to
``runs/dummy-study.txt``) use the pedestal bench on the schematic netlist of
``mux4`` at commit 1b54e83 (the second form S, as drawn), run on 2026-12-26,
with DN on the plain phase or on form S, each with and without MP and DP. The following table gives the pedestal in mV 20 ns after
the enable falls, and the spread over the five levels.

.. csv-table::
   :header-rows: 1
   :widths: 12 8 10 10 10 10 10 10 10

   Corner, Form, MP and DP, 0.1 V, 0.35 V, 0.6 V, 0.85 V, 1.1 V, Spread
   tt, plain, yes, -1.899, -2.101, -2.385, -2.668, -2.919, 1.020
   tt, plain, no, -1.917, -2.122, -2.401, -2.675, -2.891, 0.974
   tt, S, yes, +0.528, +0.434, +0.326, +0.342, +0.239, 0.289
   tt, S, no, +0.525, +0.427, +0.317, +0.357, +0.340, 0.208
   tt_cold, plain, yes, -1.779, -2.025, -2.360, -2.639, -2.840, 1.061
   tt_cold, plain, no, -1.843, -2.087, -2.402, -2.677, -2.880, 1.037
   tt_cold, S, yes, +0.478, +0.372, +0.166, +0.291, +0.245, 0.312
   tt_cold, S, no, +0.455, +0.344, +0.130, +0.255, +0.256, 0.326
   tt_hot, plain, yes, -1.971, -2.146, -2.400, -2.693, -2.971, 1.000
   tt_hot, plain, no, -1.979, -2.154, -2.407, -2.688, -2.919, 0.940
   tt_hot, S, yes, +0.581, +0.507, +0.426, +0.395, +0.276, 0.305
   tt_hot, S, no, +0.583, +0.509, +0.434, +0.450, +0.419, 0.164
   ss_cold, plain, yes, -1.683, -1.928, -2.263, -2.513, -2.687, 1.004
   ss_cold, plain, no, -1.764, -1.999, -2.308, -2.548, -2.727, 0.963
   ss_cold, S, yes, +0.423, +0.322, +0.044, +0.020, +0.191, 0.403
   ss_cold, S, no, +0.397, +0.288, -0.001, -0.027, +0.188, 0.424
   ss_hot, plain, yes, -1.904, -2.056, -2.301, -2.574, -2.821, 0.917
   ss_hot, plain, no, -1.913, -2.062, -2.305, -2.565, -2.769, 0.856
   ss_hot, S, yes, +0.542, +0.460, +0.329, +0.302, +0.191, 0.351
   ss_hot, S, no, +0.544, +0.461, +0.333, +0.349, +0.326, 0.218
   ff_cold, plain, yes, -1.869, -2.122, -2.456, -2.767, -2.999, 1.130
   ff_cold, plain, no, -1.922, -2.178, -2.502, -2.804, -3.040, 1.118
   ff_cold, S, yes, +0.536, +0.429, +0.306, +0.380, +0.315, 0.230
   ff_cold, S, no, +0.518, +0.406, +0.278, +0.354, +0.340, 0.241
   ff_hot, plain, yes, -2.038, -2.248, -2.510, -2.820, -3.129, 1.091
   ff_hot, plain, no, -2.045, -2.256, -2.520, -2.819, -3.081, 1.036
   ff_hot, S, yes, +0.625, +0.556, +0.497, +0.498, +0.371, 0.254
   ff_hot, S, no, +0.629, +0.559, +0.508, +0.559, +0.524, 0.121
   sf_cold, plain, yes, -1.611, -1.875, -2.273, -2.627, -2.848, 1.237
   sf_cold, plain, no, -1.776, -2.030, -2.397, -2.741, -2.986, 1.210
   sf_cold, S, yes, +0.611, +0.507, +0.418, -0.038, +0.393, 0.649
   sf_cold, S, no, +0.550, +0.442, +0.346, -0.123, +0.325, 0.673
   sf_hot, plain, yes, -1.954, -2.150, -2.418, -2.730, -3.023, 1.069
   sf_hot, plain, no, -1.974, -2.174, -2.443, -2.755, -3.024, 1.050
   sf_hot, S, yes, +0.699, +0.607, +0.501, +0.464, +0.380, 0.319
   sf_hot, S, no, +0.698, +0.602, +0.494, +0.483, +0.462, 0.236
   fs_cold, plain, yes, -1.813, -2.049, -2.346, -2.576, -2.782, 0.969
   fs_cold, plain, no, -1.831, -2.061, -2.345, -2.564, -2.722, 0.891
   fs_cold, S, yes, +0.365, +0.265, -0.019, +0.216, +0.090, 0.384
   fs_cold, S, no, +0.359, +0.258, -0.031, +0.220, +0.214, 0.391
   fs_hot, plain, yes, -1.960, -2.142, -2.388, -2.662, -2.944, 0.984
   fs_hot, plain, no, -1.961, -2.138, -2.378, -2.613, -2.800, 0.839
   fs_hot, S, yes, +0.404, +0.335, +0.327, +0.281, +0.107, 0.297
   fs_hot, S, no, +0.409, +0.343, +0.352, +0.385, +0.350, 0.067

Form S brings the mid-rail pedestal from 2.26 to 2.52 mV down to at most
0.50 mV (sf_hot) with the PMOS pair and 0.51 mV (ff_hot) without it, and the
spread from 0.84 to 1.24 mV down to 0.23 to 0.65 mV (sf_cold) with the PMOS
pair and 0.07 to 0.67 mV (sf_cold) without it. The pedestal of form S is now
positive at most levels, because CB2 of 9/4 lifts d further than the first
CB2 of 4/4 did (runs of commit 7d53663, with a worst spread of 0.51 mV at
fs_hot). The spread at sf_cold comes from the 0.85 V level, which lies 0.43 to
0.65 mV under the other levels there; its cause was not traced in this
study. Form H was not built, because
form S meets both rows and form H needs the three rebuilt switches of
findings R2 and R3 (``doc/design_review.rst``). After extraction form S meets
both rows at every corner (section 10.6).

10.2 Held-sample drift
----------------------

The drift runs of the same study use channel 0 five times at each of 0.1, 0.6
and 1.1 V and then hold it for a microsecond, with the other inputs at 0.6 V.
The following table gives the move of out in mV from 20 ns to 1020 ns after
the enable falls, at every corner that is not at 27 C. The plain phase
shows MN's and MP's own leakage droop, and that of the three other channels,
whose inputs sit 0.5 V away at the 0.1 and 1.1 V levels.

.. csv-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   Corner, Form, 0.1 V, 0.6 V, 1.1 V
   tt_cold, plain, +0.010, +0.000, -0.010
   tt_cold, S, +0.009, -0.003, -0.013
   tt_hot, plain, +0.052, +0.000, -0.010
   tt_hot, S, +0.045, -0.005, -0.024
   ss_cold, plain, +0.010, -0.000, -0.009
   ss_cold, S, +0.009, -0.002, -0.013
   ss_hot, plain, +0.020, +0.000, -0.010
   ss_hot, S, +0.017, -0.005, -0.016
   ff_cold, plain, +0.010, +0.000, -0.010
   ff_cold, S, +0.009, -0.003, -0.014
   ff_hot, plain, +0.239, +0.000, -0.009
   ff_hot, S, +0.219, -0.006, -0.077
   sf_cold, plain, +0.010, -0.000, -0.010
   sf_cold, S, +0.009, -0.004, -0.014
   sf_hot, plain, +0.143, +0.000, -0.010
   sf_hot, S, +0.130, -0.006, -0.017
   fs_cold, plain, +0.010, +0.000, -0.010
   fs_cold, S, +0.008, -0.003, -0.014
   fs_hot, plain, +0.023, +0.000, -0.009
   fs_hot, S, +0.019, -0.005, -0.132

At 0.6 V, where the other channels' leakage cancels, form S drifts by at most
0.006 mV, against 0.13 mV (ss_hot) for the first form S of commit 7d53663,
whose gate set of 0.15 um leaked into the floating y and b (finding S3). At
0.1 V form S drifts a little less than the plain phase, and at 1.1 V it
drifts by up to -0.132 mV (fs_hot) and -0.077 mV (ff_hot), against -0.010 mV
for the plain phase: b leaks back towards the input through the pass gate
after its release and takes d with it through CB2. The study bounds the
drift at 1.1 V by 0.3 mV, the part of the specification's ped_spread row
(1 mV) above the plan's design target for the spread (0.7 mV), and every
corner of this run lies within it. ``tests/test_hold.py`` holds the
extracted ``mux4`` to that bound at ff_hot, but it was not run on the drawn
form S, whose extracted netlist is too slow for the test suite
(``runs/ci-budget.md``, section 6).

10.3 PMOS pair
--------------

The PMOS pair stays in this block. Both forms meet the pedestal rows with and
without it on the schematic. With form S as drawn it lowers the worst spread
a little (0.649 against 0.673 mV, both at sf_cold) and the worst mid-rail
pedestal (0.501 mV at sf_hot against 0.508 mV at ff_hot), although at single
corners it costs spread where MP's gate swing after cut-off falls as the
input rises (fs_hot, 0.297 against 0.067 mV). Without MP, the Ron bench on
the study's variant of the schematic netlist of the first form S (scratch
runs of ``run_ron_mux4`` at commit 7d53663, not kept) gave 249 ohm at ss_hot
and a ratio of 1.32 at ss_cold, against 237 ohm and 1.29 with it, so MP buys
about 5 % of Ron; this was not run again on the second form S. The choice
between an LVT PMOS, a standard PMOS and none belongs to ``hydrant solve``,
which weighs it from the tables for every row.

10.4 Order of the edges
-----------------------

DN must turn on after MN's channel has closed, or the input supplies part of
DN's charge through MN. The timer's first inverter sets the margin, which is
smallest at the fast hot corner, where g falls slowly through the LVT
threshold and the timer is fastest. In scratch runs of the switching sequence
of the safe-operating-area check on the schematic netlist at ff_hot, d
crossed out plus DN's threshold 0.63 ns after g had crossed the input plus
MN's threshold with that inverter 1 um long, and 2.2 ns after with it 1.5 um
long, at a 0 V input. Those figures are of the first timer. The second timer
delays the edge with a long NMOS (nfet_01v8 0.42/8), and its margin was not
measured again: ``tests/test_hold.py`` measures the delay on the extracted
``mux4`` at ff_hot and ss_cold at every turn-off of the switching sequence,
but it was not run on the drawn form S, whose extracted netlist is too slow
for the test suite (``runs/ci-budget.md``, section 6). Section 10.10 gives the
margin of the rebuilt timer on the extracted ``mux4``.

10.5 Booster turn-on at the slow-PMOS cold corners
--------------------------------------------------

At sf_cold the extracted channel did not track a 0.6 V input in 100 ns
(``doc/design_review.rst``, section 7). A scratch probe of one channel's
schematic with 7.5 fF on g and 1.3 fF from g to x, about the extracted wiring,
reproduced it. After turn-off
the top switch's gate x was kicked below ground and the top switch stayed
weakly on, so CB's top plate was not full at the next turn-on, and the top
switch, a pfet_01v8 0.5/0.35 with 1.15 V of Vsg, was barely above threshold.
The gate set pulls x to vdd as soon as phi falls, and the top switch is now
2 um wide. With both, the same probe tracked every level at sf_cold, ss_cold,
fs_hot and ff_hot, and a low-threshold top switch without the gate set left g
at 0.29 V through the hold at ff_hot, which is why the top switch stays a
pfet_01v8. After extraction of the drawn form S the pedestal bench tracks
at sf_cold, with a mid-rail pedestal of 0.710 mV (``runs/form-s-signoff.md``),
so the row hydrant:case:booster_turn_on is closed on this branch.

The first pedestal bench also held en0 wrongly. Each enable fall was
joined straight to the next rise, so en0 ramped from 0 to VDD over the whole
50 ns off time and stood near 0.5 V at the 20 ns measurement. The bench now
holds en0 low until each rise, and ``tests/test_pedestal.py`` checks it. The
pedestal figures of section 9 were taken with the ramp.

10.6 After extraction
---------------------

The drawn ``mux4`` of form S (commit 1b54e83) passes DRC, LVS and extraction
under ``signoff run``, with an area of 6591.8 um2 against the specification's
stretch area row of at most 2000 um2, and 1626.6 um2 a channel, of which the
dummy booster is 259.5 um2 and the timer 294.8 um2. In the sign-off's spec
group on the netlist with wiring resistance (``runs/form-s-signoff.md``,
section 1) it meets ped_mid at every corner, worst 0.710 mV at sf_cold, and
ped_spread at every corner, worst 0.685 mV at fs_hot, with the Ron rows met at
every corner (worst 369.7 ohm at ss_hot and a ratio of 1.381 at ss_cold).
ped_model misses at ss_cold by 0.022 mV and ran out of the 600 s limit of one
ngspice run at five corners, as did ron_model, whose worst measured error is
8.02 % at fs_cold.

The extracted ``mux4`` of form S costs about five times as much a Newton
iteration as that of the plain phase, because the vss net of Magic's netlist
holds 340 device-terminal nodes joined through the substrate against 151
(``runs/ci-budget.md``, section 6). Three attempts at the cost were measured
there and did not suffice: n-well strips between the channels (13.6 against
18.0 ms an iteration), the ngspice options of the pivot search and the KLU
solver, and a sign-off without wiring resistance, which moved Ron by a fifth.
The fourth is taken: sign-off simulates Magic's netlist with vss joined into
one node, which keeps every device, every other net's resistance and every
capacitance. Against the full network it moves Ron by at most 0.2 ohm, the
pedestal at 0.6 V by 4 to 16 uV and the spread by 7 to 55 uV downwards
(``runs/form-s-signoff.md``, section 3, commit f44c9fb). On that netlist
ped_mid is met at every corner, worst 0.720 mV at sf_cold, ped_spread at every
corner, worst 0.672 mV at fs_hot, and the Ron rows at every corner (369.6 ohm
at ss_hot, a ratio of 1.380 at ss_cold, ron_model 8.07 % at fs_cold).
ped_model misses at ss_cold (0.312 mV) and sf_cold (0.563 mV), where the
bench's 1.1 V sample has not settled when the enable falls.
10.7 Pedestal prediction after extraction
-----------------------------------------

ped_model missed at two corners on the sign-off netlist of section 10.6. Each
miss was traced in a transient of the ped_model deck and closed by a change to
the block or to its bench, which the plan asks for, and not by a change to the
model. The runs below are ``signoff sim signoff/mux4.toml ped_model`` (and
``ron`` or ``ron_model``) on scratch builds of each variant, one ngspice run a
core, on 2026-12-26.

At sf_cold the 1.1 V sample had not settled when the enable fell. Channel 0
finds out at the previous level, 0.85 V, and MN conducts only once g exceeds out
by its threshold. The booster's top switch, a pfet_01v8 2/0.35 with about 1.1 V
between t and x, was barely above threshold there and charged g at a few
microamperes, so g took 40 ns to reach 1.3 V, and out was 0.32 mV short of the
input 1 ns before the fall and still rising by 0.13 mV/ns. The prediction
starts from a settled output and was 0.56 mV under the bench. The top switch
was widened. The following table gives the 1.1 V pedestal and the model's
error at sf_cold, and the Ron figures that the wider switch costs, since its
gate charge and overlaps on x lower the boost.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Top switch
     - Bench at 1.1 V, sf_cold (mV)
     - Model error at 1.1 V (mV)
     - ron_max at ss_hot (ohm)
     - ron_model at fs_cold (%)
     - Reading
   * - 2/0.35 (commit 124a699)
     - +1.279
     - -0.561
     - 369.6
     - 8.07
     - 20 ns
   * - 4/0.35, one finger
     - +0.974
     - -0.242
     - not run
     - not run
     - 20 ns
   * - 6/0.35, three fingers
     - +0.758
     - -0.045
     - 386.4
     - 8.95
     - 40 ns
   * - 9/0.35, three fingers
     - +0.751
     - +0.009
     - 398.3
     - 9.81
     - 20 ns

The 6 um switch is taken. It settles the sample, and the 9 um switch takes
ron_model within 0.2 % of its row at fs_cold. The Ron figures of the first row
come from ``runs/form-s-signoff.md``, section 3.

At ss_cold the model lay 0.31 mV above the bench at 0.6 and 0.85 V. The timer
is slowest there, and the dummy's lift rose 15.5 ns after the enable fell, so
at the bench's reading, 20 ns after the fall, b was at 0.487 V for a 0.6 V
input and still rising, and d was about 0.1 V under the level that CB2's charge
gives once b has reached the input, which is what the model takes. The plan's
pedestal bench reads out after the dummy's lift has ended (design review,
finding N7). The bench now reads out 40 ns after the enable falls and moves in0
at 42 ns, and the model integrates the same 40 ns. In the switching sequence of
``tests/test_hold.py`` the lift ends between 14.7 ns (ff_hot) and 29.6 ns
(ss_cold) after the fall, and the test fails a lift that ends after the
reading. With the reading moved, the 6 um top switch gave ped_model 0.172 mV at
ss_cold, where it had given 0.318 mV.

The following table gives the pedestal bench and the model at every corner
with both changes, from ``signoff sim signoff/mux4.toml ped_model`` at each
corner on commit c0d315b. The worst pedestal at 0.6 V is 0.784 mV (sf_hot),
the worst spread 0.744 mV (fs_hot) and the worst model error 0.189 mV at
1.1 V (tt_hot), so ped_model is met at every corner.

.. csv-table:: Bench and model pedestal in mV at each level, commit c0d315b
   :header: "Corner", "0.1 V", "0.35 V", "0.6 V", "0.85 V", "1.1 V", "Worst error"

   tt, +0.783 / +0.774, +0.692 / +0.690, +0.612 / +0.572, +0.582 / +0.463, +0.418 / +0.256, 0.162
   tt_cold, +0.714 / +0.710, +0.637 / +0.633, +0.494 / +0.582, +0.625 / +0.554, +0.571 / +0.489, 0.088
   tt_hot, +0.869 / +0.858, +0.798 / +0.809, +0.658 / +0.604, +0.536 / +0.382, +0.294 / +0.105, 0.189
   ss_cold, +0.663 / +0.663, +0.590 / +0.584, +0.371 / +0.543, +0.573 / +0.525, +0.543 / +0.467, 0.172
   ss_hot, +0.821 / +0.818, +0.734 / +0.745, +0.578 / +0.519, +0.459 / +0.310, +0.225 / +0.042, 0.183
   ff_cold, +0.770 / +0.760, +0.689 / +0.684, +0.633 / +0.628, +0.685 / +0.594, +0.609 / +0.535, 0.091
   ff_hot, +0.917 / +0.888, +0.855 / +0.858, +0.732 / +0.695, +0.627 / +0.476, +0.376 / +0.188, 0.188
   sf_cold, +0.891 / +0.910, +0.797 / +0.827, +0.755 / +0.767, +0.636 / +0.736, +0.759 / +0.713, 0.100
   sf_hot, +1.010 / +1.022, +0.933 / +0.958, +0.784 / +0.771, +0.708 / +0.590, +0.564 / +0.405, 0.160
   fs_cold, +0.583 / +0.550, +0.492 / +0.467, +0.405 / +0.418, +0.469 / +0.366, +0.262 / +0.125, 0.137
   fs_hot, +0.658 / +0.622, +0.574 / +0.549, +0.507 / +0.390, +0.302 / +0.132, -0.086 / -0.203, 0.170

The largest errors that remain are of two kinds. At the hot corners the model
lies 0.15 to 0.19 mV under the bench at 0.85 and 1.1 V. At ss_cold and tt_cold
it lies 0.09 to 0.17 mV over the bench at 0.6 V, where the low-threshold pass
gate of the lift has under 0.6 V of drive and stops b short of the input
(design review, finding V8), while the model takes b to the input. The lift
switch of the plan's section 1.4 (finding H2) addresses the second.

The whole sign-off of commit f38f0cf (``.ci/run`` on a clean clone, 2026-12-26)
met every row that has a bench: ron_max 386.35 ohm (ss_hot), ron_ratio 1.417
(ss_cold), ron_method 0.239 % (fs_hot), ron_model 8.95 % (fs_cold), ped_mid
0.785 mV (sf_hot), ped_spread 0.745 mV (fs_hot) and ped_model 0.189 mV
(ff_hot). The area of ``mux4`` stays 6591.8 um2, since the wider top switch
fits in the booster's row. Of the planted faults, no_dummies_mid is caught
(2.45 to 2.77 mV at 0.6 V), no_dummies_spread is now caught as well, by a
spread of 1.018 mV at sf_cold, which the later reading shows in full, and
pmos_cut escapes as before (a worst ratio of 1.390 against 1.417 at ss_cold).

10.8 Power-up and on-time
-------------------------

The plan's power-up rule (section 1.4) makes the controller hold every enable
low while vdd rises and for one off time of 50 ns after vdd is valid. The
power-up bench shows what a channel that breaks the rule needs, the case of
finding V5 of the design review. ``hydrant.benches.power_up_deck`` writes it
from ``hydrant/templates/power_up_mux4.sp`` for the sign-off netlist of
``make pex``. vdd rises from 0 to 1.2 V in 1 us with en0 following it, en0
stays high for 100 ns after vdd is valid and then falls for an off time.
Channel 0 is then used five times, 100 ns on and 50 ns off, at 0.6, 0.1,
0.35, 0.85 and 1.1 V in that order, so that the first use after power-up is
at mid-rail, the level of V5. in0 rises with vdd to 0.6 V, as do the other
inputs, so that no input junction is forward biased. Each use's pedestal is
read as in the pedestal bench, and its tracking error is out minus in0 1 ns
before its enable falls. A use counts as settled when its tracking error is
within 0.1 mV, a tenth of the ped_spread row. The rule's own case holds en0
low while vdd rises and uses channel 0 first 50 ns after vdd is valid.

The runs of this section are ``python3 -m hydrant.power_up --workers 2
--on-times 20,30,40,50,60,70,100 --recoveries 50,30,20,10,5`` on commit
dff3abb at tt, ss_cold, sf_cold, ff_hot and fs_hot, one ngspice run a core,
written to ``runs/power-up.txt``. Two runs of the same command on commit
d83e74b add to them. One, with ``--corners sf_cold --on-times ""
--recoveries 35,40,45 --out runs/power-up-sf-cold.txt``, refines the off time
at sf_cold. The other, with ``--corners
tt_cold,tt_hot,ss_hot,ff_cold,sf_hot,fs_cold --on-times 50,60 --recoveries
50,5 --out runs/power-up-other-corners.txt``, covers the other six corners.
The decks take each corner's process and temperature but not its res and cap
corners, which sign-off applies. These runs used the sign-off netlist that was
in the work tree's build when the branch began, from the same sizing and
layout code. ``make`` at commit 62281ab extracted one with the same 248
devices and 2604 capacitors, in which Magic split a few wires into 2621
resistors against 2623. On it ``tests/test_power_up.py`` gave the same
tracking errors and pedestals within 0.002 mV at tt and sf_cold.

At the end of the 100 ns with en0 high, out stands 383 mV (ff_hot) to 580 mV
(ss_cold) below the 0.6 V input, 548 mV at tt, where V5 found 498 mV on the
schematic netlist. A probe of the same deck at tt, stopped at the end of the
hold and not kept (commit c4d4335), read g at 0.485 V and phib at 0 V. MN's
gate is then 0.435 V over out, under its table threshold of 0.60 V, and MP
(pfet_01v8, table threshold 1.07 V with its source 0.6 V under its well) is
off, so out stays near 0 V as the figure says. The following table gives the
worst tracking error of the five uses that follow each off time, in mV, at
the five corners of the first run.

.. csv-table:: Worst tracking error in mV after an off time, en0 high while vdd rises, commit dff3abb
   :header: "Corner", "5 ns", "10 ns", "20 ns", "30 ns", "50 ns", "Rule, 50 ns"

   tt, -548.030, +0.001, +0.001, +0.001, +0.001, +0.001
   ss_cold, -580.584, -580.649, -128.671, +0.001, +0.001, +0.001
   sf_cold, -576.740, -576.832, -576.658, -77.605, +0.001, +0.001
   ff_hot, +0.001, +0.001, +0.001, +0.001, +0.001, +0.001
   fs_hot, +0.002, +0.001, +0.001, +0.001, +0.001, +0.001

Each error of more than 0.1 mV is the first use's, at 0.6 V, and every later
use settles. sf_cold needs the longest off time. It settles after 35 ns
(7.7 uV) and not after 30 ns, so one off time of 50 ns recovers the channel
with 15 ns to spare. At the other six corners one 50 ns off time recovers it
too, and 5 ns leaves the first use unsettled at tt_cold, ff_cold, sf_hot and
fs_cold. After 50 ns the pedestal rows are met at all 11 corners, with the
worst ped_mid 0.786 mV (sf_hot) and the worst ped_spread 0.777 mV (fs_hot),
and so they are in the rule's case, 0.812 mV (sf_hot) and 0.787 mV (fs_hot).
A shorter off time that still settles the sample raises the first pedestal.
At tt the 0.6 V pedestal is 0.836 mV after 10 ns against 0.618 mV after
50 ns, and at sf_cold 1.028 mV after 35 ns. At fs_hot 5 ns settles the sample
but gives a spread of 1.040 mV, over the row.

``tests/test_power_up.py`` runs the bench at tt and sf_cold in ``make test``.
After a 50 ns off time it asserts that ped_mid, ped_spread and the 0.1 mV
bound hold for all five uses, and after 5 ns it asserts that the first use
misses the bound. The 5 ns case stops after its first use. Measured with
``/usr/bin/time`` on commit c4d4335 with the host busy, the two runs of a
corner took 69 CPU-s at tt and 72 CPU-s at sf_cold. The same tests took 51
and 59 CPU-s under a lighter load just before that commit, and 61 s and
63 s in ``make test`` on commit 62281ab (four cores, 892.6 s for the suite).
The ramp and the 100 ns with en0 high took 20 CPU-s of each run in the probe
above.

The second table gives ped_mid, ped_spread and the worst tracking error, in
mV, of the pedestal bench with its five measured uses shortened to the
on-time given. The four early uses keep 100 ns and every off time is 50 ns.

.. csv-table:: ped_mid / ped_spread / worst tracking error in mV against the on-time, commit dff3abb
   :header: "Corner", "20 ns", "30 ns", "40 ns", "50 ns", "60 ns", "70 ns", "100 ns"

   tt, 0.545 / 0.363 / 0.000, 0.597 / 0.367 / 0.000, 0.609 / 0.365 / 0.000, 0.612 / 0.366 / 0.000, 0.612 / 0.365 / 0.000, 0.612 / 0.366 / 0.000, 0.612 / 0.365 / 0.000
   ss_cold, 0.258 / 101.917 / -194.723, 0.314 / 3.434 / -3.307, 0.352 / 0.291 / +0.005, 0.365 / 0.292 / 0.000, 0.370 / 0.292 / 0.000, 0.373 / 0.291 / 0.000, 0.374 / 0.290 / 0.000
   sf_cold, 97.996 / 97.378 / -444.533, 0.760 / 48.531 / -224.091, 0.681 / 39.542 / -64.767, 0.701 / 1.132 / -0.916, 0.727 / 0.284 / +0.012, 0.741 / 0.260 / +0.009, 0.755 / 0.254 / +0.001
   ff_hot, 0.688 / 0.545 / 0.000, 0.719 / 0.546 / 0.000, 0.723 / 0.545 / 0.000, 0.723 / 0.544 / 0.000, 0.723 / 0.543 / 0.000, 0.724 / 0.543 / 0.000, 0.724 / 0.542 / 0.000
   fs_hot, 0.478 / 0.747 / +0.001, 0.503 / 0.748 / 0.000, 0.506 / 0.748 / 0.000, 0.507 / 0.748 / 0.000, 0.507 / 0.747 / 0.000, 0.507 / 0.746 / 0.000, 0.507 / 0.745 / 0.000

The shortest on-time that meets ped_mid, ped_spread and the 0.1 mV bound at
all five corners is 60 ns, and not the 50 ns that V6 suggested. The 1.1 V
use at sf_cold sets it, with out 0.916 mV under the input after 50 ns on.
ss_cold needs 40 ns, and tt, ff_hot and fs_hot 20 ns. Where the 0.6 V sample
settles, its pedestal moves with the on-time by at most 0.116 mV between 20
and 100 ns (ss_cold), the dependence that V6 found. At the other six corners
every item is met with 50 and 60 ns on.

The 100 ns column repeats the pedestal bench. It lies within 0.001 mV of the
sign-off's figures of section 10.7 (commit c0d315b, the same circuit) at tt,
sf_cold and fs_hot, and within 0.003 mV at ss_cold and 0.011 mV at ff_hot,
the two of the five corners whose res and cap corners are not typical. The
reading of the power-up deck, whose measure lines the on-time deck shares, is
checked in ``tests/test_power_up.py`` on a deck whose out is driven by a
source to known tracking errors and pedestals, where a swapped sign or reading
time fails.
Two points were run again with a maximum step of 0.2 ns in place of 1 ns,
from the decks of commit d83e74b with the step changed by hand, which are not
kept. The 1.1 V use at sf_cold after 50 ns on read -0.925 mV against
-0.916 mV, and the first use at sf_cold after a 30 ns off time -77.97 mV
against -77.61 mV.

10.9 Release
------------

Form S leaves the dummy's gate d boosted through the hold. A channel that had
held 1.2 V kept d near 2.2 V, so that DN's oxide saw up to 2.19 V while another
channel drove out to 0 V (design review, finding V1). The block now releases
every held dummy while another channel drives out. CB2's bottom plate b is
reset to vss, and d, the join and the top charge are left alone, so that d and
t fall by the input to about VDD (finding H1). The following table lists the
parts that the release adds to each channel's dummy booster.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - Devices
     - Role
   * - Release hold
     - nfet_01v8 2/0.15, gate on phidb, drain on b
     - joins the stack to b once the channel is off
   * - Release inputs
     - four nfet_01v8 2/0.15 in parallel, gates on the other three
       channels' enables and on ``rel``
     - conduct while another channel of the group, or of the tile through
       ``rel``, drives out
   * - Release lift
     - nfet_01v8 2/0.15, gate on liftb, source on vss
     - holds the stack open through the lift, so that a release starts only
       after the channel's own lift has ended

The release inputs are four parallel devices in each channel rather than one
device on a release signal made in ``mux4``. The parallel form needs no logic
gate, so it adds no PMOS, n-well or ring and no gate delay. Each channel takes
the other three enables and ``rel`` on ports of its own, and ``mux4`` runs a
met2 line of each enable and of ``rel`` under the channels, to which every
channel's enable and release inputs drop. b never exceeds vdd, so the stack has
no cascode. ``rel`` is a port of ``mux4`` (plan, section 1.3), and the benches
of ``mux4`` alone hold it at vss through a 0 V source.

The device on liftb sits at the foot of the stack. With it on top, the stack's
middle nodes were joined to b at the lift's end and pulled b down by their
share of its capacitance. On the schematic of ``mux4`` at ss_cold b then ended
the lift at 1.042 V for a 1.1 V input, against 1.101 V with the device at the
foot, and in the channel's schematic transient of
``tests/test_dummy_booster.py`` at tt d lay 57 mV under the charge model at
1.1 V, against the test's 20 mV. The stack's middle node r keeps the previous
hold's level while the channel tracks and meets b at the next turn-off, before
the lift. A device that emptied r on phid moved the pedestal bench's levels at
tt by under 4 uV (builds of commits 9e555a0 and 2c81e3b), so it is not
drawn. On the schematic at ss_cold b falls from 1.10 V through half of it
0.58 ns after another enable starts to rise, and under 10 mV after 1.55 ns.

``tests/test_release.py`` runs one transient of the extracted ``mux4`` at each
of tt, ss_cold and ff_hot. Channel 1 samples 0.1 V after a hold of its own,
then after channel 0 has held 1.1 V and been released by channel 1's enable,
then after channel 0 has held 1.1 V again and been released by a ``rel`` pulse
with every enable low. Each pedestal is read as the bench reads it. The
pedestal after a release may differ from the one without the preceding hold by
less than 0.16 mV. A level sampled right after another channel has held out at
the opposite rail moves the spread by that difference, and the spread row has
1 mV - 0.834 mV = 0.166 mV left at its worst corner (fs_hot in the sign-off of
the merged channel, section 10.11; 0.812 mV in the table below). The
following table gives the figures of the run of commit 14f9563
(``python -m pytest -s tests/test_release.py``). A run takes 42 CPU-s at tt
on the shared host, where the SOA sequence takes 52 CPU-s.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - DN's oxide, largest (V)
     - Channel 1 without the preceding hold (mV)
     - After a release by its enable (mV)
     - After a release by ``rel`` (mV)
     - Lift's end after the fall (ns)
   * - tt
     - 1.128
     - +0.802
     - +0.765
     - +0.765
     - 21.39
   * - ss_cold
     - 1.135
     - +0.650
     - +0.654
     - +0.655
     - 30.48
   * - ff_hot
     - 1.109
     - +0.952
     - +0.897
     - +0.897
     - 15.96

A released d settles at 1.09 to 1.11 V, and DN's largest oxide voltage over
the run comes at channel 0's own lift with out at 1.1 V. In the last case of
the run channel 1 is enabled 5 ns after channel 0's fall, inside channel 0's
lift. b then stays on the input until the lift has ended and is reset 0.36 to
0.46 ns after it. Until then out is driven to 0.1 V while d is boosted, and
DN's oxide sees 2.02 to 2.03 V. The release cannot remove this, so the
controller must keep the plan's 50 ns between a channel's fall and the next
rise, which the datasheet is to state.

The switching sequence of the SOA check adds a ``rel`` pulse from 1440 to
1460 ns while channel 1 holds 1.2 V with every enable low, and channel 2 then
drives out to 0 V again. The sequence is 1570 ns long, against 1450 ns.
``make soa`` on commit 9e555a0, whose design is that of commit 14f9563,
finds gate-source, gate-drain and drain-source within 1.95 V at every corner
(worst 1.837, 1.848 and 1.844 V, at sf_cold, in channel 1's and channel 0's
timers), where DN's gate had reached 2.190 V (``runs/soa-report.txt``). The
gate-bulk rule now fails at tt_cold, ss_cold, sf_cold and fs_cold only, up to
2.138 V at the booster's gate set at sf_cold. At fs_cold channel 1's DN is
counted off at 2.019 V at the instant channel 0's enable releases it, before
channel 0 has pulled out down. The junction rules fail at every corner, as
before. The t well's vdd junction is forward biased by up to 0.692 V as CB2
first charges, and the timer's drain junction by up to 0.652 V (findings V3
and V4).

The following table gives the pedestal and Ron benches before the release
(commit f38f0cf) and after it (commit 14f9563), from ``signoff sim
signoff/mux4.toml pedestal`` and ``ron`` at each corner on the sign-off
netlist of each build, one ngspice run a core. Every row is still met.

.. csv-table:: Bench figures before / after the release
   :header: "Corner", "ped_mid (mV)", "ped_spread (mV)", "Pedestal at 1.1 V (mV)", "ron_max (ohm)", "ron_ratio", "ron_method (%)"

   tt, 0.612 / 0.582, 0.365 / 0.414, +0.418 / +0.366, 301.8 / 317.0, 1.199 / 1.236, 0.093 / 0.093
   ss_cold, 0.371 / 0.349, 0.292 / 0.314, +0.543 / +0.510, 341.1 / 345.3, 1.417 / 1.408, 0.092 / 0.092
   sf_cold, 0.755 / 0.737, 0.254 / 0.318, +0.759 / +0.728, 242.6 / 254.1, 1.204 / 1.233, 0.092 / 0.093
   fs_hot, 0.507 / 0.461, 0.744 / 0.812, -0.086 / -0.164, 370.1 / 374.5, 1.189 / 1.186, 0.239 / 0.239
   ff_hot, 0.732 / 0.710, 0.541 / 0.604, +0.376 / +0.308, 283.3 / 287.8, 1.105 / 1.103, 0.117 / 0.117

The pedestal at the upper levels fell by 0.02 to 0.08 mV and the spread grew
by up to 0.068 mV (fs_hot, 0.812 mV). In the extracted ``mux4`` the wiring of
d grew from 8.96 to 11.08 fF and that of t from 10.20 to 10.75 fF, since the
wires of d and y now cross the release stack. The cause of the pedestal's
change was not separated further. ped_model stays met at the five corners:
0.152, 0.180, 0.156, 0.146 and 0.167 mV at tt, ss_cold, sf_cold, fs_hot and
ff_hot (``signoff sim signoff/mux4.toml ped_model``, commit 14f9563), against
0.162, 0.172, 0.100, 0.170 and 0.188 mV in section 10.7.

ron_max rose by 4.2 to 15.2 ohm in the benches. About 4.7 ohm of it is the
longer out bus. Each channel is 3.7 um wider, and the resistance from channel
0's MN to the out port of the extracted netlist rose from 48.9 to 53.6 ohm. The
rest, at tt and sf_cold, is the bench's tolerance. In the Ron deck at tt before
the change, channel 0's boosted gate drooped by 1.7 mV over the ramp, and by
26.5 mV after it. With reltol 1e-5 in place of the bench's 1e-4, both decks
give the larger droop (2.0708 and 2.0712 V 45 us into the ramp), and ron_max
before and after the change is 312.6 and 317.0 ohm at tt, and 249.6 and
254.1 ohm at sf_cold (scratch copies of the sign-off's decks of both builds).
The bench's ron_max before the change thus lay 10.8 and 7.0 ohm low for its
tolerance alone, and the change adds 4.4 and 4.5 ohm. The other six corners
were not run after the change.

The release adds 127.7 um2 to the dummy booster (387.2 against 259.5 um2) and
306.8 um2 to a channel (1933.4 against 1626.6 um2), and ``mux4`` takes
8123.4 um2 against 6591.8 um2, of which the lines of the enables and ``rel``
under the channels are 2.4 um of its height (``signoff run signoff/mux4.toml
--only drc,lvs,pex`` on commit 14f9563, which passes DRC, LVS and extraction
for every cell).

10.10 Timer
-----------

The first timer of form S pulled slow and ends down through long NMOS
devices (nfet_01v8 0.42/8 and 0.42/10) whose gates carried the edges that
start each delay. As such a gate switched, its channel charge and gate-drain
overlap went onto the output, so both outputs were kicked past the rails at
every edge (design review, finding V3). In scratch runs of one channel's
schematic (``netlist/channel.spice`` of commit d3c9332) at every corner, with
the input at 0 and 0.6 V, ends reached -0.766 V and slow 1.826 V (sf_hot).

Each slow edge is now a current-starved pull-down. A short switch (nfet_01v8
0.42/0.15) on the edge's input sinks into a tail (nfet_01v8 0.42/4) whose
gate is tied to vdd, and the slow node carries a MOS capacitor of its own to
vss (nfet_01v8 2.5/1 on slow and 3.75/1 on ends). No switching gate lies over
a long channel, and the switch's overlap is small against the capacitor, so
the input edge hardly reaches the output. The tail sets the current, so the
delay still follows the booster's NMOS pull-down of g over the skew corners.
The two switches share one tail, because ends starts to fall only once slow
is close to ground, and a second tail would have widened the timer, and every
channel with it, by 4.9 um. The NAND's PMOS on ends is 0.42 um wide, so that
liftb rises only once ends is well down. With it 1 um wide (commit ed142c7)
ped_model gave a bench pedestal 0.085 mV lower than before at sf_cold and
0.85 V. Scratch runs of its deck on the extracted netlists, which are not
kept, showed the lift 1.5 ns shorter than the first timer's there, and b
67 mV short of the input at the lift's end against 41 mV before. In the same scratch
runs on the netlist of commit 1c5e1c2 every timer node stays between -0.108
and 1.374 V.

The timer is drawn in one NMOS row, with the tail and both capacitors under
no PMOS. The tail's gate rises on met1 through the gap in the PMOS row to the
vdd rail, and the n-well's tap stands in that gap, so that every PMOS lies
within the latch-up distance of it. The switches' sources meet the tail's
drain on a rail of their own under the row. The timer is 21.2 um wide and
306.8 um2, against 22.7 um and 294.8 um2, so a channel is 1581.7 um2 and
``mux4`` 6410.8 um2, against 6591.8 um2 before. DRC and LVS pass for every
cell under ``signoff run signoff/mux4.toml --only drc,lvs`` on commit 1c5e1c2.

The following table gives channel 0's edges and the timer's junctions in the
switching sequence of the SOA check on the extracted ``mux4``, from ``make
soa`` on commit c0d315b (before) and 1c5e1c2 (after). phidb through half of
vdd and the lift's length are read at the first turn-off, and the lift's end
is the latest of the three, read as ``tests/test_hold.py`` reads it. The
junction is the largest forward bias of a source or drain junction of any
timer device in the four channels. These readings were taken from the runs'
raw files by scratch scripts on the functions of ``hydrant.hold``, which are
not kept.

.. csv-table:: Timer edges in ns and junction in V, before / after
   :header: "Corner", "phidb", "Lift length", "Lift end", "Junction"

   tt, 8.88 / 7.74, 9.10 / 11.21, 20.86 / 22.18, 0.588 / 0.115
   tt_cold, 9.60 / 7.88, 9.71 / 11.05, 22.44 / 22.23, 0.624 / 0.158
   tt_hot, 8.32 / 7.36, 8.47 / 11.46, 19.53 / 22.20, 0.552 / 0.073
   ss_cold, 12.79 / 10.84, 12.83 / 15.65, 29.59 / 30.69, 0.637 / 0.172
   ss_hot, 10.61 / 9.92, 10.87 / 15.30, 24.78 / 29.13, 0.569 / 0.096
   ff_cold, 7.31 / 5.95, 7.42 / 8.15, 17.27 / 16.74, 0.607 / 0.137
   ff_hot, 6.56 / 5.57, 6.65 / 8.90, 15.50 / 17.38, 0.531 / 0.042
   sf_cold, 11.30 / 7.82, 11.24 / 14.44, 25.91 / 26.76, 0.653 / 0.135
   sf_hot, 8.87 / 6.89, 9.38 / 11.67, 20.90 / 21.98, 0.607 / 0.069
   fs_cold, 8.97 / 9.36, 8.73 / 11.96, 20.81 / 24.43, 0.562 / 0.173
   fs_hot, 7.95 / 8.26, 7.70 / 13.12, 18.51 / 25.02, 0.477 / 0.061

No timer device fails a rule of the SOA check at any corner
(``runs/soa-report.txt``). The worst junction is the lift inverter's NMOS at
fs_cold, where lift dips to -0.173 V, and the worst timer drain-source voltage
is 1.371 V (ss_cold), where end_p had 1.846 V (sf_cold). phidb now rises 0.7
to 3.5 ns earlier at nine corners and 0.3 to 0.4 ns later at fs_cold and
fs_hot. DN still turns on after MN has closed, at ff_hot 3.02 ns after (4.07
ns before) and at ss_cold 8.10 ns after (10.69 ns before), the smallest gaps
over the turn-offs, read as ``tests/test_hold.py`` reads them. The lift is
longer than the first timer's at every corner and ends 16.7 ns (ff_cold) to
30.7 ns (ss_cold) after the enable falls, before the pedestal's reading at
40 ns. On the schematic the model's phid, lift and release now lie within
7 % of ngspice at tt, so the three listed misses of ``tests/test_transient.py``
on the timer are removed. The pull-down's loss stays a listed miss (0.30 fC in
ngspice, -0.08 fC in the model).

The pedestal rows were measured again on the extracted ``mux4`` of commit
1c5e1c2 (``make`` and ``make pex``), with ``signoff sim signoff/mux4.toml
pedestal`` and ``ped_model`` at five corners, one ngspice run a core. The
following table gives the bench and the model in mV at each level, with the
figures of section 10.7 (commit c0d315b) above them.

.. csv-table:: Bench and model pedestal in mV at each level, before and after the rebuilt timer
   :header: "Corner", "Commit", "0.1 V", "0.35 V", "0.6 V", "0.85 V", "1.1 V", "Worst error"

   tt, c0d315b, +0.783 / +0.774, +0.692 / +0.690, +0.612 / +0.572, +0.582 / +0.463, +0.418 / +0.256, 0.162
   tt, 1c5e1c2, +0.779 / +0.773, +0.686 / +0.689, +0.616 / +0.569, +0.571 / +0.456, +0.401 / +0.233, 0.168
   ss_cold, c0d315b, +0.663 / +0.663, +0.590 / +0.584, +0.371 / +0.543, +0.573 / +0.525, +0.543 / +0.467, 0.172
   ss_cold, 1c5e1c2, +0.662 / +0.662, +0.583 / +0.582, +0.381 / +0.540, +0.573 / +0.521, +0.530 / +0.462, 0.159
   sf_cold, c0d315b, +0.891 / +0.910, +0.797 / +0.827, +0.755 / +0.767, +0.636 / +0.736, +0.759 / +0.713, 0.100
   sf_cold, 1c5e1c2, +0.888 / +0.910, +0.796 / +0.826, +0.759 / +0.766, +0.666 / +0.734, +0.741 / +0.709, 0.068
   fs_hot, c0d315b, +0.658 / +0.622, +0.574 / +0.549, +0.507 / +0.390, +0.302 / +0.132, -0.086 / -0.203, 0.170
   fs_hot, 1c5e1c2, +0.658 / +0.609, +0.571 / +0.535, +0.492 / +0.372, +0.275 / +0.101, -0.122 / -0.242, 0.174
   ff_hot, c0d315b, +0.917 / +0.888, +0.855 / +0.858, +0.732 / +0.695, +0.627 / +0.476, +0.376 / +0.188, 0.188
   ff_hot, 1c5e1c2, +0.916 / +0.886, +0.851 / +0.855, +0.721 / +0.690, +0.606 / +0.460, +0.348 / +0.161, 0.187

Every row is met at these corners. The pedestal bench gives the same bench
figures, with ped_mid at most 0.759 mV (sf_cold) and ped_spread at most
0.780 mV (fs_hot), against 0.755 and 0.744 mV at the same corners before.
The worst model error is 0.187 mV (ff_hot), against 0.188 mV. The bench at
sf_cold and 0.85 V rose by 0.030 mV, towards the model. Elsewhere the bench
moved by at most 0.036 mV (fs_hot at 1.1 V) and the model by at most
0.039 mV, in the same sense. ``signoff sim signoff/mux4.toml ron`` on the
same build gives ron_max 385.5 ohm, a ratio of 1.218 and ron_method 0.093 %
at ss_hot (386.4 ohm in section 10.7), and 340.6 ohm, a ratio of 1.418 and
0.092 % at ss_cold, so the Ron rows are met. The other six corners of the
pedestal rows were not run again.

10.11 The channel with the release and the rebuilt timer
---------------------------------------------------------

Sections 10.9 and 10.10 were measured on branches that each held one of the
two changes. The merged channel was taken through the whole sign-off in the
``.ci/run`` of commit 427a23c on a clean clone (``runs/signoff-table.md``).
Every row with a bench is met at every corner: ron_max 390.72 ohm (ss_hot),
ron_ratio 1.409 (ss_cold), ron_method 0.239 % (fs_hot), ron_model 8.79 %
(fs_cold), ped_mid 0.767 mV (sf_hot), ped_spread 0.834 mV (fs_hot) and
ped_model 0.177 mV (tt_hot). ``mux4`` is 8295.3 um2. Of the planted faults,
no_dummies_mid is caught (2.45 to 2.77 mV at 0.6 V) and no_dummies_spread is
caught by 1.020 mV at sf_cold, 20 uV past the row, so a later change of the
channel can let it escape again. pmos_cut escapes, with a worst ratio of
1.382 against 1.409 at ss_cold.
