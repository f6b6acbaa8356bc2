Integrator schematic
====================

The integrator closes the loop of the reference paper (Section II) on the schematic. Two native
level shifters copy ``inp`` and ``out`` onto the OTA's input wells, the OTA's two outputs feed
the two splitter sides, the output stage passes side A's divided current into ``out`` and sinks
side B's, and ``out`` is held by the 17 pF MIM array. Feeding ``out`` back to the OTA's
inverting side makes the block a first-order low-pass from ``inp`` with
tau = C / (a Gm / D + go + gg), where a is the level shifters' gain.

The cells are ``shifter``, ``slave_ota`` (the ``ota`` cell without its quiescent sources, as
the side-matching study chose), ``trim``, ``code_drv``, ``splitter``, ``outstage``,
``cap_array``, ``gm_bias`` (the master-slave loop) and ``bias_dist``, all in
``iguana_ladder/blocks/``. None of them is drawn yet except the capacitor array
(doc/cap_array.rst).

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
     - error voltage, 0.6 to 1.0 V; power-up with ``inp`` at 0.9 V or over fails at ss, 1.62 V,
       85 C (design review M1)
   * - ``out``
     - out
     - output on the MIM array, which may carry MOS gates only, since 1 pA of load moves it by
       376 mV at code 15
   * - ``code0`` to ``code3``
     - in
     - division code, 1.8 V CMOS
   * - ``ibias``
     - in
     - 10 nA into the splitter's nfet diode, whose gate line biases every block
   * - ``trim0`` to ``trim5``, ``trim6``
     - in
     - side trim magnitude and sign, a high sign sources into side A's input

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

Master-slave loop
-----------------

``gm_bias`` holds a copy of the slave OTA, the master, at a transconductance of I_ms / dV_ref, and
both OTAs take their tails from its line ``vctrl``, so

    a Gm = I_ms / dV_ref = (I_ms / I_R) / R_comp,    tau(k) = C D(k) R_comp (I_R / I_ms)

and tau follows R_comp x C over temperature and corners.

- R_comp is 48 pieces of res_high_po, W 0.35 um and L 20 um, in two halves (1.001 MOhm at tt).
  A five-transistor buffer holds the middle ``mid`` on ``inp``, with only its gate on ``inp``.
  ``bias_dist`` sources I_R into the top end ``rtop`` and sinks it from the bottom end
  ``rbottom``, so the ends sit dV_ref / 2 either side of ``inp`` (fourth review M2), and the
  buffer supplies only the difference of the two copies.
- Each end reaches one of the master's wells through a shifter matched to the slave's, so the
  master sees the same gain a and the same common mode.
- The master's ``ob`` drains into an nfet diode from which ``bias_dist`` also sinks I_ms, and
  the diode's copy takes the rest from ``oa`` at node ``ka``. ``ka`` carries four pfet gates of
  W 20 um, L 20 um and drives an nfet on the tails' diode, so ``vctrl`` moves until ``ob`` minus
  ``oa`` is I_ms. The driver's current is limited by two bias-line units, because without the
  limit a DC solution at ff_hot latched with the master's sources forward into its wells and the
  tail at its maximum.
- A start-up switch pulls on ``vctrl`` while a tail device's copy carries nothing, since with
  the tails off nothing drives ``ka``.
- The pair's gate line ``vg`` comes from a symmetrical amplifier that compares the master's
  sources with its wells. Its source side is 27 times wider, so it settles with the sources
  about 3 UT under the wells, a little less at the slave. It drives ``vg`` from both rails,
  because ``vg`` sinks the four gate diodes' current at any common mode. Its tail is one
  bias-line unit, because with two its loop kept only 42 to 44 degrees of phase margin
  (doc/integrator/loop_checks.rst).

The operating points below are the tau bench's start values at code 0 (``make tau-start``).
"Under the wells" is the mean of the two wells less the mean of the two sources.

.. list-table::
   :header-rows: 1

   * - corner
     - dV_ref (mV)
     - ``vg`` (V) at 0.6, 0.8, 1.0 V
     - ``vctrl`` (V)
     - master's sources under its wells (mV)
     - slave's sources under its wells (mV)
   * - tt
     - 109.7 to 110.1
     - 0.294, 0.435, 0.578
     - 1.445
     - 71 to 73
     - 58 to 67
   * - ss_cold
     - 112.9 to 113.7
     - 0.083, 0.219, 0.359
     - 1.133
     - 59 to 62
     - 48 to 60
   * - ff_hot
     - 106.3 to 106.5
     - 1.970 to 1.973
     - 1.840
     - 192 to 201
     - 189 to 198

At ff_hot the gate-line amplifier runs out of range and ``vg`` sits near ``vdd``. There the
input devices carry a side's current even with their gates at the common source, which the
gate copies do not let them pass, so the sources settle about 0.2 V under the wells, reverse
biased. Both OTAs share this state, so the master still sets the slave's Gm. The OTA's own
Gm bench still runs on the bench's gate line, and its linear range with this gate line at
ff_hot has not been run.

Bias distribution
-----------------

``bias_dist`` copies ``ibias`` once through a pfet mirror into two local nfet diodes, one of a
single unit (W 2 um, L 8 um) and one of 20 such units in parallel. I_R is 12 copies of the
single unit and I_ms one copy of the wide diode's unit, so I_R / I_ms is 240 by unit count.
Every unit carries a short device on its gate that holds its drain about 3.5 UT up, so the
diodes and the copies see the same drain. Copied straight from ``ibias``, whose diode's drain
sits a Vgs up, the lvt units carried 12% less than their count, and a string of 20 units in
series, the first form of I_ms, carried 22% more than a twentieth. A third copy sources the
trim's reference ``ims``. The splitter, the output stage and the shifters take their sinks from
the ``ibias`` line directly, as before.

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

- ``vctrl`` and ``vg`` come from the master-slave loop, and ``ibias`` is the only bias source.
  At each input level an operating point at code 0 prints ``gm_master_na_per_v``, the master's
  a Gm from its output currents over dV_ref. The post script prints ``gm_slave_na_per_v``, the
  slave's a Gm as C D(0) / tau(0), with C read from a copy of ``cap_array`` on a bench source.
  The master's figure reads device currents by their schematic names, so it needs the schematic.
- Every operating point starts from nodesets of about 100 core nodes and of every node of the
  trim that codes 0 and 15 share, 188 in all, from ``iguana_ladder/benches/tau_start.csv``
  (``make tau-start``). The deck picks the values of the corner by ``vdd`` and those of the
  input level by the parameter ``vin``, which a reset changes between input levels. With the
  loop in place, the core nodes alone left ss_cold and ff_hot in minutes of gmin stepping even
  from their own solution, because the trim's parked and idle nodes are defined only by junction
  leakage. Nodesets on all 1,025 such nodes converged too, but each point took five times as
  long.
- gmin is 1e-15 S. At 1e-16 S ff_hot fell into two minutes of gmin stepping from its own
  solution.
- The deck runs ngspice's KLU solver, because the default solver reordered the matrix at each
  analysis, a third of each operating point's time.

The figures below are from ``signoff sim signoff/integrator.toml tau --schematic``, one corner
a run, as recorded in ``tests/cases/tau.csv`` (``make tau-record``). Each cell gives ``inp`` at
0.6, 0.8 and 1.0 V. The record made with the bench's ``vctrl`` and ``vg``, before the loop, is kept
beside it in ``tests/cases/tau_bench_bias.csv`` (7.61 to 7.65 s at code 15 at tt, 5.13 to 5.16 s at
ff_hot).

.. list-table::
   :header-rows: 1

   * - corner
     - tau at code 0 (s)
     - tau at code 15 (s)
     - non-monotonic steps
     - master's a Gm (nA/V)
     - slave's a Gm (nA/V)
   * - tt
     - 0.281, 0.282, 0.283
     - 7.99, 8.02, 8.05
     - 0, 0, 0
     - 4.081, 4.071, 4.063
     - 3.944, 3.927, 3.913
   * - ss_cold
     - 0.344, 0.346, 0.348
     - 9.79, 9.85, 9.90
     - 0, 0, 0
     - 3.752, 3.736, 3.724
     - 3.616, 3.594, 3.574
   * - ff_hot
     - 0.225, 0.225, 0.226
     - 6.41, 6.43, 6.44
     - 0, 0, 0
     - 4.476, 4.471, 4.467
     - 4.346, 4.334, 4.328

The slave's a Gm is 3.1 to 3.8% under the master's. Part of it is the master's view of the
characteristic, a large-signal Gm over dV_ref of 110 mV against the slave's incremental Gm at
zero, and part is the master's outputs, which sit in deep saturation on the sense diodes while
the slave's sit about 4.6 UT under ``vdd`` on the splitter's inputs (1% by the weak-inversion
saturation factor). The gap moves by 0.7 points from ss_cold to ff_hot.

By hand, tau(k) = C D(k) R_comp (I_R / I_ms) with C of the array at the corner, R_comp as drawn
at the corner's process, passives and temperature (``make rcomp-table``: 1001.4, 1089.2 and
912.3 kOhm at tt, ss_cold and ff_hot) and I_R / I_ms of 240 by unit count gives 0.266, 0.325 and
0.214 s at code 0 and 7.57, 9.26 and 6.09 s at code 15. The bench at 0.8 V reads 5.4 to 6.5%
longer at every corner and both codes (``tests/test_integrator.py``). At tt I_ms came out 2%
over its count on the master's sense diode, and the slave's Gm sits 3.5% under the master's.

At code 15 ff_hot keeps 28% over the tau_top_paper row's 5 s, so I_R / I_ms of 240 leaves more
than the 10% margin asked for. The ss_cold run alone took 3.6 minutes, 2.8 minutes of CPU for its
51 operating points (about 3.2 s each), and the three corners at once took 5 to 10 minutes on a
machine loaded with other runs, ff_hot being slowest. That is against the 10 s a bench run may
take, so the limit is missed and the figure stands in the pending reason of ``tau_top``. Each
analysis's plot is dropped once its sweep is written, because kept they grew one run past 5 GB,
where the machine ended it. At tt and ss_cold the same runs with gmin at 1e-16 S are recorded in
``tests/cases/tau_gmin_1e-16.csv`` (``make tau-gmin``). They move tau at codes 14 and 15 by up
to 0.20%, against the 0.1% that a tenfold finer gmin may move a figure, because the junctions'
gmin on ``out`` adds a few fS beside gm_eff of 2.2 pA/V. This is a listed miss in
``tests/test_integrator.py``; 19 of the 96 values move by more than 0.1%.

Temperature bench
-----------------

The temperature bench (``iguana_ladder/benches/temp.py``, a command bench of sign-off) runs the
tau bench's AC at tt with ``inp`` at 0.8 V, at every code, at 0, 27, 50, 85 and 100 C, each
temperature as a deck of its own in an ngspice of its own, all at once. A copy of R_comp on a
bench source gives ``rcomp_kohm`` at each temperature. It prints ``dev_pct``, the largest
deviation of tau from its value at 27 C over 0 to 85 C, and ``dev100_pct`` over 0 to 100 C,
each for every code.

- Each temperature starts from nodesets of its own (``make temp-start``), found outwards from
  27 C, each from every node of its neighbour's solution. At 85 and 100 C the tau bench's
  nodesets (the core nodes and the trim's) left the first point in gmin stepping from its own
  solution, and so did the trim's with any one further block. The nodes of the master-slave
  loop and the slave OTA together converged, so the bench sets 804 nodesets: those, the trim's,
  the bias distribution's and the output stage's.
- In one deck the nodesets had to follow a parameter, and with 804 of them as expressions a
  point took about 14 s. As numbers in five decks they cost little beside the points' own
  iterations.

From ``signoff sim signoff/integrator.toml temp --schematic --corner tt``, recorded in
``tests/cases/temp.csv`` (``make temp-record``):

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - 0
     - 27
     - 50
     - 85
     - 100
   * - R_comp (kOhm)
     - 989.0
     - 1001.4
     - 1013.3
     - 1033.8
     - 1043.5
   * - tau at code 0 (s)
     - 0.2807
     - 0.2819
     - 0.2836
     - 0.2872
     - 0.2878
   * - tau at code 15 (s)
     - 7.990
     - 8.022
     - 8.070
     - 8.174
     - 8.208

``dev_pct`` is 1.88 to 1.93% over the codes, against the tau_temperature row's 5%, and
``dev100_pct`` 2.10 to 2.40%, against the tau_temperature_paper row's 1.2%, which is missed.

- R_comp rises 3.24% from 27 to 85 C, the figure that one piece's two values in the plan give.
  tau at code 0 rises 1.88%, so the rest of the chain moves by about -1.3% over the same span,
  against the 0.5 points that the hand check allows. This is a listed miss in
  ``tests/test_temp.py``. The tau bench shows the slave's Gm under the master's by 3.8% at
  ss_cold and 3.1% at ff_hot, which moves the same way.
- At 85 C every code drifts alike (1.88 to 1.93%). The current of about 6.8 pA that the
  splitter adds at code 0 at 85 C, whatever its input, does not change the small-signal
  division, and tau at code 0 moves no more than at code 15. At 100 C the codes spread from
  2.10 to 2.40%, the size of effect that this current would give there.
- The run took 10.9 minutes with its five decks at once on a machine loaded with other runs
  (about 15 to 40 s a point), against the 10 s a bench run may take.
- ``make study-temp-models`` runs the bench on the kit's combined models and on its ngspice
  library (doc/integrator/temp_models.rst). The ngspice library does not load the integrator,
  because it has no model of nfet_03v3_nvt at W 8 um, L 0.9 um, the shifters' followers, which
  the combined models bin. So the two drifts of tau are not compared, and the native follower
  is the device whose model differs. R_comp alone drifts alike in both sets, +3.0% from 27 to
  81 C by the plan's figures for one piece.

Supply bench
------------

``benches/supply.sp`` (``make supply-bench``, from ``iguana_ladder/benches/supply.py``) solves
the operating point at codes 0 and 15 with ``inp`` at 0.6 and 1.0 V and prints ``idd_ua``, the
current from ``vdd`` with the 10 nA of ``ibias`` counted in. From ``signoff sim
signoff/integrator.toml supply --schematic``, recorded in ``tests/cases/supply.csv`` (``make
supply-record``), it reads 1.031 to 1.050 uA at tt, 0.997 to 1.017 uA at ss_cold and 1.078 to
1.093 uA at ff_hot, a fifth of the supply_current row's 5 uA. A run takes about 30 s on one
thread, most of it loading the models again at each reset, against the 10 s a bench run may
take.

``make study-supply-blocks`` feeds every block from its own source on a copy of the netlist
and sets each block's current beside the plan's supply table (doc/integrator/supply.rst). The
splitter draws about 340 nA that the plan gives it no share of, in its twelve amplifiers, bleeds
and PTAT string. ``gm_bias`` draws about 227 nA, 150 nA of it in the master's two shifters, and
``bias_dist`` about 249 nA, I_R twice among it.

The sum of the currents that the bias line sets, from unit counts, is 829 nA against 1.031 to
1.050 uA at tt, 20 to 21% under the bench, outside the 10% of the hand check. A W 10 um copy of
the W 2 um diode carries about 1.4 times its share of W / L, so the four shifters' sinks draw 74 to
78 nA each against 50 nA, and the amplifiers' tails without cascodes run high too. The miss is
listed in ``tests/test_supply.py``.

Run time
--------

The whole ``.ci/run`` ran once on a clean clone of commit 5f365d8 under ``taskset -c 0,1``, with an
empty HOME, in 2724 s (45.4 minutes), within the 60 minutes that CI may take on 2 cores (fourth
review M3). Set-up took 16 s, the build 1 s, the tests 224 s and sign-off 2483 s, most of it the
temperature bench's five decks and the tau bench's three corners sharing the two cores. Other
runs used the machine's remaining cores at the time. Sign-off on 8 cores was not timed on this
commit.

Headroom
--------

The headroom and low-current figures below were made with ``vctrl`` and ``vg`` from the bench,
before the master-slave loop, and have not been run again on the loop.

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
