Splitter study
==============

Each side of the integrator divides its nA current by D(code) in three stacked sections of
parallel pfet_01v8_lvt units. We chose this form on the kit's models, on the schematic, before
the splitter cell is drawn. The tables below come from five Make targets, each of which writes
one generated file under doc/splitter/:

- ``make study-splitter-r2r`` (doc/splitter/r2r.rst): the R-2R forms, finding 13 and a fold
- ``make study-splitter`` (doc/splitter/sections.rst): the chosen form over corners, L,
  temperature, drain offset, input current and margin
- ``make study-splitter-headroom`` (doc/splitter/headroom.rst): both sides on transistors from
  ``vdd`` into ``out``
- ``make study-splitter-ptat`` (doc/splitter/ptat.rst): the generator of the string current
- ``make study-splitter-loops`` (doc/splitter/loops.rst): loop gain and levels of the cell

Every deck runs with ``gmin=1e-17`` and ``abstol=1e-17``. A run at ``1e-18`` moved no output
current by more than 0.005% (``make study-splitter``, first line of its table file).

The project's decks now run in ngspice's HSPICE mode, as sign-off runs them, because the solver
takes another path to the operating point in that mode. The tables of the first three targets
were made before that change and were not run again. The last two and the division bench were
run in HSPICE mode.

Chosen form
-----------

.. list-table::
   :header-rows: 1

   * - section
     - code bits
     - units
     - units to the output
     - ratio
   * - 1
     - none
     - 64
     - 1
     - 64
   * - 2
     - 0 and 1
     - 125
     - 125, 100, 80, 64
     - 1, 1.25, 1.5625, 1.953125
   * - 3
     - 2 and 3
     - 102
     - 102, 42, 17, 7
     - 1, 2.43, 6.00, 14.57

- The unit is a pfet_01v8_lvt of W 1 um and L 8 um with its bulk at ``vdd``. The units of a
  section share source, gate and bulk, and every drain is saturated.
- The output drain of a section is the source node of the next. Each section's discards are
  held at the potential of its output drain.
- D(code) is the product of the three ratios. The exact table is generated from the unit counts
  in ``iguana_ladder/sizing/division.py`` by ``make division-table`` into
  ``iguana_ladder/sizing/division_table.csv``. It lies within 0.67% of 64 x 1.25^code, and D
  rises by at least 24% at every step. Section 3's 102 units were chosen over 100 because they
  bring the worst departure from 1.8% to 0.67%.
- The paper's table (Section III.B, Table II) holds 13 of our 16 codes. Codes 0 to 3 equal it,
  codes 4 to 7 lie 0.53% below it, codes 8 to 11 0.66% above and codes 12 to 14 0.13% above.
  Code 15 (1,821.4) has no entry and lies 0.13% above 64 x 1.25^15.

Each two-bit section decodes its bits to a thermometer code. Step m of the section sends its first
m steered groups to the discard, so the output count falls at every step and no unit ever moves
from the discard back to the output as the code rises.

.. list-table::
   :header-rows: 1

   * - bits
     - section 2 groups at the discard (25, 20, 16 units)
     - section 3 groups at the discard (60, 25, 10 units)
   * - 00
     - none
     - none
   * - 01
     - first
     - first
   * - 10
     - first, second
     - first, second
   * - 11
     - all three
     - all three

Biases
------

- Section sources sit at ``vdd`` - 0.15 V, - 0.27 V and - 0.39 V, and the last output drain at
  ``vdd`` - 0.51 V. That is 0.12 V across each section and 0.15 V for the feeding mirror.
  The cell replaced these fixed steps by steps of about 4.6 UT from a PTAT string current
  (see Schematic), because the bias review found 0.12 V too little when hot.
- Each section's gate is servoed so that the section's source stays at its planned potential.
  Gates from replica units at the planned unit current give the same result at 0 and 27 C, but
  at ff_hot the p+ junction leakage adds to the deep sections' current, the sources rise, and
  section 3 is left with 20 mV (0.7 UT) of drain margin. With servoed gates the least margin at
  ff_hot is 103 mV (``make study-splitter-headroom``).
- At ff_hot the servo puts the gates of sections 2 and 3 above their sources, because units that
  carry under 1 pA at 85 C need a negative Vsg. The servo amplifiers must therefore swing to
  ``vdd``.
- Every discard node is held within 5 mV of its section's output. An offset of 10 mV on all three
  sections' discards moves D by 1.1% at L 8 um and 0.12 V of margin, and 20 mV by 2.5%
  (``make study-splitter``).

Reasons
-------

R-2R networks divide wrongly in weak inversion on the kit's models. The two six-section
layouts divide by 45 to 46 (two units in parallel between nodes) and 53.3 to 54.0 (two units
stacked in each termination) instead of 64 at tt, 27 C and L 8 um. The second layout reproduces
finding 13's 53 and its 129 mV node span. In strong inversion both divide by 64.0, but 1 mV on
the output termination moves D to 7.4 or reverses the output current, rather than to the 27 and
174 that finding 13 gave. At L 4 um the weak-inversion forms come closer (60.9 and 62.5), which
we did not pursue, because their error still depends on the corner (``make study-splitter-r2r``).

A fold at the nA level needs a mirror at 78 pA. A pfet mirror cannot be set at ff_hot, where its
input sits at Vsg of 15 mV and its zero-drive leakage is 187% of the signal. An nfet mirror is
5.8% in error for 0.2 V between its drains at tt and mismatches by 2.1% with 16 fingers a side
(``make study-splitter-r2r``).

Parallel units with equal drains divide almost exactly. At 0 and 27 C the worst error over the
16 codes is 0.14% at every corner and L, and the incremental division (the change of output for
a change of input between 4.5 and 5.5 nA) is within 0.07% (``make study-splitter``).

- The inversion level was not swept on its own. It varies with L and across the sections, whose
  units carry 78 pA (section 1) and under 1 pA (sections 2 and 3) at 5 nA in, all in weak
  inversion at W 1 um.
- L 4 um doubles the sensitivity to a discard offset (2.3% for 10 mV against 1.1% at L 8 and
  16 um), and L 16 um doubles the area for no gain, so L 8 um is chosen.
- A margin of 0.094 V (4 UT at 0 C) gives 2.4% for a 10 mV offset, 0.12 V gives 1.1% and 0.15 V
  0.56%. The headroom below allows 0.12 V.

Headroom
--------

This is the test of the second review's case 1. Both sides were run on transistors at the three
corners, each at its own supply and temperature (``make study-splitter-headroom``).

- Side A: a pfet mirror of 4 x W 5 um, L 10 um feeds the sections from ``vdd``, and a pfet pass
  device of W 1 um and L 8 um carries the last output into ``out`` held at 1.0 V. The pass
  device's gate comes from a replica whose source sits at the planned last-drain potential.
- Side B: the same sections end at the same potential, held there by the bench, and their
  current enters an nfet regulated-cascode mirror of W 0.42 um and L 20 um devices that sinks
  it from ``out`` held at 0.6 V. The output cascode's gate comes from a replica on the mirror's
  input.
- The discards of section 1 and the steered groups are held at their section's output by the
  bench, which stands in for the discard regulation and the steering switches of the cell.

At ss_cold (1.62 V, 0 C) every section keeps at least 119 mV (5.1 UT) across it, the feeding
mirror 150 mV and the pass device 110 mV, with ``out`` at 1.0 V. At tt the least section margin
is 4.6 UT and at ff_hot 3.3 UT. The division error of both sides stays within 0.94% at tt and
ss_cold. Most of it at code 15 is the pass device's drain leakage into ``out``, drawn here
without junction geometry. The feeding mirror itself delivers 2.0% (tt) and 3.2% (ss_cold) less
than its input, which scales Gm and not the ratio.

Leakage at 85 C
---------------

The p+ junctions of the deep nodes leak into the well, mostly along their isolation edge. A
unit with its own source and drain (0.285 um of diffusion at each end) gives the output a
constant 35.7 pA at code 0 and 1.79 pA at code 15 at 85 C, against 78.1 and 2.75 pA of signal,
so the absolute ratio D falls by 31 to 39%. At 100 C the figures are 132 pA and 6.6 pA. With the
units of a section on shared diffusion, as fingers are drawn, the leakage falls to 6.6 and
0.33 pA at 85 C (D 11% low). The incremental division holds within 0.07% in every case, because
the leakage adds to both currents of a side and does not scale with the signal
(``make study-splitter``).

The constant part cancels at ``out`` only as far as the two sides match. At code 15 a 10% mismatch
of 0.33 pA leaves 33 fA, which is 12 mV at ``out``. The cell therefore puts both sides' units on
shared diffusion, interleaved in one well, and the division bench must judge the incremental
ratio as well as the absolute one at 85 C.

For the cell
------------

- The single output unit of section 1 sets the mismatch of D. From the kit's cards a unit of
  8 um2 varies by 3.85 mV, which is about 10% of its current at gm/Id of 27 /V, so D varies by
  about 10% a side (1 sigma) at every code. A sigma of 2% needs about 27 times that area in
  section 1's output, and the division mismatch row (2% in every one of 40 samples, about
  2.5 sigma) about 170 times, for example more output units in a larger first section. This is
  left to the splitter schematic, and the row is a stretch row.
- The servo and discard amplifiers must hold 5 mV with their offsets included.
- The steering switches must leak far less than the 2.75 pA of code 15 at 85 C.

Schematic
---------

The splitter schematic (``iguana_ladder/blocks/splitter.py``, cell ``splitter``) follows this
form. Its biasing was reworked after the review of the first schematic (findings B1 to B8 in
doc/design_review.rst), and the second review of that rework is recorded there too.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``vdd``, ``vss``
     - supply
   * - ``sa``, ``sb``
     - inputs of sides A and B, about 5 nA each from the OTA's output mirrors
   * - ``oa``, ``ob``
     - output drains, which the output stage must hold at ``r4``
   * - ``code0`` to ``code3``
     - code, 1.8 V CMOS
   * - ``ibias``
     - 10 nA reference into the cell's nfet bias diode
   * - ``r4``
     - last tap of the string, the potential of the last discards and of both output drains

Both sides share a string of res_xhigh_po from ``vdd`` through the section taps ``r1``, ``r2`` and
``r3`` to ``r4``. Every piece of the string is as long as a piece of R0 in the PTAT generator
that draws the string current, so each drop is a ratio of pieces times the generator's
2 n UT ln 8. The feed to ``r1`` and each section are 8 pieces, about 4.6 UT at any resistor
corner. The generator and its start-up are described in doc/splitter/ptat.rst
(``make study-splitter-ptat``), where I R0 / UT stays within 2.8% of its mid-range over the three
corners from 0 to 100 C.

Each side has three servo amplifiers that hold the section sources at their taps, and three
amplifiers that hold the discard nodes through pfet sinks. The discards of sections 1 and 2 are
held at the next section's source and those of section 3 at ``r4``, where the output drains are
also held.

- Both kinds of amplifier are symmetrical stages with an nfet pair at 10 nA from ``ibias``,
  whose diode loads are mirrored to a pfet source and, through an nfet mirror, to an nfet sink.
  Each device of the nfet mirror carries a wide, short device on its gate, which removes an
  offset of about 10 mV from the lvt nfet's drain dependence.
- The servo amplifier's output mirrors divide by 40, so it drives a section gate with about
  125 pA. Its output devices are W 0.42 um and L 16 um, which keeps their leakage at ff_hot well
  under that current.
- The discard amplifier's mirrors are 1:1, so its output reaches down to a sink gate under the
  pair's common source at cold slow corners.
- An nfet gate of W 20 um and L 20 um loads the gate of section 2, two load the gate of section
  3, and one of W 8 um and L 16 um loads each sink gate. The gates sit above 0.6 V at every
  corner, so the capacitors stay inverted. A MIM capacitor would count against the capacitance
  row of the integrator.
- A 10 nA bleed flows into every discard node, because a discard node that carries no current
  floats, and the operating point then does not converge.
- The sinks are W 20 um and L 0.5 um, so their gates stay inside the amplifiers' output range at
  ss_cold.
- Every unit and switch carries its junction geometry. Without it the model leaks about 10 fA
  from each bare junction at 27 C, and the division read 6% off.

Levels and loops
~~~~~~~~~~~~~~~~

``make study-splitter-loops`` (doc/splitter/loops.rst) breaks each of the six loops of side A in
turn at its amplifier's inverting input and injects a test voltage there. It runs codes 0 and 15
at the three corners with 0.1 pF and with 1 pF added on every source, discard, gate and sink-gate
node, and prints the operating levels beside the loop gain.

The study also runs two crossings that are hardest on the levels: sf at 0 C and 1.62 V with high
passives, and ff at 85 C and 1.62 V with low passives.

- With 1 pF the least phase margin is 59 degrees and the largest closed-loop peaking 0.4 dB (servo
  of section 3, ff_hot, code 15). With 0.1 pF every loop keeps 75 degrees or more. The same study
  on the cell before the rework read 18 degrees and 10.2 dB (servo of section 3, tt, code 15,
  1 pF), and 46 to 58 degrees for the discard loops at 0.1 pF.
- At ss_cold ``r4`` sits at 1.18 V, so ``out`` can reach 1.0 V with 180 mV across the pass
  device. At tt it sits at 1.32 V and at ff_hot at 1.42 V. At ff, 85 C and 1.62 V it sits at
  1.06 V, which leaves 60 mV with ``out`` at 1.0 V, less than the 0.1 V that the plan gives the
  pass device. That crossing is listed under ``unbuilt:proof:crossings``.
- The section gates sit at least 128 mV (4.1 UT) under ``vdd`` at ff_hot (section 2), inside the
  servo amplifier's output range. Before the rework that gate had to reach ``vdd`` - 0.062 V.
- The sources sit within 2 mV of their taps and the discards within 3.7 mV of their references
  at every corner and crossing.

The division bench (``benches/division.sp``, written by ``make division-bench`` from the exact
table) holds both output drains at ``r4`` and prints ``error_pct`` for every code, current and
side. Each code is solved along fixed gmin steps at 4.5 nA, and the sweep carries it to 5 and
5.5 nA. Where the fixed steps fail, ngspice's transient fallback can end on a false point (about
190 uA of supply, outputs 100 times off) without a warning. A sweep with an error above 50% is
therefore solved again along ngspice's adaptive gmin steps, which take about four times longer
but find the true point. At ss_cold a few codes need that second solve. On the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - worst error over 16 codes, 3 currents and both sides
   * - tt
     - 0.19%
   * - ss_cold
     - 0.20%
   * - ff_hot
     - 16.4%, from p+ leakage at 85 C (see the leakage section)

The figures come from ``signoff sim signoff/integrator.toml division --schematic --corner C
--samples 0`` for each corner C, and CI's ``signoff run`` prints them again. Before the rework
the same runs read 0.24%, 0.25% and 16.7%.

Mismatch
--------

CI's ``signoff run`` runs the bench over 40 fixed-seed mismatch samples at tt (the division
mismatch row), and ``make mc SAMPLES=N`` runs N of them. The 40 samples of CI's run on the cell as
it now stands read:

- 3,840 errors (16 codes, 3 currents, 2 sides, 40 samples), 16% of them within 2%
- a median error of 6.2% and a worst of 25.5% (sample 34)
- at code 0, side A and 5 nA, an rms error of 8.9%, against about 10% from the cards at gm/Id of
  27 /V (section 1's single output unit)

The second review read the sides 12 to 14% apart (1 sigma, 20 samples), about 130 mV at
``out``. No size of unit in this form reaches the plan's 1%, so a per-part offset trim or chopped
networks must be chosen. That is open under ``unbuilt:bench:leakage``.
