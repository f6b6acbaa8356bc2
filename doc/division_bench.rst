Division bench
==============

The division bench (``benches/division.sp``, written by ``make division-bench`` from
``iguana_ladder/benches/division.py``) drives both splitter sides with the same input current and
reads each side's output current from a source that holds the output drain at the string's last
tap. It runs all 16 codes at 4.5, 5 and 5.5 nA as one DC sweep, prints ``error_pct`` for every
code, current and side against the exact division table, and prints ``side_offset_mv`` for every
code at 5 nA. The bench holds the splitter's schematic until its layout exists.

Sweep and start values
----------------------

Sign-off runs ngspice in its HSPICE mode. In that mode a DC sweep solves every point afresh from
the devices' initial junction voltages, so the point before gives no start, and no setting of the
deck changes that. Every point therefore starts from nodesets. The nodesets hold 14 loop nodes
(``r4``, ``sa``, ``sb``, ``n1``, ``n2`` and the three discard nodes of each side, and the PTAT
mirror's gate ``pg``) below ``vdd`` by the drops in ``iguana_ladder/benches/division_start.csv``.
``make division-start`` writes that table from an operating point at tt, code 0 and 5 nA.

- The set is the smallest we found that converges at every code. A nodeset costs ngspice a scan
  of the whole matrix (about 4,400 equations with the kit's internal nodes) in every iteration
  that holds it, so a larger set is slower even where it saves iterations.
- The decoder's nodes carry no nodeset, because their values depend on the code and a wrong
  nodeset there sends the point into gmin stepping. The decoder settles in about 20 iterations
  from the initial junction voltages, and so every point takes about 25.
- Mismatch and the corners move the loop nodes by a few mV, enough to rail an amplifier whose
  neighbours are held. The bench therefore solves one operating point first. Where the sum of the
  14 nodes' moves from the table exceeds 1 mV, their drops go into the nodesets through
  ``alterparam`` and ``reset``, which keeps the run's mismatch sample. At tt the table fits and
  no reset is run.
- The code bits come from behavioural sources on the swept word, so that all 48 points are one
  analysis. Sixteen analyses with ``alter`` between them cost about 3 s more.

The first operating point of a mismatch sample, and of ss_cold, converges by dynamic gmin
stepping (at ss_cold after the first stepping fails and the next succeeds). No point of the sweep
needs stepping at any corner or sample, and no run falls back to a transient.

Run time
--------

The wall times are medians of three runs of the deck that ``signoff sim`` wrote, each run on one
pinned processor, measured by ``studies/division_timing.py`` with six runs at once on 8 cores.
The old bench is commit 8863f1f.

.. list-table::
   :header-rows: 1

   * - run
     - before
     - after
   * - tt
     - 98.9 s (99.8, 97.0, 98.9)
     - 9.6 s (9.9, 9.6, 8.6)
   * - median mismatch sample
     - 132.8 s (tt_sample_36)
     - 11.2 s (tt_sample_9)
   * - ``signoff sim signoff/integrator.toml division --schematic``, 3 corners and 40 samples, 8 cores
     - 13 min 17 s
     - 1 min 30 s

The median sample is the one in the middle of the 40 samples' run times in that ``signoff sim``
run (110 s before, 15.5 s after, from the run folders' time stamps with eight runs at once).

The machine's speed varied during the session. Three later runs of the tt deck, one at a time,
took 11.9, 11.6 and 10.5 s, while a deck that only loads the kit took 1.5 to 1.9 s against 1.0 s
at the time of the table. The bench itself was not changed between the two measurements, but the
10 s budget for the tt run holds only at the machine's speed of the table.

Agreement with the old bench
----------------------------

``tests/cases/division_baseline.csv`` holds the old bench's ``error_pct`` at tt, ss_cold and
ff_hot, from ``signoff sim signoff/integrator.toml division --schematic --samples 0`` at commit
8863f1f. ``tests/test_benches.py`` runs the new bench through ``signoff sim`` at the three
corners and holds every code, current and side within 0.02 percentage points of it. The largest
moves are +0.0135 points at tt (code 9, side B, 5 nA), -0.018 points at ss_cold (code 7, side A,
4.5 nA) and -0.0114 points at ff_hot (code 6, side A, 4.5 nA). Both benches converge to
``reltol=1e-4``, which leaves about 0.015 points of noise in each, and a tighter ``reltol`` did
not converge. The old bench solved 16 points at ss_cold through its transient fallback.

Over the 40 mismatch samples at tt, every figure of the new bench lies within 0.006 points of
the old bench's figure, and ``division_mismatch`` reads the same worst sample (sample 34,
25.488%). The old run printed 3,838 of 3,840 values and the new one prints all of them.

gmin
----

``make study-division-gmin`` runs the bench at tt with gmin of 1e-17 S and of 1e-18 S and writes
``doc/splitter/gmin.rst``. At code 15 and 4.5 nA the division moves by +0.006% on side A and
-0.0005% on side B, under the 0.1% allowed, so the bench keeps 1e-17 S. No figure of the bench
moves by more than 0.016 points, which is the convergence noise above.

Side offset
-----------

At the middle current of each code the bench prints

    side_offset_mv = 1000 x |D_B / D_A - 1| x I_in / Gm

with D_B / D_A the ratio of side A's output current to side B's, I_in the input current and Gm
the OTA's 5 nA/V from ``iguana_ladder/sizing/ota.py``. It is the offset at ``out`` that the
sides' difference alone would cause. The stretch row ``side_offset`` (at most 25 mV) takes it
from the same 40 samples as ``division_mismatch``. In the ``signoff sim`` run above it reads
0.0094 to 0.098 mV at tt without mismatch and up to 369 mV over the 40 samples (sample 22), with
534 of 640 values over 25 mV. This is the baseline of the side-matching study.

Sign-off on two cores
---------------------

``taskset -c 0,1 signoff run signoff/integrator.toml`` on a clean clone of commit a99c4a4, after
``make build``, took 318 s of wall time and ended SIGNOFF OPEN with every failed item on the
pending list. The spec group, whose division and OTA benches run at three corners and over 40
mismatch samples each, took 311 s of it.
