OTA design
==========

The slave OTA turns the difference of its two inputs into two output currents, one for each
splitter. It follows the reference paper, Section III.A: a bulk-driven pair of pfet_01v8_lvt
with source degeneration, gate degeneration and a bump pair, on tails that ``vctrl`` sets. The
cell is ``iguana_ladder/blocks/ota.py``, and every figure below comes from the schematic with
the bench's bias. No layout exists yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground
   * - ``ina``, ``inb``
     - input
     - the wells of the input devices, 0.6 to 1.0 V common mode
   * - ``vctrl``
     - input
     - gate line of every tail and quiescent unit, from the master-slave loop
   * - ``vg``
     - input
     - gate line of the pair, through the gate diodes; it must follow the input common mode
   * - ``oa``, ``ob``
     - output
     - current into each splitter's input, held a few UT under ``vdd``; ``oa`` falls as
       ``ina`` rises

Circuit
-------

- Each input device is two halves of W 80 um and L 4 um, each in its own well. The wells of a
  side are that side's input, in the order ABBA.
- Source degeneration is a pfet diode from the common source ``cs`` to each input's source. A
  gate copy of it carries a quarter of the diode's current into the input's gate.
- Gate degeneration is an nfet diode from each gate to ``vg``, so a gate rises with its own
  device's current and ``vctrl`` never reaches the pair's gates.
- The bump pair is two devices in series from ``cs`` to ``vss``, their gates on the two
  sources, so it takes most current at balance.
- Each side's current goes through an nfet load into an nfet mirror, then a pfet mirror into
  its output. A quiescent source on ``vctrl`` adds a fixed current to each output. A wide, short
  cascode sits on each long mirror device, to keep the lvt devices' drain dependence out of the
  mirror gain.
- The tails and the pfet mirrors carry about 0.5 nA a unit from ``vdd``, so each unit is a
  string of long devices (W/L 0.04 and 0.05 for the string). The design review of the
  integrator plan gives 55 pA at ff and 85 C with no gate drive for W/L 0.05, about a tenth of
  a unit's current, so the gate lines keep room under ``vdd`` at ff_hot. A single device of the
  same area at W/L 2.4 would leak about 2.6 nA by the same scaling, more than it must carry.
- Every device line carries its drain and source junctions, so the wells' leakage is in every
  run.

Sizes
-----

Gate areas are drawn W x L summed over the units. The table is the floorplan's entry for the
OTA, since the floorplan of the integrator architecture (Layout) does not yet list it.

.. list-table::
   :header-rows: 1

   * - group
     - device
     - unit (W x L, um)
     - devices in a string
     - units
     - gate area (um2)
   * - tail
     - pfet
     - 4 x 20
     - 5
     - 12
     - 4,800
   * - quiescent sources
     - pfet
     - 4 x 20
     - 5
     - 5 a side
     - 4,000
   * - input devices
     - pfet
     - 80 x 4
     - 1
     - 2 a side
     - 1,280
   * - source diodes
     - pfet
     - 2 x 20
     - 2
     - 16 a side
     - 2,560
   * - gate copies
     - pfet
     - 2 x 20
     - 2
     - 4 a side
     - 640
   * - bump
     - pfet
     - 2 x 20
     - 2
     - 20 in each device
     - 3,200
   * - gate diodes
     - nfet
     - 80 x 2
     - 1
     - 1 a side
     - 320
   * - nfet loads and mirrors
     - nfet
     - 8 x 16
     - 1
     - 4 a side each
     - 2,048
   * - nfet cascodes
     - nfet
     - 16 x 0.5
     - 1
     - 4 a side each
     - 128
   * - pfet mirrors
     - pfet
     - 5 x 20
     - 5
     - 4 a side each
     - 8,000
   * - pfet cascodes
     - pfet
     - 40 x 0.5
     - 1
     - 4 a side
     - 160
   * - total
     -
     -
     -
     -
     - 27,136

With the master's copy the two OTAs need about 54,000 um2 of gate, six times the MIM array's
9,000 um2. The layout issue must place them or trade area against the side error below.

Sizing
------

``make ota-sizing`` reads the kit's slope factors at the bias point (tt, 27 C, 1.8 V, common mode
0.8 V) and sets the tail current for 5 nA/V. Gm at zero input is

   Gm = (1 - 1/n_W) I_side / UT / (1 + n_S + n_D / n_W)

where I_side = I_tail / (2 (1 + 1/4) + 20/32) is one input device's current, n_W is the input
device's (gm + gmbs) / gm, and n_S and n_D are I / (gm UT) of the source diode and the gate
diode. The generated table ``iguana_ladder/sizing/ota_sizing.csv`` holds n_W = 1.292,
n_S = 1.820, n_D = 1.183 and UT = 25.86 mV, so the tail is 6.687 nA and I_side is 2.140 nA. The
bench reads 4.81 to 4.82 nA/V at tt, 3.6 to 3.8% under the formula.

``make tau-table`` gives tau = C / (gm / D) for 17 pF and 5 nA/V with D from the division table:
0.2176 s at code 0 and 6.193 s at code 15. gg and go are zero there, and the tau bench will
include them.

Gm and linear range
-------------------

The Gm bench (``benches/ota.sp``, generated by ``make ota-bench``) sweeps the differential input
from -400 to +400 mV in 5 mV steps at common modes of 0.6, 0.8 and 1.0 V with both outputs
held at ``vdd`` - 0.11 V. ``signoff sim signoff/integrator.toml ota --schematic`` runs it at the
three corners, and ``make study-ota-corners`` runs it at each corner and crossing in turn and
writes the table below.

.. include:: ota/corners.rst

At tt the OTA reads 4.81 to 4.82 nA/V, 3.6 to 3.8% under the 5 nA/V target, and its linear
range is 672 to 678 mVpp. The narrowest range at a corner is 644 mVpp, at ss_cold with the
common mode at 0.6 V. At ff_hot Gm stays within 5% of its value at zero over the whole sweep.
Of the crossings, ss at 85 C and 1.62 V is the narrowest at 529 mVpp. Every corner, common mode
and supply meets the 400 mVpp row on the schematic.

The tail current is fixed in this bench, so Gm moves with process and temperature: 6.19 nA/V
at ff_hot, 5.12 nA/V at ss_cold and 4.21 nA/V at tt and 85 C. Bringing it back to 5 nA/V is the
master-slave loop's task. Iq follows the tail and stays between 4.75 and 5.08 nA.

Movement with common mode
~~~~~~~~~~~~~~~~~~~~~~~~~

With the gate line following the common mode, Gm moves by at most 0.6% between common modes of
0.6 and 1.0 V, at tt and 85 C, and by 0.1 to 0.4% at the three corners. The pair's source and
gate then keep their places against the well, so the bulk's coupling (1 - 1/n) hardly changes.
The design review of the integrator plan (finding 5) estimated 11% and 9% for a pair whose bias
stays put while its wells move. The master must see the same common mode as the slave and build
its gate line by the same rule, and then it follows the slave within that 0.6%. No run with the
gate line held at one common mode's value has been made.

Bench bias
~~~~~~~~~~

The bench makes ``vctrl`` from a diode-connected copy of the tail carrying the sized tail
current. It makes ``vg`` from a replica of one side whose input device's source is held
3 UT under the common mode, 77.6 mV at 27 C and 92.6 mV at 85 C, and whose gate diode carries
the gate copy's share. This is not the master-slave loop (``unbuilt:cell:gm_bias``), which must
set ``vctrl`` for 5 nA/V and keep the sources at that reverse bias.

With the sources 20 mV under the wells, as first drawn, ``signoff sim signoff/integrator.toml
ota --schematic --corner tt --at temp=85`` read 347 mVpp, because the well that falls 200 mV
forward-biases its junction. Trial runs on a scratch copy of the bench, which was not kept, held
the sources a fixed 100 mV under the wells. They gave 551 mVpp at tt and 85 C but left ``vg``
at 22 mV at ss_cold with the common mode at 0.6 V, so the offset was made to track temperature.

Input junctions
---------------

``make study-ota-junction`` holds the input common mode at 0.6 to 1.0 V with -200, 0 and
+200 mV of differential input at ff_hot and ss_cold, and prints the source-to-well voltage and
junction current of the worst input half, with the gate line that the bench sets.

.. include:: ota/junction.rst

With the sources 3 UT under the wells, 200 mV of differential input leaves at most 18.9 mV of
forward bias, at ss_cold with the common mode at 0.6 V, inside the 0.1 V limit. At ff_hot every
source stays at least 40 mV reverse-biased. The largest junction current is 4.05 pA, at ff_hot,
about 0.2% of a side's 2.14 nA. The gate line sits lowest at ss_cold with the common mode at
0.6 V, at 51 mV, which leaves the bias loop's sink little room (OTA review R4).

Supply current
--------------

The junction study also reads the supply current at a common mode of 0.8 V with no input. The
OTA draws 11.0 nA of its own at ss_cold and 11.7 nA at ff_hot (the tail and the two pfet mirror
diodes), and sources 9.6 and 10.2 nA into the two outputs. The bench's copy of the tail is left
out. The supply table of the integrator architecture (Budgets) gives each OTA 20 nA and the
splitter inputs 5 nA a side, so the OTA's own current is under 60% of its share. At tt and 85 C
the loop must raise the tail by about 19% (OTA review R8), which scales the own current to about
13 nA. That figure is scaled by hand and was not simulated.

Side error
----------

``make study-ota-mismatch`` runs 40 mismatch samples of the Gm bench at tt for the cell as drawn
and for variants that give one group four times its gate area. Its first row is the run that
``make ota-mismatch SAMPLES=40`` makes.

.. include:: ota/mismatch.rst

As drawn, the outputs at rest differ by 0.90% of Iq (1 sigma), from -1.97 to +1.73%. This meets
the 1% that the OTA was sized for, and stands for about 9 mV at ``out``, since the offset is
d x Iq / Gm. The splitter's own side error (12 to 14%) is far larger and is open under
``unbuilt:bench:leakage``.

A budget worked by hand from the mismatch cards in the design review of the integrator plan
(finding 8), 10.9 mV um for pfet_01v8_lvt and 5.5 mV um for nfet_01v8_lvt, with n = 1.3 in the
mirrors and the slope factors of the sizing table, gives the shares below. No script makes it.

.. list-table::
   :header-rows: 1

   * - group
     - sigma of the Vt difference (mV)
     - side error (% of Iq, 1 sigma)
   * - quiescent sources
     - 0.35
     - 0.57
   * - nfet load against nfet mirror, each side
     - 0.34
     - 0.64
   * - pfet diode against pfet output, each side
     - 0.35
     - 0.65
   * - input devices
     - 0.61
     - 0.22
   * - source diodes
     - 0.43
     - 0.20
   * - gate copies
     - 0.86
     - 0.28
   * - gate diodes
     - 0.62
     - 0.22
   * - all, in quadrature
     -
     - 1.17

The budget reads 1.17%, 30% over the simulated 0.90%. It spreads the variance over the
quiescent sources and the mirrors of both sides, about a quarter to a third each, so making one
group four times larger should lower sigma by about a tenth. A 40-sample sigma is known to about
11%, and a variant draws new samples, because the kit's mismatch follows the order of the
devices in the netlist. The variants (0.86 to 1.12%) all lie within that of the drawn 0.90%, so
the study cannot rank the groups at this count. Halving the side error would take about four
times the area of every group in the budget.

Open items
----------

- The layout is not drawn (``unbuilt:cell:ota``), so nothing here is extracted.
- The master-slave loop must set ``vctrl``, keep the sources 3 UT under the wells and widen the
  division bench to the Iq it sets (OTA review R2, R4, R6 and R8).
- Start-up with ``out`` at 0 V forward-biases the input junctions (OTA review R1). The shifter
  and the start-up bench are open.
- No transient, noise or AC run of the OTA has been made.
