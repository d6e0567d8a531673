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
