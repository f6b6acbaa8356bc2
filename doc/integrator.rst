Integrator schematic
====================

The integrator closes the loop of the reference paper (Section II) on the schematic. Two native
level shifters copy ``inp`` and ``out`` onto the OTA's input wells, the OTA's two outputs feed
the two splitter sides, the output stage passes side A's divided current into ``out`` and sinks
side B's, and ``out`` is held by the 17 pF MIM array. Feeding ``out`` back to the OTA's
inverting side makes the block a first-order low-pass from ``inp`` with
tau = C / (a Gm / D + go + gg), where a is the level shifters' gain.

The cells are ``shifter``, ``slave_ota`` (the ``ota`` cell without its quiescent sources, as
the side-matching study chose), ``trim``, ``code_drv``, ``splitter``, ``outstage`` and
``cap_array``, all in ``iguana_ladder/blocks/``. None of them is drawn yet except the capacitor
array (doc/cap_array.rst).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - direction
     - meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - ``inp``
     - in
     - error voltage, 0.6 to 1.0 V
   * - ``out``
     - out
     - output on the MIM array
   * - ``code0`` to ``code3``
     - in
     - division code, 1.8 V CMOS
   * - ``ibias``
     - in
     - 10 nA into the splitter's nfet diode, whose gate line biases every block
   * - ``trim0`` to ``trim5``, ``trim6``
     - in
     - side trim magnitude and sign, a high sign sources into side A's input
   * - ``vctrl``, ``vg``
     - in
     - the OTA's tail control and the pair's gate line, from the bench until the master-slave
       loop exists
   * - ``ims``
     - in
     - the trim's 0.5 nA reference, from the bench until the bias distribution exists

The strobe that will latch ``code`` and the trim word together is not built, so both words act
at once.

Level shifters
--------------

Each shifter is a native nfet_03v3_nvt follower of W 8 um and L 0.9 um on a 50 nA sink from the
bias line. Without them the input devices' p+ junctions drew about 16 pA from each well at
85 C, both at ff_hot and at tt, against the 2.3 pA that side A and side B can deliver at code
15 together, so the loop lost ``out`` at every hot corner. Only the follower's gate is left on
``out``. The follower's Vgs is -0.19 to +0.03 V over the corners and input levels (with two
W 10 um devices at 50 nA), so the wells sit up to 0.19 V over the node they copy, and its gain
is 0.854 at tt. The shifters' own offset and their start-up are not studied yet
(``unbuilt:cell:shifter``).

Output stage
------------

Both output drains ``oa`` and ``ob`` see the source of a pfet pass device of W 1 um and L 20 um
with its bulk at ``vdd``. An amplifier moves each pass device's gate until its source sits at
``r4``, where the splitter holds its last discards, and the gate may rise over the source. Side
A's pass device drains into ``out``. Side B's drains into the mirror's input node ``y``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - form
   * - side B's mirror
     - one string of two nfet_01v8_lvt of W 1.68 um and L 20 um on each side, common source
       ``cs`` at 0.12 to 0.28 V (an nfet diode of W 40 um, L 0.5 um at 5 nA)
   * - mirror gate
     - an nfet follower of W 40 um, L 0.5 um from ``y`` at 2.1 nA, so the gate can sit under
       ``cs``
   * - input cascode
     - W 0.42 um, L 8 um, gate on a diode stack over ``cs``, between ``y`` and the input
       string
   * - output cascode
     - the same size, between ``out`` and the output string, its gate moved by a pfet-input
       amplifier that holds the output string's drain at the input string's
   * - amplifiers
     - the splitter's symmetrical amplifier (a pfet-input twin for the mirror), output mirrors
       dividing by 40 (about 125 pA), each output loaded by two nfet or pfet gates of W 20 um,
       L 20 um (about 6.6 pF)
   * - balance
     - a p+ dummy (an off pfet of W 9.5 um, L 0.35 um, drain and source on the node) on ``y``,
       and its twin on ``out``

A node that a loop holds must see a source terminal. ``ob`` seen through an nfet cascode's drain
would integrate, and with an integrating amplifier the loop would have no phase margin, so side
B has a pass device like side A's. The held node's conductance is the pass device's gm at pA,
so the amplifiers' outputs are loaded until they are the dominant poles.

The two paths are drawn alike device for device, so their junctions cancel at ``out``: the pass
devices' drains on ``out`` and on ``y``, the cascodes' drains on ``out`` and on ``y``, the
strings' drains, and the two dummies. At 85 C the n+ junctions on ``y`` and under it leak about
1.1 pA, nearly side B's 1.4 pA at code 15, so the dummy on ``y`` feeds that back and keeps the
mirror away from its floor. The balance of p+ against n+ there only sets how far the mirror
turns down, while the offset depends on the twins.

With ideal side currents from 0.8 to 60 pA, ``out`` held at 0.6 and 1.0 V and ``r4`` at each
corner's value, ``oa`` and ``ob`` sit within 0.7 mV of ``r4``, the output string's drain within
4.3 mV of the input string's (ff_hot), and the net current into ``out`` is under 0.2 pA at 60 pA
a side. A 50% step of both side currents settles without ringing at the three corners. These
runs were scratch decks of the stage alone and are not kept.

Code drivers
------------

Each code bit passes two inverters of W 0.42 um and L 1 um into the splitter's decoders. At
ff_hot the four buffers draw 0.5 nA (``tests/test_integrator.py``), far under the plan's 200 nA
for the code drivers. The splitter's decoders and the trim's inverters use the same size.

Tau bench
---------

``benches/tau.sp`` (``make tau-bench``, from ``iguana_ladder/benches/tau.py``) runs an AC
analysis from ``inp`` to ``out`` from 1 mHz to 100 Hz at 5 points a decade, at every code, with
``inp`` at 0.6, 0.8 and 1.0 V, and writes each sweep to a file. The post script
``iguana_ladder/benches/tau_figures.py`` takes tau as 1 / (2 pi f45), where the phase crosses
-45 degrees, interpolated in tan(-phase), which a first-order response gives exactly at any
spacing. It prints ``top_s``, ``code0_s`` and ``nonmonotonic_steps`` for each input level and
``tau_s`` for every code.

- ``vctrl`` and ``vg`` come from the OTA bench's bias. The gate line's replica sits on the
  input's well through 1 GOhm and 1 F, so it follows the input at DC only. A gate line that
  followed ``inp`` at AC put a zero into the response through the gate-to-well capacitance of
  the input devices (about 1.3 pF) before the shifters were in, and the master-slave loop that
  will set the line is not built.
- Every operating point starts from nodesets of 29 loop nodes, from
  ``iguana_ladder/benches/tau_start.csv`` (``make tau-start``). The deck picks the values of the
  corner by ``vdd`` and those of the input level by the parameter ``vin``, which a reset changes
  between input levels. From other values an operating point took a minute of gmin stepping.
- The deck runs ngspice's KLU solver, because the default solver reordered the matrix at each
  analysis, a third of each operating point's time.

The figures below are from ``signoff sim signoff/integrator.toml tau --schematic``, one corner
a run, as recorded in ``tests/cases/tau.csv`` (``make tau-record``). Each cell gives ``inp`` at
0.6, 0.8 and 1.0 V.

.. list-table::
   :header-rows: 1

   * - corner
     - tau at code 0 (s)
     - tau at code 15 (s)
     - non-monotonic steps
   * - tt
     - 0.268, 0.267, 0.267
     - 7.65, 7.62, 7.61
     - 0, 0, 0
   * - ss_cold
     - 0.287, 0.285, 0.285
     - 8.17, 8.13, 8.12
     - 0, 0, 0
   * - ff_hot
     - 0.181, 0.181, 0.180
     - 5.16, 5.15, 5.13
     - 0, 0, 0

The response is first order over four decades: at tt and code 0 the first-order estimate
Im(1/H) / (w Re(1/H)) stays at 0.2661 s from 1 mHz to 4 Hz. The runs took 71 to 130 s each on one
thread, three at once, against the 10 s a bench run may take, so that limit is missed and the
figure stands in the pending reason of ``tau_top``. At tt and ss_cold the same runs with gmin at
1e-17 S moved no tau by more than 0.02% (``tests/cases/tau_gmin_1e-17.csv``).

By hand at tt, C (17.30 pF, the array at tt) x D(15) (1821.43) / (Gm x a) with Gm of 4.817 nA/V
from the OTA bench at 0.8 V and a of 0.854 gives 7.66 s, against 7.59 s from the bench at 0.8 V
(``tests/test_integrator.py``). Without the shifters' gain in it the hand figure would be
6.54 s.

Headroom
--------

``make study-integrator-headroom`` (doc/integrator/headroom.rst) takes the operating points at
ss_cold with ``inp`` at 1.0 V and at ff, 85 C, 1.62 V, codes 0 and 15, and prints ``r4``,
``out`` and the voltage across each output device.

- At ss_cold side A's pass device keeps 182 mV and side B's 263 mV or more, with ``r4`` at
  1.18 V. The mirror's strings keep 74 mV at code 0, about 3 UT, and they stay alike within
  0.4 mV, so the mirror's ratio holds there.
- At ff, 85 C, 1.62 V ``r4`` sits at 1.06 V and side A's pass device keeps only 60.2 mV at code 0
  and 62.0 mV at code 15, under the plan's 0.1 V (second bias review C1). The amplifier still
  holds ``oa`` within 0.5 mV of ``r4``, because the pass device's gate may rise over its source.
  This miss is listed under ``unbuilt:proof:crossings``.
- ``oa`` and ``ob`` sit within 0.5 mV of ``r4``, and the output string's drain within 4.5 mV of
  the input string's, in every case.

Low-current devices
-------------------

``make check-low-current`` (doc/integrator/low_current.rst) compares every FET that carries
under 100 pA at code 15 with a copy of itself at zero gate drive, at ff_hot and at tt, 85 C.

At ff_hot 955 of the 1459 FETs carry under 100 pA, 872 are judged and 730 miss. At tt, 85 C,
860 are judged and 483 miss. Almost all misses are the splitter's section 2 and 3 units (454 at
both corners) and at ff_hot its section 1 units (126). At code 15 their servoed gates sit 76 to
184 mV past zero drive toward off, so they carry 11 to 70 times less than at zero drive. They
work because the servo amplifiers may move those gates past the sources, which the rule does
not see. The rest are the trim's cascode and reference devices and parked mirror at ff_hot,
the OTA's bump devices at ff_hot, both pass devices and one mirror device at ff_hot, whose gates
are likewise driven past their sources, and the off devices of inverters with their gates at a
rail (vgs of 0), which the rule judges. The misses are listed in the table and stand in the
reason of ``unbuilt:check:low_current_vgs``. The split between judged and off devices at
300 mV past zero drive is the check's own, because the section units sit up to 200 mV past it
and the real switches 420 mV or more.
