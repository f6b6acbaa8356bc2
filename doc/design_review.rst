Design review
=============

The integrator plan was reviewed once before design work, against the specification alone. The
review worked through concrete cases by reading and by hand calculation from the kit's model cards,
and ran no simulation itself. As the design review of the integrator plan states, its two critical
device claims (the pA floor of pfet_01v8_lvt at zero gate drive and the DIBL error of saturated
terminations) were then checked with short ngspice runs on the kit's models. Finding 13 came out of
those runs.

Every fix below is folded into the integrator architecture. So far the project contains the ladder
unit primitives (MOS finger, guard ring, ladder array) with their test cells, and the exact division
computation in ``iguana_ladder/sizing/division.py``. No splitter, OTA, output stage, capacitor or
testbench exists yet. A test that belongs to a part not built is held open by the pending row named
beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first plan sent discards to ``vss`` and the output drain near 0.5 V. The weak-inversion DIBL
       early voltage (about UT/pdiblc2, so 1.5 V at L 1 um, 5.7 V at 4 um, near 18 V from 8 um) then gives
       six R-2R sections a ratio of 83 at L 2 um and 67.1 at L 8 um instead of 64. Equal drains still leave
       66.4 at L 8 um, and D falls 2 to 5% from 27 to 85 C at short L.
     - critical
     - Every drain of a section is saturated and held within 10 mV of the others, units are at least 8 um
       long, and the splitter is studied on the schematic before layout (form as in finding 13).
     - Splitter study (``make study-splitter``: L, inversion level, saturation margin, forced output
       offsets of 10 and 20 mV, input current, 0 to 100 C), then the division bench at three corners and
       the temp bench. Not built yet: ``unbuilt:bench:division``, ``unbuilt:bench:temp``.
   * - 2
     - A pfet mirror from ``vdd`` was to turn side B. At Vsg = 0 a pfet_01v8_lvt of W 1 um, L 20 um carries
       about 8 pA at tt, 85 C and 55 pA at ff, 85 C, against 2.75 pA in side B at code 15. The mirror cannot
       be set, ``out`` runs to a rail, and tau_top, tau_monotonic and tau_temperature fail hot.
     - critical
     - No pfet mirror carries pA. Side A passes through a pfet regulated cascode whose gate may rise above
       its source. Side B is turned by an nfet regulated-cascode mirror of minimum W and long L.
     - Operating-point check at ff_hot and tt 85 C that prints Vgs of every device under 100 pA, then the
       tau and temp benches there. Not built yet: ``unbuilt:check:low_current_vgs``,
       ``unbuilt:cell:outstage``, ``unbuilt:bench:tau``.
   * - 3
     - At 85 C the n+ card leaks about 0.84 pA/um2 and 0.18 pA/um, so one minimum nfet drain on ``out`` adds
       about 0.5 pA against a budget of 0.1 pA. At code 15 (2.75 pA/V) that is an offset of 110 to 180 mV,
       which pushes the OTA toward the edge of its linear range and puts tau_temperature at risk. The p+
       card is about 130 times lower.
     - major
     - One minimum n+ drain on ``out`` and one on the nfet mirror input, each balanced by a p+ junction of
       equal leakage at 85 C. The networks stay PMOS.
     - Leakage bench at ff_hot and tt 85 C, compared with a hand calculation from the extracted areas and
       perimeters. Not built yet: ``unbuilt:bench:leakage``.
   * - 4
     - With the wells following ``out`` down to 0.55 V, the common source falls only about 0.27 V per volt
       of well, and the source-to-well junction is 0.4 V forward. A 10 um source finger then conducts about
       7 nA at 85 C in a 10 nA branch. At power-up ``out`` is at 0 V and the junction is 0.8 to 1 V forward.
     - major
     - ``inp`` and ``out`` are limited to 0.6 to 1.0 V at every corner, the forward bias is held under 0.1 V
       over that range, and a start-up row is added. Case 2 of the second review shows this limit unmet.
     - Closed-loop DC sweep of ``inp`` at ff_hot that records the pair's junction current, and the startup
       bench (supply ramp, ``out`` at 0 V) at every corner. Not built yet: ``unbuilt:cell:ota``,
       ``unbuilt:bench:startup``, ``integrator:spec:startup_settle``.
   * - 5
     - The bulk coupling (n-1)/n is about 0.30, 0.27 and 0.24 at wells of 0.6, 0.9 and 1.2 V. A master held
       at one common mode lets the slave's Gm move by about +11% and -9% over the first plan's output range,
       and every row of that plan measured tau at a single common mode.
     - major
     - The master takes ``inp`` through a follower matched to the slave's, and the range is 0.6 to 1.0 V.
     - Tau and OTA benches at common modes of 0.6, 0.8 and 1.0 V. Not built yet: ``unbuilt:cell:gm_bias``,
       ``unbuilt:cell:shifter``, ``unbuilt:bench:ota``, ``unbuilt:bench:tau``.
   * - 6
     - The model of cap_mim_m3_1 adds dw to each side (0.15 um nominal, 0.245 um at cap high with Ca of
       2.23 fF/um2). The 20 pF row applies at every corner, and 18 pF by drawn area reads 20.3 to 20.6 pF at
       ss_cold.
     - major
     - Draw about 17 pF, at most 17.7 pF. Tau at code 15 is then about 6.2 s at tt and 4.8 s at ff_hot.
     - MIM bench on the extracted MIM devices at all three corners, and a unit test against
       Ca (w + dw)(l + dw) at cap high. Not built yet: ``unbuilt:primitive:mim_array``,
       ``unbuilt:bench:mim``, ``integrator:spec:mim_total``.
   * - 7
     - Tau follows R_comp x C and moves by about +30% at ss_cold and -25% at ff_hot. A 10% band around the
       typical target flags both extreme corners of a sound design, and a planted off-target table is caught
       only because every table is.
     - major
     - A corner is off target when tau(k)/tau(0) departs from D(k)/D(0) by more than 3% at any code, or when
       its code-0 tau departs from that corner's expected value by more than 10%.
     - ``make check-trim`` stays silent on the real values, reports the planted table, and has cases just
       inside and just past each band. Not built yet: ``unbuilt:trim:calibration``,
       ``unbuilt:fault:calibration_off_target``.
   * - 8
     - A relative error d between sides A and B shows at ``out`` as d x Iq/Gm, about d x 1 V at every code.
       With 10.9 mV um (pfet lvt) and 5.5 mV um (nfet lvt), devices of 8 um2 mismatch by 15% and 8%, about
       0.19 V at ``out`` (1 sigma).
     - major
     - The matched pfets of the OTA outputs and of the splitter feed are sized for d under 1% (about 500 um2
       each). The ladder unit comes from the splitter study, and the area is in the floorplan.
     - 40 mismatch samples of the leakage bench at tt, reported in the datasheet beside the division
       mismatch row. Not built yet: ``unbuilt:bench:leakage``, ``unbuilt:view:datasheet``.
   * - 9
     - Cancelling res_xhigh_po (tc1 about -2.47e-3) at 10 MOhm needs 6.35 MOhm of n-diffusion (about
       15,000 um2). An allowance of 100 ppm/C gives 0.73% at 100 C and n-diffusion curvature adds 0.75%,
       in all 1.48% against the 1.2% stretch row.
     - minor
     - I_R is raised to 100 nA, so R_comp is 1 MOhm, with a target of 30 ppm/C including curvature.
     - Temp bench from 0 to 100 C at tt, which prints the area of R_comp. Not built yet:
       ``unbuilt:cell:gm_bias``, ``unbuilt:bench:temp``.
   * - 10
     - An ideal taken from drawn or extracted W/L moves with a patch that scales one unit's W, and the fault
       then passes.
     - minor
     - The ideal is computed from integer unit counts alone.
     - ``test_drawn_width_leaves_ratio`` in ``tests/test_division.py`` changes one unit's drawn W in the
       ladder primitive and expects an unchanged ratio from ``division.py``. The patch that must fail
       ``spec:division_error`` in sign-off is not written yet: ``unbuilt:fault:ladder_width_scaled``.
   * - 11
     - The paper's 1,455.19 is 64 x 1.25^14 and its table has 13 entries (k = 0, 2, 3, 5 to 14) for our 16
       codes. The first plan took 64 x 1.25^15 for the paper's table.
     - minor
     - Code k maps to about 64 x 1.25^k for k = 0 to 15, and the departure at code 15 (1,819) is stated.
     - ``test_table_against_the_reference_paper`` in ``tests/test_division.py`` compares the generated
       table (``make division-table``) with the paper's 13 entries and states the departure of every
       code, code 15 included (+0.13% from 64 x 1.25^15).
   * - 12
     - An off pfet_01v8_lvt of W 1 um, L 0.35 um leaks about 74 nA at ff, 85 C and 1.98 V, and ten of them
       add 0.7 uA to the supply.
     - minor
     - Code drivers use minimum W and L of 1 um or more, within a leakage budget of 200 nA.
     - Supply bench at ff_hot. Not built yet: ``unbuilt:cell:code_drv``, ``unbuilt:bench:supply``.
   * - 13
     - On pfet_01v8_lvt (W 1 um, L 8 um, tt, 27 C, 5 nA in) six R-2R sections with saturated terminations
       at one rail divide by about 53 instead of 64 in weak or moderate inversion, at L 8 and 20 um and bulk
       1.0 to 1.8 V. The nodes span 129 mV for a current ratio of 32 (slope near 1/(n UT), n about 1.44).
       In strong inversion D is 64.01, but 1 mV at the output termination moves it to 27 or 174. Eight
       parallel units from one source divide by 8.000, or 7.991 and 8.009 with the output drain 20 mV off.
     - critical
     - Sections are built from parallel units that share source, gate and bulk, with saturated drains held
       within 10 mV, and are cascaded, unless the splitter study finds a better form. The study must weigh
       the headroom of six stacked sections at 1.62 V.
     - Splitter study that reproduces the three cases on the schematic and reports the chosen form over
       codes, input current, drain offset and temperature (``make study-splitter-r2r``,
       ``make study-splitter``), then the division bench at three corners. Not built yet:
       ``unbuilt:bench:division``.

The CI time budget was not shown to fail, but the first plan stated it for 8 cores only. Sign-off
is now held to 25 minutes on 8 cores so that a 2-core machine stays within 60 minutes, and CI prints
the time of each step (``.ci/run``).

Second review of the plan
-------------------------

A second review of the plan found two cases. Both concern parts not built yet, and both stay open
under the pending rows named with them. Case 1 is now tested by the headroom run of the splitter
study. Case 2 was checked on one device and is tested when the OTA is built.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 42

   * - case
     - run that tests it
     - state
     - result
   * - 1
     - ``make study-splitter-headroom``: both sides on transistors from ``vdd`` through the feeding
       mirror and three sections into ``out`` at 1.0 V (side A) and from ``out`` at 0.6 V to ``vss``
       (side B), at tt, ss_cold and ff_hot (the splitter study, headroom section)
     - open
     - Three sections fit at ss_cold with 4.7 UT or more across each section. At ff_hot the
       sections lose their margin to p+ junction leakage under open-loop replica gate biases, so
       the cell needs servoed gates (``unbuilt:cell:splitter``).
   * - 2
     - the OTA bench and the input-junction run of the OTA issue (``unbuilt:bench:ota``,
       ``unbuilt:cell:ota``); ``make study-well-forward`` checked one device
     - open
     - see below

Case 1. The splitter stack ends below ``out``.
   At ss_cold and 1.62 V with ``inp`` at 1.0 V, the feeding mirror takes 0.15 V and six sections
   0.72 V, which leaves side A's termination drain at 0.75 V. The pfet cascode must pass that current
   into ``out``, which at 1.0 V sits 0.25 V above the cascode's source. With about 0.1 V across the
   cascode, ``out`` stops near 0.65 V (0.83 V at 1.80 V), although the integrator's port table gives
   0.6 to 1.0 V at every corner. The division bench holds the output drains itself, so the splitter
   passes alone and the fault appears only in the assembled integrator.

   The splitter study now uses three stacked sections of 0.12 V each under a 0.15 V feed, which
   leaves 0.11 V across side A's pass device at ss_cold with ``out`` at 1.0 V. Its headroom run
   (``make study-splitter-headroom``) is the test of this case. The pending rows are
   ``unbuilt:cell:splitter`` and ``unbuilt:cell:outstage``.

Case 2. One ``vctrl`` line for the tail and the pair's gates forward-biases the input wells.
   At 1.62 V the plan puts ``vctrl`` near 0.4 V and the common source near 0.85 V, so a well at
   0.6 V is already 0.25 V forward against the 0.1 V limit of finding 4. At 1.98 V the loop keeps
   about the same tail Vsg, so ``vctrl`` and the pair's gates rise by about 0.36 V and the source by
   about 0.36/1.44 = 0.25 V to 1.1 V, which is 0.5 V forward. At 85 C a p+ drain that leaks 4 fA
   (0.5 pA/130) conducts about 40 nA at that bias, more than the OTA's 20 nA, and Gm collapses at
   the low end of the input range.

   ``make study-well-forward`` runs one pfet_01v8_lvt of W 10 um and L 2 um (source area 2.9 um2,
   perimeter 20.58 um) at 85 C with its well at 0.6 V, gate at 0.4 V and drain at 0.35 V. The
   source junction then passes 0.005 nA at 0.1 V forward, 0.2 nA at 0.25 V and 77 nA at 0.5 V,
   at tt and ff alike. The same run gives the kit's stand-alone p+ to n-well diode
   (sky130_fd_pr__diode_pd2nw_05v5_lvt) of equal area and perimeter as a second estimate, and it
   reads 6.5 times higher (494 nA at 0.5 V), because that model carries its own junction
   parameters. The two estimates were not reconciled. The case holds by either: at 1.98 V the
   junction alone draws several times the OTA's 20 nA, while at the 1.62 V point the device
   model keeps it near 1% of it.

   When the OTA and its bias loop are built, ``vctrl`` must drive only the tails, and the pair's gates
   must take a separate bias that follows the input common mode. The source-to-well voltage is then
   budgeted at 1.98 V and 85 C, including the follower's shift. The pending rows are
   ``unbuilt:cell:ota`` and ``unbuilt:cell:gm_bias``.

Review of the splitter's bias change
------------------------------------

The splitter study replaced the plan's replica gate biases by servoed gates, a resistor string
for the section potentials, regulated discards with pfet sinks and bleeds. One fresh reviewer
saw only the specification, the plan and that change, and ran its own decks on the kit's models.
All findings are open under ``unbuilt:cell:splitter`` and the rows named.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 42

   * - #
     - Failing case
     - Severity
     - Fix, and the run that tests it
   * - B1
     - The three discard loops have no dominant pole. With 0.1 pF of wiring a node, code 15 at tt
       rings in a limit cycle at 365 kHz, 110 to 220 mV on the discard nodes.
     - critical
     - About 1 pF on each sink gate. A transient on the extracted splitter at three corners that
       steps one bleed and fails on lasting ringing.
   * - B2
     - Section 1's single output unit varies D by about 10% a side, so the sides differ by about
       14% (1 sigma), which is about 140 mV at ``out``.
     - critical
     - An offset trim at one side's input, or a restated budget. Fixed-seed mismatch samples of
       ``leakage.offset_abs_mv`` (``unbuilt:bench:leakage``).
   * - B3
     - At ss_cold with high passives the string drops 0.576 V, so the last drain sits at 1.044 V and
       ``out`` tops out near 0.94 V.
     - major
     - Tap steps that track UT (B4). The ``zout`` bench and an operating point at ss_cold with
       ``inp`` at 1.0 V.
   * - B4
     - Fixed 0.12 V steps are 3.6 UT at tt 85 C and 3.05 UT in section 2 at ff_hot, where 10 mV of
       discard offset costs 0.8%. The amplifiers' offset is estimated at 5 mV (1 sigma).
     - major
     - A string current of k UT / R sized for 4 UT at 100 C. The division bench at 85 C with 20 mV
       forced on each discard.
   * - B5
     - The gate servos of sections 2 and 3 peak by 7 to 11 dB at ss_cold, code 15, with 0.3 to 1 pF
       on the source node.
     - major
     - A lower servo tail current or a compensating zero. An AC loop-gain run of each servo on the
       extracted netlist.
   * - B6
     - At ff_hot with low passives section 2's gate must sit at vdd - 0.062 V, past the amplifier's
       swing, and the source ends 7.6 mV off its tap.
     - minor
     - Lower taps or a wider output swing. An operating point at ff_hot printing each source's
       distance from its tap.
   * - B7
     - The plan's output stage holds the last drain at the last discard's potential, while the
       change holds that discard at the output, so nothing sets the level. ``iref`` is a new port.
     - minor
     - Reference both to the fourth tap, as ``benches/division.sp`` already does, and add ``iref``
       to the integrator's ports (``unbuilt:cell:outstage``).
   * - B8
     - gmin of 1e-15 moves D by 0.2 to 0.4% against 1e-18.
     - minor
     - The project's decks already run at 1e-17. The splitter study states the tenfold check.

The reviewer also found no stuck state at start-up (20 to 25 ms to settle at code 15), about
200 nA of added supply, and a res_xhigh_po tc1 of about -1.47e-3 per C in the kit's model, not the
-2.5e-3 that the plan uses for R_comp. The reviewer could not reproduce 17% at ff_hot and read
5.4% at 85 C and 17% at 100 C. The two runs' junction geometry was not compared.

Mending the bias review
~~~~~~~~~~~~~~~~~~~~~~~

The splitter cell was reworked against B1 to B7, and again after the review of that rework
below. The figures come from ``make study-splitter-loops`` (doc/splitter/loops.rst), ``make
study-splitter-ptat`` (doc/splitter/ptat.rst) and the division bench through ``signoff sim`` on
the schematic, all on the cell as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Change
     - Result
   * - B1
     - An nfet gate capacitor (W 8 um, L 16 um) on each sink gate makes it the discard loop's
       dominant pole.
     - Every discard loop keeps 72 degrees or more with 1 pF added on its nodes, and 75 degrees or
       more with 0.1 pF, at the three corners, two crossings and codes 0 and 15. No transient was
       run.
   * - B2
     - Not mended in the splitter. Section 1's single output unit stays.
     - Open, see C2 below.
   * - B3, B4
     - The string current comes from a PTAT generator whose R0 is made of the string's own
       resistor pieces, so every drop is a multiple of UT, 4.6 UT to ``r1`` and 4.6 UT a section.
     - ``r4`` sits at 1.18 V at ss_cold, 1.32 V at tt and 1.42 V at ff_hot. I R0 / UT stays
       within 2.8% over the corners from 0 to 100 C.
   * - B5
     - A symmetrical servo amplifier whose output mirrors divide by 40, an nfet gate capacitor
       (W 20 um, L 20 um) on the gate of section 2 and two on that of section 3.
     - The least phase margin is 59 degrees and the peaking 0.4 dB with 1 pF on every node
       (section 3, ff_hot, code 15), against 18 degrees and 10.2 dB before.
   * - B6
     - The taps follow UT, so they sit lower when hot.
     - Section 2's gate sits 128 mV (4.1 UT) under ``vdd`` at ff_hot, inside the servo amplifier's
       range.
   * - B7
     - The last discards are held at ``r4``, which is a port, and the bench holds both output drains
       there. ``iref`` is gone.
     - The output stage must hold ``oa`` and ``ob`` at ``r4`` (``unbuilt:cell:outstage``).
   * - B8
     - No change.
     - The decks run at 1e-17.

The reviewer's tc1 of res_xhigh_po (about -1.47e-3 per C) is the kit's model card, but ngspice
drops it, because the card's body resistance is a behavioural expression. The simulated
resistance does not move from 0 to 100 C. The string's drops do not depend on it, but the
temperature bench of the integrator will, through R_comp.

Review of the bias rework
~~~~~~~~~~~~~~~~~~~~~~~~~

A second fresh reviewer saw only the specification, the plan, a description of the rework and
the cell's netlist, with 12 string pieces to ``r1``, five-transistor discard amplifiers and one
capacitor on section 3's gate. It ran its own decks in ngspice's HSPICE mode, by direct iteration,
and found no false point, no second state of the generator or the splitter, and start-up of the
whole splitter within 7 ms at code 0.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 42

   * - #
     - Failing case
     - Severity
     - Fix, and the run that tests it
   * - C1
     - At ff, 85 C and 1.62 V ``r4`` sat at 0.989 V, below ``out`` at 1.0 V, because the string's
       drop grows with temperature at any supply. Mismatch spreads ``r4`` by 31 mV (1 sigma).
     - critical
     - The feed was cut from 12 to 8 pieces. ``r4`` now sits at 1.06 V at that crossing and
       1.18 V at ss_cold (``make study-splitter-loops``). The pass device keeps 60 mV there, not
       the 0.1 V of the plan, so the crossing stays listed.
   * - C2
     - The sides differ by 12% at code 0 and 14% at code 15 (1 sigma, 20 samples at tt), worst
       26.7%, about 130 mV at ``out``. A fixed correction in the OTA's mirrors cannot remove a
       random error of each part, and the error depends on the code.
     - major
     - Open under ``unbuilt:bench:leakage``: a per-part offset trim or chopped networks, with
       a review of its own.
   * - C3
     - At sf, 0 C and 1.62 V the discard amplifier of section 3 ran out of swing (sink gate 18 mV
       above its pair's common source), the discard sat 23 mV off and code 15 read 2.08%.
     - major
     - The discard amplifiers are now symmetrical stages with 1:1 mirrors, which reach near
       ``vss``. The sink gate sits at 0.75 V at that crossing and the discard 1.3 mV off.
   * - C4
     - The servo of section 3 fell to 39 degrees with 2 pF on its source node.
     - minor
     - A second capacitor on section 3's gate. The study runs 1 pF, not 2 pF.
   * - C5
     - At 85 C the absolute ratio reads 8.8 to 15.4% off from p+ leakage, while the incremental
       ratio holds within 0.35%.
     - minor
     - Not changed. The division row holds tt only, and the leakage bench must budget about
       0.5 pA into each output at ff_hot.
   * - C6
     - The servo sources sat 6 to 13 mV under their taps, so section 3 kept 4.18 UT at ff_hot.
     - minor
     - A wide, short device on each device of the amplifiers' nfet mirrors. The sources now sit
       within 2 mV of their taps.

The reviewer also read about 290 nA of supply for the splitter, against 20 nA in the plan's
supply table. The discard amplifiers' output branches now add about 60 nA to that (six branches
of 10 nA, from their bias, not simulated). This is far under the 5 uA row.

Review of the OTA
-----------------

One fresh reviewer saw only the specification, the plan and a written description of the
slave OTA as first proposed (the device groups, their unit sizes and the bench's bias). It did
not see the cell's netlist. It worked by hand from the kit's model cards and ran its own short
ngspice decks on the kit's models. The OTA was changed afterwards, as the last column says, and
the figures there come from the runs named in doc/ota_design.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 42

   * - #
     - Failing case
     - Severity
     - Fix, and the run that tests it
   * - R1
     - With ``out`` at 0 V at power-up the inputs sit near 0 V while the pair's sources sit
       near 0.27 V. The input junctions then carry about 4.8 nA at ss and 85 C, and the net
       output current was about -155 pA, which holds ``out`` down.
     - critical
     - Open under ``unbuilt:bench:startup`` and ``unbuilt:cell:shifter``. The shifter must keep
       the wells inside the OTA's common-mode range, or a start-up clamp must precharge ``out``.
       The start-up bench must run with the input junctions in the netlist.
   * - R2
     - With the sources held 20 mV under the wells, a well 200 mV under its source at 85 C
       forward-biases the junction, and the linear range at tt and 85 C falls to about 340 mVpp.
     - major
     - The bench's gate line now holds the sources 3 UT under the common mode, so the reverse
       bias grows with temperature. The range at tt and 85 C is now about 538 mVpp
       (``make study-ota-corners``). The bias loop must keep this offset (``unbuilt:cell:gm_bias``).
   * - R3
     - The proposed tables had no junction areas on the input devices, so leakage into the
       wells was not simulated.
     - major
     - Every device line of the cell carries its junction areas and perimeters, and the input
       junction study runs with them (``make study-ota-junction``).
   * - R4
     - At ss and 0 C with the common mode at 0.6 V the gate line must sit near 0.1 V, and a
       follower's shift can leave it no room at all.
     - major
     - Open under ``unbuilt:cell:gm_bias``. The junction study prints the gate line at every
       point it runs, and the shifter must shift the wells up.
   * - R5
     - The proposed unit sizes gave about 17 mV (1 sigma) at ``out`` from the OTA's sides and
       17% of the master's current error.
     - major
     - The groups were made larger. The outputs now differ by 0.90% (1 sigma, 40 samples at tt,
       ``make study-ota-mismatch``). The master's sizing is open under ``unbuilt:cell:gm_bias``.
   * - R6
     - The master's outputs must copy the splitters' input conductance, about 3.1 to 4.2 nA/V
       of output conductance.
     - minor
     - Open under ``unbuilt:cell:gm_bias``.
   * - R7
     - DIBL in the output chain gave a gain of 1.24 to 1.55 from the pair to the outputs.
     - minor
     - Cascodes on the nfet loads, mirrors and the pfet diodes. The bench's Gm is now within
       4% of the sizing formula at tt.
   * - R8
     - Iq/Gm of 1.04 to 1.27 V gives about 5.85 nA of Iq at tt and 85 C once the loop has set
       Gm, beyond the division bench's 4.5 to 5.5 nA.
     - minor
     - Not changed. With the bench's bias at tt and 85 C the OTA gives 4.78 nA of Iq at
       4.22 nA/V (``make study-ota-corners``), so about 5.7 nA once the loop restores 5 nA/V.
       The division bench's 4.5 to 5.5 nA must be widened to that when the loop is built
       (``unbuilt:cell:gm_bias``).
   * - R9
     - 400 mV of differential input forward-biases one well by about 153 mV.
     - minor
     - With 3 UT of reverse bias, 200 mV of differential input leaves at most 18.9 mV of
       forward bias at ss_cold and none at ff_hot (``make study-ota-junction``). The Gm bench's
       400 mV each way goes further, and runs with the junctions in.

The reviewer also found enough headroom at every corner, about 16 to 18 nA of supply for each
OTA and internal poles in the kHz range. It did not run transients, the master loop,
parasitics, or mismatch at ss or ff.

Side matching
-------------

The third review of the plan found T1 to T9 in the offset budget. The side-matching study
(doc/side_matching.rst) ran both candidates on transistors and chose the trim. The table gives
what was done about each case and the run behind it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 50

   * - #
     - Failing case
     - Severity
     - What was done, and the run
   * - T1
     - With I_cm cut, side B's mirror sits on its own zero-drive current at 85 C.
     - critical
     - The mirror stand-in has its common source at 0.2 V. At the trim's 2.1 nA, side B's
       code-15 current is at least 11.6 times the stand-in's zero-drive current at tt 85 C,
       tt 100 C and ff_hot, at the negative peak too, and its gate stays 101 to 164 mV over its
       source (``make study-side-leakage``). The temp bench at code 15 is open under
       ``unbuilt:bench:temp``.
   * - T2
     - Leakage alone breaks 25 mV at ff_hot.
     - major
     - The splitter's two output drains leak alike (+0.249 pA each at 85 C). Unbalanced, the
       output stage's junctions leave +0.156 pA on ``out`` (57 mV at code 15). Off pfet dummies
       on ``out`` and on the mirror's input bring it to +0.0002 pA, but 20% off their size they
       miss both the 0.03 pA and the 5% limit (``make study-side-leakage``). Open under
       ``unbuilt:cell:outstage`` and ``unbuilt:bench:leakage``.
   * - T3
     - Unit area does not close the budget over 40 samples.
     - major
     - The side path was sampled by device group (``make study-side-matching``, 200 samples). Section 1's
       output unit carries 0.76 of the path variance at code 0 and 0.60 at code 15, the mirror
       stand-in about 0.17 and section 3 0.13 at code 15, so no single group's area closes it.
       The trim closes it.
   * - T4
     - The simulation-time budget contradicts itself.
     - major
     - Closed by the division bench's rework: sign-off in 103 s on 8 cores and 318 s on
       2 cores, gmin of 1e-17 with the tenfold check (doc/division_bench.rst).
   * - T5
     - R_comp's drift differs between the kit's model sets.
     - major
     - Not built yet. R_comp is res_high_po in the plan, open under ``unbuilt:cell:gm_bias``
       and ``unbuilt:bench:temp``.
   * - T6
     - A trim drawn from ``vctrl`` grows with absolute temperature.
     - minor
     - The trim is drawn from I_ms. With the words set at 27 C, the residual moves by 2.0% of
       the untrimmed offset at 0 C and 1.7% at 85 C, and the worst of 40 samples is 18.8 mV
       (``make study-side-trim``).
   * - T7
     - A side's signal peak is Gm x V_lin / 4, not / 2.
     - minor
     - The mirror floor was taken at I_cm - 0.5 nA (``make study-side-leakage``).
   * - T8
     - The output_offset row is judged at all three corners.
     - minor
     - The trim ran at tt only, at 0, 27 and 85 C. ss_cold and ff_hot with the words set at
       27 C are open under ``unbuilt:cell:integrator`` and ``unbuilt:bench:leakage``.
   * - T9
     - A trim per code must latch with ``code``.
     - minor
     - The integrator takes ``trim[6:0]`` and a strobe that latches it with ``code``. The
       code-change bench is open under ``unbuilt:trim:calibration``.

Review of the side-matching choice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One fresh reviewer saw only the specification, the plan and the side-matching study
(doc/side_matching.rst and its tables). It worked from the study's tables by hand and ran its
own decks of side B's mirror stand-in on the kit's models (30 seeds at tt 27 C, tt 85 C, ff 85 C
and ss 0 C). It held that the trim stands, on the conditions in the last column. Apart from the
study's text for S4, nothing in the design was changed for these cases, and each is open
under the row named.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 42

   * - #
     - Failing case
     - Severity
     - Fix, and the run that tests it
   * - S1
     - The drift from 27 to 85 C is a random term, not a share of the untrimmed offset. Its
       sigma is 9.0 mV at code 15 (4.3 mV at code 0), four of 40 samples lie beyond 15 mV,
       and a normal fit puts about 0.8% of parts beyond 25 mV at tt 85 C, code 15. The
       reviewer's mirror runs give the stand-in's ratio error at 85 C as 0.83 of its 27 C
       value, while side B's current rises 56%, which predicts 7.9 mV sigma.
     - major
     - Shrink side B's mirror error (larger devices, or chop only the mirror's two devices)
       and report a yield at 85 C over 200 samples beside the worst of 40. Open under
       ``unbuilt:cell:outstage`` and ``unbuilt:bench:leakage``.
   * - S2
     - The trim ran at tt and 1.8 V only. At tt 85 C it leaves 6.2 mV of margin, while the
       leakage balance 20% off moves ``out`` by about 11.5 mV, so sample 35 would read
       -30 mV.
     - major
     - Set the words at 27 C and 1.8 V on each process corner, run ss_cold and ff_hot over 40
       samples with the balancing dummies at plus and minus 20%, and budget the balance
       beside the trim's residual. Open under ``unbuilt:bench:leakage`` and
       ``unbuilt:cell:integrator``.
   * - S3
     - At code 15 gm_eff is 2.66 pA/V, so 1 pA of pad or tester leakage moves ``out`` by
       376 mV, and a trim step is 17 fA. The rest offset can't be read through a bare pad,
       and each reading settles for about 31 s at code 15.
     - major
     - A test follower matched to the loop's followers, a switch that presets ``out`` to
       ``inp``, and a word computed from two readings. The followers' mismatch goes into the
       offset budget. Open under ``unbuilt:trim:calibration`` and ``unbuilt:cell:shifter``.
   * - S4
     - The study first rejected 200 Hz chopping on its ripple and its gain loss. The ripple at
       200 Hz is outside the noise row's band, and the gain loss is the plan's target, not a
       row. The cost that counts is the swaps' net charge, -8.6 and -15.8 mV at ``out`` at
       code 15 (tt, ff_hot) with no mismatch, and code-15 runs that did not settle.
     - minor
     - The Choice section of doc/side_matching.rst now rests on those figures. The chopped
       bench at 200 Hz with its offset, and the gain's drift over temperature, were not run.
   * - S5
     - The trim step at ``out`` spreads from 5.4 to 7.7 mV (nominal 6.4 mV), because the step
       is divided by side A's own ratio, so quantization leaves up to 3.9 mV and a word
       computed from the nominal step can be four words off.
     - minor
     - The calibration computes the word from two measured words and is tested with a step
       20% low and 20% high. Open under ``unbuilt:trim:calibration``.
   * - S6
     - Side A's input spans I_cm, the trim and the signal: 0.92 to 3.3 nA over the 40 samples,
       0.14 to 4.06 nA at full scale, beyond the 1.6 to 2.6 nA that the study gives the
       division bench.
     - minor
     - Run the division bench over that span at codes 0 and 15 and cap the word range there.
       Open under ``integrator:spec:division_error``.

The reviewer also checked and found no fault in the trim's range, the trim's own leakage at
85 C (about 0.6 mV at ``out``), the settling of its sign path after a code change (about
0.3 ms) and side B's mirror floor at 2.1 nA.

Review of the output stage
--------------------------

The output stage as built differs from the plan's section "Output stage". Side B first passes
through a pfet pass device like side A's, whose source is ``ob``, because a node held by
regulation must see a source terminal. An nfet follower from that device's drain drives the
mirror's gate, so the gate can go below the mirror's common source. A cascode with a fixed gate
holds the mirror's input drain, a third amplifier holds its output drain to it, and the two
paths are drawn alike so that their junctions cancel at ``out``. Every amplifier's output is
loaded by about 6.6 pF of gate capacitance, so it is its loop's dominant pole. One fresh
reviewer saw only the specification, the plan and a description of the change with the
stage's netlist, and ran decks of the stage alone on the kit's models with ideal side
currents.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 42

   * - #
     - Failing case
     - Severity
     - Fix, and the run that tests it
   * - O1
     - At ss, 0 C, 1.62 V with ``r4`` at 1.06 V and ``out`` at 1.0 V, the mirror's input node
       stacks ``cs`` (0.31 V), the string's gate drive and the follower's Vgs to 1.06 V at 33 pA
       (code 0). Side B's pass device runs out of room (68 mV at 5 pA), its gate rails, and
       ``ob`` rises 7.6 mV over ``r4`` at 40 pA and 24 mV at 60 pA.
     - major
     - ``cs`` is now set by a diode of W 40 um at 5 nA and the follower is W 40 um, L 0.5 um.
       With ``r4`` at 1.06 V the input node sits at 0.94 V at 60 pA and the pass device keeps
       0.12 V. At ss_cold the splitter puts ``r4`` at 1.18 V. ``make study-integrator-headroom`` prints the
       room of every output device with the splitter in place.
   * - O2
     - Side B's mirror strings of two W 0.42 um, L 20 um devices mismatch by 4.4% (1 sigma,
       20 samples at tt, worst -12.0%), 50 mV at ``out`` from the mirror alone before the trim.
     - major
     - The strings are now W 1.68 um, four times the area. The trim cancels the mirror's error
       at 27 C with the rest of the side error; its drift to 85 C is the side-matching
       review's S1, still open under ``unbuilt:cell:outstage`` and ``unbuilt:bench:leakage``.
       The p+ balance on the mirror's input node grew with the strings' junctions (W 9.5 um).

The reviewer found no fault in the twins' leakage at ff_hot (-1.2 fA net into ``out`` at 1.4 pA a
side), the stage's output conductance (4e-17 to 7e-17 S), the mirror's room to turn down at
ff_hot, the stability of the three hold loops after a 20% step (overshoot 33 to 40%, settled
within 0.2 s), the stage's supply current (71 to 82 nA), the signs of its loops, or the stage
with ``out`` held low at start-up (DC only). Noise, the signal peaks at code 15 and the
splitter's own capacitance and leakage on ``oa`` and ``ob`` were not in its runs.

Fourth review: master-slave loop, bias and the remaining benches
----------------------------------------------------------------

One reviewer, new to the plan, read the specification, the plan after its change for the
master-slave loop, the bias distribution, the built output stage and the trim, and the earlier
findings. It worked cases by hand from the schematic figures and the kit's model cards and ran no
simulation. Its fixes are folded into the plan, and the last column says where each stands.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 42

   * - #
     - Failing case
     - Severity
     - Fix, and the run that tests it
   * - M1
     - Power-up at tt, code 0, with ``out`` at 0 V and ``inp`` at 1.0 V. A gate line made for a
       1.0 V common mode sits near 0.86 V, the out-side well near 0.1 V clamps the common source
       about 0.55 V over it, both input devices are off and the tail flows into the well. ``out``
       rises at about 3.6 mV/s and escapes after about 12 s (7 to over 200 s), against the 5 s
       startup_settle row. At ff_hot ``out`` need not leave 0 V.
     - critical
     - Open under ``unbuilt:bench:startup``. ``gm_bias`` makes ``vg`` from the master, whose wells
       follow ``inp``, so the lock is still possible. The cell leaves room for the preset: its
       R_comp buffer holds the node ``mid`` on ``inp`` with only a gate on ``inp``, and a switch
       from ``mid`` to ``out`` can hold ``out`` there until the loop has settled. The start-up
       bench runs the case at tt and ff_hot. On the schematic the case fails at ss, 1.62 V, 85 C
       with ``inp`` at 0.9 and 1.0 V: ``out`` stays low, held by the out-side input junction.
   * - M2
     - Two master nodes one native Vgs from ``inp`` (up to 0.19 V at ff_hot), followed by the
       master's own followers, would put the master's wells 0.15 to 0.23 V over the slave's. With
       I_R / I_ms of 200, tau at code 15 at ff_hot is about 5.06 s by hand, at the stretch row.
     - minor
     - ``gm_bias`` centres the master's inputs on ``inp`` with a unity-gain buffer and follows
       them with shifters matched to the slave's. I_R / I_ms is 240 by unit count, which leaves
       ff_hot well over 5 s. The tau bench runs on the loop and prints ``gm_master_na_per_v`` and
       ``gm_slave_na_per_v`` (doc/integrator.rst, Master-slave loop).
   * - M3
     - The flow table gave 3 + 2 + 3 + 10 minutes on 8 cores, 61.5 minutes on 2 at 3.9 times,
       and the new benches add whole-integrator runs.
     - major
     - Every step has a 2-core budget, and a change that adds a bench times the whole
       ``.ci/run`` under ``taskset -c 0,1`` (doc/integrator.rst, Run time).
   * - M4
     - Each master output carries the pair's 2.1 nA, so their 0.90% (1 sigma) difference is
       18.9 pA against I_ms of 0.5 nA, 3.8% of Gm and tau, about 8% at the worst of 40 samples.
     - minor
     - No fix in the cell. The calibration's tau table absorbs it, and no row judges tau over
       mismatch.
   * - M5
     - 40 samples of a leakage bench set and read at 27 C each read at most half a trim step
       (2.7 to 3.9 mV), while the study's worst is 18.8 mV at 85 C.
     - minor
     - Open under ``unbuilt:bench:leakage``: each sample's words are set at 27 C and kept at
       0 and 85 C in the same run, and the figure is the worst of the three temperatures.

Review of the master-slave loop as built
----------------------------------------

``gm_bias`` and ``bias_dist`` depart from the plan in their detail: a local diode pair sets
I_R / I_ms by unit count, the driver of ``vctrl`` is current-limited, and the gate line comes
from a servo on the master's sources. One fresh reviewer saw only the specification, the plan
and the cells as built, and ran its own decks on the kit's models, most on the cell with two
tail units in the gate-line amplifier. All four findings are open.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 42

   * - #
     - Failing case
     - Severity
     - Fix, and the run that tests it
   * - G1
     - Over 20 fixed-seed mismatch samples at tt, 27 C, on a reduced deck (``gm_bias``,
       ``bias_dist``, the slave OTA and its followers), tau against C R_comp 240 spreads by 18.1%
       (1 sigma), from -31.4% to +46.8%, against the plan's 3.8%. The master's followers, the
       I_ms sense mirror (it carries four times I_ms) and the master OTA set most of it.
     - major
     - Open. Larger sense units and master followers, dV_ref toward 200 mV and arrays in the
       I_R / I_ms chain, for under 3% (1 sigma). Test: the 20-seed deck, then the tau bench over
       40 seeds.
   * - G2
     - The same errors are threshold mismatch in weak inversion, so they shrink as 1/T. Over the
       20 samples at 0, 27 and 85 C the extra drift spreads by 1.9%, worst +4.8%, which with the
       nominal +1.9% puts 2 of 20 parts past the tau_temperature row.
     - major
     - Open, with G1's fix. Test: the temperature bench over mismatch samples.
   * - G3
     - ``vg`` follows ``inp`` only, while ``out`` moves the slave's common mode. With ``out``
       swept against a fixed ``inp`` the slave's Gm stays within 5% only from -150 to +110 mV
       (260 mVpp) at tt and ss_cold, against the 400 mVpp row, and a 200 mV step starts with Gm
       6% high going up and 9% low going down.
     - major
     - Open. Reference the master to the slave's common mode, for example a gate-only buffer on
       ``out`` averaged with ``inp``. Test: the same sweep at three corners and inputs, and the
       step bench's two slopes.
   * - G4
     - The slave's a Gm is 3.5% under the master's at tt because the master's output strings sit
       on the sense diodes while the slave's sit on the splitter's inputs.
     - minor
     - Open. Cascodes that hold the master's outputs at the splitter's input potential. Test:
       the two Gm that the tau bench prints agree within 1%.

The reviewer found no fault in the stability of the ``vctrl`` loop (56 to 77 degrees), start-up
from zero current and from the latched state at ss_cold and ff_hot (14 to 23 ms), power-up with
``out`` at 0 V and ``inp`` at 1.0 V held quasi-statically (about 1.3 s), the nominal drift of
tau, the supply current and the headroom of the bias devices. It found the gate-line loop at 43
to 46 degrees with two tail units, which the single tail unit now clears (60 and 59 degrees at tt
and ss_cold, doc/integrator/loop_checks.rst). It did not check extracted netlists, a supply-ramp
transient, the other crossings, mismatch away from tt or on the whole integrator, or the step,
noise, leakage and trim paths.
