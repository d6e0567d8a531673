=========================
Design review of the plan
=========================

1 Review
========

This document keeps the project's record of the design review of the plan for
``mux4``. The review was made once on the plan, before any design work, by
reviewers who each hunted one kind of failure across the whole design: ordinary
operation (O), limits, errors and mode changes (L), and the budgets (B). Each
finding changed the plan or was kept with a stated reason, and no requirement
was eased. Where a finding was raised under more than one kind, the other ids
are given in parentheses.

Built today are the layout primitives (fet, MOS capacitor, well tap, guard
ring, route), the cells ``switch``, ``booster``, ``driver``, ``channel`` and
``mux4`` with their xschem schematics and LVS netlists, the lookup tables of
every corner, the Ron and pedestal predictions with the booster's Vgs, the
first part of the candidate study (``doc/study.rst``), the sign-off benches
``ron``, ``ron_model``, ``pedestal`` and ``ped_model`` on the extracted
``mux4``, the planted faults pmos_cut, no_dummies_mid and no_dummies_spread,
and the safe-operating-area check. The boosted dummy of form S (cells
``dummy_booster`` and ``timer``, and the booster's gate set) is drawn and
passes DRC, LVS and extraction, with its study, pedestal model and tests, and
``mux4`` is signed off on Magic's netlist with vss joined into one node
(section 11).
Every other test or run named below is not built yet and stands as an open
row in ``signoff/pending``.

2 Findings
==========

The findings, the changes made to the plan and the test or run that the plan
requires for each are listed in the following table. Sections cited are those
of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 8 34 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - B1 (L3, O3)
     - With DN driven by the plain phase (0 to 1.2 V), DN has no channel
       above an output of about 0.55 V, while MN still releases its charge.
       A boosted MN of 6/0.15 with MP 12/0.35 and DP 6/0.35 gave a pedestal
       from +0.18 mV at 0.1 V to -1.20 mV at 1.1 V at ss_cold, a spread of
       1.38 mV (1.60 mV at tt, 1.78 mV at ff_hot). Every Wn that meets Ron
       gave 1.1 to 1.5 mV, against the specification's ped_spread row, at
       most 1 mV. An ideal boosted DN gate brought the spread down to 0.07 to
       0.2 mV.
     - high
     - DN is boosted to about out + VDD while the channel is off, as a
       solver choice in two forms (section 1.2). A booster referenced to out
       has its bottom plate precharged to the input, because charging it
       from out would take 3 to 6 mV from the hold capacitor.
     - The pedestal bench runs at every corner after extraction and
       measures the plain-phase DN of today's ``mux4``: a spread of 1.06 to
       1.29 mV and a mid-rail pedestal of 1.87 to 2.42 mV where the channel
       settles (``runs/signoff-table.md``, ``doc/study.rst`` section 9). Both
       rows stay open (mux4:spec:ped_spread and mux4:spec:ped_mid) until the
       boosted DN is built. The study's table of boosted forms is not built
       yet.
   * - B2
     - Interleaved source and drain strips with met1 on each strip couple
       about 0.16 fF/um of finger width at L = 0.15 um and 0.11 fF/um at
       L = 0.35 um. MN at 6 um with MP at 12 um gives 2.3 fF, which is
       58.8 dB into 2 pF, against the specification's isolation row, at
       least 60 dB at 10 MHz. The plan's off-state model had no such term.
     - high
     - Strip coupling is a term of the isolation estimate (section 3.2). A
       T-switch and li1-only strips are solver choices, and the pedestal is
       predicted for split devices.
     - A pytest case comparing the estimate with an AC run of one extracted
       channel, and the isolation bench at every corner after extraction.
       The extraction of ``switch`` exists, and its in-to-out wiring
       capacitance can be read from it. The isolation estimate and the bench
       are not built yet, pending row mux4:spec:isolation.
   * - B3
     - With a 120 fF MOS capacitor as CB and MN 6/0.15 at ss_cold, the
       boosted Vgs is 1.12 V at a 0 V input and 1.06 V at 1.2 V (0.995 V
       with 4 fF of wiring). A model with a constant Vgs is 6 to 11 % off at
       the 0 V end, against the specification's ron_model row, at most 10 %.
     - medium
     - The gate-node capacitance is split into a part referred to the input
       and a part referred to ground (section 3.2). CB is sized at a 1.2 V
       input at ss_cold.
     - ``tests/test_booster_transient.py`` compares the model's Vgs with a
       transient of the extracted ``mux4`` at ss_cold, at 0 V and 1.2 V
       (1.111 against 1.098 V and 1.006 against 1.016 V in the run of
       ``runs/test-figures.txt``), and from a power-up with CB empty. The
       sign-off's ron_model row holds the prediction to the ron bench at every
       corner (``runs/signoff-table.md``).
   * - B4 (L4, O2)
     - A booster PMOS between t_k and g_k with its n-well on vdd is forward
       biased by 1.2 V when t_k reaches 2.4 V at a 1.2 V input. The boost
       clamps near 1.7 V and MN's Vgs falls to about 0.5 V. Ron at 5.2/10.4
       um rose to 834 ohm at ss_hot and 916 ohm at ss_cold (ratio 3.0),
       against the specification's ron_max row, at most 500 ohm. An n+ guard
       ring inside MP's own well would also act as its tap and hide a dropped
       well tap.
     - high
     - Booster PMOS wells are tied to t_k, and guard rings are drawn in wells
       of their own (section 1.2). The well-tap check is keyed on each
       device's bulk net from the schematic (section 4.3).
     - The booster's three PMOS devices sit in an n-well of their own, tied to
       t by its tap and spaced from the vdd wells and rings, which the LVS of
       ``booster`` and ``tests/test_layout_channel.py`` (one tap in the t
       well, none on vdd) cover. The ron bench takes Ron up to 1.2 V after
       extraction at every corner (``runs/signoff-table.md``). The well-tap
       check, its ring-in-well case and the no_well_tap fault are not built
       yet, pending rows hydrant:check:well_tap and hydrant:fault:no_well_tap.
   * - B5 (L3)
     - Without dummies the mid-rail pedestal was -1.27, -1.55 and -1.45 mV
       (tt, ss_cold, ff_hot), which is inside the specification's ped_mid
       row, at most 2 mV in magnitude. The no_dummies_mid fault therefore
       escapes. With the boosted NMOS, cutting the PMOS lowers the ratio
       (1.45 to 1.29 at ss_hot) because the 1.2 V end is the denominator, and
       the pmos_cut fault escapes as well.
     - medium
     - No change to the design, which is not weakened to make a fault
       visible. Both faults stay as entries and are listed as misses with
       their measured figures while they escape (section 4.4).
     - The faults check of sign-off and the misses listed in
       ``signoff/pending``. The faults pmos_cut and no_dummies_mid are
       expected to escape and will stay listed as misses once built. Not
       built yet.
   * - L1 (O1)
     - An off channel with an LVT PMOS 20/0.35 (gate at vdd) and its input at
       1.2 V gave 22.7 dB of isolation at ff_hot and 15.1 dB at fs_hot,
       against 92 to 103 dB at 0.6 V and 61.5 dB for the LVT NMOS alone at
       0 V. pfet_01v8_lvt at L = 0.35 um leaks 274 nA/um at ff_hot and
       577 nA/um at fs_hot at Vsg = 0, against 1.5 to 4.4 pA/um for
       pfet_01v8. A bench at 0.6 V alone, or an estimate from capacitance
       alone, would pass.
     - high
     - The isolation bench drives each input at 0, 0.6 and 1.2 V. The
       estimate takes the off conductance from the tables, and a standard
       PMOS or none are solver choices (section 1.2).
     - The study's off-current table and its conductance bound on isolation
       at the hot corners (``doc/study.rst``, sections 3 and 5) cover the
       leakage of each PMOS flavour. The isolation bench at twelve points at
       every corner after extraction, and a pytest case of the estimate
       against one AC run at 1.2 V and 85 C, are not built yet, pending row
       mux4:spec:isolation.
   * - L2 (O1)
     - A boosted 10/0.15 NMOS with an LVT PMOS 20/0.35, three off channels
       and a 10 kohm load. Every off LVT PMOS leaks into out near 1.2 V, and
       the load-resistor Ron differs from the direct current by 2.1 to 15.7 %
       at fs_hot, against the specification's ron_method row, at most 1 %.
       A held 1.1 V sample drooped 0.31 mV/ns at ff_hot and 0.95 mV/ns at
       fs_hot, which is 6 to 19 mV inside a 20 ns pedestal window.
     - high
     - Leakage counts in the device choice, with pfet_01v8 and nfet_01v8
       added as candidates. Every bench states the levels of the inputs that
       it does not drive, and the hold droop is reported (section 3.2).
     - The study's off-current table and its hold droop column at the hot
       corners (``doc/study.rst``, sections 3 and 5) cover the device choice.
       The ron bench holds the three off channels of ``mux4`` at 0.6 V and
       meets the ron_method row at every corner after extraction, at most
       0.093 % (``runs/signoff-table.md``). The droop figure in the datasheet
       is not built yet, pending row hydrant:datasheet.
   * - L5 (O4)
     - At a 1.2 V input MN's gate-to-bulk voltage is 2.3 to 2.4 V, and a
       1.95 V rule on every terminal pair would reject the intended circuit.
       A 1/0.15 cascode and pull-down reach 2.17 V drain-source while
       conducting at turn-off, which is real hot-carrier stress.
     - medium
     - The limit of 1.95 V applies per terminal pair, with gate-bulk counted
       only while the channel is off, and any junction forward biased by
       more than 0.3 V is flagged, which also catches B4. The cascode edge is
       slowed, or a thick-oxide cascode is used (section 1.2).
     - The cascode is 4/0.15 and the pull-down 0.42/1, so the cascode's
       source stays near a threshold under vdd while the gate falls. The
       safe-operating-area check (``tests/test_soa_mux4.py``, every corner of
       the extracted ``mux4``, planted cases in ``tests/test_soa.py``) finds
       at most 1.74 V drain-source, on a cascode at ss_cold, in the run of
       ``runs/soa-report.txt``. Its
       gate-bulk rule fails at the cold corners (section 6), a listed miss and
       open row hydrant:check:soa.
   * - R1
     - DN's gate charged by a booster whose bottom plate sits on out. Out
       supplies both the electrons of DN's channel and the positive charge
       of its gate, so DN absorbs nothing of MN's charge. A probe at tt with
       an ideal 200 fF CB2 gave -2.76, -3.52 and -4.23 mV at 0.1, 0.6 and
       1.1 V with the bottom plate on out, against -0.01, -0.09 and -0.13 mV
       with it on in_k.
     - high
     - DN's gate is charged from a capacitor whose bottom plate sits on in_k
       at turn-off, DN turns on after MN's channel has closed, and d_k floats
       once DN is on (section 1.2, forms S and H).
     - The pedestal bench (``benches/pedestal.sp``, every corner of the
       extracted ``mux4``) and ``ped_model`` are built and measure the
       plain-phase DN today. ``tests/test_pedestal.py`` holds the prediction
       to transients of the switch core with ideal gate edges, as in the
       probe, with DN held off and switched after MN (-2.800 and -3.875 mV held
       off, -0.147 and -2.537 mV switched, at 0.1 and 1.1 V, in the run of
       ``runs/test-figures.txt``). Forms S and H are not built yet.
   * - Corner note
     - When measured, the kit's fs section gives a slow NMOS and a fast PMOS
       (PMOS leakage 577 nA/um at fs_hot against about 280 nA/um at ff_hot),
       opposite to the comment at the head of its library file.
     - not rated
     - Skew corners are named by what was measured in the study (section 2).
     - The study's off-current table (``doc/study.rst``, section 5) shows
       the fs section's PMOS as the leakiest and the sf section's NMOS as the
       leakier of the two skews.

3 Parts found sound
===================

The reviewers found the lookup-table ranges, the two-reference load-resistor
scheme and the CI time sound (about 190 ngspice runs, 10 minutes on 8 cores and
25 to 30 minutes on 2). They also found margin in the mismatch (about 0.01 to
0.04 mV sigma against the specification's ped_mismatch row, at most 0.3 mV), in
the Ron ratio with a boosted gate (about 1.4) and in CB's capacitance density
(7.2 fF/um2 with the bottom plate at 1.2 V). The first enable after power-up
with CB uncharged was not simulated. Every transient bench therefore starts
with all enables low, and the long form adds a power-up case (section 4.1).

4 Second review of the plan
===========================

A second reading of the plan and the specification found two cases, listed
in the following table. Both held for the plan as written. Each rule below is
part of the description of its part, and a case whose part is not built stands
as a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 12

   * - Case
     - Failing case
     - Rule for the part
     - Pending row
   * - 1
     - In the shared-booster form, MN's booster hands its top plate to d_k at
       turn-off. While d_k stays boosted, CB cannot be recharged from the
       supply, and each use loses charge to g_k. With 120 fF and 1.06 V of
       Vgs at a 1.2 V input, successive uses fall to about 0.59 V and Ron
       passes 500 ohm. Every bench of the plan precharges and measures a
       channel's first use, so all rows would pass.
     - After the hand-over, d_k is isolated from t_k and CB is recharged
       while the channel is off. The ron and pedestal figures are taken on
       a channel's fifth consecutive use at the shortest off time that the
       datasheet allows. The ron bench does so with 50 ns off between uses.
       With a 1 um top charge, the first ``mux4`` did not refill CB in 50 ns
       at ss_cold, so its fifth use had less Vgs than its first and the
       ron_model row missed there. The top charge is 2 um now. The pedestal
       bench and the shared form are not built yet.
     - hydrant:case:booster_fifth_use
   * - 2
     - The safe-operating-area sequence keeps out following one input. When
       channel 0 leaves out at 0 V and channel 1 is then enabled at 1.2 V,
       g_1 heads for about 2.3 V while out is still near 0 V, which puts
       more than 1.95 V across MN1's gate and out. In reverse, a boosted d_1
       held near 2.3 V sees out driven to 0 V by channel 0.
     - The check adds a two-channel sequence: hold 0 V, enable another
       channel at 1.2 V, open it, then enable the first at 0 V, with in1
       kept at 1.2 V, and it checks the devices of every channel. The check
       is built so, and every gate-drain voltage stays at or under 1.32 V in
       the run of ``runs/soa-report.txt``.
     - none

5 Ron of the extracted switch core
==================================

The Ron probe (``tests/test_ron_probe.py``, one ngspice run at tt and 27 C)
drives the ``switch`` extracted by ``signoff extract`` with an ideal gate at
vin + 1.2 V, at a 0 V input. With MN at 9 um in three 3 um fingers, the CI run
recorded in ``runs/ron-probe.txt`` gave 179.8 ohm, against 175.8 ohm by hand
from the textbook equation (Fundamentals of Electronic Circuits, section 3.5,
equation 3.5.1) with the model card's kp and Vth and the kit's 185 ohm per
n-diffusion contact. The same deck on the schematic netlist gave 129.9 ohm.
Two causes of the difference bear on the Ron budget:

* The kit's model treats MN drawn as one device with three fingers (nf = 3)
  differently from the three single-finger devices that Magic extracts, and
  gives the first a lower Ron. A simulation of the schematic netlist is
  therefore optimistic, and the tool's prediction is made per drawn finger,
  on the extracted form.
* The kit's Magic rules give 185 ohm per n-diffusion contact and 585 ohm per
  p-diffusion contact, so the contact count of each strip is a term of the Ron
  prediction, most of all for the PMOS.

6 Gate-bulk voltage of the boosted devices
==========================================

The safe-operating-area check counts gate-bulk voltage from the moment a
device's gate falls below its constant-current threshold. Every NMOS whose gate
is the boosted node (MN, the bottom switch and the gate keep) has its bulk on
vss and its channel at the input. At a 1.2 V input it turns off with its gate
at 1.2 V plus its threshold at 1.2 V of body bias, which is 0.79 to 0.82 V for
nfet_01v8_lvt and more for nfet_01v8 at the cold corners. The check therefore
finds gate-bulk voltages up to 2.14 V (the gate keep at ss_cold, in the run of
``runs/soa-report.txt``) against the 1.95 V of architecture section 4.3, at
the five cold corners, and none at the hot ones. No width or drive of a thin-oxide NMOS on the substrate avoids it,
because the threshold at that instant sets the gate voltage. At that instant
the surface under the gate is still near the channel's potential, so the oxide
sees about the gate-source voltage, but the rule as written counts the full
gate-bulk voltage. The items stay as listed misses in
``tests/test_soa_mux4.py`` and as the open row hydrant:check:soa, until the
rule's definition of an off channel, or the device, is decided.

7 Booster turn-on at the slow-PMOS cold corners
===============================================

The pedestal bench uses channel 0 every 150 ns, 100 ns on and 50 ns off, as
the datasheet will allow. At sf_cold (fast NMOS, slow PMOS, -40 C) the channel
does not track. out reaches only 0.54 V of a 0.6 V input at the end of the
100 ns track, and the bench's pedestal figures there (19.7 mV at 0.6 V) are
the rest of the input step, not charge injection. At ss_cold the 1.1 V sample
stops 1.1 mV short of the input. A transient of the extracted ``mux4`` at
sf_cold shows two symptoms, both at the booster's PMOS devices.

* After turn-off, x is kicked about 0.16 V below ground and the gate hold
  (pfet_01v8 0.42/1) raises it only slowly. The top switch therefore stays on
  through the off time, and the pull-down drains the top plate through it
  while the top charge refills it. t reaches only 1.15 V of 1.2 V in the
  50 ns off time.
* At turn-on, g rises through the top switch (pfet_01v8 0.5/0.35), whose
  Vsg of about 1.1 V is little above its threshold at -40 C on the slow PMOS
  section. g takes about 100 ns to reach its boosted level.

The schematic netlist tracks at sf_cold with the same sizing, so the wiring
that extraction adds tips the booster over. The extracted mux4 of the run of
``runs/signoff-table.md`` puts 8.8 fF of wiring on g, of which 1.27 fF couples
to x, the top switch's gate, which g kicks up as it rises. Probes of that
netlist, made once and not kept, tracked at sf_cold only with every capacitor
of g removed. Removing the g-to-x coupling alone, or widening the top switch
to 1 or 2 um alone, left the channel short of the input at the higher levels.

The Ron bench does not see this, because it takes its figures microseconds
after the fifth turn-on. The top switch is narrow and the gate hold long for
reasons recorded in the sizing (the top plate's sag at fs_hot, and the charge
that the gate hold takes at turn-on). Both are weighed again when the booster
is rebuilt for form S, and the case stands as the open row
hydrant:case:booster_turn_on until the pedestal bench tracks at every corner.


8 Review of the boosted dummy
=============================

A review of the plan's section on the boosted dummy (architecture, section
1.2) worked concrete cases at the worst corners and found four faults in the
boosted forms as first written. Each is listed below with the failing case of
the review's probes, the fix that the block now carries and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A booster whose bottom plate sits on out makes out supply both DN's
       channel and DN's gate, so DN cancels nothing. At tt with MN of three
       3/0.15 LVT fingers, DN of two 2.25/0.15 halves and 2 pF, the probe
       gave -2.76, -3.52 and -4.23 mV at 0.1, 0.6 and 1.1 V with CB2's
       bottom plate on out, against -0.01, -0.09 and -0.13 mV with it on
       the input, and -2.45 to -3.45 mV with DN's gate held at 0 V.
     - high
     - Form S: CB2's bottom plate is lifted onto the input, never onto out,
       and DN turns on after MN's channel has closed. The dummy booster
       (``xschem/dummy_booster.sch``) and its timer
       (``xschem/timer.sch``) are drawn in every channel.
     - The study's pedestal table of the plain phase and form S, with and
       without the PMOS pair (``doc/study.rst``, section 10.1,
       ``runs/dummy-study.txt``); the pedestal bench at every corner after
       extraction (``runs/form-s-signoff.md``); the boosted level of d
       against a transient of the extracted channel at 0.1 and 1.1 V
       (``tests/test_dummy_booster.py``).
   * - R2
     - Form H after DN is on: CB is recharged while d floats at about the
       input plus 1 V, and the pfet_01v8 that isolates d has its well and
       off-state gate on t, so its d-side junction is forward biased and its
       Vsg is 0.9 V. The probe's held output moved by -0.50 and -1.59 mV at
       0.6 and 1.1 V at tt and by -2.00 mV at 1.1 V at ff and 85 C.
     - high
     - Form S keeps CB2 joined to d through the hold and releases only its
       bottom plate from the input. CB2 and d float together until the
       next turn-on, where both are reset while MN is on. No switch on d
       has its well or off-state gate below d. Form H was not built.
     - The held-sample drift over 1 us at 0.1, 0.6 and 1.1 V at the hot and
       the cold corners (``doc/study.rst``, section 10.2), and the drift of
       the extracted ``mux4`` at 1.1 V at ff_hot held to the study's bound
       with a case just past it (``tests/test_hold.py``).
   * - R3
     - Form H built by re-timing the classic booster: with the bottom plate
       kept on the input, the top-plate-to-gate PMOS keeps a Vsg of the
       input less 0.14 V and the gate pull-down drains CB through it. At
       1.1 V, t before the hand-over was 1.84 V at tt and 1.60 V at ff and
       85 C, and the spread was 1.09 and 1.78 mV.
     - high
     - Form S is built. MN's booster keeps its classic sequence, and CB2,
       its switches and its timer are a cell of their own.
     - The study's table of section 10.1 comes from transients of the drawn
       schematic of ``mux4``, not of ideal sequencing.
   * - R4
     - d and CB2's top plate reach the input plus VDD, about 2.3 V at a
       1.2 V input, and a single pull-down from d to vss would hold 2.1 to
       2.3 V drain-source through the hold.
     - medium
     - d is pulled down through a series pair, a cascode with its gate on
       vdd and the long pull-down on phid, so that their middle node stays
       under vdd less a threshold, as for g in MN's booster. t reaches vss
       only through the join and that pair.
     - The safe-operating-area check over the dummy booster's devices in the
       one-channel and the two-channel sequences (``tests/test_soa_mux4.py``,
       on the extracted ``mux4``). Its listed misses, open as
       hydrant:check:soa, are DN's gate over out (finding S1 below) and the
       first charge of CB2 (finding S4), not the pull-down pair.

9 Review of form S as drawn
===========================

A second reviewer was given the specification and the plan's section on form
S as built in the schematics (commit 7d53663) and worked cases at the worst
corners. Its seven findings are listed below. The reviewer's own report was
kept only in the working notes of the session that made it, which were lost
when the machine was shut down, so each failing case below is stated from the
figures that were carried over and from the runs named beside it.

.. list-table::
   :header-rows: 1
   :widths: 8 36 10 46

   * - Finding
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - S1
     - DN of a channel that last passed 1.2 V keeps its gate near 2.3 V
       until that channel turns on again. When another channel drives out to
       0 V, DN's gate-source and gate-drain voltages pass 1.95 V, up to
       2.175 V at ff_hot on the schematic of form S.
     - open
     - No fix is built. The safe-operating-area check lists the items as
       misses with their figures (``tests/test_soa_mux4.py``), and the row
       hydrant:check:soa stays open.
   * - S2
     - The pass gate's PMOS, pfet_01v8_lvt at 0.35 um, leaked 3.5 uA from
       the input into b, held at vss while the channel tracks, at fs_hot.
       This took the ron bench's ron_method figure to 2.5 % and coupled the
       input onto out through b, d and DN at -55 dB in the hold.
     - fixed
     - The PMOS is 7.5/0.6 in three fingers on a vdd well
       (``design/mux4.sizing.toml``). The ron bench's ron_method figure at
       every corner after extraction (``runs/form-s-signoff.md``).
   * - S3
     - The dummy gate set at 0.15 um leaked from vdd into the floating y and
       b and drifted a held 0.1 V sample by 0.87 mV in a microsecond at
       fs_hot.
     - fixed
     - The gate set is 1 um long. The study's drift table
       (``doc/study.rst``, section 10.2).
   * - S4
     - At a channel's first turn-on CB2 has never been charged, and the fall
       of its bottom plate takes t under vdd, forward biasing the vdd
       junctions of the top charge and the gate set by up to 0.759 V at
       sf_hot on the schematic.
     - open
     - No fix is built; the items are listed misses of the junction rules
       in ``tests/test_soa_mux4.py``, under hydrant:check:soa.
   * - S5
     - The timer's long inverters are kicked past the rails by the 0.2 ns
       edges of the check's sequence.
     - measured
     - The drain-junction items of the timer, 0.33 to 0.40 V on the
       schematic, are listed with their figures in
       ``tests/test_soa_mux4.py``.
   * - S6
     - The margin between MN's channel closing and DN turning on is smallest
       at the fast hot corner.
     - measured
     - ``tests/test_hold.py`` measures the delay on the extracted ``mux4``
       at ff_hot and ss_cold at every turn-off of the switching sequence,
       and a case with the order swapped fails.
   * - S7
     - Rated harmless by the reviewer. Its case was not carried over.
     - not kept
     - None.

10 Review of the second form S
==============================

A fresh reviewer was given the specification, the plan's channel section and
the schematic netlists and sizing of the second form S (commit c640993) after
it had been built, and worked cases at the worst corners in 27 ngspice runs of
the schematic, without wiring parasitics. Its decks were scratch copies and are
not kept. It found the eight faults below, none of which was fixed then. V1,
V3, V5 and V6 have been answered since, as their rows say, and the other four
are not fixed yet. It also
found the order of MN's turn-off and DN's turn-on held at every corner (1.06 ns
at fs_hot and 0 V, the smallest gap), the pedestal rows met on the schematic
(0.509 mV mid-rail at sf_hot, a spread of 0.396 mV at fs_cold), the cascode and
pull-down of d under 1.95 V (1.893 and 1.833 V), and the first use after a
power-up with every enable low equal to the second within 10 uV.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 22 24

   * - Finding
     - Failing case
     - Severity
     - Suggested fix
     - Covering test or run
   * - V1
     - Channel 0 holds 1.2 V, then channel 1 drives out to 0 V. d of
       channel 0 floats at 2.20 to 2.23 V, so DN's gate oxide sees 2.216 V
       at tt and 2.228 V at ss_hot for the whole time channel 1 is on.
     - high
     - Done in the form of finding H1 (section 12): CB2's bottom plate b of
       every held channel is reset to vss while another channel of the group
       is enabled or ``rel`` is high, and d is left alone. d falls to about
       VDD, and DN's oxide sees at most 1.135 V.
     - ``tests/test_release.py`` at tt, ss_cold and ff_hot on the extracted
       ``mux4``, and the SOA check's gate-source and gate-drain items at
       every corner, which no longer fail (``runs/soa-report.txt``).
   * - V2
     - A channel holds 0 V and its input then rises to 1.2 V. b leaks up
       towards the input through the low-threshold pass gate and d follows:
       at fs_hot d rises from 1.14 to 2.14 V and the held output drifts by
       3.39 mV in 1 us, 4.55 mV at ff_hot. DN's oxide reaches 2.13 V.
     - high
     - Cut the pass gate's leakage in the hold (standard-threshold devices,
       or a standard-threshold device in series), and lengthen the lift at
       the cold corners to compensate.
     - None yet. The study's drift runs and ``tests/test_hold.py`` hold the
       input constant, so neither sees it.
   * - V3
     - The timer's long NMOS devices (0.42/8 and 0.42/10) kick their output
       nodes past both rails at every edge. At sf_hot ends swings from
       -0.765 to 1.813 V, the drain junctions are forward biased by 0.43 to
       0.77 V at every corner, and end_p sees 1.965 V drain-source.
     - medium
     - Done: each slow edge is a short switch into a tail (nfet_01v8
       0.42/4) whose gate is on vdd, with a MOS capacitor on each slow node
       (``doc/study.rst``, section 10.10). On the extracted ``mux4`` of
       commit 1c5e1c2 every timer node stays within 0.18 V of the rails,
       the worst timer drain-source voltage is 1.371 V, and DN still turns
       on 3.02 ns after MN has closed at ff_hot.
     - The junction and drain-source items of ``tests/test_soa_mux4.py``,
       whose listed misses name no timer device, and the order and lift
       tests of ``tests/test_hold.py``.
   * - V4
     - At turn-on the gate keep holds y at b against the weak gate set, so
       the join stays on while the pull-down drags d and t down together. t
       falls to 0.86 to 0.97 V at an ordinary turn-on, and to 0.45 V at the
       first turn-on at ff_hot, forward biasing the vdd p+ in the t well by
       up to 0.754 V.
     - medium
     - Turn the join off before d is pulled down, and tie the t well to the
       higher of t and vdd.
     - The same case as S4, a listed miss of ``tests/test_soa_mux4.py``.
   * - V5
     - An enable that is already high while the supply rises gives MN's
       booster no edge, so g stays at 0.44 to 0.73 V and the channel does
       not track (out 498 mV short at 0.6 V at tt), while form S still
       boosts d at turn-off (a first pedestal of 2.9 mV at 1.1 V).
     - medium
     - Suggested: a power-on reset that holds every enable low until vdd is
       valid. Done instead: no reset is built, and the controller holds
       every enable low while vdd rises and for one 50 ns off time after
       (plan, section 1.4, and ``README.md``). A channel enabled during the
       rise meets the pedestal rows and settles within 0.1 mV after one
       50 ns off time at all 11 corners, and needs 35 ns at sf_cold
       (``doc/study.rst``, section 10.8).
     - ``tests/test_power_up.py`` at tt and sf_cold, where a 5 ns off time
       fails. All 11 corners and the rule's own case in
       ``runs/power-up.txt`` (commit dff3abb) and
       ``runs/power-up-other-corners.txt`` (commit d83e74b), outside CI.
   * - V6
     - CB2 recharges slowly after its reset, so the pedestal depends on the
       on-time: at ss_cold the 0.6 V pedestal is -0.054 mV after 20 ns on
       against 0.042 mV after 200 ns.
     - low
     - Suggested: state a shortest on-time of 50 ns. Done: ``README.md``
       states 60 ns, because after 50 ns on the 1.1 V sample at sf_cold is
       0.916 mV under the input and the spread 1.132 mV. With the sample
       settled the 0.6 V pedestal moves by at most 0.116 mV between 20 and
       100 ns on (ss_cold).
     - The on-time table of ``runs/power-up.txt`` (commit dff3abb) at tt,
       ss_cold, sf_cold, ff_hot and fs_hot, and 50 and 60 ns at the other
       six corners in ``runs/power-up-other-corners.txt``, outside CI. No
       test of ``make test`` runs a shorter on-time.
   * - V7
     - At turn-on d is reset before MN conducts at the slow cold corners
       (at sf_cold d is under 0.1 V at 6.59 ns, and g passes the input plus
       0.3 V only at 9.56 to 15.03 ns), against the plan's order.
     - low
     - Start the reset of d from the rise of g, or delay phid at turn-on.
     - None yet.
   * - V8
     - At 0.6 V at the cold corners b stops about 89 mV short of the input
       (0.511 V at ss_cold), and the 0.6 V pedestal dips to 0.047 mV.
     - low
     - Widen the pass gate's NMOS or lengthen the lift at the cold corners.
     - The pedestal bench after extraction (``runs/form-s-signoff.md``),
       where the spread still passes at every corner.

11 Review of the sign-off netlist
=================================

Sign-off simulates Magic's netlist of ``mux4`` with wiring resistance, in which
``hydrant pex`` joins every piece of vss into one node (``README.md``, section
Sign-off netlist). A fresh reviewer was given the specification and that change of the
plan before it was merged, and worked cases on both netlists at the worst
corners: the pedestal bench at sf_cold, fs_hot, ss_cold and ff_cold, the Ron
bench at ss_hot and fs_cold, an isolation deck at 10 MHz at four corners, the
hold leakage at ff_hot and the project's SOA check at sf_cold. Its decks were
scratch copies and are not kept. It found Ron unchanged within 0.25 ohm
(369.70 against 369.57 ohm at ss_hot, ron_model 8.07 against 7.98 % at
fs_cold), the isolation, the leakage (1.524 nA at ff_hot) and the SOA figures
equal on both netlists, and the timer's edges within 0.1 ns. The seven
findings are below. N1 to N3 concern the change, and N4 to N7 the design or
its benches on both netlists.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 22 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - N1
     - The joined netlist gives a lower spread than the full network at
       every corner that was run, by 0.013 mV at fs_hot, 0.022 mV at
       ss_cold and 0.059 mV at sf_cold (0.6253 against 0.5665 mV), and
       nothing in CI bounded the difference.
     - medium
     - Done: one pedestal run on each netlist at sf_cold in ``make test``,
       which fails when joining vss moves ped_mid by more than 0.05 mV or
       ped_spread by more than 0.1 mV. The sign-off figures keep that
       margin (worst 0.720 mV against 2 mV, 0.672 mV against 1 mV).
     - ``tests/test_pex.py``, the sf_cold comparison and the cases just
       past each bound. All 11 corners: ``runs/form-s-signoff.md``,
       section 3.
   * - N2
     - The plan took every NMOS bulk to sit at vss through the guard ring.
       In Magic's netlist the 124 bulk nodes lie 91 to 456 ohm from the
       port, and at ff_cold CB2's bulk bounces by 30.5 mV and MN's by
       7.4 mV at the edges.
     - low
     - Done: the README quotes these figures instead of the guard ring.
     - The effect on the pedestal is held by N1's test. The bounce itself
       has no test.
   * - N3
     - ``python3 -m hydrant.pex`` with its defaults read
       ``build/extracted/mux4.spice``, which under the sign-off's
       configuration is the joined netlist itself, and wrote it again as if
       it came from Magic.
     - low
     - Done: the default input is Magic's netlist in ``build/pex/magic``,
       and a net that is in one piece already fails.
     - ``tests/test_pex.py``, the case of a netlist joined already.
   * - N4
     - Isolation at 10 MHz into 2 pF is 55.25 to 55.29 dB for one off
       channel at sf_cold, ff_hot, fs_hot and ss_cold, and 45.7 dB for the
       three off channels together, against the specification's isolation
       row (at least 60 dB). Each input couples 3.56 fF of wiring onto out.
     - high
     - Route the inputs away from out, or shield out, and build the
       isolation bench.
     - None yet. The row is on ``signoff/pending`` (mux4:spec:isolation).
   * - N5
     - The project's SOA check fails at sf_cold on both netlists: DN's
       gate-source 2.139 V, a PMOS gate-bulk 2.154 V, source and drain
       junctions forward biased by 0.674 and 0.653 V, and the timer's node
       ends at -0.651 V.
     - high
     - The fixes of V1, V3 and V4 (section 10). V1 is fixed by the release
       (section 12), and DN's gate-source and gate-drain items pass at every
       corner. V3 and V4 are not yet fixed.
     - The listed misses of ``tests/test_soa_mux4.py`` (hydrant:check:soa).
   * - N6
     - ped_model misses at sf_cold, 0.560 mV at 1.1 V, where the bench's
       sample has not settled when the enable falls.
     - medium
     - Done: the booster's top switch is 6/0.35 in three fingers, which
       settles the 1.1 V sample at sf_cold within the 100 ns on-time
       (``doc/study.rst``, section 10.7). ped_model is 0.100 mV at sf_cold
       on commit c0d315b.
     - The sign-off's ped_model row at every corner, no longer on
       ``signoff/pending``.
   * - N7
     - The pedestal bench reads out 20 ns after the enable falls, while the
       dummy's lift is still on: at sf_cold out still rises by about
       12 uV/ns there (0.7214 mV at 20 ns, 0.7668 mV at 24 ns, 0.6 V), and
       the lift ends at 24.9 ns, when in0 starts for the next level.
     - low
     - Done: the bench and the model read out 40 ns after the enable falls,
       and in0 moves at 42 ns. The lift ends 29.6 ns after the fall at the
       latest (ss_cold).
     - ``tests/test_hold.py``, the lift's end before the reading at every
       corner of the switching sequence, with cases just past the reading.

12 Review of the hold, release and power-up section
====================================================

Form S met the pedestal rows after extraction, but the findings of sections 10
and 11 showed it over-stressed and drifting outside the benches' sequence. The
plan's section on the hold, the release and power-up was written for them and
given, with the requirements, to one reviewer who had no part in it. The
reviewer's probes used the schematic netlist of ``mux4``, with the release
built by hand from 1/0.15 devices and an ideal OR of the other enables. The
reviewer found the five faults below. H1 and H3 are fixed by the release of
issue 17 (``doc/study.rst``, section 10.9), and H2, H4 and H5 are not yet
built.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 22 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - H1
     - The plan's first release reset d and b of every other channel when a
       channel was enabled. With the channel off, the gate release holds the
       join on, so the reset of d dragged t to 0.64 to 0.79 V against the
       top charge, forward biasing the t well's vdd p+ by 0.41 to 0.56 V, and
       at the next turn-off the released dummies took charge from out.
       Channel 0 held 1.1 V, then channel 1 sampled 0.1 V: channel 1's
       pedestal went from 0.51 to 1.23 mV at tt, 0.41 to 1.60 mV at ss_cold
       and 0.61 to 1.63 mV at ff_hot, and drifted 0.84 mV in the next 220 ns
       at ff_hot.
     - high
     - Done: only CB2's bottom plate b is reset, through a stack from b to
       vss of the release hold on phidb, four release inputs in parallel on
       the other three enables and ``rel``, and the release lift on liftb,
       which starts the release only after the channel's own lift has
       ended. d, the join and the top charge are left alone.
     - ``tests/test_release.py``: DN's oxide, channel 1's pedestal after a
       release by its enable and by ``rel`` against the same pedestal
       without the preceding hold (bound 0.16 mV, derived in
       ``hydrant/release.py``), and the release's wait for the lift, at tt,
       ss_cold and ff_hot on the extracted ``mux4``. The SOA sequence
       holds a release by another channel's enable. The pedestal bench
       does not yet sample a level after another channel's hold.
   * - H2
     - A low-leakage lift switch, a standard-threshold pass gate of today's
       sizes (nfet_01v8 3/0.15, pfet_01v8 7.5/0.6) with the lift unchanged,
       stopped b at 0.454 V for a 0.6 V input and 0.471 V for 0.85 V at
       ss_cold, and the pedestals at 0.1 to 1.1 V spread over 1.70 mV.
     - high
     - A standard-threshold NMOS lift switch whose gate is boosted during
       the lift and grounded in the hold, with a stated margin of b at the
       lift's end at ss_cold and sf_cold. Not yet built.
     - None yet.
   * - H3
     - Out is shared across the 8:1 tile, so a release made from the
       group's own enables misses a channel of the other group driving out:
       channel 0 of one group holds 1.2 V, a channel of the other group
       drives out to 0 V, and DN's oxide sees 2.216 V at tt, 2.228 V at
       ss_hot and 2.191 V at fs_hot for the whole on-time.
     - high
     - Done: ``mux4`` has the input ``rel``, active high, which drives one
       of the four parallel release inputs of every channel. Benches of
       ``mux4`` alone hold it low except where they test it.
     - ``tests/test_release.py``, the release by a ``rel`` pulse with every
       enable low at tt, ss_cold and ff_hot. The SOA sequence holds a
       ``rel`` pulse while channel 1 holds 1.2 V, before channel 2 drives
       out to 0 V (``runs/soa-report.txt``).
   * - H4
     - A held 0 V sample whose input steps to 1.2 V leaves MN at Vgs = 0
       and Vds = 1.2 V, leaking 7.46, 2.88 and 0.94 nA at ff, sf and tt at
       85 C, 3.73, 1.44 and 0.47 mV/us on 2 pF, so the drift bound of the
       constant-input case cannot hold for the whole drift.
     - medium
     - The bound applies to the dummy's share, the drift less that of the
       same channel with its dummy drive held off, and MN's droop goes to
       the datasheet. Not yet built.
     - None yet (hydrant:case:held_input_step).
   * - H5
     - The isolated p-well MN attempt still fails a row: a body moved to
       vss while out holds moves out by about 2.5 mV per volt, and a body
       kept on the input couples it onto out at about -52 dB and forward
       biases MN's out junction by up to 1.2 V when a held input steps.
     - medium
     - The body may move only while out is driven, and the attempt counts
       only if it passes the turn-on with out at the opposite rail, a held
       input stepped, and the isolation row. Not yet attempted.
     - None yet.
